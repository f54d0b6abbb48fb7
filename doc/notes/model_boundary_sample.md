# A sample on a rounding boundary

The model bench compares the model's calibration of a sample with the transistors' (rows model_trim_code and model_residual). Two codes that differ by one leave residuals about a step apart, so a sample whose trip point lies within the model's own error of a rounding boundary misses the 1 mV residual row while its code agrees within a step. The plan keeps such a sample as a listed miss, and takes every figure that the model can take from the sample's own transistors to keep the case rare.

After the power-down switches drew every sample anew, fast sample 1 parted. The model ended on code 33 with a residual of +0.600 mV, the transistors on code 32 with -0.650 mV (1.250 mV apart). The servo put the sample's trip point at code 33 with round on at +18.8 uV, and the latch's shift at -67 uV, so the model saw -48 uV, below zero, and kept bit 0. The transistors dropped it.

Two attempts looked for the difference in the latch, on the sample's own extracted netlist from the CI run (the model's latch deck, outside the repository):

| latch shift at code 33 | |
|---|---|
| from a fresh operating point, four clock edges (as the model measures it at code 32) | -67.2 uV |
| after five clocks at code 34, then four at code 33 (the SAR's own path into bit 0) | -64.1 uV |

Both agree with the model within 3 uV, so the 48 uV are not the latch's. What differs, and was not run down further, is the calibration itself. Its inputs are tied to inn through the calibration switches, while the model's servo and latch runs hold cal low and drive inp and inn from the bench, so any offset that the closed switches add (their charge injection and the kickback that reaches the inputs through them) is not in the model. The row stays as a listed miss in signoff/pending, with its figure. The other eleven samples agree within 0.007 to 0.108 mV.

An earlier miss, slow sample 1 with a latch shift of -198 uV, came from the clock-gating cell and is in the design note on the gated latch clock.
