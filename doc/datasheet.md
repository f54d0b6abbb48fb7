# palisade datasheet

palisade is a clocked comparator with a self-trimmed input offset, for SG13G2 low-voltage devices.
At power-up its SAR shorts the inputs, searches a 6-bit trim code that nulls the offset, and then freezes it.
After that, `out` is the sign of inp - inn at each rising clock edge, read one clock later.

The preamp core (input pair, folding sinks, cascodes, loads and summing resistors) is drawn. Every figure below names the run that made it and says whether it comes from the extracted core, with the other blocks as schematics, or from the schematic alone.
"CI sign-off" means `signoff run signoff/palisade.toml` as `.ci/run` calls it, with results in `build/signoff/palisade/spec/table.md`, and "core sign-off" means `signoff run signoff/preamp_core.toml` in the same CI run.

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

Worst figures over the four sign-off corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C; cold: ss, 1.08 V, -40 C) and both input common modes, from the CI sign-off, with the extracted preamp core and every other block as its schematic.

| parameter | condition | limit | worst | unit |
|---|---|---|---|---|
| residual offset after calibration | 4 mismatch samples a corner | at most 1.5 | 0.700 | mV |
| residual drift, code frozen, 27 C to -40 C and 125 C | typ, 2 mismatch samples | at most 2 (stretch) | 0.251 | mV |
| trim step | typ | | 1.27 | mV |
| trim range | fast, either side | at least 30 | 37.8 | mV |
| clock-to-output delay | 2 mV overdrive, slow, flip-flop load | at most 15 | 0.83 | ns |
| preamp DC gain | latch load | at least 40 | 42.0 | dB |
| preamp output time constant | latch load | at most 65 | 56.9 | ns |
| CMFB phase margin | | at least 55 | 66.2 | deg |
| start-up, supply ramp to common mode within 10 mV of vcm_ref | -40 C and 125 C | at most 2.0 | 1.82 | us |
| input-referred noise | 125 C, 1 Hz to 100 MHz | at most 400 | 60.0 | uV rms |
| supply current | typ, 10 MHz, output toggling | at most 200 | 135.6 | uA |

The core sign-off adds the preamp's gain with the extracted core at each corner (42.0 dB at worst, slow and vcm 0.05 V) and its output time constant at ss, 1.32 V, -40 C, the worst crossing for it (63.3 ns against 65 ns). The drawn core passes the kit's DRC and matches its schematic in LVS.

The trim step is from the trim bench at typ and vcm 0.3 V. At typ the preamp takes 59 uA, the bias tree 23 uA, the CMFB amplifier 5 uA, trim_ref 17 uA and trim_dac 16 uA (block runs of the schematic).

The noise figure is an estimate from `.noise` of the preamp, integrated from 1 Hz to 100 MHz and divided by the DC gain, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The latch's own noise is divided by the preamp gain and is left out.
The supply current is the analog top and its kit interface cells (buffers and the flip-flop load) with the 10 uA bench current, averaged over 20 clocks after calibration with the output toggling every clock.
The SAR logic itself is simulated in Verilator and is not in that figure; its estimate is 5 uA.

## Crossings

The sign-off corners pair slow transistors with slow passives. The crossings that the ranges allow (ss at -40 C with bcs passives, ff at 125 C and 1.08 V with wcs passives, sf and fs at 27 C, and ss at -40 C and 1.32 V with wcs passives) are in `doc/crossings.md`, from `make crossings` with the extracted core. Every figure there meets its row. The tightest are the gain at ff, 1.08 V, 125 C and vcm 0.05 V (40.4 dB against 40 dB) and the output time constant at ss, 1.32 V, -40 C (63.3 ns against 65 ns).

## Plots

![Calibration search and staircase](cal_typ.png)

The left plot shows the code during the search of mismatch sample 1 at typ (vcm 0.3 V), and the right plot the decisions of the staircase that follows, with the residual that `palisade.offset` finds (`make plots`, every block as its schematic). The search ends on code 33 and the residual is +0.65 mV.

![Preamp gain](gain_typ.png)

Preamp differential gain with its latch load at typ, vcm 0.3 V, from the gain bench with the extracted core (`make plots`): 45.4 dB and a 54.1 ns output time constant.

![Drawn preamp core](preamp_core.png)

The drawn preamp core, 86.2 by 97.4 um. The input pair is in two rows, ABBA over BAAB, with dummies at both ends, and the eight summing segments stand to the right as 32 pieces of 73.25 um, interleaved the same way.

All three plots are written by `make plots` (palisade/plots.py and palisade/layout.py), which reruns the two simulations.
