# palisade datasheet

palisade is a clocked comparator for SG13G2 low-voltage devices that trims its own input offset at power-up.
A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes, and its unit current comes from a replica of the input pair, so one trim step follows the pair's transconductance over process, supply and temperature.
At power-up the SAR (`rtl/sar_cal.sv`) shorts the inputs, searches the code that nulls the offset and then freezes it.
From then on, `out` is the sign of inp - inn against the trimmed trip point at each rising clock edge.

The preamp core (input pair, folding sinks, cascodes, loads and summing resistors) is drawn.
Every figure below names the run that made it and says whether it comes from the extracted core (with the other blocks as schematics), from the schematic alone or from the error model.
"CI sign-off" means `signoff run signoff/palisade.toml` as `.ci/run` calls it on a clean clone, and "core sign-off" means `signoff run signoff/preamp_core.toml` in the same run.

## Pins

The analog top (`spice/palisade.spice`):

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

The SAR logic drives cal, code and round through kit buffers (sg13g2_buf_1) and reads out:

| port | direction | description |
|---|---|---|
| clk | input | the comparator clock |
| rst_n | input | asynchronous reset, low active; a new calibration starts when it is released |
| comp | input | the comparator output, sampled on each rising edge |
| cal, code[5:0], round | output | to the analog top; reset values 1, 100000 and 1 |
| done | output | high once the code is frozen |

## Operation

The comparator decides on each rising edge and its output settles about 1 ns later, so the SAR, sampling comp on a rising edge, reads the decision of the edge before.

| phase | clocks | what happens |
|---|---|---|
| wait | 15 | bias tree and common-mode feedback start, the preamp settles with its inputs tied |
| search | 6 x 5 | each bit from the MSB down is set, held for 5 clocks and kept if the decision made 4 clocks after the change is 1 |
| release | 2 | round falls, then cal falls and done rises |
| done | - | code frozen until the next reset |

Without mismatch the trip point is (code - 31.25) steps with round off, and half a step lower with round on, so no code puts it exactly at zero.
With the inputs shorted, a 1 means the trip point is still below zero, so the search ends on the highest code whose lowered trip point is below zero.
Releasing round then leaves the trip point within half a step of zero.
For example, a die whose offset puts the trip point at -2.9 mV at the start code (step 1.27 mV) keeps the MSB, drops bits 4 to 2, keeps bit 1 and drops bit 0, and ends on code 34 with a residual of +0.27 mV.

The whole calibration takes 47 clocks from the release of rst_n, 4.7 us at 10 MHz.
The start-up row allows 2 us from the start of a 1 us supply ramp, which is 1 us after the supply is up, and the wait adds 0.5 us to that before the first trial, so rst_n may be released as soon as the supply is up.
Four clocks are 6 output time constants of the preamp at its slowest (65 ns), so a trial that moves the trip point by 5 mV, about where the preamp's output leaves its linear range, leaves less than 15 uV of lag at the read.

## Performance

Worst figures over the four sign-off corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C; cold: ss, 1.08 V, -40 C, the last three with the passives at their worst case) and both input common modes, from the CI sign-off, with the extracted preamp core and every other block as its schematic.

