# palisade datasheet

palisade is a clocked comparator for SG13G2 low-voltage devices that trims its own input offset at power-up.
A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes, and its unit current comes from a replica of the input pair, so one trim step follows the pair's transconductance over process, supply and temperature.
At power-up the SAR (`rtl/sar_cal.sv`) shorts the inputs, searches the code that nulls the offset and then freezes it.
From then on, `out` is the sign of inp - inn against the trimmed trip point at each rising clock edge.
The mode logic around the SAR (`rtl/palisade_ctrl.sv`) adds what a motor driver's overcurrent and window detectors expect: power-down and wake-up, recalibration on request, a stored code loaded in place of the search and read back, hysteresis, a decision filter and blanking of the PWM's switching edges.

The preamp core (input pair, folding sinks, cascodes, loads and summing resistors), the trim DAC and the trim reference are drawn.
Every figure below names the run that made it and says whether it comes from the extracted blocks (with the other blocks as schematics), from the schematic alone or from the error model.
"CI sign-off" means `signoff run signoff/palisade.toml` as `.ci/run` calls it on a clean clone, and "core sign-off" means `signoff run signoff/preamp_core.toml` in the same run, as the trim_dac and trim_ref configurations are for those blocks.

## Pins

The analog top (`spice/palisade.spice`):

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA bias current, pushed into the pin; steered to vss in power-down |
| enable | input | high powers the comparator; low cuts every bias current and stops the latch clock |
| inp, inn | input | comparator inputs, common mode 0.05 to 0.3 V |
| clk | input | 10 MHz clock, the latch decides on its rising edge |
| cal | input | high during calibration, ties both preamp inputs to inn |
| code5 .. code0 | input | trim code, binary; raising it raises the trip point |
| round | input | lowers the trip point by half a step |
| out | output | 1 when inp - inn is above the trip point |

The mode logic (`rtl/palisade_ctrl.sv`, with `rtl/sar_cal.sv` inside) drives enable, cal, code and round through kit buffers (sg13g2_buf_1) and reads out. Every input but clk, rst_n and enable is synchronous to clk, and every output is a flip-flop.

| port | direction | description |
|---|---|---|
| clk | input | the comparator clock |
| rst_n | input | asynchronous reset, low active |
| comp | input | the comparator output, sampled on each rising edge |
| enable | input | asynchronous; low powers the comparator down, high wakes it |
| recal | input | a rising edge starts a new calibration |
| hyst[1:0] | input | hysteresis of 0, 1, 2 or 4 trim steps |
| filter[1:0] | input | the flag changes after 1, 2, 4 or 8 equal decisions in a row |
| blank | input | while high, and for 2 clocks after, decisions are discarded and the flag holds |
| trim_load | input | high on an edge loads trim_in[5:0] as the frozen code, without a search |
| trim_in[5:0] | input | the stored code |
| power | output | the analog top's enable |
| cal, code[5:0], round | output | to the analog top; reset values 1, 100000 and 0 |
| done | output | high while a valid code is held (frozen by a search or loaded) |
| ready | output | high once done and the comparator is awake and settled |
| flag | output | the filtered and blanked decision; low while ready is low |
| trim_code[5:0] | output | the frozen code, whatever the hysteresis, for the chip's test and for storing |

## Operation

The comparator decides on each rising edge and its output settles 1.14 ns later at slow and 0.37 to 0.42 ns later at fast (delay bench, every cell extracted, with the clock-gating cell and its buffer in the clock path), so the logic, sampling comp on a rising edge, reads the decision of the edge before. The logic's timing constraints take comp's earliest change as 0.25 ns after the edge, under the fastest of these.

After reset with enable high, power rises on the second clock edge, through the two flip-flops that synchronize enable, and the search starts at once:

| phase | clocks | what happens |
|---|---|---|
| wait | 15 | bias tree and common-mode feedback start, the preamp settles with its inputs tied |
| search | 6 x 5 | each bit from the MSB down is set, held for 5 clocks and kept if the decision made 4 clocks after the change is 1 |
| release | 2 | round falls, then cal falls and done and ready rise |
| done | - | code frozen until the next reset, recal or trim_load |

