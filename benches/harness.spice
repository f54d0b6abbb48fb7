* palisade with its SAR, clock, supply and bias, for the closed-loop benches

* supply ramp, bench current from the start; the kit cells have their own supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias vdd ibias 10u

* 10 MHz clock from 50 ohm once the supply is up, rising edges at 1.05 us + k x 100 ns.
* Its corners are written out as a PWL, because a PULSE source drops some of its breakpoints and a
* long timestep then crosses a whole clock edge.
.include $ROOT/benches/clock.spice
rclock clock_source clk 50

* reset released after the first clock edge, which the SAR's asynchronous reset needs to be
* seen in the event-driven simulation
vreset reset_source 0 pwl(0 0 1.1u 0 1.101u {vdd})

* SAR through d_cosim, with kit buffers on every line into the analog top
aclock_in [clk reset_source out] [clock_d reset_d comp_d] sar_adc
asar [clock_d reset_d comp_d] [done_d round_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_cal
alines [round_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] [round_raw cal_raw code5_raw code4_raw code3_raw code2_raw code1_raw code0_raw done] sar_dac
.model sar_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model sar_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.model sar_cal d_cosim simulation="$ROOT/build/sar_cal_cosim.so" delay=1p
xbuf_round round round_raw vdd_logic vss sg13g2_buf_1
xbuf_cal cal cal_raw vdd_logic vss sg13g2_buf_1
xbuf_code5 code5 code5_raw vdd_logic vss sg13g2_buf_1
xbuf_code4 code4 code4_raw vdd_logic vss sg13g2_buf_1
xbuf_code3 code3 code3_raw vdd_logic vss sg13g2_buf_1
xbuf_code2 code2 code2_raw vdd_logic vss sg13g2_buf_1
xbuf_code1 code1 code1_raw vdd_logic vss sg13g2_buf_1
xbuf_code0 code0 code0_raw vdd_logic vss sg13g2_buf_1

* comparator with its flip-flop load
xdut vdd vss ibias inp inn clk cal code5 code4 code3 code2 code1 code0 round out palisade
xload load_q load_q_b clk out vdd_logic vdd_logic vss sg13g2_dfrbp_1