| parameter | condition | limit | worst | unit | bench |
|---|---|---|---|---|---|
| wrong decisions after calibration | 32 decisions at +-3 mV, every corner, and shifted by 1.2 mV at slow and cold | 0 | 0 | | function |
| residual offset after calibration | 4 mismatch samples a corner, both vcm | at most 1.5 | 0.700 | mV | cal |
| residual drift, code frozen, 27 C to -40 C and 125 C | typ, 2 mismatch samples | at most 2 (stretch) | 0.251 | mV | drift |
| trim range, negative side | no mismatch | at least 30 | 37.8 | mV | trim |
| trim range, positive side | no mismatch | at least 30 | 38.5 | mV | trim |
| trim step, code 31 to 32 | typ, vcm 0.3 V | | 1.27 | mV | trim |
| clock-to-output delay | 2 mV overdrive, slow, flip-flop load | at most 15 | 0.83 | ns | delay |
| preamp DC gain | latch load | at least 40 | 42.0 | dB | gain |
| preamp output time constant | latch load | at most 65 | 56.9 | ns | gain |
| CMFB phase margin | | at least 55 | 66.2 | deg | cmfb |
| start-up, supply ramp to common mode within 10 mV of vcm_ref | -40 C and 125 C | at most 2.0 | 1.82 | us | startup |
| input-referred noise | 125 C, 1 Hz to 100 MHz | at most 400 (stretch 250) | 60.0 | uV rms | noise |
| supply current | typ, 10 MHz, output toggling | at most 200 | 135.6 | uA | current |

The CMFB amplifier's NMOS output mirror was lengthened after that run, to cut a static common-mode error of 6 to 8 mV at 125 C (see the design note Static common-mode error of the CMFB loop), and the start-up bench now fails any final error above 10 mV. Single-bench runs with the extracted core since then give a CMFB phase margin of 61.8 deg (fast, vcm 0.05 V), start-up in 1.785 us (slow and cold, -40 C) with every corner ending within 0.24 mV of vcm_ref, and a preamp gain of 41.98 dB (slow, vcm 0.05 V).

The core sign-off adds the preamp's gain with the extracted core at each corner (42.0 dB at worst, slow and vcm 0.05 V) and its output time constant at ss, 1.32 V, -40 C, the worst crossing for it (63.3 ns against 65 ns). The drawn core passes the kit's DRC and matches its schematic in LVS.

At typ the preamp takes 59 uA, the bias tree 23 uA, the CMFB amplifier 5 uA, trim_ref 17 uA and trim_dac 16 uA (block runs of the schematic).
The noise figure is an estimate from `.noise` of the preamp, integrated from 1 Hz to 100 MHz and divided by the DC gain, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The latch's own noise is divided by the preamp gain and is left out.
The supply current is the analog top and its kit interface cells with the 10 uA bench current, averaged over 20 clocks after calibration with the output toggling every clock.
The SAR logic itself is not in that figure, because it runs in Verilator.

## SAR logic

| check | result | run |
|---|---|---|
| failed checks of the SAR testbench | 0 (limit 0) | Verilator, `sar` bench |
| outputs unknown after reset | 0 (limit 0) | Icarus, `sar` bench |
| routing and DRC violations | 0 (limit 0) | stock OpenROAD flow, `sar_flow` bench |
| worst setup slack, slow and fast, 5% derate | 78.3 ns (limit 0) | routed block with extracted parasitics |
| worst hold slack, slow and fast, 5% derate | 0.095 ns (limit 0) | routed block with extracted parasitics |

The testbench (`tb/sar_cal_tb.sv`) wraps the SAR in a comparator model with a known offset and the one-clock read latency. It sweeps offsets from -50 to +50 mV at steps of 1.07, 1.2 and 1.34 mV, puts offsets 1 uV either side of every rounding boundary, checks the final code, the residual, the order of round, cal and done, and resets the SAR in each phase.
All figures are from the CI sign-off. The flow figures come from the routed block with extracted parasitics, the worst of the slow and fast Liberty corners with a 5% derate, and the flow took 89 s. The flow's KLayout check reports 15 of the kit's global and windowed density rules on a block this small. These are met by fill over the whole chip, so the flow script prints them by name and leaves them out of the violation count.

## Error model

`palisade/model.py` predicts the trim code and the residual of a die from block runs of the same die at the same corner.
Its trip point against the code is the trip point at the start code, measured to about 2 uV (a DC servo on the preamp outputs, plus the latch's own shift found by bisecting the clocked comparator's input), plus each bit's weight.
The lower five bits are measured both above and below mid-scale, because the input pair bends the servo-measured step from 1.25 mV at mid-scale to 1.55 mV at the ends of the range.
The search is the SAR's own, with the rounding unit, the preamp's settling over the four clocks before each read and a Gaussian decision noise sized from `.noise`.