Without mismatch the trip point is (code - 31.25) steps with round off, and half a step lower with round on, so no code puts it exactly at zero.
With the inputs shorted, a 1 means the trip point is still below zero, so the search ends on the highest code whose lowered trip point is below zero.
Releasing round then leaves the trip point within half a step of zero.
For example, a die whose offset puts the trip point at -2.9 mV at the start code (step 1.27 mV) keeps the MSB, drops bits 4 to 2, keeps bit 1 and drops bit 0, and ends on code 34 with a residual of +0.27 mV.

The whole calibration takes 49 clocks from the release of rst_n, 4.9 us at 10 MHz, two more than the SAR alone for the synchronizer.
The start-up row allows 2 us from the start of a 1 us supply ramp, which is 1 us after the supply is up, and the wait adds 0.5 us to that before the first trial, so rst_n may be released as soon as the supply is up.
Four clocks are 6 output time constants of the preamp at its slowest (65 ns), so a trial that moves the trip point by 5 mV, about where the preamp's output leaves its linear range, leaves less than 15 uV of lag at the read.

## Modes

All mode timing is in clocks of clk, counted from the edge that first samples the input.

**Power-down.** With enable low the bias tree steers the bench current from ibias to vss (ibias then sits 5 to 11 mV above vss), pulls its mirror and NMOS cascode gates to vss and its PMOS gates to vdd, opens the vcm_ref divider, and the CMFB amplifier's output is held at vss. Every mirror device of the bias tree also has a footer switch of its own in its source, so that no off mirror has the supply across it. The preamp, the CMFB amplifier, trim_ref and the DAC then carry no current, and the kit's clock-gating cell (sg13g2_lgcp_1, buffered by a sg13g2_buf_4 because its own output edges the latch's clock too slowly) holds the latch clock low, so the StrongARM stays in its reset phase and the SR latch keeps its last decision. power follows enable two clocks later, and ready and flag fall with it. A search that is running is aborted and its code marked invalid (done low), so the next wake-up calibrates again. The logic then stops its own clocks: the free clock reaches only one gating cell, which enable itself opens again, and the rest of the logic sits behind a second gate that opens only once enable has passed the synchronizer. A recal or trim_load in power-down opens the second gate for the edges that take it.

**Wake-up.** When power rises with a valid code, the logic waits 18 clocks for the bias tree and the common-mode feedback and then raises ready, 20 clocks (2.0 us) after enable rose. Without a valid code, or with a recal pending, it runs the whole calibration instead, whose 15-clock wait covers the same start-up. The first right decision came 0.30 us after enable rose in the runs below, on the first edge of the ungated latch clock. That first decision can also be wrong, because the preamp outputs can still sit near vdd then, and the next few decisions can be wrong too (up to 0.599 us after enable, at ss, 1.08 V, -40 C with bcs passives in the crossings), so decisions are to be used once ready has risen. The output common mode takes longer (1.43 us at cold, the design note on power-down), and ready waits for it.

**Recalibration.** A rising edge of recal while ready starts a new search (ready and flag fall, cal rises), which takes 47 clocks and writes the new code at its end. A recal while enable is low waits for the wake-up, and one during a search is ignored.

**Trim load and read-back.** trim_code always reads the frozen code, which a finished search or trim_load writes and nothing else. trim_load high on an edge writes trim_in, marks the code valid, cancels a pending recal and aborts a running search, and ready follows 18 clocks later. While enable is low the code is written and used from the wake-up on. A code read back on trim_code with hysteresis on and loaded again gives the same applied codes as before.

**Hysteresis.** The applied code follows the frozen code c through the flag. With the flag low the trip point is raised by half the setting, and with it high lowered by the same amount: (c+1, round on) and (c, round on) for one step, c+1 and c-1 for two, c+2 and c-2 for four, each with round off. A code outside 0 to 63 is clamped. The hysteresis is therefore a whole number of trim steps and tracks the step over process, supply and temperature. The search always runs with hysteresis off.

**Filter and blanking.** The flag changes after 1, 2, 4 or 8 decisions in a row that differ from it. While blank is high, and for 2 clocks after it falls, the decisions are discarded and the flag, the filter's count and the hysteresis hold. One clock covers the read latency (the decision read on the first edge after blank was made inside it) and one the preamp's recovery from the spike. Hysteresis follows the flag and never the raw decision, so a blanked spike cannot move the trip point, and the SAR reads the raw decision, never the flag.

These rows ride on the end of the function runs, after the 32 decisions, and in the hysteresis runs. The figures are the CI sign-off's, with every cell extracted:

| row | condition | limit | worst | where |
|---|---|---|---|---|
| power-down current, the IP's own (analog supply, gating cells, kit buffers and the logic's share), clock running | every corner | at most 1 uA | 1.257 uA, missed and listed (0.831 uA at slow, the worst of the rest) | ff_hot_bcs |
| wake-up, enable rising to the first right decision at +-2 mV about zero | slow and cold | at most 2.0 us | 0.299 us in the CI runs, and 0.599 us at ss, 1.08 V, -40 C with bcs passives (crossings) | slow and cold |
| flags after a blanked 20 mV, 200 ns spike, input 1 mV below zero, hysteresis of four steps | slow and cold | 0 | 0 | |
| reads after blank falls that still carry the spike | slow and cold | at most 2 (the logic's K) | 1 | slow and cold |
| hysteresis at the four-step setting against four mid-scale steps | typ and cold | within 30% | 0.50% | typ |

The wake-up bound is the start-up row's 2.0 us, because a wake-up repeats the start-up of the bias tree and the common-mode feedback with the supply already up, and ready rises 2.0 us after enable. The function runs have no mismatch, so the calibrated code sits within about two codes of mid-scale and the DAC's own recovery, which brings its unit current within 1% at 1.08 us at cold, moves the trip point little there. The steered bench current (10.0 uA) is counted apart. Verilator draws no current, so the figure adds the logic's share from the flow's power report at 10 MHz with every input still (flow/logic_power_down.toml, written by `make flow`): 0.21 uA with the typical Liberty, 0.47 uA with the slow one and 0.28 uA with the fast one, most of it leakage, and the largest is added at every corner. The hysteresis staircase runs from -5 to +5 mV and back in 0.25 mV steps, one a clock, so each trip point is known to about 0.15 mV, and the four mid-scale steps come from a servo of the same comparator at codes 32 and 31.

## Performance

Worst figures over the sign-off corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C; cold: ss, 1.08 V, -40 C, the last three with the passives at their worst case), our own corners ss_cold_bcs (ss, 1.08 V, -40 C with bcs passives, where the trim step is smallest) and ff_hot_bcs (ff, 1.08 V, 125 C with bcs passives, where the preamp gain is lowest) for the rows that name no corners, and both input common modes, from the CI sign-off. Every cell is simulated from its Magic extraction, and the kit's standard cells (clock gating, buffers and the flip-flop load) from their netlists.

