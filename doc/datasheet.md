# palisade datasheet

palisade is a clocked comparator for SG13G2 low-voltage devices that trims its own input offset at power-up.
A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes, and its unit current comes from a replica of the input pair, so one trim step follows the pair's transconductance over process, supply and temperature.
At power-up the SAR (`rtl/sar_cal.sv`) shorts the inputs, searches the code that nulls the offset and then freezes it.
From then on, `out` is the sign of inp - inn against the trimmed trip point at each rising clock edge.

The preamp core (input pair, folding sinks, cascodes, loads and summing resistors), the trim DAC and the trim reference are drawn.
Every figure below names the run that made it and says whether it comes from the extracted blocks (with the other blocks as schematics), from the schematic alone or from the error model.
"CI sign-off" means `signoff run signoff/palisade.toml` as `.ci/run` calls it on a clean clone, and "core sign-off" means `signoff run signoff/preamp_core.toml` in the same run, as the trim_dac and trim_ref configurations are for those blocks.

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

Worst figures over the sign-off corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C; cold: ss, 1.08 V, -40 C, the last three with the passives at their worst case), our own corner ss_cold_bcs (ss, 1.08 V, -40 C with bcs passives, where the trim step is smallest) for the rows that name no corners, and both input common modes, from the CI sign-off. The preamp core, the trim DAC and the trim reference are simulated from their Magic extractions and every other block from its schematic.

| parameter | condition | limit | worst | unit | bench |
|---|---|---|---|---|---|
| wrong decisions after calibration | 32 decisions at +-3 mV, every corner, and shifted by 1.2 mV at slow and cold | 0 | 0 | | function |
| residual offset after calibration | 4 mismatch samples a corner, both vcm | at most 1.5 | 0.848 | mV | cal |
| residual drift, code frozen, 27 C to -40 C and 125 C | typ, 2 mismatch samples | at most 2 (stretch) | 0.301 | mV | drift |
| trim range, negative side | no mismatch | at least 30 | 40.9 | mV | trim |
| trim range, positive side | no mismatch | at least 30 | 41.7 | mV | trim |
| clock-to-output delay | 2 mV overdrive, slow, flip-flop load | at most 15 | 0.84 | ns | delay |
| preamp DC gain | latch load | at least 40 | 41.8 | dB | gain |
| preamp output time constant | latch load | at most 65 | 56.3 | ns | gain |
| CMFB phase margin | | at least 55 | 61.9 | deg | cmfb |
| start-up, supply ramp to common mode within 10 mV of vcm_ref | -40 C and 125 C | at most 2.0 | 1.80 | us | startup |
| input-referred noise | 125 C, 1 Hz to 100 MHz | at most 400 (stretch 250) | 64.4 | uV rms | noise |
| supply current | typ, 10 MHz, output toggling | at most 200 | 136.1 | uA | current |

The core sign-off adds the preamp's gain with the extracted core at each corner (41.8 dB at worst, slow and vcm 0.05 V) and its output time constant at ss, 1.32 V, -40 C, the worst crossing for it (61.8 ns against 65 ns). The start-up bench refuses any run whose output common mode ends more than 10 mV from vcm_ref, and every corner ended within 0.24 mV of it in single-bench runs (see the design note on the static common-mode error of the CMFB loop).

At typ the preamp takes 59 uA, the bias tree 23 uA, the CMFB amplifier 5 uA, trim_ref 15.7 uA and trim_dac about 21.5 uA (block runs of the schematic).
The noise figure is an estimate from `.noise` of the preamp, integrated from 1 Hz to 100 MHz and divided by the DC gain, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The latch's own noise is divided by the preamp gain and is left out.
The supply current is the analog top and its kit interface cells with the 10 uA bench current, averaged over 20 clocks after calibration with the output toggling every clock.
The SAR logic itself is not in that figure, because it runs in Verilator.

## Trim path

The unit current of the trim DAC comes from trim_ref, in which a replica of the input pair sees a 25 mV step (1 uA in an rppd resistor) across its gates. Long-channel NMOS mirrors subtract the replica's branch currents and copy part of the difference into a five-unit PMOS diode that biases the DAC's units. One step is two units over the input pair's transconductance, so it follows that transconductance and the rppd sheet resistance, and nothing else to first order.

