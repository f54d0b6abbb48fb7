# Trim step at the cold, low-rppd crossing

The review of the built specification found that the trim step did not follow the input pair at ss, 1.08 V, -40 C with bcs passives. The trim bench gave 35.1 mV of range there against 37.8 mV at fast, although the rppd step differs by only 2% between the two, and the statistics of `make model` never ran at that crossing.

## Cause

We printed the operating point of the trim testbench at code 31 in a scratch copy of benches/trim.sp, with the schematic of the preamp core, at each corner. The step is 2 units over the input pair's gm, so it splits into three factors: the rppd gate step, the replica's current difference over that step against its share of the pair's gm, and the copy ratio of the unit current out of the difference diode.

| corner | gate step (mV) | replica difference / (step * gm/4) | copy ratio (0.5 ideal) | copy drain / diode (V) |
|---|---|---|---|---|
| typ | 25.77 | 0.975 | 0.506 | 0.370 / 0.336 |
| fast | 23.21 | 0.962 | 0.505 | 0.355 / 0.326 |
| ss, 1.08 V, -40 C, bcs | 22.74 | 0.977 | 0.481 | 0.298 / 0.401 |
| ff, 1.08 V, 125 C, wcs | 29.12 | 0.988 | 0.520 | 0.384 / 0.253 |

The replica tracked the pair within 1.5% over every corner, and the ratio of its small-signal gm to the pair's stayed within 0.976 to 0.995 of the W/L ratio. The cold corners are lowest because the 25 mV step compresses the replica's current difference by about 1.4% more at -40 C than at 125 C. The copy ratio did not track. Its cascode gate sits on the replica's source node, so the copy's drain follows the rhigh level and two NMOS gate voltages, while the diode's drain is one NMOS gate voltage. At ss, 1.08 V, -40 C with the low rhigh level the copy's drain sat 0.10 V under the diode's and the ratio fell by 4%, and at ff, 125 C it sat 0.13 V over and the ratio rose by 4%. The L=4u copy moves by about 40% per volt of drain difference there.

The two suspects of the review were checked on the new sizing. Lengthening the replica from 1 um to 1.5 um and 2 um moved its tracking by under 1% at every corner and left the spread over corners unchanged. Its drain sits 0.3 to 0.4 V under its source, against 0.5 to 0.6 V for the input pair, and its gm ratio shows no corner trend from it.

## Fix

The range at the crossing is set by the rppd step (22.7 mV there against 25.8 mV at typ), by the copy ratio, and by the step's mismatch spread. The rppd spread is what the step is built on, so the fix raises the nominal step, cuts the spread, and takes what tracking the headroom at 1.08 V allows.

- The replica is 4 fingers a side of 20.8 um by 2 um (was 8 fingers of 6.5 um by 1 um) at the pair's current per square, on an 8 uA tail (was 10 uA). That doubles its gate area per microampere and halves its offset against the step.
- The subtraction and copy mirrors are 8 um by 8 um fingers (were 4 um long), so each mirror's spread is about 0.4%. Equal fingers sit in one common-centroid row pair.
- The copy is one 9.9 um finger against the diode's two 8 um fingers, which sets the step at typ to 1.43 mV (was 1.27 mV).
- The rppd and rhigh resistors are four series pieces each, in the schematic as in the layout, because the pieces' heads add 1.4% to the step.

trim_ref now draws about 15.6 uA at typ (5 uA reference, 8 uA tail, 1 uA drive and 1.6 uA unit diode), where it drew 17.4 uA.

Three ways of holding the copy's drain at the diode's were tried and dropped. A matched cascode on the diode with its gate on the replica's source node went into triode, because the diode's gate sits below the cascode's source. Self-cascodes (an upper device on every mirror gate) left the copy ratio spread at 5.6%, and cascodes gated from the subtraction diode left the lower devices at a few millivolts of drain voltage and pushed the replica's drains into triode. The copy still loses about 3% at the crossing against typ.

## Results

Trim testbench at vcm 0.3 V (`signoff sim signoff/palisade.toml trim --corner CORNER --at vcm=0.3`, with a configuration of the crossings for the last two rows). Before is the schematic of the old trim_ref, after the extracted trim_ref at the sign-off corners and its schematic at the crossings, which simulate the same step since the schematic holds the drawn resistor pieces.