| parameter | condition | limit | worst | unit | bench |
|---|---|---|---|---|---|
| wrong decisions after calibration | 32 decisions at +-3 mV, every corner, and shifted by 1.2 mV at slow and cold | 0 | 0 | | function |
| residual offset after calibration | 4 mismatch samples a corner, both vcm | at most 1.5 | 0.850 | mV | cal |
| residual drift, code frozen, 27 C to -40 C and 125 C | typ, 2 mismatch samples | at most 2 (stretch) | 0.050 | mV | drift |
| trim range, negative side | no mismatch | at least 30 | 42.1 | mV | trim |
| trim range, positive side | no mismatch | at least 30 | 42.9 | mV | trim |
| clock-to-output delay | 2 mV overdrive, slow, flip-flop load | at most 15 | 1.13 | ns | delay |
| preamp DC gain | latch load | at least 40 | 40.7 (ff_hot_bcs) | dB | gain |
| preamp output time constant | latch load | at most 65 | 56.3 | ns | gain |
| CMFB phase margin | | at least 55 | 57.9 | deg | cmfb |
| start-up, supply ramp to common mode within 10 mV of vcm_ref | -40 C and 125 C | at most 2.0 | 1.89 | us | startup |
| input-referred noise | 125 C, 1 Hz to 100 MHz | at most 400 (stretch 250) | 64.3 | uV rms | noise |
| supply current | typ, 10 MHz, output toggling | at most 200 | 139.2 | uA | current |

