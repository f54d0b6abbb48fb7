# palisade

palisade is a clocked precision comparator for SG13G2 that trims its own input offset at power-up.
It is meant for the low-side overcurrent and window detectors of a motor-driver chip, where it holds its threshold to 1.5 mV from -40 to 125 C on a 1.08 to 1.32 V supply, with the input common mode between 0.05 and 0.3 V and a 10 MHz clock.

A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes.
At power-up a small SAR (SystemVerilog) shorts the inputs through the calibration switches, searches the code and then freezes it.
The mode logic around the SAR (`rtl/palisade_ctrl.sv`) adds power-down and wake-up, recalibration on request, a stored code loaded in place of the search and read back, hysteresis of 1, 2 or 4 trim steps, a decision filter and blanking of the PWM's switching edges.
In power-down the bias tree steers the bench current to vss and parks every bias line at a rail, and the kit's clock-gating cell stops the latch clock, so the comparator draws leakage only.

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

Three blocks are drawn: the preamp core (input pair, folding sinks, cascodes, loads and summing resistors), the trim DAC and the trim reference.
Every row below simulates their Magic extractions, with every other block from its schematic.
signoff's own table labels these rows "schematic", because the latch, bias tree, CMFB amplifier, calibration switches and the logic's interface cells are not drawn.
Each figure is the worst over the corners and conditions that its row names, from the final CI run on a clean clone (`.ci/run`, which calls `signoff run` on every configuration in signoff/; on the code as it lands, later commits changed only documents), and the bench that printed it is named.
Rows that name no corners run at the four sign-off corners and at ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives), a corner of our own where the trim step is smallest.
The model rows compare the error model (Python, fitted to block runs of the same sample) with the transistors, and the logic rows come from Verilator, Icarus and the routed logic block.
The mode rows ride on the end of the function runs (a blanked spike with hysteresis on, a power-down and a wake-up) and on a hysteresis run of their own.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| wrong decisions after calibration, typ | 0 | 0 | typ | function |
| wrong decisions after calibration, every corner | 0 | 0 | all five corners | function |
| wrong decisions with the pattern shifted by 1.2 mV either way (own row) | 0 | 0 | slow and cold | function |
| residual offset after calibration, 4 mismatch samples | at most 1.5 mV | 0.750 mV | typ, vcm 0.05 V, sample 4 | cal |
| trim range, negative side | at least 30 mV | 40.9 mV | ss_cold_bcs, vcm 0.05 V | trim |
| trim range, positive side | at least 30 mV | 41.7 mV | ss_cold_bcs, vcm 0.05 V | trim |
| clock-to-output delay at 2 mV overdrive | at most 15 ns | 1.11 ns | slow, vcm 0.05 V | delay |
| preamp DC gain | at least 40 dB | 41.8 dB | slow, vcm 0.05 V | gain |
| preamp output time constant (own row) | at most 65 ns | 56.3 ns | cold, vcm 0.3 V | gain |
| CMFB phase margin | at least 55 deg | 61.9 deg | fast, vcm 0.05 V | cmfb |
| start-up to output common mode within 10 mV of vcm_ref | at most 2.0 us | 1.79 us | slow and cold, -40 C | startup |
| input-referred noise at 125 C (estimate from .noise) | at most 400 uV (stretch 250 uV) | 64.4 uV | ss, 1.08 V, bcs passives | noise |
| supply current at 10 MHz | at most 200 uA | 136.8 uA | typ | current |
| residual drift, trim code frozen, 2 samples (stretch) | at most 2 mV | 0.100 mV | typ, sample 1 | drift |
| power-down current, clock running, bench current apart (own row) | at most 1 uA | 0.520 uA | slow | function |
| wake-up, enable to the first right decision at +-2 mV (own row) | at most 2.0 us | 0.299 us | slow and cold | function |
| false flags after a blanked 20 mV spike, hysteresis on (own row) | 0 | 0 | slow and cold | function |
| reads after blank that still carry the spike (own row) | at most 2 clocks | 1 clock | slow and cold | function |
| hysteresis at four steps against four mid-scale steps (own row) | within 30% | 3.64% | typ | hysteresis |
| trim code, error model against transistors, 3 mismatch samples | at most 1 step | 1 step | fast, sample 1 | model |
| residual offset, error model against transistors, 3 mismatch samples | at most 1 mV | **1.250 mV, missed** (next worst 0.108 mV) | fast, sample 1 | model |
| trim range from each sample's end codes, 3 mismatch samples (own row) | at least 30 mV | 44.0 mV | fast, sample 2 | model_range |
| trim range at ss_cold_bcs, 3 mismatch samples (own row) | at least 30 mV | 41.6 mV | sample 2 | model_range |
| raw offset, the model's equations against each sample (own row) | at most 0.6 mV | 0.257 mV | slow, sample 1 | model_range |
| mid-scale step, the model's equations against each sample (own row) | at most 3% | 0.28% | cold, sample 1 | model_range |
| failed checks of the logic's self-checking testbench (Verilator) | 0 | 0 | | sar |
| logic outputs unknown after reset (Icarus) | 0 | 0 | | sar |
| routing and DRC violations of the routed logic (density rules left to chip fill) | 0 | 0 | | sar_flow |
| worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 77.2 ns | | sar_flow |
| worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.095 ns | | sar_flow |

