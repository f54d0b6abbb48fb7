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