The gain is lowest at ff_hot_bcs, where the low rppd puts the folded nodes nearest the sinks' knee and the summing resistors are at their lowest, and the same figure stands there in a row of our own (design note on the preamp gain at ff, 1.08 V, 125 C with bcs passives). The core sign-off adds the preamp's gain with the extracted core and StrongARM at each of its corners (41.8 dB at worst, slow and vcm 0.05 V) and its output time constant at ss, 1.32 V, -40 C, the worst crossing for it (62.4 ns against 65 ns). The start-up bench refuses any run whose output common mode ends more than 10 mV from vcm_ref, and every corner ended within 0.24 mV of it in single-bench runs (see the design note on the static common-mode error of the CMFB loop).

At typ the preamp takes 59 uA, the bias tree 23 uA, the CMFB amplifier 5 uA, trim_ref 15.7 uA and trim_dac about 21.5 uA (block runs of the schematic).
The noise figure is an estimate from `.noise` of the preamp, integrated from 1 Hz to 100 MHz and divided by the DC gain, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The latch's own noise is divided by the preamp gain and is left out.
The supply current is the analog top and its kit interface cells with the 10 uA bench current and the flip-flop load, averaged over 20 clocks after calibration with the output toggling every clock.
The SAR logic itself is not in that figure, because it runs in Verilator.

## Trim path

The unit current of the trim DAC comes from trim_ref, in which a replica of the input pair sees a 25 mV step (1 uA in an rppd resistor) across its gates. Long-channel NMOS mirrors subtract the replica's branch currents and copy part of the difference into a five-unit PMOS diode that biases the DAC's units. The copy has a cascode, biased from a diode of its own size over an rppd string, which holds the copy's drain near 0.25 V and keeps both devices saturated with at least 55 mV to spare over 40 crossings of process, supply, temperature and passives (design note on trim_ref's copy cascode). One step is two units over the input pair's transconductance, so it follows that transconductance and the rppd sheet resistance, and nothing else to first order.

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
| LVS, Magic and netgen | 36 devices and 12 ports match | 45 devices and 4 ports match |
| area | 104.1 x 85.5 um | 62.9 x 117.1 um |
| extracted wiring | 586 fF | 399 fF |
| own row, extracted block | worst bit weight 0.0027 LSB from binary (at most 0.1) at cold, rounding source 0.0042 LSB from half a unit (at most 0.05) at slow | 8 units' current over the replica's gm times its step, 1.064 to 1.136 over the five corners (1.03 to 1.18) |

Magic extracts every finger as its own transistor, so the DAC comes out as 93 transistors against 36 in its schematic, and trim_ref as 45 transistors and 28 resistor pieces.

## Layout

Every cell of the analog top is drawn from the kit's PCells, each by a short script of its own on the primitives of the core's script (`make layout` writes them all into build/). Each cell has a configuration of its own that runs the kit's DRC, Magic's extraction and netgen's LVS and then one or two rows of our own on the extracted cell alone, and every whole-circuit row simulates all eight extractions. The wiring loads between the cells in the top level are still estimates, until the cells are placed as one macro.

