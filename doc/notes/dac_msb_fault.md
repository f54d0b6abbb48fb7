# The DAC's planted MSB fault

dac_msb_half (the MSB drawn with 16 of its 32 units) left 29.97 mV of trim range at ss_cold_bcs, so it was caught by 0.03 mV, and once the power-down switches drew every sample anew the model's trim range caught it on no sample at all.

The first replacement swapped the MSB's two steering gates in the schematic and the layout alike. It collapsed the range to about a step (-0.30 mV on trim_range_plus at ss_cold_bcs), but on typ sample 3 the model's servo found no operating point at the start code, where that DAC puts the trip point near -45 mV: gmin and source stepping failed and the transient operating point stopped with "timestep too small" under every integration setting that the runner tries. A run that gives no figure catches nothing, so the fault failed in the CI sign-off.

The fault is now dac_msb_four_units: the MSB keeps only its four middle-row fingers, in the layout and the schematic alike. Its trip points stay within the servo's reach, and the range falls to about 55% of its design value (21.95 mV on trim_range_plus at ss_cold_bcs, and 22.9 to 28.8 mV on all 12 samples of the model's trim range in the final CI run).
