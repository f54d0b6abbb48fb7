# palisade

palisade is a clocked precision comparator for SG13G2 that trims its own input offset at power-up.
It is meant for the low-side overcurrent and window detectors of a motor-driver chip, where it holds its threshold to 1.5 mV from -40 to 125 C on a 1.08 to 1.32 V supply, with the input common mode between 0.05 and 0.3 V and a 10 MHz clock.

A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes.
At power-up a small SAR (SystemVerilog) shorts the inputs through the calibration switches, searches the code and then freezes it.
The mode logic around the SAR (`rtl/palisade_ctrl.sv`) adds power-down and wake-up, recalibration on request, a stored code loaded in place of the search and read back, hysteresis of 1, 2 or 4 trim steps, a decision filter and blanking of the PWM's switching edges.
In power-down the bias tree steers the bench current to vss, parks every bias line at a rail and opens a footer under every mirror device, the kit's clock-gating cell stops the latch clock, and the logic stops its own clocks, so the comparator draws leakage and the gating cells' clock inputs only.

The DAC's unit current is set by a replica of the input pair driven by a fixed 25 mV step, so one trim step follows the input pair's transconductance over process, supply and temperature.
A half-unit rounding source is on during the search and off after it, which leaves the trip point within half a step of zero.

```
            cal                       fold_p/fold_n
 inp ──┐   ┌────────────┐  in_p/in_n  ┌─────────────────────┐  pre_p/pre_n  ┌───────────┐  set_b/reset_b  ┌──────────┐
       ├──►│ cal_switch ├────────────►│ preamp              ├──────────────►│ strongarm ├────────────────►│ sr_latch ├──► out
 inn ──┘   └────────────┘             │  preamp_core        │               └─────▲─────┘                 └────┬─────┘
                                      │  cmfb_amp, cmim     │◄── fold_p/n ── trim_dac ◄── trim_ref  │ latch_clk       │
                                      └─────────────────────┘                  ▲ code[5:0], round ┌──┴──────────┐      │
 ibias ──► bias_tree ──► bias lines to every block, parked while enable is low  │                  │sg13g2_lgcp_1│◄ clk │
              ▲ enable (power)                                                 │                  └──▲──────────┘      │
              └────────────────────────────────────────────────────────────────┴─────────────────────┴──────┐          │
 clk, rst_n, enable, recal, hyst, filter, blank, trim_load, trim_in ──► palisade_ctrl with sar_cal (SystemVerilog) ◄───┘
                                                                        └──► flag, ready, done, trim_code
```

## Results