On three shared mismatch samples at each corner the model bench runs the block runs, the model with decision noise off and the same calibration on the transistors with the extracted core:

| row | limit | worst | where |
|---|---|---|---|
| trim code, model against transistors | at most 1 step | 0 steps on all 12 samples | every corner |
| residual, model against transistors | at most 1 mV | 0.028 mV | cold, sample 3 |
| the model's trim range from each sample's bit weights (own row) | at least 30 mV | 33.1 mV | fast, sample 3 |

| corner | codes (model and transistors) | residuals, model / transistors (mV) | latch shift (uV) |
|---|---|---|---|
| typ | 31, 30, 33 | +0.632 / +0.648, +0.202 / +0.199, -0.264 / -0.251 | -60.9, +4.7, -26.6 |
| slow | 31, 30, 33 | +0.461 / +0.450, -0.097 / -0.100, +0.016 / -0.000 | -92.2, -4.7, -35.9 |
| fast | 30, 30, 34 | -0.472 / -0.455, +0.387 / +0.397, +0.503 / +0.495 | -48.4, -1.6, -20.3 |
| cold | 31, 30, 33 | +0.664 / +0.651, +0.261 / +0.250, -0.222 / -0.250 | -45.3, +7.8, -17.2 |

The transistors' residual comes from a staircase with 0.1 mV steps, so it is known to about 0.05 mV, and the model's residual falls inside that on every sample.
A model block run took 59 to 86 CPU seconds beside the calibration's 151 to 201.

The table above is from the final CI run. Since then the model_range bench also checks the model's own equations on each sample, and its trim range row takes the sample's end codes instead of its summed bit weights (see the design notes The model's equations against each sample and The model's trim range against the trim bench).
Its servo reads the device deltas that ngspice drew for the sample, the equations below predict the sample's trip point at the start code and its mid-scale step from them, and the sample's own servo gives the figures that they are held to.
These rows come from `signoff sim signoff/palisade.toml model_range --corner typ,slow,fast,cold -j 2`, with the extracted core, not from a CI run:

| row | limit | worst | where |
|---|---|---|---|
| raw offset at the start code, the model's equations against the sample (own row) | at most 0.6 mV | 0.493 mV | slow, sample 3 |
| mid-scale step, the model's equations against the sample (own row) | at most 3% | 2.20% | fast, sample 3 |
| trim range from each sample's end codes (own row) | at least 30 mV | 34.7 mV | fast, sample 3 |

For the statistics the model draws each device's threshold, current factor, width and length from the kit's own mismatch coefficients, and takes the operating points, gain, time constant, noise and bit weights from block runs without mismatch at each corner (schematic, `make model`).
The devices are found in the netlist by their nets, so each finger of a drawn block is drawn on its own, as ngspice draws it.
The raw offset is the input pair's, plus the sinks' and loads' current errors over the pair's transconductance, plus the cascodes' errors through the output conductance on their source nodes, plus the latch's offset over the preamp gain, plus the DAC's own imbalance at the start code.
The step is drawn per sample from the replica pair, its drive and its mirrors, and each bit from its unit sources.
`make model`, 100,000 samples a corner with decision noise on (mV):

| corner | before: mean | sigma | worst | after: mean | sigma | worst | within 1.5 mV | codes | trim range: mean | sigma | least | below 30 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | +0.316 | 1.689 | +7.99 | -0.002 | 0.374 | -1.16 | 100% | 25 to 38 | 42.5 | 1.88 | 33.7 | 0 |
| slow | +0.339 | 1.659 | +7.49 | +0.004 | 0.422 | -1.23 | 100% | 26 to 37 | 47.2 | 1.72 | 40.0 | 0 |
| fast | +0.282 | 1.708 | +7.57 | -0.004 | 0.333 | -1.12 | 100% | 24 to 38 | 38.2 | 2.01 | 30.1 | 0 |
| cold | +0.316 | 1.721 | +7.53 | +0.001 | 0.385 | -1.19 | 100% | 26 to 37 | 45.7 | 2.20 | 35.8 | 0 |