The trim bench (DC trip point at each code, round off, vcm 0.3 V, no mismatch) gives this step over the corners and the crossings, with the drawn trim_ref and DAC extracted at the sign-off corners and from the schematic at the crossings, whose trim_ref holds the same resistor pieces as the layout:

| corner or crossing | step (mV) | trim range, minus / plus (mV) |
|---|---|---|
| typ | 1.425 | 48.2 / 49.2 |
| slow | 1.586 | 52.6 / 53.8 |
| fast | 1.285 | 44.1 / 45.0 |
| cold | 1.486 | 53.4 / 55.2 |
| ss, 1.08 V, -40 C, bcs | 1.218 | 41.5 / 42.5 |
| ff, 1.08 V, 125 C, bcs | 1.460 | 48.0 / 49.0 |
| ff, 1.08 V, 125 C, wcs | 1.698 | 57.0 / 58.2 |

The step runs from 1.22 to 1.70 mV, so the trim range is at least 30 mV everywhere with 11 mV to spare at the lowest crossing. At slow (1.59 mV) and at ff, 1.08 V, 125 C with wcs passives (1.70 mV) the step is above the 1.5 mV that the residual was budgeted with. The statistics below put the worst of a million samples at slow at 1.38 mV, and a model fit at that crossing gave a worst residual of 1.38 mV over 100,000 samples (see the design note on the trim step at the cold, low-rppd crossing). Before trim_ref was resized the step ran from 1.06 to 1.50 mV and the range at ss, 1.08 V, -40 C with bcs passives was 35.1 mV.

Both blocks are drawn. The DAC's 65 unit fingers (0.5 um by 4 um) form one common-centroid array of five rows, in which every bit's units and the rounding pair are centred on the bit 0 unit, with a dummy gate on field at each row end. The one-finger steering switches and the code inverters sit in rows below the array. trim_ref holds the reference mirror fingers interleaved over two rows, the replica pair in one ABBAABBA row with end dummies, and the subtraction and copy mirrors as a common-centroid pair of rows with dummies. Each block has its own configuration in the CI sign-off:

| check or row | trim_dac | trim_ref |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS, Magic and netgen | 36 devices and 12 ports match | 23 devices and 4 ports match |
| area | 104.1 x 85.5 um | 57.9 x 112.6 um |
| extracted wiring | 586 fF | 330 fF |
| own row, extracted block | worst bit weight 0.0027 LSB from binary (at most 0.1) at cold, rounding source 0.0042 LSB from half a unit (at most 0.05) at slow | 8 units' current over the replica's gm times its step, 1.06 to 1.14 over the five corners (1.03 to 1.18) |

Magic extracts every finger as its own transistor, so the DAC comes out as 93 transistors against 36 in its schematic, and trim_ref as 41 against 15.

## SAR logic

| check | result | run |
|---|---|---|
| failed checks of the SAR testbench | 0 (limit 0) | Verilator, `sar` bench |
| outputs unknown after reset | 0 (limit 0) | Icarus, `sar` bench |
| routing and DRC violations | 0 (limit 0) | stock OpenROAD flow, `sar_flow` bench |
| worst setup slack, slow and fast, 5% derate | 78.3 ns (limit 0) | routed block with extracted parasitics |
| worst hold slack, slow and fast, 5% derate | 0.090 ns (limit 0) | routed block with extracted parasitics |

The testbench (`tb/sar_cal_tb.sv`) wraps the SAR in a comparator model with a known offset and the one-clock read latency. It sweeps offsets from -50 to +50 mV at steps of 1.07, 1.2 and 1.34 mV, puts offsets 1 uV either side of every rounding boundary, checks the final code, the residual, the order of round, cal and done, and resets the SAR in each phase.
All figures are from the CI sign-off. The flow figures come from the routed block with extracted parasitics, the worst of the slow and fast Liberty corners with a 5% derate, and the flow took 130 s. The flow's KLayout check reports 15 of the kit's global and windowed density rules on a block this small. These are met by fill over the whole chip, so the flow script prints them by name and leaves them out of the violation count.

## Error model

`palisade/model.py` predicts the trim code and the residual of a die from block runs of the same die at the same corner.
Its trip point against the code is the trip point at the start code, measured to about 2 uV (a DC servo on the preamp outputs, plus the latch's own shift found by bisecting the clocked comparator's input), plus each bit's weight.
The lower five bits are measured both above and below mid-scale, because the input pair bends the servo-measured step towards the ends of the range.
The search is the SAR's own, with the rounding unit, the preamp's settling over the four clocks before each read and a Gaussian decision noise sized from `.noise`.