Every cell of the analog top is drawn: the preamp core (with its tail and capacitors), the trim DAC, the trim reference, the bias tree, the CMFB amplifier, the StrongARM, the SR latch and the calibration switches.
Every row below simulates their Magic extractions, with the kit's standard cells (clock gating, buffers, the flip-flop load) from their netlists.
signoff's own table labels these rows "schematic", because those kit cells have no layout here and the analog top is not yet one drawn macro.
Each figure is the worst over the corners and conditions that its row names, from the CI runs on a clean clone (`.ci/run`, which calls `signoff run` on every configuration in signoff/; the last, on the code as it lands but for the documents written after it, gave the same figures as the two runs of the landing before), and the bench that printed it is named.
Rows that name no corners run at the four sign-off corners and at two corners of our own: ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives), where the trim step is smallest, and ff_hot_bcs (ff, 1.08 V, 125 C, bcs passives), where the preamp gain is lowest.
The model rows compare the error model (Python, fitted to block runs of the same sample) with the transistors, and the logic rows come from Verilator, Icarus and the routed logic block.
The mode rows ride on the end of the function runs (a blanked spike with hysteresis on, a power-down and a wake-up) and on a hysteresis run of their own.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| wrong decisions after calibration, typ | 0 | 0 | typ | function |
| wrong decisions after calibration, every corner | 0 | 0 | all six corners | function |
| wrong decisions with the pattern shifted by 1.2 mV either way (own row) | 0 | 0 | slow and cold | function |
| residual offset after calibration, 4 mismatch samples | at most 1.5 mV | 0.850 mV | slow, vcm 0.05 V, sample 3 | cal |
| trim range, negative side | at least 30 mV | 42.1 mV | ss_cold_bcs, vcm 0.05 V | trim |
| trim range, positive side | at least 30 mV | 42.9 mV | ss_cold_bcs, vcm 0.05 V | trim |
| clock-to-output delay at 2 mV overdrive | at most 15 ns | 1.13 ns | slow, vcm 0.05 V | delay |
| preamp DC gain | at least 40 dB | 40.7 dB | ff_hot_bcs, vcm 0.05 V | gain |
| preamp DC gain at ff, 1.08 V, 125 C with bcs passives (own row) | at least 40 dB | 40.7 dB | ff_hot_bcs, vcm 0.05 V | gain |
| preamp output time constant (own row) | at most 65 ns | 56.3 ns | cold, vcm 0.3 V | gain |
| CMFB phase margin | at least 55 deg | 57.9 deg | fast, vcm 0.05 V | cmfb |
| start-up to output common mode within 10 mV of vcm_ref | at most 2.0 us | 1.89 us | slow, -40 C | startup |
| input-referred noise at 125 C (estimate from .noise) | at most 400 uV (stretch 250 uV) | 64.3 uV | ss_cold_bcs | noise |
| supply current at 10 MHz | at most 200 uA | 139.2 uA | typ | current |
| residual drift, trim code frozen, 2 samples (stretch) | at most 2 mV | 0.050 mV | typ, both samples | drift |
| power-down current, clock running, bench current apart, the logic's share included (own row) | at most 1 uA | **1.257 uA, missed** (0.831 uA at slow, the worst of the other corners) | ff_hot_bcs | function |
| wake-up, enable to the first right decision at +-2 mV (own row) | at most 2.0 us | 0.299 us in the CI runs, and 0.599 us at ss, 1.08 V, -40 C with bcs passives (crossings) | slow and cold | function |
| false flags after a blanked 20 mV spike, hysteresis on (own row) | 0 | 0 | slow and cold | function |
| reads after blank that still carry the spike (own row) | at most 2 clocks | 1 clock | slow and cold | function |
| hysteresis at four steps against four mid-scale steps (own row) | within 30% | 0.50% | typ | hysteresis |
| trim code, error model against transistors, 3 mismatch samples | at most 1 step | 0 steps | every sample | model |
| residual offset, error model against transistors, 3 mismatch samples | at most 1 mV | 0.133 mV | fast, sample 1 | model |
| trim range from each sample's end codes, 3 mismatch samples (own row) | at least 30 mV | 43.2 mV | fast, sample 2 | model_range |
| trim range at ss_cold_bcs, 3 mismatch samples (own row) | at least 30 mV | 41.8 mV | sample 2 | model_range |
| raw offset, the model's equations against each sample (own row) | at most 0.6 mV | 0.227 mV | slow, sample 3 | model_range |
| mid-scale step, the model's equations against each sample (own row) | at most 3% | 0.82% | cold, sample 3 | model_range |
| failed checks of the logic's self-checking testbench (Verilator) | 0 | 0 | | sar |
| logic outputs unknown after reset (Icarus) | 0 | 0 | | sar |
| routing and DRC violations of the routed logic (density rules left to chip fill) | 0 | 0 | | sar_flow |
| worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 76.9 ns | | sar_flow |
| worst hold slack, slow and fast Liberty corners, 5% derate, comp's earliest change at 0.25 ns | at least 0 | 0.100 ns | | sar_flow |
| the routed logic's power-down share against the committed one (own row) | at most 0.005 uA | 0 uA | | sar_flow |

