# The model's equations against each sample

The model bench takes each sample's trip point and bit weights from servo runs of that sample's own transistors, so it compares only the SAR's arithmetic. The equations that turn device mismatch into a raw offset and a step (`raw_offset`, `step_factor` and `sample_comparators` in palisade/model.py) feed every statistic of `make model`, and nothing compared them with a transistor. Dropping the sinks' term from the raw offset left every row unchanged.

## The comparison

The model_range bench now predicts each shared sample from its own device deltas. Its servo run reads, at the start code's operating point, the instance parameters that the kit's agauss lines set on every device that the equations use (delvto, factuo, w and l, as `@n.PATH.nsg13_lv_pmos[delvto]` and so on). A second servo run on the same netlist with the kit's plain libraries in place of the mismatch ones gives the nominal trip points and each device's gm, drain current and output conductance. The equations then take the measured deltas in place of random draws, and the bench prints the error of the predicted trip point at the start code and of the mid-scale step against the sample's own servo figures.

Devices are found by their role, not by name. A role is a polarity, a gate net and two channel nets in either order (Magic swaps drain and source), looked up in the run's own netlist, so the extracted core's fingers (X0, X1, ...) are found without their names and its dummies, with all four terminals on one rail, are left out. A role that no device matches stops the run with its cell and nets. Both runs are operating points only and add no transient, and the mismatch draws are the benches' own because no instance is added or moved.

Two rows of our own hold the figures at 3 samples and 4 corners:

| row | bound | why |
|---|---|---|
| model_raw_offset | at most 0.6 mV | under half the smallest step (1.07 mV at fast), and well under the sinks' term, whose sigma is about 1.5 mV |
| model_step | at most 3% | under half of the step's mismatch spread of 5 to 7% |

The sinks' sigma comes from the kit's 3.9 mV um on each 20 um2 sink at gm/ID 14.6 and 39 uA, over the pair's 474 uS (typ). The planted fault model_no_sinks drops the term. On the 12 samples below the sinks' term runs from 1.02 to 2.43 mV in size, and without it the model misses each sample by 1.2 to 2.3 mV, so the fault fails model_raw_offset on every one of them.

## What the comparison found

The first comparison, at typ, matched samples 1 and 2 within 30 uV but missed sample 3 by 0.61 mV. Setting the delvto of the four cascodes of sample 3 to zero in its servo deck moved the trip point from -1.998 to -1.570 mV, 0.39 mV of it from the NMOS cascodes. The sinks sit near the edge of saturation (0.22 V, 26 uS a side at typ), so a cascode's threshold error moves its folded node and the sink and pair currents on it. The model now has that term, the output conductance of the sinks and pair on each folded node (and of the loads on each load node) times the cascodes' source shift, over the pair's gm. With it sample 3 is missed by 0.35 mV at typ instead of 0.61 mV, but sample 1 by 0.17 mV instead of 0.03 mV and sample 2 by 0.08 mV. The term is smaller than the 0.43 mV that the cascodes gave sample 3, and too large for sample 1, so about 0.2 to 0.35 mV of the raw offset is still not explained. Without the term sample 3 at slow would miss the bound (0.76 mV).

The unit diode in trim_ref entered the step with the wrong sign. A diode that carries more current at the same gate voltage gives its mirror less, so its error now subtracts. With the old sign the step error grows on every one of the 12 samples, to 3.8% at fast on sample 3. The random statistics could not show this, because the sign of an independent symmetric draw does not change a spread.

## Results

Extracted core, every other block from its schematic, after both changes (`signoff sim signoff/palisade.toml model_range --corner typ,slow,fast,cold -j 2`):

| corner | raw offset error (mV), samples 1 / 2 / 3 | step error (%), samples 1 / 2 / 3 | trim range, least (mV) |
|---|---|---|---|
| typ | 0.174 / 0.080 / 0.355 | 0.54 / 0.46 / 1.76 | 39.4 |
| slow | 0.183 / 0.094 / 0.493 | 0.27 / 0.46 / 1.27 | 44.6 |
| fast | 0.167 / 0.084 / 0.281 | 0.83 / 0.29 / 2.20 | 34.7 |
| cold | 0.164 / 0.029 / 0.282 | 0.99 / 0.69 / 1.82 | 41.5 |

Sample 3 is the worst at every corner in both rows, and its step is missed by 1.3 to 2.2%. The model leaves out the mismatch of the trim step's rppd resistor, the DAC's switches and the bias tree's cascodes, and which of them, if any, explains sample 3 was not found. The slow figure of sample 3 leaves 0.11 mV below the bound.