On three shared mismatch samples at each corner the model bench runs the block runs, the model with decision noise off and the same calibration on the transistors, and the model_range bench compares the model's own equations with the same samples:

| row | limit | worst | where |
|---|---|---|---|
| trim code, model against transistors | at most 1 step | 0 steps on all 12 samples | every corner |
| residual, model against transistors | at most 1 mV | 0.054 mV | slow, sample 1 |
| trim range from each sample's end codes, by servo (own row) | at least 30 mV | 41.3 mV | fast, sample 2 |
| the same at ss_cold_bcs (own row) | at least 30 mV | 39.1 mV | sample 2 |
| raw offset at the start code, the model's equations with the sample's device deltas against its servo (own row) | at most 0.6 mV | 0.497 mV | slow, sample 3 |
| mid-scale step, the same (own row) | at most 3% | 0.99% | fast, sample 3 |

| corner | codes (model and transistors) | residuals, model / transistors (mV) | latch shift (uV) |
|---|---|---|---|
| typ | 31, 30, 33 | +0.656 / +0.645, +0.097 / +0.097, +0.037 / +0.047 | -26.6, -48.4, +10.9 |
| slow | 31, 30, 33 | +0.502 / +0.447, -0.245 / -0.251, +0.330 / +0.299 | -39.1, -82.8, +14.1 |
| fast | 30, 30, 33 | -0.566 / -0.608, +0.315 / +0.295, -0.210 / -0.254 | -10.9, -35.9, +10.9 |
| cold | 31, 30, 33 | +0.711 / +0.699, +0.141 / +0.149, +0.076 / +0.099 | +14.1, -48.4, -14.1 |

All figures come from the CI sign-off with the three drawn blocks extracted.
The transistors' residual comes from a staircase with 0.1 mV steps, so it is known to about 0.05 mV, and the model's residual falls within 0.054 mV of it on every sample.
A model run took 46 to 60 CPU seconds of block runs beside its calibration's 55 to 79, and a model_range run 9 to 13.
The model_range bench reads the device deltas that ngspice drew for the sample (delvto, factuo, w and l of every device that the equations use, found in the netlist by their nets), and the equations predict the sample's trip point at the start code and its mid-scale step from them (see the design note on the model's equations against each sample).
The planted fault model_no_sinks leaves the sinks' term out of the raw offset, and then all 12 samples miss by 1.2 to 2.4 mV.

For the statistics the model draws each device's threshold, current factor, width and length from the kit's own mismatch coefficients, and takes the operating points, gain, time constant, noise and bit weights from block runs without mismatch at each corner (schematic, `make model`).
The raw offset is the input pair's, plus the sinks' and loads' current errors over the pair's transconductance, plus the cascodes' errors through the output conductance on their source nodes, plus the latch's offset over the preamp gain, plus the DAC's own imbalance at the start code.
The step is drawn per sample from the replica pair, its drive and its mirrors, and each bit from its unit sources, each finger of a drawn block on its own.
`make model`, 1,000,000 samples a corner with decision noise on (mV):

| corner | before: mean | sigma | worst | after: mean | sigma | worst | within 1.5 mV | codes | trim range: mean | sigma | least | below 30 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | +0.339 | 1.725 | +7.91 | -0.000 | 0.420 | -1.26 | 100% | 25 to 37 | 48.7 | 1.61 | 41.1 | 0 |
| slow | +0.389 | 1.678 | +8.65 | +0.004 | 0.468 | -1.38 | 100% | 26 to 37 | 53.2 | 1.40 | 46.1 | 0 |
| fast | +0.323 | 1.746 | +8.24 | -0.003 | 0.378 | -1.30 | 100% | 25 to 38 | 44.5 | 1.78 | 36.5 | 0 |
| cold | +0.348 | 1.763 | -8.71 | -0.000 | 0.438 | -1.40 | 100% | 26 to 38 | 54.3 | 2.08 | 44.2 | 0 |
| ss_cold_bcs | +0.282 | 1.698 | +8.83 | -0.000 | 0.360 | -1.24 | 100% | 25 to 38 | 42.0 | 1.66 | 33.9 | 0 |