Every row of the specification is met. `signoff run signoff/palisade.toml` ended in SIGNOFF OPEN, not PASS, because the power-down current of our own misses its 1 uA at ff_hot_bcs and one planted fault is no longer caught (below), both listed in `signoff/pending`.
The model and the transistors end on the same code on all 12 samples.

Each drawn cell has a configuration of its own (kind analog), and all eight ended in SIGNOFF PASS in the same run, with zero DRC errors and an LVS match each:

| cell | LVS | area | extracted wiring | own rows, extracted cell |
|---|---|---|---|---|
| preamp_core | 38 devices, 14 ports | 86.2 x 96.9 um | 457 fF | gain 41.8 dB (at least 40) at slow, vcm 0.05 V; time constant 62.4 ns (at most 65) at ss, 1.32 V, -40 C, with the drawn StrongARM as load |
| trim_dac | 36 devices, 12 ports | 104.1 x 85.5 um | 586 fF | worst bit weight 0.0027 LSB from binary (at most 0.1) at cold; rounding source 0.0042 LSB from half a unit (at most 0.05) at slow |
| trim_ref | 45 devices, 4 ports | 62.9 x 117.1 um | 399 fF | unit current over the replica's gm times its step, 1.064 to 1.136 (1.03 to 1.18) over the five corners |
| bias_tree | 54 devices, 12 ports | 43.3 x 136.0 um | 450 fF | cascoded branches within 0.67% of 5 uA (at most 2%) at fast |
| cmfb_amp | 13 devices, 7 ports | 27.9 x 28.2 um | 46 fF | DC gain 33.8 dB (at least 30) and unity-gain frequency 1.64 MHz (at least 1) at slow, into the folding sinks |
| strongarm | 11 devices, 7 ports | 12.0 x 18.2 um | 15 fF | regeneration at 1 mV 1.37 ns (at most 5) at cold |
| sr_latch | 16 devices, 6 ports | 18.5 x 7.9 um | 13 fF | delay into the flip-flop 0.74 ns (at most 5) at cold |
| cal_switch | 6 devices, 7 ports | 13.6 x 20.7 um | 19 fF | on resistance 1.25 kOhm (at most 2) at slow, vcm 0.3 V; leakage open 2.98 nA (at most 100) at fast, 125 C |

Our own check of the kit rules LU.b and wide-metal spacing (`python3 -m palisade.rules`, run on every drawn cell by `make test`) finds no violation in any of them.
Every planted fault but one was caught in the same run:

| fault | slip | caught by |
|---|---|---|
| cmfb_polarity | CMFB error amplifier inputs swapped, in the layout and the schematic alike | the CMFB phase margin (0 deg) and the start-up rows (no settling) |
| dac_msb_four_units | the DAC's MSB drawn with only its four middle-row unit fingers, in the layout and the schematic alike | the positive trim range (22.49 mV at ss_cold_bcs, vcm 0.05 V) and the model's trim range (22.5 mV at fast, sample 2; all 12 samples under 30 mV) |
| dac_unit_wrong_bit | one MSB unit finger drawn onto bit 4's source | LVS of the drawn DAC |
| strongarm_cross_gate | one cross-coupled NMOS gate of the StrongARM wired to the wrong output | LVS of the drawn StrongARM |
| model_no_sinks | the sinks' term left out of the model's raw offset | the model's raw offset against each sample (1.13 mV at fast, sample 1) |
| model_no_mirror_sizes | the bias tree's mirror diodes and the size sensitivities left out of the model's step | **not caught**: the step errs by at most 1.32% (fast, sample 2) against 3%; listed in `signoff/pending` |
| sar_keeps_bit | the SAR keeps the trial bit whatever the decision | the logic's testbench (2926 failed checks) |
| hyst_raw_decision | the hysteresis keyed on the raw decision instead of the flag | the logic's testbench (309 failed checks) |
| resistor_segment | one summing resistor segment drawn 40 um short | LVS of the drawn core |