The review compared the model's step spread of about 5% with about 7% over the 12 CI samples. The statistics now give 5.3% at fast (2.01 mV on 38.2 mV), and the equations predict each of the 12 samples' steps within 2.2%, so we read the 7% as the scatter of a spread estimated from three dice a corner rather than as a missing term.

A model_range run now takes 12 to 20 CPU seconds a sample, against 26 at typ for the servo run that it had before (13 operating points with .ac). The sample's servo holds four operating points (start, mid-scale and both end codes) and the nominal one three (start with round on and off, and mid-scale). The nominal weights of the lower bits are taken as binary multiples of the nominal mid-scale step, because they enter only through their units' errors of a few percent. Against nominal weights from ten more operating points this moved the predicted step by at most 0.14% and the trip point by 1 uV on the 12 samples.

## With the trim path drawn

trim_ref was then resized and drawn, and the DAC drawn, so every finger of both draws its own mismatch and the step's mirrors are larger. In the final CI run (all three drawn blocks extracted) the same rows gave:

| corner | raw offset error (mV), samples 1 / 2 / 3 | step error (%), samples 1 / 2 / 3 | trim range, least (mV) |
|---|---|---|---|
| typ | 0.172 / 0.100 / 0.357 | 0.79 / 0.05 / 0.63 | 45.9 |
| slow | 0.184 / 0.110 / 0.497 | 0.49 / 0.04 / 0.43 | 50.9 |
| fast | 0.160 / 0.110 / 0.282 | 0.90 / 0.13 / 0.99 | 41.3 |
| cold | 0.159 / 0.053 / 0.287 | 0.86 / 0.12 / 0.54 | 50.3 |
| ss_cold_bcs | 0.173 / 0.041 / 0.319 | 0.90 / 0.01 / 0.40 | 39.1 |

The step now agrees within 1% on every sample. The raw offset of sample 3 is still missed by 0.28 to 0.50 mV, with 0.10 mV left below the bound at slow, so the part of its offset that the model does not explain is in the preamp and not in the trim path. ss_cold_bcs is not one of the rows' corners, and its figures come from the same bench, which the row model_trim_range_crossing runs there.

## Samples beyond CI's

The power-down switches moved every later device's mismatch draw, so CI's three seeds became other dice, and fast sample 3 then missed model_step (3.46%). We ran the bench on 20 samples at fast and at cold outside CI, the first command below on the old equations and the second on the new ones:

```
signoff sim signoff/palisade.toml model_range --corner fast,cold --samples 20 -j 3 --out build/f1_work/before
signoff sim signoff/palisade.toml model_range --corner fast,cold --samples 20 -j 3 --out build/f1_work/after1
signoff sim signoff/palisade.toml model_range --corner cold --samples 2 --seed 2 -j 2
```

The last command adds two cold dice (seeds 20001 and 20002), run on the new equations and on a copy with the old ones, because cold samples 5 and 19 give no figure. Their servo's first operating point fails gmin and source stepping, and ngspice's transient operating point had not finished when signoff stopped it, with the old equations and the new alike. Step error (%) of each sample, with samples 1 to 3 being CI's:

| sample | fast, before | fast, after | cold, before | cold, after |
|---|---|---|---|---|
| 1 (CI) | 1.48 | 0.18 | 0.80 | 0.29 |
| 2 (CI) | 0.47 | 0.03 | 0.28 | 0.09 |
| 3 (CI) | 3.46 | 0.02 | 1.96 | 0.02 |
| 4 | 1.01 | 0.76 | 0.93 | 0.85 |
| 5 | 2.79 | 0.34 | no figure | no figure |
| 6 | 0.06 | 0.47 | 0.93 | 0.04 |
| 7 | 2.97 | 0.04 | 0.70 | 0.21 |
| 8 | 2.59 | 0.48 | 1.54 | 0.46 |
| 9 | 4.14 | 0.04 | 3.51 | 0.02 |
| 10 | 0.20 | 0.99 | 0.79 | 0.71 |
| 11 | 0.79 | 0.30 | 1.48 | 0.14 |
| 12 | 3.05 | 0.83 | 2.33 | 0.87 |
| 13 | 2.00 | 0.56 | 2.39 | 0.58 |
| 14 | 2.42 | 0.15 | 1.30 | 0.01 |
| 15 | 1.48 | 0.66 | 1.57 | 0.43 |
| 16 | 4.20 | 0.68 | 4.12 | 0.70 |
| 17 | 1.31 | 0.89 | 0.06 | 0.88 |
| 18 | 3.06 | 0.02 | 4.01 | 0.04 |
| 19 | 0.74 | 0.27 | no figure | no figure |
| 20 | 2.33 | 0.34 | 3.35 | 0.44 |
| 20001 | | | 1.79 | 0.08 |
| 20002 | | | 2.29 | 0.37 |

