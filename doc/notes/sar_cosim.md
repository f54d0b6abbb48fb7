# Building and running the mode logic in ngspice

The logic (palisade_ctrl around sar_cal) runs in ngspice through the `d_cosim` code model and a shared library that Verilator builds. `palisade_ctrl_cosim` wraps `palisade_ctrl` with one input vector and one output vector, because the generated shim orders ports by its own rules and a single vector each way keeps the order under our control.

## Build

ngspice's `vlnggen` script runs Verilator and links the library. It names its output after the first argument that ends in `.v`, so with SystemVerilog sources it writes a hidden file called `.so` and an object folder called `_obj_dir`. We build in a folder of its own and rename the result:

```
rm -rf build/palisade_ctrl_cosim && mkdir -p build/palisade_ctrl_cosim
cd build/palisade_ctrl_cosim && ngspice vlnggen -- --top-module palisade_ctrl_cosim ../../rtl/palisade_ctrl_cosim.sv ../../rtl/palisade_ctrl.sv ../../rtl/sar_cal.sv
mv build/palisade_ctrl_cosim/.so build/palisade_ctrl_cosim.so
```

The `--` stops ngspice from reading the Verilator options as its own. The script does not return a failure status when Verilator fails, so the final `mv` is what stops a broken build. A build takes about 10 s.

## Instance

| port | bits, most significant first |
|---|---|
| in_vec[16:0] | clk, rst_n, comp, enable, recal, blank, trim_load, hyst[1:0], filter[1:0], trim_in[5:0] |
| out_vec[17:0] | power, done, ready, flag, round, cal, code[5:0], trim_code[5:0] |

The A-instance lists each vector most significant bit first, as `benches/harness.spice` does:

```
actrl [clock_d reset_d comp_d enable_d recal_d blank_d trim_load_d hyst1_d hyst0_d filter1_d filter0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [power_d done_d ready_d flag_d round_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d
+ trim_code5_d trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d] palisade_ctrl
.model palisade_ctrl d_cosim simulation="$ROOT/build/palisade_ctrl_cosim.so" delay=1p
```

An adc_bridge brings the clock, reset, comparator output and mode inputs in, and a dac_bridge takes every output out.
The library path in `simulation` is taken relative to the folder ngspice runs in, so benches give it in full. The bridge thresholds and levels follow the corner's supply (0.6 and 1.2 V are the typical values). The bridges and `d_cosim` default to 1 ns delays and edges, which is why every delay is set. Each analog copy of an output then drives an `sg13g2_buf_1`, so the analog blocks see kit standard cells and never a bridge.

## Reset

The reset is asynchronous. Verilator models two-state logic and starts every input at 0, so a reset input that is low from time zero never makes a falling edge, and the logic only enters reset at the first rising clock edge. Icarus shows the same thing as unknown outputs until that edge. Benches therefore hold rst_n low across at least one clock edge, or start it high and pull it low.

## Reset before the first clock edge

When the sequence was shortened, the harness first released rst_n at 1.01 us, before the first clock edge at 1.05 us. Every calibration at cold then ended on code 1 with the output stuck high. rst_n is low from time zero and never falls, and the logic's reset branch runs on `negedge rst_n` or on a clock edge, so in the event-driven model it never ran and the registers kept Verilator's initial zeros (cal low, code 0, round off). Silicon resets on the level, so this is a trap of the simulation and not of the logic. The harness now releases rst_n at 1.1 us, after one clock edge in reset, and the staircase starts one clock later than it would otherwise.
