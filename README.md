# palisade

palisade is a clocked precision comparator for SG13G2 that trims its own input offset at power-up.
It is meant for the low-side overcurrent and window detectors of a motor-driver chip, where it holds its threshold to 1.5 mV from -40 to 125 C on a 1.08 to 1.32 V supply, with the input common mode between 0.05 and 0.3 V and a 10 MHz clock.

A PMOS-input folded-cascode preamp with resistor-summing common-mode feedback drives a StrongARM latch and an SR latch.
A 6-bit current-steering DAC injects a differential current at the preamp's folded nodes.
At power-up a small SAR (SystemVerilog) shorts the inputs through the calibration switches, searches the code and then freezes it.

The DAC's unit current is set by a replica of the input pair driven by a fixed 25 mV step, so one trim step follows the input pair's transconductance over process, supply and temperature.
A half-unit rounding source is on during the search and off after it, which leaves the trip point within half a step of zero.

```
            cal                       fold_p/fold_n
 inp ──┐   ┌────────────┐  in_p/in_n  ┌─────────────────────┐  pre_p/pre_n  ┌───────────┐  set_b/reset_b  ┌──────────┐
       ├──►│ cal_switch ├────────────►│ preamp              ├──────────────►│ strongarm ├────────────────►│ sr_latch ├──► out
 inn ──┘   └────────────┘             │  preamp_core        │               └─────▲─────┘                 └──────────┘
                                      │  cmfb_amp, cmim     │◄── fold_p/n ── trim_dac ◄── trim_ref               │
                                      └─────────────────────┘                  ▲ code[5:0], round                 │
 ibias ──► bias_tree ──► bias lines to every block                             │                                  │
 clk, rst_n ────────────────────────────────────────────────────────► sar_cal (SystemVerilog) ◄───────────────────┘
```

## Results

The preamp core (input pair, folding sinks, cascodes, loads and summing resistors) is drawn, and every row below simulates its Magic extraction with every other block from its schematic.
signoff's own table labels these rows "schematic", because the latch, DAC, bias and SAR interface cells are not drawn.
Each figure is the worst over the corners and conditions that its row names, from the final CI run on a clean clone (`.ci/run`, which calls `signoff run` on `signoff/palisade.toml` and `signoff/preamp_core.toml`; on the code as it lands; later commits changed only documents), and the bench that printed it is named.
The model rows compare the error model (Python, fitted to block runs of the same sample) with the transistors, and the SAR rows come from Verilator, Icarus and the routed SAR.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| wrong decisions after calibration, typ | 0 | 0 | typ | function |
| wrong decisions after calibration, every corner | 0 | 0 | all four corners | function |
| wrong decisions with the pattern shifted by 1.2 mV either way (own row) | 0 | 0 | slow and cold | function |
| residual offset after calibration, 4 mismatch samples | at most 1.5 mV | 0.700 mV | cold, vcm 0.3 V, sample 4 | cal |
| trim range, negative side | at least 30 mV | 37.8 mV | fast, vcm 0.3 V | trim |
| trim range, positive side | at least 30 mV | 38.5 mV | fast, vcm 0.3 V | trim |
| clock-to-output delay at 2 mV overdrive | at most 15 ns | 0.83 ns | slow, vcm 0.05 V | delay |
| preamp DC gain | at least 40 dB | 42.0 dB | slow, vcm 0.05 V | gain |
| preamp output time constant (own row) | at most 65 ns | 56.9 ns | cold, vcm 0.3 V | gain |
| CMFB phase margin | at least 55 deg | 66.2 deg | fast, vcm 0.05 V | cmfb |
| start-up to output common mode within 10 mV of vcm_ref | at most 2.0 us | 1.82 us | slow and cold, -40 C | startup |
| input-referred noise at 125 C (estimate from .noise) | at most 400 uV (stretch 250 uV) | 60.0 uV | slow | noise |
| supply current at 10 MHz | at most 200 uA | 135.6 uA | typ | current |
| residual drift, trim code frozen, 2 samples (stretch) | at most 2 mV | 0.251 mV | typ, sample 2 | drift |
| trim code, error model against transistors, 3 mismatch samples | at most 1 step | 0 steps | all four corners | model |
| residual offset, error model against transistors, 3 mismatch samples | at most 1 mV | 0.028 mV | cold, sample 3 | model |
| the model's trim range from each sample's bit weights, 3 mismatch samples (own row) | at least 30 mV | 33.1 mV | fast, sample 3 | model_range |
| failed checks of the self-checking SAR testbench (Verilator) | 0 | 0 | | sar |
| SAR outputs unknown after reset (Icarus) | 0 | 0 | | sar |
| routing and DRC violations of the routed SAR (density rules left to chip fill) | 0 | 0 | | sar_flow |
| worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 78.3 ns | | sar_flow |
| worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.095 ns | | sar_flow |