The 32 calibrations ended on codes 30 to 32.
`signoff/pending` lists that fault, the power-down current at ff_hot_bcs (1.257 uA, of which 0.47 uA is the logic's share from the slow Liberty, three attempts recorded in the design note on power-down), the macro and the behavioural view, and the review cases still open (P1 for the macro and P3).
Six crossings of process, supply, temperature and passives that the specification's ranges allow, each the worst case of some row, are in `doc/crossings.md`, made by `make crossings` outside CI with every cell extracted, and every row was met there but that power-down current (1.284 uA at ff, 1.08 V, 125 C with wcs passives). One of them, ff at 1.08 V and 125 C with bcs passives, is also our own corner ff_hot_bcs in CI, where the preamp gain is 40.72 dB against 40 dB.

## CPU time

A clean-clone run of `.ci/run` with an empty HOME on the code of this landing (`time bash .ci/run` on this 8-core machine, build and tests included) took 292.5 CPU minutes (288.5 user and 4.0 system) in 42.7 minutes of wall time. The two runs of the last landing, on the same circuits and benches (only documents changed since), took 188.4 CPU minutes in 27.6 minutes and 221.0 CPU minutes in 32.8 minutes, and all three runs gave the same figures. All three are over the ceiling of 180 CPU minutes as well as the aim of 130, and the overrun stands in `signoff/pending`. Every bench took 40 to 70% more CPU time in this run than in the first, and one calibration deck alone took 69 to 76 CPU seconds at different hours of the first runs, so the machine's own speed moves the total by half. On a 2-core machine the slowest run would take about 146 minutes, over CI's 120.
The landing before took 176.9 and 155.4 CPU minutes. The last one added our own corner ff_hot_bcs, where every row that names no corners runs, which costs about 4.7 CPU minutes (a function run, the short benches and three planted faults' reruns).
Most of the time goes into 63 whole-circuit transients (calibration, model, function, drift, hysteresis and current) and about 680 operating points of the model's servo and latch decks, each 2.5 to 3.5 CPU seconds through ngspice's dynamic gmin stepping. Fixed gmin steps, source stepping, a shunt conductance and a continuation sweep over the codes made those operating points no cheaper. Bisecting the latch in one transient instead of nine halved its deck's cost, but it moved one sample's latch shift by 153 uV, because the latch remembers the decisions before it, so it was not kept. The model bench still runs its own calibration of each sample, which the cal bench also runs for the same samples at vcm 0.3 V, and the benches share no results.

| bench | runs | CPU seconds a run (the last landing's two CI runs, then this one) |
|---|---|---|
| cal | 32 | 80 to 95, 86 to 120; 114 to 149 |
| model | 12 | 80 to 112 of block runs and 77 to 88 of calibration; 86 to 127 and 82 to 102; 126 to 166 and 119 to 148 |
| function | 10 | 75 to 84, 79 to 95; 121 to 141 |
| drift | 2 | 62 to 81, 67 to 101; 95 to 138 for each of its three runs |
| hysteresis | 2 | 67 to 79, 91 to 98, 129 to 133 of transient, and 6 to 7, 10 to 12 of servo |
| model_range | 15 | 21 to 29, 24 to 33; 33 to 43 |
| current | 1 | 44, 52; 63 |

ngspice now and then collapses its timestep at a clock edge in this circuit, and the whole-circuit benches then repeat the run with the next integration setting and say so in their output. Eight runs needed that in each of the three CI runs.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), two commands do all the set-up:

```
make cal            # power-up, calibration and staircase of one mismatch sample (SEED=1, CORNER=typ, VCM=0.3)
make test           # the project's tests
```

`make cal SEED=3 CORNER=slow VCM=0.05` picks another sample and condition and prints the trim code and the residual offset.
`make tables` sweeps the gm/ID, latch regeneration and summing resistor tables into `build/tables`, and `make bench CORNER=slow` runs every bench at one corner through `signoff sim`.
`make cal` simulates every block from its schematic, the drawn ones included, while the sign-off benches simulate the extracted blocks.

| command | does |
|---|---|
| `make tables` | gm/ID, ID/W, gm/gds and fT over the lengths in use, latch regeneration time against size, and the summing resistor at both temperature ends, at every corner |
| `make bench CORNER=typ` | every bench at one corner, at the conditions that its rows name |
| `make cal SEED=1` | one mismatch sample: power-up, calibration, staircase, trim code and residual |
| `make layout` | every cell from the kit's PCells into build/CELL.gds, each by its own script: palisade/layout.py (the preamp core, whose primitives the others share), layout_dac.py, layout_ref.py, layout_bias_tree.py, layout_cmfb_amp.py, layout_strongarm.py, layout_sr_latch.py and layout_cal_switch.py |
| `make crossings` | the shortest benches at the crossings of process, supply, temperature and passives, into `doc/crossings.md` |
| `make model` | block runs without mismatch at the four corners and at our own two (`make -j6 model`, about a minute and a half), then 1,000,000 model samples a corner: offset before and after trim and the trim range |
| `make sar` | the logic's testbench in Verilator and its reset test in Icarus, into `build/sar` |
| `make flow` | the stock OpenROAD flow on the whole logic block (palisade_ctrl with sar_cal) at 10 MHz with its slow and fast corners, into `build/flow` (about 3 minutes), and the logic's power-down share from its power report into flow/logic_power_down.toml |
| `make plots` | the datasheet plots in doc/: calibration, trip point against code, gain, CMFB loop, start-up, modes, offset histograms and the drawn cells |
| `make test` | pytest, with the logic built through Verilator and the cells drawn; includes our own LU.b and wide-metal checks on every drawn cell |

## Sign-off

The project needs the `signoff` command, which is installed on the machines that this project runs on.
`signoff run signoff/palisade.toml` runs every bench at every corner and holds each figure to the specification's limits in `signoff/palisade.limits.toml`, an unchanged copy of the locked limits.
`signoff run signoff/CELL.toml` runs the kit's DRC, LVS and extraction on one drawn cell and that cell's own rows, for each of the eight cells.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault that is not built yet.
`.ci/run` installs what it uses (the Python packages in requirements.txt, gdstk and klayout among them, and Icarus from apt where it is missing), builds the logic and the drawn blocks from source, runs `make test`, then `signoff run` on every configuration in signoff/, and prints `signoff/pending`.
In the final CI run every cell's configuration ended in `SIGNOFF PASS` and `palisade` in `SIGNOFF OPEN` (the planted fault model_no_mirror_sizes, no longer caught, above), and the lock check compared the limits with the locked copy beside the clone.
No release run was made, and none can pass while `signoff/pending` lists unmet rows and parts not built.

## Files

| folder | holds |
|---|---|
| spice/ | one subcircuit a file; palisade.spice is the analog top |
| rtl/ | palisade_ctrl.sv (the mode logic), sar_cal.sv (the search inside it) and the d_cosim wrapper |
| tb/ | the logic's testbench (Verilator), its reset test (Icarus) and their runner |
| flow/ | ORFS configuration, SDC and the flow script for the logic block, and the logic's power-down share that the flow script writes |
| benches/ | ngspice decks for the sign-off benches, the harness of the whole-circuit runs, its idle mode inputs and its clock (benches/clock.spice, written by `python3 -m palisade.clock`) |
| palisade/ | Python: tables, the whole-circuit runner, calibration, drift and hysteresis runs, offset measurement, function and mode checks, error model, layout scripts, our own rule checks, crossings, plots |
| signoff/ | the sign-off configurations (palisade and one for each drawn cell), the locked limits copy and the pending list |
| tests/ | pytest; tests/cases holds the small layouts of the rule tests and the flow reports of the flow parser's tests, tests/faults the planted faults |
| doc/ | datasheet, design review table, design notes, plots |