"Before" is the trip point at the power-up code with round on, "after" the trip point once round has fallen.
Every one of the 5,000,000 samples ends within 1.5 mV, with the worst at 1.40 mV (cold), where decision noise has flipped the last bit. None of a million a corner lies outside, which bounds the share outside at 3 in a million (95% confidence), the two-sided tail of a normal distribution beyond 4.6 sigma.
The trim range is half the span of the trip point from code 0 to code 63, round off, and without mismatch it equals the trim bench's at every corner, because the fit servos the end codes as that bench does.
Its mean lies 7.2 sigma above 30 mV at ss_cold_bcs and at least 8.1 sigma above it at the four sign-off corners, and the least of the million samples is 33.9 mV.
The trim range's spread is 2.6 to 4.0% of its mean. The bias tree's two mirror paths alone (the replica's tail and the input pair's tail, 2.1% and 2.45% of the step) would give 3.2%, so larger mirrors there, in a block that is not drawn yet, are what would cut it further.
A die with less range still trims, as long as its offset is inside that range. The raw offset has a sigma of 1.68 to 1.76 mV, so no sample was left outside.
The statistics take about 23 CPU seconds after the block runs, which take about 20 CPU seconds a corner (`make -j5 model`).

## Crossings

The sign-off corners pair slow transistors with slow passives. The crossings that the ranges allow (ss at -40 C with bcs passives, ff at 125 C and 1.08 V with wcs passives, sf and fs at 27 C, and ss at -40 C and 1.32 V with wcs passives) are in `doc/crossings.md`, from `make crossings` with the three drawn blocks extracted. Every figure there meets its row. The tightest are the gain at ff, 1.08 V, 125 C and vcm 0.05 V (40.25 dB against 40 dB), which the larger DAC current at the folded nodes lowered from 40.4 dB, and the output time constant at ss, 1.32 V, -40 C (62.5 ns against 65 ns).

## Plots

`make plots` writes every plot below (palisade/plots.py, palisade/model.py and the layout scripts) and reruns the simulations that they need.

![Calibration search and staircase](cal_typ.png)

The code during the search of mismatch sample 1 at typ (vcm 0.3 V), and the decisions of the staircase that follows, with the residual that `palisade.offset` finds (`python3 -m palisade.cal --corner typ --seed 1`, every block as its schematic). The search ends on code 32 and the residual is -0.55 mV.

![Trip point against the trim code](trip_code.png)

The DC trip point at every code, round off and on, at typ, slow and fast without mismatch (`benches/trip_code.sp` through `signoff sim`, drawn blocks extracted). The mean step is 1.55, 1.69 and 1.41 mV, and the step is smallest at mid-scale, where the search works.

![Preamp gain](gain_typ.png)

Preamp differential gain with its latch load at typ, vcm 0.3 V (gain bench through `signoff sim`, drawn blocks extracted): 45.2 dB and a 53.8 ns output time constant.

![CMFB loop gain and phase](cmfb_typ.png)

The common-mode feedback loop broken at the error amplifier's output with a Tian probe, at typ and vcm 0.3 V (cmfb bench through `signoff sim`, drawn blocks extracted): crossover at 14.6 MHz with 69.0 degrees of phase margin.

![Start-up at both temperature ends](startup_typ.png)

Output common mode after a 1 us supply ramp at typ process and supply, -40 C and 125 C (startup bench through `signoff sim`, drawn blocks extracted). It settles within 10 mV of vcm_ref at 1.44 us and 1.35 us.

![Offset before and after trim](offset_histograms.png)

Offset of 1,000,000 model samples a corner before trim and after calibration (`make model`, fitted to the schematic). The red lines are the 1.5 mV limit.

![Drawn preamp core](preamp_core.png)

The drawn preamp core, 86.2 by 97.4 um. The input pair is in two rows, ABBA over BAAB, with dummies at both ends, and the eight summing segments stand to the right as 32 pieces of 73.25 um, interleaved the same way.

![Drawn trim DAC](trim_dac.png)

The drawn trim DAC, 104.1 by 85.5 um (palisade/layout_dac.py). The unit array is on top, with every bit centred on the bit 0 unit, and the switch and inverter rows below it.

![Drawn trim reference](trim_ref.png)

The drawn trim reference, 57.9 by 112.6 um (palisade/layout_ref.py). The reference mirror and the replica pair share the n-well at the top, and the NMOS mirror rows and the rppd and rhigh pieces follow below.
