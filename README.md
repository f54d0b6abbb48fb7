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

RESULTS_TABLE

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
| palisade/ | Python: tables, calibration run, offset measurement, function check |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest |
| doc/ | design review table, design notes |
