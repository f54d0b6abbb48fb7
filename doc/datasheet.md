# palisade datasheet

palisade is a clocked comparator with a self-trimmed input offset, for SG13G2 low-voltage devices.
At power-up its SAR shorts the inputs, searches a 6-bit trim code that nulls the offset, and then freezes it.
After that, `out` is the sign of inp - inn at each rising clock edge, read one clock later.

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it.
"CI sign-off" means `signoff run signoff/palisade.toml` as `.ci/run` calls it, with results in `build/signoff/palisade/spec/table.md`.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA bias current, pushed into the pin |
| inp, inn | input | comparator inputs, common mode 0.05 to 0.3 V |
| clk | input | 10 MHz clock, the latch decides on its rising edge |
| cal | input | high during calibration, ties both preamp inputs to inn |
| code5 .. code0 | input | trim code, binary; raising it raises the trip point |
| round | input | high during the search, lowers the trip point by half a step |
| out | output | 1 when inp - inn is above the trip point |

The SAR (`rtl/sar_cal.sv`) drives cal, code and round through kit buffers, and reads out.
It has clk, rst_n and comp as inputs and cal, code, round and done as outputs.

## Operation

| phase | clocks | what happens |
|---|---|---|
| wait | 32 | bias tree and common-mode feedback start, the preamp settles with its inputs tied |
| search | 6 x 8 | each bit from the MSB down is set, held for 7 clocks and kept if out is 1 |
| release | 2 | round off, then cal low |
| done | - | done high, code frozen until the next reset |

The trip point is (code - 31.25) steps with round off, and half a step lower with round on, so no code puts it exactly at zero.
With round on during the search, the search ends on the highest code whose lowered trip point is below zero, and releasing round leaves the trip point within half a step of zero.

## Performance

Worst figures over the four sign-off corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C; cold: ss, 1.08 V, -40 C) and both input common modes, from the CI sign-off, schematic.

| parameter | condition | limit | worst | unit |
|---|---|---|---|---|
| residual offset after calibration | 4 mismatch samples a corner | at most 1.5 | 0.649 | mV |
| trim step | typ | | 1.27 | mV |
| trim range | fast, either side | at least 30 | 37.8 | mV |
| clock-to-output delay | 2 mV overdrive, slow, flip-flop load | at most 15 | 0.81 | ns |
| preamp DC gain | latch load | at least 40 | 42.0 | dB |
| preamp output time constant | latch load | at most 65 | 58.1 | ns |
| CMFB phase margin | | at least 55 | 66.3 | deg |
| start-up, supply ramp to common mode within 10 mV | -40 C and 125 C | at most 2.0 | 1.52 | us |
| input-referred noise | 125 C, 1 Hz to 100 MHz | at most 400 | 59.2 | uV rms |
| supply current | typ, 10 MHz, output toggling | at most 200 | 135.5 | uA |

The trim step is from the trim bench at typ and vcm 0.3 V. At typ the preamp takes 59 uA, the bias tree 23 uA, the CMFB amplifier 5 uA, trim_ref 17 uA and trim_dac 16 uA (block runs of the schematic).

The noise figure is an estimate from `.noise` of the preamp, integrated from 1 Hz to 100 MHz and divided by the DC gain, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The latch's own noise is divided by the preamp gain and is left out.
The supply current is the analog top and its kit interface cells (buffers and the flip-flop load) with the 10 uA bench current, averaged over 20 clocks after calibration with the output toggling every clock.
The SAR logic itself is simulated in Verilator and is not in that figure; its estimate is 5 uA.

## Plots

![Calibration search and staircase](cal_typ.png)

The left plot shows the code during the search of mismatch sample 1 at typ (vcm 0.3 V), and the right plot the decisions of the staircase that follows, with the residual that `palisade.offset` finds. The search ends on code 33 and the residual is +0.65 mV (schematic).

![Preamp gain](gain_typ.png)

Preamp differential gain with its latch load at typ, vcm 0.3 V, from the gain bench: 45.4 dB and a 54.5 ns output time constant (schematic).

Both plots are written by `make plots` (palisade/plots.py), which reruns those two simulations.