| cell | area (um) | extracted devices | wiring | matching | own row, extracted cell | limit | worst |
|---|---|---|---|---|---|---|---|
| preamp_core | 86.2 x 96.9 | 82 transistors, dummies included, 34 rhigh pieces, 4 cmim | 457 fF | input pair ABBA over BAAB with dummies, sinks and loads ABAB, summing segments ABBA, the tail's eight units in one row on the pair's axis, the capacitors in pairs over the cascode column | gain with the drawn StrongARM as load; time constant at ss, 1.32 V, -40 C | at least 40 dB; at most 65 ns | 41.77 dB (slow, vcm 0.05 V); 62.42 ns |
| trim_dac | 104.1 x 85.5 | 93 transistors | 586 fF | one common-centroid unit array, every bit centred on the bit 0 unit | bit weights; rounding source | within 0.1 LSB; within 0.05 LSB | 0.0027 LSB (cold); 0.0042 LSB (slow) |
| trim_ref | 62.9 x 117.1 | 45 transistors, 24 rppd and 4 rhigh pieces | 399 fF | reference mirror fingers interleaved, replica pair ABBAABBA, NMOS mirrors common-centroid | 8 units' current over the replica's gm times its step | 1.03 to 1.18 | 1.064 (cold) to 1.136 |
| bias_tree | 43.3 x 136.0 | 34 transistors, 20 rppd pieces | 450 fF | tail and reference sinks between the two diodes (D T R D), each with its cascode above and its power-down footer below | tail, load and reference branches against 5 uA | within 2% | 0.67% (fast) |
| cmfb_amp | 27.9 x 28.2 | 23 transistors (2 dummies) | 46 fF | input pair and diode loads ABBA, pair with end dummies | DC gain; unity-gain frequency into the folding sinks | at least 30 dB; at least 1 MHz | 33.8 dB; 1.64 MHz (slow) |
| strongarm | 12.0 x 18.2 | 11 transistors | 15 fF | input and both cross-coupled pairs mirrored about the axis, clock devices on it | regeneration at 1 mV into the SR latch's buffers | at most 5 ns | 1.37 ns (cold) |
| sr_latch | 18.5 x 7.9 | 16 transistors | 13 fF | the two halves mirrored | delay into the flip-flop's D pin | at most 5 ns | 0.74 ns (cold) |
| cal_switch | 13.6 x 20.7 | 6 transistors | 19 fF | both sides alike, stripe for stripe | on resistance at vcm 0.3 V; leakage open at 125 C | at most 2 kOhm; at most 100 nA | 1.25 kOhm (slow); 2.98 nA (fast) |

The latch rows share out the specification's 15 ns delay a third each between the gated clock's buffer, the StrongARM and the SR latch. The bias tree's row holds the cascoded branches, because the preamp's output time constant runs as the inverse of its tail and load currents with 5% to spare and the trim step follows the reference branch. The on resistance is in series with the input's 1 kOhm source, and at 2 kOhm the input still settles within the first tenth of a clock. 100 nA of leakage through that source moves the threshold by 0.1 mV. The CMFB amplifier must move its output over 0.3 V within the 10 mV start-up band, and settle in the 1 us that start-up leaves after the supply ramp. A planted layout fault (one cross-coupled gate of the StrongARM wired to the wrong side) fails LVS.

Magic extracts every finger as its own transistor and each one costs time in every whole-circuit run, so each cell has as few fingers as its matching allows. The design notes on each cell's layout give its drawing, and the figures above are from the CI sign-off.

## Logic

| check | result | run |
|---|---|---|
| failed checks of the logic's testbench | 0 (limit 0) | Verilator, `sar` bench |
| outputs unknown after reset | 0 (limit 0) | Icarus, `sar` bench |
| routing and DRC violations | 0 (limit 0) | stock OpenROAD flow, `sar_flow` bench |
| worst setup slack, slow and fast, 5% derate | 76.9 ns (limit 0) | routed block with extracted parasitics |
| worst hold slack, slow and fast, 5% derate, comp's earliest change 0.25 ns after the edge | 0.100 ns (limit 0) | routed block with extracted parasitics |
| power-down share against the committed one | 0 uA (limit 0.005) | OpenSTA report_power on the routed block |