The drawn core has its own configuration, `signoff/preamp_core.toml`, which ended in SIGNOFF PASS in the same run.

After that run two review cases were fixed, and the rows that they touch were rerun one bench at a time with `signoff sim` (extracted core, every other block from its schematic), not in a CI run.
The CMFB amplifier's NMOS output mirror is now 0.3u/3u, which cuts the output common mode's static error at 125 C from 6.1 to 7.5 mV to at most 0.24 mV, and the start-up bench fails any final error above 10 mV.
The model_range bench now also compares the error model's own equations with each mismatch sample, from the device deltas that ngspice drew for it, and its trim range comes from the sample's end codes.

| row | limit | figure after | before (CI) | where | bench |
|---|---|---|---|---|---|
| CMFB phase margin | at least 55 deg | 61.8 deg | 66.2 deg | fast, vcm 0.05 V | cmfb |
| start-up to output common mode within 10 mV of vcm_ref | at most 2.0 us | 1.785 us | 1.82 us | slow and cold, -40 C | startup |
| preamp DC gain | at least 40 dB | 41.98 dB | 42.0 dB | slow, vcm 0.05 V | gain |
| output time constant at ss, 1.32 V, -40 C (own row, preamp_core) | at most 65 ns | 63.19 ns | 63.3 ns | vcm 0.3 V | core_gain |
| raw offset, the model's equations against each sample, 3 mismatch samples (own row) | at most 0.6 mV | 0.493 mV | new | slow, sample 3 | model_range |
| mid-scale step, the model's equations against each sample, 3 mismatch samples (own row) | at most 3% | 2.20% | new | fast, sample 3 | model_range |
| trim range from each sample's end codes, 3 mismatch samples (own row) | at least 30 mV | 34.7 mV | 33.1 mV (bit weights) | fast, sample 3 | model_range |

The planted fault model_no_sinks drops the sinks' term from the model's raw offset. In a copy with its patch applied, model_range at typ missed the raw offset row on all three samples (1.30 to 2.28 mV); it has not yet run in CI.


| check or row | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match, 26 devices and 14 ports |
| area | 86.2 x 97.4 um (8,394 um2) |
| preamp DC gain with the extracted core (own row) | at least 40 dB: 42.0 dB at slow, vcm 0.05 V |
| output time constant at ss, 1.32 V, -40 C (own row) | at most 65 ns: 63.3 ns at vcm 0.3 V |
| planted fault resistor_segment (one summing segment drawn 40 um short) | caught by LVS |

Our own check of the kit rules LU.b and wide-metal spacing (`python3 -m palisade.rules build/preamp_core.gds`, run by `make test`) finds no violation in the core.
Every planted fault was caught in the same run:

| fault | slip | caught by |
|---|---|---|
| cmfb_polarity | CMFB error amplifier inputs swapped | the CMFB phase margin (0 deg) and the start-up rows (no settling) |
| dac_msb_half | the DAC's MSB drawn with 16 unit fingers, not 32 | the positive trim range (27.8 mV at fast) and the model's own trim range (24.6 mV at fast) |
| sar_keeps_bit | the SAR keeps the trial bit whatever the decision | the SAR testbench (2886 failed checks) |
| resistor_segment | one summing resistor segment drawn 40 um short | LVS of the drawn core |

The 32 calibrations ended on codes 30 to 34.
`signoff/pending` holds no open item, and `.ci/run` prints it.
The crossings of process, supply, temperature and passives that the specification's ranges allow are in `doc/crossings.md`, made by `make crossings` outside CI.