Over the 17 samples other than CI's at each corner the worst error fell from 4.20% to 0.99% at fast and from 4.12% to 0.88% at cold, and the rms over all samples from 2.4% and 2.2% to 0.5%. The raw offset error fell too, from at most 0.56 mV (rms 0.26 and 0.29 mV) to at most 0.21 mV (rms 0.10 and 0.11 mV), although it grew on 12 of the 38 samples.

### How the terms were found

In a copy of a sample's servo deck we set a group's deltas back to nominal with `alter` (delvto 0, factuo 1, w and l as drawn, and the resistors' nsmm_rsh, nsmm_w and nsmm_l 0) and compared the step's change with the equations' change for the same group. With every group zeroed the deck gives the nominal step exactly. The bias tree accounted for most of the miss (3.3% of fast sample 16), then the DAC's units (2.9% of fast sample 17), the switches (0.9% of cold sample 10) and the step resistor. Finite differences in the zeroed deck then gave the weights, for example 1.61 for the reference current at fast where the old equation had 1, and 0.73 for the pair's tail current. A single unit finger alone showed that 1% more width gives 0.78% more current at fast and 0.91% at cold.

Note that the kit draws each resistor count as gauss(1, 1, ...), which has a mean of one standard deviation. Every rppd piece is therefore about 0.15% high on average, and the statistics draw the counts the same way.

### The terms

| term | in palisade/model.py | worst step error without it, fast / cold (%) |
|---|---|---|
| the bias tree's mirror diodes move the reference and the pair's tail together | `mirrored`, role mirror_diode | 3.17 / 3.31 |
| a device's current against its width and length, from the device alone at its bias | `size_sensitivities` | 3.52 / 1.84 |
| the replica's difference against its gate step and its tail (0.95 and 0.75 at fast, not 1) | `replica_slopes` | 2.10 / 2.14 |
| the pair's gm against its tail current (0.74 at fast, not 1) | `pair_exponent` | 2.02 / 1.97 |
| each bit's two switches move its source node | `switch_shift` | 1.25 / 1.81 |
| the rppd step pieces | `Draw.resistance`, role step_resistor | 1.25 / 1.00 |
| the replica's halves share a fixed tail | `replica_pair` | 1.14 / 1.13 |

The size sensitivities also explain most of what the raw offset missed, because the preamp's 0.13 um cascodes gain about 2.5% of current for 1% more length at fast, where the old equation took a 1% loss. Still left out are the bias tree's cascodes and trim_ref's rhigh level, each worth under 0.2% on the samples probed. The statistics use the same equations. Their trim range spread at fast grew from 1.78 to 2.15 mV (sigma, 1,000,000 samples), and the least range there fell from 36.5 to 34.0 mV.

### CI's samples

`signoff sim signoff/palisade.toml model_range --corner typ,slow,fast,cold,ss_cold_bcs --samples 3 -j 3`, before and after (samples 1 / 2 / 3):

| corner | step error (%), before | step error (%), after | raw offset error (mV), before | raw offset error (mV), after |
|---|---|---|---|---|
| typ | 0.93 / 0.14 / 2.17 | 0.19 / 0.02 / 0.04 | 0.145 / 0.030 / 0.202 | 0.227 / 0.044 / 0.146 |
| slow | 0.55 / 0.02 / 1.16 | 0.16 / 0.14 / 0.06 | 0.225 / 0.056 / 0.238 | 0.257 / 0.059 / 0.203 |
| fast | 1.48 / 0.47 / 3.46 | 0.18 / 0.03 / 0.02 | 0.107 / 0.023 / 0.176 | 0.206 / 0.033 / 0.113 |
| cold | 0.80 / 0.28 / 1.96 | 0.29 / 0.09 / 0.02 | 0.130 / 0.010 / 0.235 | 0.171 / 0.055 / 0.202 |
| ss_cold_bcs | 0.74 / 0.22 / 1.97 | 0.27 / 0.16 / 0.02 | 0.138 / 0.004 / 0.238 | 0.164 / 0.054 / 0.212 |

No single new term moves CI's samples past 3%. Without the size sensitivities fast sample 3 is missed by 2.5%, and without the mirror diodes by 1.2%. The planted fault model_no_mirror_sizes therefore drops both, and fails model_step at fast sample 3 (3.62%) while the other 11 samples stay within 2.4%. The size run and the added reads cost about 1 CPU second a sample, on runs of 11 to 23 CPU seconds.
