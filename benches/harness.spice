* palisade with its mode logic, clock, supply and bias, for the closed-loop benches
* The deck drives the mode inputs enable_in, recal_in, blank_in, trim_load_in, hyst1_in, hyst0_in,
* filter1_in, filter0_in and trim5_in .. trim0_in, or includes benches/modes_idle.spice.

* supply ramp, bench current from the start
* The kit cells have their own supply. The bench current and the flip-flop load are the chip's, so each
* has its own source and stays out of the IP's current.
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
vload vdd_load 0 pwl(0 0 1u {vdd})
vbench vdd_bench 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias vdd_bench ibias 10u

* 10 MHz clock from 50 ohm once the supply is up, rising edges at 1.05 us + k x 100 ns.
* Its corners are written out as a PWL, because a PULSE source drops some of its breakpoints and a
* long timestep then crosses a whole clock edge.
.include $ROOT/benches/clock.spice
rclock clock_source clk 50

* reset released after the first clock edge, which the logic's asynchronous reset needs to be
* seen in the event-driven simulation
vreset reset_source 0 pwl(0 0 1.1u 0 1.101u {vdd})

* mode logic through d_cosim, with kit buffers on every line into the analog top
aclock_in [clk reset_source out enable_in recal_in blank_in trim_load_in hyst1_in hyst0_in filter1_in filter0_in
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in]
+ [clock_d reset_d comp_d enable_d recal_d blank_d trim_load_d hyst1_d hyst0_d filter1_d filter0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_adc
actrl [clock_d reset_d comp_d enable_d recal_d blank_d trim_load_d hyst1_d hyst0_d filter1_d filter0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [power_d done_d ready_d flag_d round_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d
+ trim_code5_d trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d] palisade_ctrl
alines [power_d round_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d flag_d
+ trim_code5_d trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d]
+ [power_raw round_raw cal_raw code5_raw code4_raw code3_raw code2_raw code1_raw code0_raw done ready flag
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0] logic_dac
.model logic_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.model palisade_ctrl d_cosim simulation="$ROOT/build/palisade_ctrl_cosim.so" delay=1p
xbuf_enable enable power_raw vdd_logic vss sg13g2_buf_1
xbuf_round round round_raw vdd_logic vss sg13g2_buf_1
xbuf_cal cal cal_raw vdd_logic vss sg13g2_buf_1
xbuf_code5 code5 code5_raw vdd_logic vss sg13g2_buf_1
xbuf_code4 code4 code4_raw vdd_logic vss sg13g2_buf_1
xbuf_code3 code3 code3_raw vdd_logic vss sg13g2_buf_1
xbuf_code2 code2 code2_raw vdd_logic vss sg13g2_buf_1
xbuf_code1 code1 code1_raw vdd_logic vss sg13g2_buf_1
xbuf_code0 code0 code0_raw vdd_logic vss sg13g2_buf_1

* comparator with its flip-flop load
xdut vdd vss ibias enable inp inn clk cal code5 code4 code3 code2 code1 code0 round out palisade
xload load_q load_q_b clk out vdd_load vdd_load vss sg13g2_dfrbp_1