"Before" is the trip point at the power-up code with round on, "after" the trip point once round has fallen.
Every sample ends within 1.5 mV at every corner, with the worst at 1.23 mV (slow).
The trim range is half the span of the trip point from code 0 to code 63, round off. Without mismatch it equals the trim bench's at every corner (42.5, 47.2, 38.2 and 45.7 mV), because the fit servos the end codes as that bench does.
At fast no sample fell under 30 mV and the least was 30.1 mV, while a normal fit puts 0.0024% there. The step's spread of about 5% comes from the replica, its drive, its mirrors and the two bias paths, and on each of the 12 samples above the equations gave the step within 2.2% of the sample's servo.
A die with less range still trims, as long as its offset is inside that range. The raw offset has a sigma of 1.66 to 1.72 mV, so no sample of the 100,000 was left outside.
The statistics take about two seconds after the block runs, which take 52 to 64 CPU seconds a corner (`make -j2 model`).

## Crossings

The sign-off corners pair slow transistors with slow passives. The crossings that the ranges allow (ss at -40 C with bcs passives, ff at 125 C and 1.08 V with wcs passives, sf and fs at 27 C, and ss at -40 C and 1.32 V with wcs passives) are in `doc/crossings.md`, from `make crossings` with the extracted core. Every figure there meets its row. The tightest are the gain at ff, 1.08 V, 125 C and vcm 0.05 V (40.4 dB against 40 dB) and the output time constant at ss, 1.32 V, -40 C (63.3 ns against 65 ns).

## Plots

`make plots` writes every plot below (palisade/plots.py, palisade/model.py and palisade/layout.py) and reruns the simulations that they need.

![Calibration search and staircase](cal_typ.png)

The code during the search of mismatch sample 1 at typ (vcm 0.3 V), and the decisions of the staircase that follows, with the residual that `palisade.offset` finds (`python3 -m palisade.cal --corner typ --seed 1`, every block as its schematic). The search ends on code 33 and the residual is +0.65 mV.

![Trip point against the trim code](trip_code.png)

The DC trip point at every code, round off and on, at typ, slow and fast without mismatch (`benches/trip_code.sp` through `signoff sim`, extracted core). The mean step is 1.35, 1.50 and 1.21 mV, and the step is smallest at mid-scale, where the search works.

![Preamp gain](gain_typ.png)

Preamp differential gain with its latch load at typ, vcm 0.3 V (gain bench through `signoff sim`, extracted core): 45.4 dB and a 54.1 ns output time constant.

![CMFB loop gain and phase](cmfb_typ.png)

The common-mode feedback loop broken at the error amplifier's output with a Tian probe, at typ and vcm 0.3 V (cmfb bench through `signoff sim`, extracted core): crossover at 15.5 MHz with 72.7 degrees of phase margin.

![Start-up at both temperature ends](startup_typ.png)

Output common mode after a 1 us supply ramp at typ process and supply, -40 C and 125 C (startup bench through `signoff sim`, extracted core). It settles within 10 mV of vcm_ref at 1.26 us and 1.56 us.

![Offset before and after trim](offset_histograms.png)

Offset of 100,000 model samples a corner before trim and after calibration (`make model`, fitted to the schematic). The red lines are the 1.5 mV limit.

![Drawn preamp core](preamp_core.png)

The drawn preamp core, 86.2 by 97.4 um. The input pair is in two rows, ABBA over BAAB, with dummies at both ends, and the eight summing segments stand to the right as 32 pieces of 73.25 um, interleaved the same way.