The testbench (`tb/palisade_ctrl_tb.sv`) wraps the logic in a comparator model with a known offset and the one-clock read latency, which decides only while power is high and gives random decisions for its first 10 clocks after power rises. It sweeps offsets from -50 to +50 mV at steps of 1.07, 1.2 and 1.34 mV, puts offsets 1 uV either side of every rounding boundary, checks the final code, the residual and the exact edges of power, round, cal, done and ready, and resets the logic in each phase.
For the modes it takes enable low in the wait, in each of the six bits, on the round and done edges and inside a recalibration, releases reset with enable low, powers down after done and wakes up with the code kept, runs a recal with hysteresis on, blanks runs of opposite decisions with 0, 1 or 2 of them after blank falls, holds every filter length against runs one shorter and one equal, loads codes 0, 63 and 29 at every hysteresis setting, reads a code back with hysteresis on and loads it again, and sends recal and trim_load while enable is low in every order. On every edge it checks that the flag is low while ready is low, that ready implies done and power, and that the applied code follows the hysteresis table. While enable is low it also checks that both gated clocks stop after the first edge.
The planted faults sar_keeps_bit (the SAR keeps every trial bit) and hyst_raw_decision (the hysteresis keyed on the raw decision) each fail it.
The flow takes the whole logic block (443 cells, 53 of them flip-flops and two of them clock-gating cells). The flow's KLayout check reports the kit's global and windowed density rules on a block this small. These are met by fill over the whole chip, so the flow script prints them by name and leaves them out of the violation count.

## Error model

`palisade/model.py` predicts the trim code and the residual of a die from block runs of the same die at the same corner.
Its trip point against the code is the trip point at the start code, measured to about 2 uV (a DC servo on the preamp outputs, plus the latch's own shift found by bisecting the clocked comparator's input), plus each bit's weight.
The lower five bits are measured both above and below mid-scale, because the input pair bends the servo-measured step towards the ends of the range.
The search is the SAR's own, with the rounding unit, the preamp's settling over the four clocks before each read and a Gaussian decision noise sized from `.noise`.

On three shared mismatch samples at each corner the model bench runs the block runs, the model with decision noise off and the same calibration on the transistors, and the model_range bench compares the model's own equations with the same samples:

| row | limit | worst | where |
|---|---|---|---|
| trim code, model against transistors | at most 1 step | 0 steps | every sample |
| residual, model against transistors | at most 1 mV | 0.133 mV | fast, sample 1 |
| trim range from each sample's end codes, by servo (own row) | at least 30 mV | 43.2 mV | fast, sample 2 |
| the same at ss_cold_bcs (own row) | at least 30 mV | 41.8 mV | sample 2 |
| raw offset at the start code, the model's equations with the sample's device deltas against its servo (own row) | at most 0.6 mV | 0.227 mV | slow, sample 3 |
| mid-scale step, the same (own row) | at most 3% | 0.82% | cold, sample 3 |

| corner | codes (model and transistors) | residuals, model / transistors (mV) | latch shift (uV) |
|---|---|---|---|
| typ | 32, 32, 30 | +0.368 / +0.450, +0.413 / +0.400, -0.535 / -0.550 | -101.6, +20.3, -7.8 |
| slow | 32, 32, 30 | +0.613 / +0.650, +0.560 / +0.500, -0.707 / -0.800 | -4.7, +54.7, +39.1 |
| fast | 32, 32, 30 | +0.267 / +0.400, +0.196 / +0.300, -0.378 / -0.350 | -107.8, -98.4, -32.8 |
| cold | 32, 32, 30 | +0.567 / +0.650, +0.523 / +0.500, -0.587 / -0.550 | -51.6, +20.3, -39.1 |

All figures come from the CI sign-off with every cell extracted.
The transistors' residual comes from a staircase with 0.1 mV steps, so it is known to about 0.05 mV, and the model's residual falls within 0.133 mV of it on every sample, with the same code on all twelve.
A model run took 80 to 112 CPU seconds of block runs beside its calibration's 77 to 88, and a model_range run 21 to 29.
The model_range bench reads the device deltas that ngspice drew for the sample (delvto, factuo, w and l of every device that the equations use, found in the netlist by their nets), and the equations predict the sample's trip point at the start code and its mid-scale step from them (see the design note on the model's equations against each sample).
The planted fault model_no_sinks leaves the sinks' term out of the raw offset and is caught on 8 of the 12 samples (1.13 mV at fast, sample 1). The planted fault model_no_mirror_sizes leaves out the step's two largest new terms, and on these samples the step then errs by at most 1.32% (fast, sample 2), under the row's 3%, so it is not caught and stands in signoff/pending.

