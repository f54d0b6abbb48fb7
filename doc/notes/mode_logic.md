# Mode logic: failures met while building it

palisade_ctrl (`rtl/palisade_ctrl.sv`) wraps sar_cal with the enable synchronizer, the wake-up wait, recal and trim_load, the flag path and the hysteresis. Every output is a flop. While a search runs, the output registers load sar_cal's next-state values (`cal_next`, `code_next`, `round_next`, `done_next`), so code, round and cal switch on the same edges as sar_cal's own registers. A register placed after sar_cal's outputs would have put each trial code on the analog one clock late and cut the settling before each bit's decision from four clocks to three. With enable high at reset release, done rises on the 49th rising edge after release, against the 47th before the mode logic. The two extra edges are the synchronizer.

No failure of the design itself showed in the testbench. These are the failures that the bench, the reset test and the tools showed on the way.

## The bench checked the block before its first reset

The first bench run reported "cal low without a valid code" on the first clock edge. The bench held rst_n low from time zero, so Verilator never saw a falling edge, and the block sat at Verilator's initial zeros until the first clock edge reset it. This is the same trap as in `sar_cosim.md`. rst_n now starts high and is pulled low, and the bench's per-edge checks start with the first reset.

## A reset test that could not fail

The unit test of the reset counter removed the reset value of the applied code register and expected six unknown bits, but it got none. The reset test clocks the block before reset with enable toggling between known levels, and those edges load the applied code from known values. The test now removes the reset value of the base register (trim_code), which only a load or a finished search writes, and six unknown bits are counted.

## Tool notes

- `before` is a SystemVerilog keyword, and Verilator stops on it as a variable name.
- Icarus 13 warns "constant selects in always_* processes are not fully supported" on a part-select such as `target[5:0]` inside `always_comb`. A size cast (`6'(target)`) does the same job without the warning.
- With only a false path on enable, the stock flow reports it as an input without an input delay. The SDC gives it an input delay of zero as well and keeps the false path. The first flop of the synchronizer is then the one unconstrained endpoint that the floorplan stage reports, which is what the false path intends.