One calibration run (about 19.6 us of the whole circuit with the SAR in d_cosim and the extracted core) took 153 to 203 CPU seconds in that run, some over the 3 CPU minutes that the plan allowed, and a function run 118 to 138.
A model run adds its block runs, 59 to 86 CPU seconds, to its own calibration (151 to 201).
The whole `.ci/run`, build and tests included, took 30.9 minutes of wall time on 8 cores, just over the 30 minutes that CI aims at. The model bench, whose 12 samples each run a whole calibration beside their block runs, is the largest addition since the last landing, which took 24.6 minutes without the model, SAR and flow benches and three of the faults.
ngspice sometimes collapses its timestep at a clock edge in this circuit, and the whole-circuit benches then repeat the run with another integration setting and say so in their output; two of the 32 calibration runs and three of the 12 model runs needed that.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), two commands do all the set-up:

```
make cal            # power-up, calibration and staircase of one mismatch sample (SEED=1, CORNER=typ, VCM=0.3)
make test           # the project's tests
```

`make cal SEED=3 CORNER=slow VCM=0.05` picks another sample and condition and prints the trim code and the residual offset.
`make tables` sweeps the gm/ID, latch regeneration and summing resistor tables into `build/tables`, and `make bench CORNER=slow` runs every bench at one corner through `signoff sim`.
`make cal` simulates every block from its schematic, the preamp core included, while the sign-off benches simulate the extracted core.

| command | does |
|---|---|
| `make tables` | gm/ID, ID/W, gm/gds and fT over the lengths in use, latch regeneration time against size, and the summing resistor at both temperature ends, at every corner |
| `make bench CORNER=typ` | every bench at one corner, at the conditions that its rows name |
| `make cal SEED=1` | one mismatch sample: power-up, calibration, staircase, trim code and residual |
| `make layout` | every drawn block from the kit's PCells: the preamp core (`build/preamp_core.gds`, palisade/layout.py) and the trim DAC (`build/trim_dac.gds`, palisade/layout_dac.py) |
| `make crossings` | the shortest benches at the crossings of process, supply, temperature and passives, into `doc/crossings.md` |
| `make model` | block runs without mismatch at every corner (`make -j4 model`, about a minute), then 100,000 model samples a corner: offset before and after trim and the trim range |
| `make sar` | the SAR testbench in Verilator and its reset test in Icarus, into `build/sar` |
| `make flow` | the stock OpenROAD flow on the SAR at 10 MHz with its slow and fast corners, into `build/flow` (about 2 minutes) |
| `make plots` | the datasheet plots in doc/: calibration, trip point against code, gain, CMFB loop, start-up, offset histograms and the drawn core |
| `make test` | pytest, with the SAR built through Verilator and the blocks drawn; includes our own LU.b and wide-metal checks on the core and the DAC |

## Sign-off

The project needs the `signoff` command, which is installed on the machines that this project runs on.
`signoff run signoff/palisade.toml` runs every bench at every corner and holds each figure to the specification's limits in `signoff/palisade.limits.toml`, an unchanged copy of the locked limits.
`signoff run signoff/preamp_core.toml` runs the kit's DRC, LVS and extraction on the drawn core, and the core's own rows.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault that is not built yet.
`.ci/run` installs what it uses (the Python packages in requirements.txt, gdstk and klayout among them, and Icarus from apt where it is missing), builds the SAR and the core's layout from source, runs `make test`, then `signoff run` on every configuration in signoff/, and prints `signoff/pending`.
In the final CI run both configurations ended in `SIGNOFF PASS`.
`signoff run --release` on commit c4f4cd7, in the working checkout where the locked limits can be compared, ended in `SIGNOFF PASS` on both configurations, with the lock check passed and the same figures as the CI run. The only code change after that commit draws one device of the trim reference once in the statistics of `make model`, which no sign-off bench runs, and the final CI run was made after it.

## Files

| folder | holds |
|---|---|
| spice/ | one subcircuit a file; palisade.spice is the analog top |
| rtl/ | sar_cal.sv and its d_cosim wrapper |
| tb/ | the SAR testbench (Verilator), its reset test (Icarus) and their runner |
| flow/ | ORFS configuration, SDC and the flow script for the SAR |
| benches/ | ngspice decks for the sign-off benches |
| palisade/ | Python: tables, the whole-circuit runner, calibration and drift runs, offset measurement, function check, error model, layout scripts, our own rule checks, crossings, plots |
| signoff/ | the sign-off configurations (palisade and the drawn preamp_core and trim_dac), the locked limits copy and the pending list |
| tests/ | pytest; tests/cases holds the small layouts of the rule tests and the flow reports of the flow parser's tests, tests/faults the planted faults |
| doc/ | datasheet, design review table, design notes, plots |