For the statistics the model draws each device's threshold, current factor, width and length from the kit's own mismatch coefficients, and takes the operating points, gain, time constant, noise and bit weights from block runs without mismatch at each corner (schematic, `make model`).
The raw offset is the input pair's, plus the sinks' and loads' current errors over the pair's transconductance, plus the cascodes' errors through the output conductance on their source nodes, plus the latch's offset over the preamp gain, plus the DAC's own imbalance at the start code.
The step is drawn per sample from the replica pair, its drive and step resistor, its mirrors and the bias tree's, and each bit from its unit sources and switches, each taken from the schematic.
`make model`, 1,000,000 samples a corner with decision noise on (mV):

| corner | before: mean | sigma | worst | after: mean | sigma | worst | within 1.5 mV | codes | trim range: mean | sigma | least | below 30 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | +0.420 | 1.626 | +7.95 | -0.000 | 0.426 | -1.33 | 100% | 26 to 37 | 49.5 | 1.96 | 39.0 | 0 |
| slow | +0.544 | 1.581 | +8.18 | +0.003 | 0.483 | -1.42 | 100% | 26 to 36 | 55.1 | 1.73 | 47.0 | 0 |
| fast | +0.308 | 1.650 | +7.98 | -0.003 | 0.380 | -1.26 | 100% | 25 to 37 | 44.7 | 2.14 | 34.1 | 0 |
| cold | +0.410 | 1.675 | +8.17 | +0.001 | 0.442 | -1.42 | 100% | 26 to 37 | 55.0 | 2.54 | 42.1 | 0 |
| ss_cold_bcs | +0.350 | 1.612 | +8.06 | -0.000 | 0.370 | -1.24 | 100% | 25 to 38 | 43.3 | 2.05 | 34.1 | 0 |
| ff_hot_bcs | +0.612 | 1.587 | +7.99 | +0.002 | 0.435 | -1.30 | 100% | 26 to 36 | 48.9 | 1.60 | 41.3 | 0 |

"Before" is the trip point at the power-up code with round on, "after" the trip point once round has fallen.
Every one of the 6,000,000 samples ends within 1.5 mV, with the worst at 1.42 mV (slow and cold), where decision noise has flipped the last bit. None of a million a corner lies outside, which bounds the share outside at 3 in a million (95% confidence), the two-sided tail of a normal distribution beyond 4.6 sigma.
The trim range is half the span of the trip point from code 0 to code 63, round off, and without mismatch it equals the trim bench's at every corner, because the fit servos the end codes as that bench does.
Its mean lies 6.5 sigma above 30 mV at ss_cold_bcs, at least 6.9 sigma above it at the four sign-off corners and 11.8 sigma above it at ff_hot_bcs, and the least of the million samples is 34.1 mV.
The trim range's spread is 3.1 to 4.8% of its mean. It grew from 2.6 to 4.0% when the step's equations gained the terms that a comparison with samples beyond CI's showed missing (the bias tree's mirror diodes, each device's current against its width and length, the replica's and the pair's transfer slopes, the DAC's switches and the rppd step pieces; see the design note on the model's equations against each sample). The bias tree's two mirror paths (the replica's tail and the input pair's tail) are still the largest part, so larger mirrors there are what would cut it.
The statistics take each DAC bit as its schematic device, whose width is drawn once for all of its fingers, while each finger of the drawn DAC draws its own, so the statistics understate the DAC's width mismatch.
A die with less range still trims, as long as its offset is inside that range. The raw offset has a sigma of 1.58 to 1.68 mV, so no sample was left outside.
The statistics take about 47 CPU seconds after the block runs, which take 55 to 78 CPU seconds a corner (`make -j2 model`, run on the landed code with every cell drawn, at the four sign-off corners and our own two).

## Crossings

