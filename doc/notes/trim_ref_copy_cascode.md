# trim_ref's copy cascode

The copy that pulls vb_dac (xnout, 9u/9u) has a cascode (xncas, 7.8u/1u) that holds the copy's drain (out_low) and the copy ratio with it, while vb_dac moves from 0.43 V (cold) to 0.80 V (fast). Both devices sit under vb_dac, so they share at most 0.43 V, and both must stay saturated with 50 mV to spare at every corner and crossing.

The cascode's gate (cas_g) is set by its own bias branch. Two more 1 uA fingers of the reference mirror feed a diode of two 7.8u/1u fingers, the cascode's own size and length, which stands on a string of 20 rppd pieces (0.5u by 12.425u, 124 kOhm in all) to vss. The NMOS threshold cancels between the bias diode and the cascode, and out_low is about 2 uA times the string, less the small gate-voltage difference of the two devices. That puts out_low at 0.21 to 0.27 V at -40 C and 0.23 to 0.29 V at 125 C over every crossing, inside the window that the two saturation voltages leave.

## Why the first attempts fell short

The first cascode had its gate on the replica's source node `common`, so out_low followed the replica's gate level, which the rhigh level resistor moves by about 0.1 V between bcs and wcs passives. It was in triode at cold and at fs, 1.08 V, -40 C with wcs passives. A single long NMOS diode on a 1 uA finger (the usual wide-swing bias) cancels the threshold but leaves out_low roughly proportional to absolute temperature, since the cascode runs in weak inversion. Every diode size then either starved the copy at -40 C or the cascode at 125 C.

The window for out_low is set by the devices' saturation voltages, and these sit near their weak-inversion floor (about 0.11 V at -40 C and 0.17 V at 125 C for the copy, 0.09 and 0.15 V for the 7.8u cascode). Widening the mirror rows does not help. At twice the width the copy's saturation voltage dropped by only 12 mV, while the diode's gate voltage (node y) fell by 50 mV and put the subtraction mirror (xnmirror, drain on y) in triode at 125 C, which raised unit_tracking to 1.57 at one crossing. The mirror rows went the other way instead, to 7u by 9u fingers of the same gate area, which lifts x and y a little and narrows the tracking's spread over temperature.

The copy ratio moves with out_low against y by about 4% per 100 mV, even at L=8u in this kit. With both devices saturated, out_low must sit below y at cold and above it at hot, so the ratio rises with temperature, as the replica's own part of the figure does. Holding out_low flat keeps that rise no larger than before. The copy was set to 9u (ratio about 0.7 of the difference) so that the tracking stays centred as before.

## Results

Over the 40 crossings of process (tt, ss, ff, sf, fs), supply (1.08 and 1.32 V), temperature (-40 and 125 C) and passives (bcs and wcs), plus typ, from the operating point of the trim_ref bench on the extracted block (`PYTHONPATH=. python3 build/h_f3/explore.py NAME NETLIST xnout xncas`, not committed):

| | before | after |
|---|---|---|
| copy spare (vds less vdsat), worst | 32 mV at sf, 1.08 V, 125 C, bcs | 55 mV at ss, 1.08 V, 125 C, bcs |
| cascode spare, worst | -65 mV at fs, 1.08 V, -40 C, wcs | 75 mV at ss, 1.08 V, 125 C, wcs |
| unit_tracking over the 41 runs | 1.055 to 1.257 | 1.064 to 1.257 |

unit_tracking at the five corners of `signoff run signoff/trim_ref.toml`, on the extracted block:

| corner | before | after |
|---|---|---|
| typ | 1.111 | 1.125 |
| slow | 1.100 | 1.133 |
| fast | 1.132 | 1.136 |
| cold | 1.056 | 1.064 |
| ss_cold_bcs | 1.056 | 1.081 |

The bias branch adds 2 uA to trim_ref's current. Its rppd pieces carry mismatch like the step's, but a 1% error in out_low moves the copy ratio by only about 0.1%.
