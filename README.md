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

Every figure below comes from the schematic; no block is drawn yet.
Each is the worst over the corners and conditions that its row names, from the final CI sign-off run on a clean clone (`signoff run signoff/palisade.toml`, as `.ci/run` calls it; later commits changed only documents), and the bench that printed it is named.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| wrong decisions after calibration, typ | 0 | 0 | typ | function |
| wrong decisions after calibration, every corner | 0 | 0 | all four corners | function |
| wrong decisions with the pattern shifted by 1.2 mV either way (own row) | 0 | 0 | slow | function |
| residual offset after calibration, 4 mismatch samples | at most 1.5 mV | 0.649 mV | typ, vcm 0.3 V, sample 1 | cal |
| trim range, negative side | at least 30 mV | 37.8 mV | fast, vcm 0.3 V | trim |
| trim range, positive side | at least 30 mV | 38.5 mV | fast, vcm 0.3 V | trim |
| clock-to-output delay at 2 mV overdrive | at most 15 ns | 0.81 ns | slow, vcm 0.05 V | delay |
| preamp DC gain | at least 40 dB | 42.0 dB | slow, vcm 0.05 V | gain |
| preamp output time constant (own row) | at most 65 ns | 58.1 ns | cold, vcm 0.3 V | gain |
| CMFB phase margin | at least 55 deg | 66.3 deg | fast, vcm 0.05 V | cmfb |
| start-up to output common mode within 10 mV | at most 2.0 us | 1.52 us | slow, -40 C | startup |
| input-referred noise at 125 C (estimate from .noise) | at most 400 uV (stretch 250 uV) | 59.2 uV | slow | noise |
| supply current at 10 MHz | at most 200 uA | 135.5 uA | typ | current |
| residual drift, trim code frozen (stretch) | at most 2 mV | not built | | drift |
| error model against transistors | 1 step, 1 mV | not built | | model |
| SAR bench, reset test and flow | 0 failures, no negative slack | not built | | sar, sar_flow |

The 32 calibrations ended on codes 31 to 33, because the input pair is large and the raw offset is small at these samples.
Rows not yet met or built stand in `signoff/pending`, which `.ci/run` prints.

One calibration run (about 16.4 us of the whole circuit with the SAR in d_cosim) takes 113 to 140 CPU seconds on this machine, and the function run 116 to 154.
The whole `.ci/run`, build and tests included, took 13 to 16 minutes of wall time on 8 cores.
ngspice sometimes collapses its timestep at a clock edge in this circuit, and the whole-circuit benches then repeat the run with another integration setting and say so in their output; two of the 32 calibration runs needed that.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), two commands do all the set-up:

```
make cal            # power-up, calibration and staircase of one mismatch sample (SEED=1, CORNER=typ, VCM=0.3)
make test           # the project's tests
```

`make cal SEED=3 CORNER=slow VCM=0.05` picks another sample and condition and prints the trim code and the residual offset.
`make tables` sweeps the gm/ID and latch regeneration tables into `build/tables`, and `make bench CORNER=slow` runs every bench at one corner through `signoff sim`.

| command | does |
|---|---|
| `make tables` | gm/ID, ID/W, gm/gds and fT over the lengths in use, and latch regeneration time against size, at every corner |
| `make bench CORNER=typ` | every bench at one corner, at the conditions that its rows name |
| `make cal SEED=1` | one mismatch sample: power-up, calibration, staircase, trim code and residual |
| `make plots` | the datasheet plots in doc/, from a calibration run and a gain run at typ |
| `make test` | pytest, with the SAR built through Verilator |

## Sign-off

The project needs the `signoff` command, which is installed on the machines that this project runs on.
`signoff run signoff/palisade.toml` runs every bench at every corner and holds each figure to the specification's limits in `signoff/palisade.limits.toml`, an unchanged copy of the locked limits.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault that is not built yet.
`.ci/run` installs what it uses, builds the SAR from source, runs `make test`, then the whole sign-off, and prints `signoff/pending`.

## Files

| folder | holds |
|---|---|
| spice/ | one subcircuit a file; palisade.spice is the analog top |
| rtl/ | sar_cal.sv and its d_cosim wrapper |
| benches/ | ngspice decks for the sign-off benches |
| palisade/ | Python: tables, the whole-circuit runner, calibration run, offset measurement, function check, plots |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest |
| doc/ | datasheet, design review table, design notes, plots |
