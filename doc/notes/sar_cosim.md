# Building and running sar_cal in ngspice

The SAR logic runs in ngspice through the `d_cosim` code model and a shared library that Verilator builds. `sar_cal_cosim` wraps `sar_cal` with one input vector and one output vector, because the generated shim orders ports by its own rules and a single vector each way keeps the order under our control.

## Build

ngspice's `vlnggen` script runs Verilator and links the library. It names its output after the first argument that ends in `.v`, so with SystemVerilog sources it writes a hidden file called `.so` and an object folder called `_obj_dir`. We build in a folder of its own and rename the result:

```
rm -rf build/sar_cal_cosim && mkdir -p build/sar_cal_cosim
cd build/sar_cal_cosim && ngspice vlnggen -- --top-module sar_cal_cosim ../../rtl/sar_cal_cosim.sv ../../rtl/sar_cal.sv
mv build/sar_cal_cosim/.so build/sar_cal_cosim.so
```

The `--` stops ngspice from reading the Verilator options as its own. The script does not return a failure status when Verilator fails, so the final `mv` is what stops a broken build. A build takes about 10 s.

## Instance

| port | bits, most significant first |
|---|---|
| in_vec[2:0] | clk, rst_n, comp |
| out_vec[8:0] | done, round, cal, code[5:0] |

The A-instance lists each vector most significant bit first:

```
abridge_in [clk rst_n comp] [d_clk d_rst_n d_comp] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
asar [d_clk d_rst_n d_comp] [d_done d_round d_cal d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] sar
.model sar d_cosim simulation="build/sar_cal_cosim.so" delay=10p
abridge_out [d_done d_round d_cal d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [a_done a_round a_cal a_c5 a_c4 a_c3 a_c2 a_c1 a_c0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p
```

The library path in `simulation` is taken relative to the folder ngspice runs in, so benches give it in full. The bridge thresholds and levels follow the corner's supply (0.6 and 1.2 V are the typical values). The bridges and `d_cosim` default to 1 ns delays and edges, which is why every delay is set. Each analog copy of an output then drives an `sg13g2_buf_1`, so the analog blocks see kit standard cells and never a bridge.

## Reset

The reset is asynchronous. Verilator models two-state logic and starts every input at 0, so a reset input that is low from time zero never makes a falling edge, and the logic only enters reset at the first rising clock edge. Icarus shows the same thing as unknown outputs until that edge. Benches therefore hold rst_n low across at least one clock edge, or start it high and pull it low.

## Reset before the first clock edge

When the sequence was shortened, the harness first released rst_n at 1.01 us, before the first clock edge at 1.05 us. Every calibration at cold then ended on code 1 with the output stuck high. rst_n is low from time zero and never falls, and sar_cal's reset branch runs on `negedge rst_n` or on a clock edge, so in the event-driven model it never ran and the registers kept Verilator's initial zeros (cal low, code 0, round off). Silicon resets on the level, so this is a trap of the simulation and not of the logic. The harness now releases rst_n at 1.1 us, after one clock edge in reset, and the staircase starts one clock later than it would otherwise.