| corner | step before (mV) | range before (mV) | step after (mV) | range after (mV) |
|---|---|---|---|---|
| typ | 1.268 | 42.1 / 42.9 | 1.425 | 48.2 / 49.2 |
| slow | 1.426 | 46.7 / 47.7 | 1.586 | 52.6 / 53.8 |
| fast | 1.129 | 37.8 / 38.5 | 1.285 | 44.1 / 45.0 |
| cold | 1.304 | 45.1 / 46.3 | 1.486 | 53.4 / 55.2 |
| ss, 1.08 V, -40 C, bcs | 1.057 | 35.1 / 35.9 | 1.218 | 41.5 / 42.5 |
| ff, 1.08 V, 125 C, bcs | 1.244 | 40.3 / 41.1 | 1.460 | 48.0 / 49.0 |
| ff, 1.08 V, 125 C, wcs | 1.496 | 49.3 / 50.3 | 1.698 | 57.0 / 58.2 |

The ranges are the negative and positive sides. The ratio of the step at the crossing to the step at fast went from 0.936 to 0.948. The step now runs from 1.22 mV to 1.70 mV over the corners and crossings, so at ff, 1.08 V, 125 C with wcs passives it is above the 1.5 mV that the residual was budgeted with. That crossing is not among the corners of the statistics below. A scratch fit there (the error model's fit and statistics with that corner added for the run only) gave a residual sigma of 0.50 mV and a worst residual of 1.38 mV over 100,000 samples, every one within 1.5 mV, and a trim range of 54.1 mV with a sigma of 1.46 mV.

`make crossings` was run again for every bench after the change, with the extracted trim_ref in each whole-circuit and bench run, and met every row (doc/crossings.md). The least trim range over the crossings is now 40.9 mV (was 34.66 mV), at ss, 1.08 V, -40 C with bcs passives and vcm 0.05 V. The larger DAC current at the folded nodes lowered the preamp gain at ff, 1.08 V, 125 C with wcs passives from 40.41 dB to 40.28 dB, against its 40 dB limit.

## Statistics

`make model` fits the block runs at the four corners and at ss_cold_bcs, the project's own corner for the crossing, and draws 100,000 samples a corner with decision noise on (schematic fit, whose trim_ref simulates the same step as its extraction). The margin is the mean trim range less 30 mV, over its sigma.

| corner | range mean (mV) | range sigma (mV) | least (mV) | margin (sigma) | residual sigma (mV) | residual worst (mV) | within 1.5 mV |
|---|---|---|---|---|---|---|---|
| typ | 45.44 | 1.53 | 38.7 | 10.1 | 0.421 | -1.378 | 100% |
| slow | 50.43 | 1.36 | 44.3 | 15.0 | 0.468 | -1.293 | 100% |
| fast | 41.05 | 1.67 | 33.7 | 6.6 | 0.379 | -1.135 | 100% |
| cold | 47.73 | 1.85 | 39.7 | 9.6 | 0.437 | -1.352 | 100% |
| ss_cold_bcs | 38.89 | 1.57 | 32.2 | 5.7 | 0.360 | -1.070 | 100% |

Before the fix the range sigma was 1.72 to 2.08 mV (3.8% to 5.4%), and it is now 1.36 to 1.85 mV (2.7% to 4.1%). The model's terms at ss_cold_bcs, as a share of the step, are 1.34% from the replica pair, 0.82% from the drive, 1.06% from the subtraction mirror, 1.18% from the copy and 0.74% from the unit diode. The largest two are outside trim_ref. The bias tree's reference path (xnref against the preamp tail's path) gives 2.11% and the tail path (xntail, the bias tree's xptail and the preamp's xmt1) gives 2.45%, so the step's spread cannot fall below about 3.2% without larger bias tree mirrors.

The own row model_trim_range_crossing holds the model's range on 3 mismatch samples at ss_cold_bcs (`signoff sim signoff/palisade.toml model_range --corner ss_cold_bcs --samples 3 -j 2`, extracted trim_ref and preamp core), where it gave 36.5 to 39.8 mV.