The sign-off corners pair slow transistors with slow passives. `doc/crossings.md` holds six crossings that the ranges allow, from `make crossings` with every cell extracted and the mode rows included: ss at -40 C with bcs passives, ff at 125 C and 1.08 V with wcs passives and with bcs passives, sf and fs at 27 C, and ss at -40 C and 1.32 V with wcs passives. The ranges allow more, and each of these is the worst case of some row. ff at 1.08 V and 125 C with bcs passives is also our own corner ff_hot_bcs in CI, because the preamp gain is lowest there: 40.72 dB at vcm 0.05 V against 40 dB (39.53 dB before the sinks and cascodes were resized, design note on the preamp gain at that crossing).

Every figure there meets its row but one. The power-down current at ff, 1.08 V, 125 C is 1.284 uA with wcs passives and 1.257 uA with bcs passives, against 1 uA: about 0.8 uA of the analog top, where the bias tree's footers took its own share from about 1 uA to 0.03 uA, and the logic's 0.47 uA from the slow Liberty, the only 125 C Liberty the kit has (design note on power-down). The case is listed in signoff/pending. The tightest of the others are the output time constant at ss, 1.32 V, -40 C and vcm 0.3 V (63.02 ns against 65 ns), the start-up there (1.80 us against 2.0 us) and the wake-up at ss, 1.08 V, -40 C with bcs passives (0.599 us against 2.0 us, where the first decision of a -2 mV run after four at +2 mV was still wrong).

## Plots

`make plots` writes every plot below (palisade/plots.py, palisade/model.py and the layout scripts) and reruns the simulations that they need. The layouts and the offset histograms are this landing's. The plots of simulations (calibration, trip point against code, gain, CMFB loop, start-up and modes) were made on earlier landings, before every cell was drawn (at most the preamp core, the trim DAC and the trim reference extracted), and each caption gives that run's figures; they are to be redrawn.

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

![Blanked spike, power-down and wake-up](modes_typ.png)

The end of the function run at typ (`signoff sim signoff/palisade.toml function --corner typ`, drawn blocks extracted). After -4 mV the flag falls and four steps of hysteresis raise the trip point, a 20 mV spike under blank flips the raw decision twice and the flag stays low, enable falls and power follows two clocks later, and after enable rises the first decision at +2 mV comes on the first ungated clock, with ready 2.0 us after enable.

![Offset before and after trim](offset_histograms.png)

Offset of 1,000,000 model samples a corner before trim and after calibration (`make model`, fitted to the schematic). The red lines are the 1.5 mV limit.

![Drawn preamp core](preamp_core.png)

The drawn preamp core, 86.2 by 96.9 um (palisade/layout.py). The tail's eight units form the top row on the pair's axis, the input pair is in two rows, ABBA over BAAB, with dummies at both ends, the four cmim capacitors sit over the cascode column, and the eight summing segments stand to the right as 32 pieces of 73.25 um, interleaved the same way.

![Drawn trim DAC](trim_dac.png)

The drawn trim DAC, 104.1 by 85.5 um (palisade/layout_dac.py). The unit array is on top, with every bit centred on the bit 0 unit, and the switch and inverter rows below it.

![Drawn trim reference](trim_ref.png)

The drawn trim reference, 62.9 by 117.1 um (palisade/layout_ref.py). The reference mirror and the replica pair share the n-well at the top, and the NMOS mirror rows, the cascode's bias diode and the rppd and rhigh pieces (step, level and the cascode's bias string) follow below.

![Drawn bias tree](bias_tree.png)

The drawn bias tree, 43.3 by 136.0 um (palisade/layout_bias_tree.py). The mirror row holds the tail and reference sinks between the two diodes, each with its cascode above and its power-down footer below, and the vcm_ref divider and the cascode replicas' resistors stand as rppd chains.

![Drawn small cells](cells.png)

The StrongARM, the SR latch, the calibration switches and the CMFB amplifier at one scale (`python3 -m palisade.plots cells`, from each cell's script). Each is drawn mirror-symmetric about its axis, and the CMFB amplifier's pair and diode loads are interleaved ABBA.