`signoff run signoff/palisade.toml` therefore ended in SIGNOFF OPEN, not PASS. Its one unmet row is model_residual on fast sample 1, which sits on a rounding boundary: the model puts its trip point at code 33 (round on) 48 uV below zero, the calibration found it above, and the two end one code and 1.25 mV apart. The plan keeps such a sample as a listed miss, and it stands in `signoff/pending` with the analysis (design note on a sample on a rounding boundary). The model's latch shift on that sample agrees within 3 uV with and without the SAR's own code history, which points at the calibration's own conditions (inputs tied through the calibration switches), which the model's runs do not share; that was not run down further.

Adding the power-down switches, the clock-gating cell and the buffer on enable ahead of most devices in the netlist drew every mismatch sample anew, so the sample rows above are on other dice than the last landing's. On the new dice the model's mid-scale step first missed (review case F1); its equations now carry seven more terms, found on 34 samples that CI does not run. The new dice also showed that the gating cell's own output edges the StrongARM's clock too slowly (one sample's latch shift grew to -198 uV and depended on the decisions before it), so the gated clock now passes through a sg13g2_buf_4 (design note on the gated latch clock).

Each drawn block has a configuration of its own (kind analog), and all three ended in SIGNOFF PASS in the same run:

| check or row | preamp_core | trim_dac | trim_ref |
|---|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors | 0 errors |
| LVS, Magic and netgen | 26 devices, 14 ports | 36 devices, 12 ports | 23 devices, 4 ports |
| area | 86.2 x 97.4 um | 104.1 x 85.5 um | 57.9 x 112.6 um |
| extracted wiring | 417 fF | 586 fF | 330 fF |
| own rows | gain 41.8 dB (at least 40) at slow, vcm 0.05 V; time constant 61.8 ns (at most 65) at ss, 1.32 V, -40 C | worst bit weight 0.0027 LSB from binary (at most 0.1) at cold; rounding source 0.0042 LSB from half a unit (at most 0.05) at slow | unit current over the replica's gm times its step, 1.06 to 1.14 (1.03 to 1.18) over the five corners |

Our own check of the kit rules LU.b and wide-metal spacing (`python3 -m palisade.rules`, run by `make test`) finds no violation in any of the three.
Every planted fault was caught in the same run:

| fault | slip | caught by |
|---|---|---|
| cmfb_polarity | CMFB error amplifier inputs swapped | the CMFB phase margin (0 deg) and the start-up rows (no settling) |
| dac_msb_four_units | the DAC's MSB drawn with only its four middle-row unit fingers, in the layout and the schematic alike | the positive trim range (21.95 mV at ss_cold_bcs, vcm 0.05 V) and the model's trim range (22.9 mV at fast, sample 2; all 12 samples under 30 mV) |
| dac_unit_wrong_bit | one MSB unit finger drawn onto bit 4's source | LVS of the drawn DAC |
| model_no_sinks | the sinks' term left out of the model's raw offset | the model's raw offset against each sample (0.613 mV at cold, sample 1) |
| model_no_mirror_sizes | the bias tree's mirror diodes and the size sensitivities left out of the model's step | the model's step against each sample (3.62% at fast, sample 3) |
| sar_keeps_bit | the SAR keeps the trial bit whatever the decision | the logic's testbench (2926 failed checks) |
| hyst_raw_decision | the hysteresis keyed on the raw decision instead of the flag | the logic's testbench (309 failed checks) |
| resistor_segment | one summing resistor segment drawn 40 um short | LVS of the drawn core |

model_no_sinks and model_no_mirror_sizes are caught with little margin, each on one sample of twelve. The new dice happen to have small sinks' terms (0.28 to 0.78 mV, against 1.0 to 2.4 mV on the last landing's dice), and no single new step term moves CI's samples past 3%.
The 32 calibrations ended on codes 29 to 33.
`signoff/pending` lists the model_residual miss above, the cells not drawn yet, the macro and the behavioural view, the review cases still open (F2 to F4, F6 and P1 to P4), one crossing that misses a row of our own (the power-down current at ff, 1.08 V, 125 C: 1.83 uA, from the bias tree's off NMOS mirrors with the supply across them) and two cold seeds outside CI whose model servo does not converge.
The crossings of process, supply, temperature and passives that the specification's ranges allow are in `doc/crossings.md`, made by `make crossings` outside CI before the latch clock's buffer was added, and every row was met there but that power-down current.

## CPU time

The whole `.ci/run` on a clean clone with an empty HOME, build and tests included, took 109.6 CPU minutes (108.4 user and 1.1 system, from `time bash .ci/run`) and 15.8 minutes of wall time on 8 cores, against an aim of 130 CPU minutes and a ceiling of 180.
The last landing took 102.6 CPU minutes and 15.4 minutes. The mode checks added 54 clocks to each of the 9 function runs and two hysteresis runs of their own, the logic block made the flow take about 3 minutes instead of 2, the model's latch search takes two more transients a run, and the new planted faults rerun their rows.
The design note on the CPU time of the whole-circuit transients gives each earlier change with its figure before and after. In side-by-side runs the DAC's extraction made a whole-circuit run about 25% dearer than its schematic, and trim_ref's about 16%.

| bench | runs | CPU seconds a run |
|---|---|---|
| cal | 32 | 60 to 74 |
| model | 12 | 43 to 76 of block runs and 60 to 75 of calibration |
| function | 9 | 59 to 75 |
| drift | 2 | 49 to 63 for each of its three runs |
| hysteresis | 2 | 63 to 65 of transient, and 2 to 4 of servo |
| model_range | 15 | 9 to 17 |
| current | 1 | 33 |

ngspice now and then collapses its timestep at a clock edge in this circuit, and the whole-circuit benches then repeat the run with the next integration setting and say so in their output. One of the 9 function runs needed that, at 1.35 us into its supply ramp. The CPU seconds of a run vary by 10 to 20% between CI runs of the same code on this machine: the run before the last, on the same code but a test helper, took 116.3 CPU minutes and 17.0 minutes, and every figure of the sign-off came out the same in both.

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
| `make layout` | every drawn block from the kit's PCells: the preamp core (`build/preamp_core.gds`, palisade/layout.py), the trim DAC (`build/trim_dac.gds`, palisade/layout_dac.py) and the trim reference (`build/trim_ref.gds`, palisade/layout_ref.py) |
| `make crossings` | the shortest benches at the crossings of process, supply, temperature and passives, into `doc/crossings.md` |
| `make model` | block runs without mismatch at the four corners and at ss_cold_bcs (`make -j5 model`, under a minute), then 1,000,000 model samples a corner: offset before and after trim and the trim range |
| `make sar` | the logic's testbench in Verilator and its reset test in Icarus, into `build/sar` |
| `make flow` | the stock OpenROAD flow on the whole logic block (palisade_ctrl with sar_cal) at 10 MHz with its slow and fast corners, into `build/flow` (about 3 minutes) |
| `make plots` | the datasheet plots in doc/: calibration, trip point against code, gain, CMFB loop, start-up, offset histograms and the three drawn blocks |
| `make test` | pytest, with the logic built through Verilator and the blocks drawn; includes our own LU.b and wide-metal checks on the three drawn blocks |

## Sign-off

The project needs the `signoff` command, which is installed on the machines that this project runs on.
`signoff run signoff/palisade.toml` runs every bench at every corner and holds each figure to the specification's limits in `signoff/palisade.limits.toml`, an unchanged copy of the locked limits.
`signoff run signoff/preamp_core.toml`, `signoff/trim_dac.toml` and `signoff/trim_ref.toml` run the kit's DRC, LVS and extraction on each drawn block, and the block's own rows.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault that is not built yet.
`.ci/run` installs what it uses (the Python packages in requirements.txt, gdstk and klayout among them, and Icarus from apt where it is missing), builds the logic and the drawn blocks from source, runs `make test`, then `signoff run` on every configuration in signoff/, and prints `signoff/pending`.
In the final CI run `preamp_core`, `trim_dac` and `trim_ref` ended in `SIGNOFF PASS` and `palisade` in `SIGNOFF OPEN` (the model_residual miss above), and the lock check compared the limits with the locked copy beside the clone.
No release run was made, and none can pass while `signoff/pending` lists unmet rows and parts not built.

## Files

| folder | holds |
|---|---|
| spice/ | one subcircuit a file; palisade.spice is the analog top |
| rtl/ | palisade_ctrl.sv (the mode logic), sar_cal.sv (the search inside it) and the d_cosim wrapper |
| tb/ | the logic's testbench (Verilator), its reset test (Icarus) and their runner |
| flow/ | ORFS configuration, SDC and the flow script for the logic block |
| benches/ | ngspice decks for the sign-off benches, the harness of the whole-circuit runs, its idle mode inputs and its clock (benches/clock.spice, written by `python3 -m palisade.clock`) |
| palisade/ | Python: tables, the whole-circuit runner, calibration, drift and hysteresis runs, offset measurement, function and mode checks, error model, layout scripts, our own rule checks, crossings, plots |
| signoff/ | the sign-off configurations (palisade and the drawn preamp_core, trim_dac and trim_ref), the locked limits copy and the pending list |
| tests/ | pytest; tests/cases holds the small layouts of the rule tests and the flow reports of the flow parser's tests, tests/faults the planted faults |
| doc/ | datasheet, design review table, design notes, plots |
