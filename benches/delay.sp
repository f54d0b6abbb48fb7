* palisade clock-to-output delay at 2 mV overdrive about its own trip point
.include $ROOT/spice/palisade.spice
.include $ROOT/spice/preamp.spice

.param vcm=0.3
.param overdrive=2m

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

* enabled, fixed code 31, round off, cal off, through kit buffers
vhigh high 0 {vdd}
vlow low 0 0
xbuf_enable enable high vdd_logic vss sg13g2_buf_1
xbuf_round round low vdd_logic vss sg13g2_buf_1
xbuf_cal cal low vdd_logic vss sg13g2_buf_1
xbuf_code5 code5 low vdd_logic vss sg13g2_buf_1
xbuf_code4 code4 high vdd_logic vss sg13g2_buf_1
xbuf_code3 code3 high vdd_logic vss sg13g2_buf_1
xbuf_code2 code2 high vdd_logic vss sg13g2_buf_1
xbuf_code1 code1 high vdd_logic vss sg13g2_buf_1
xbuf_code0 code0 high vdd_logic vss sg13g2_buf_1

* DC servo: holds the input at the preamp's own trip point, frozen during the transient
gservo servo 0 xdut.pre_p xdut.pre_n 1m
cservo servo 0 1
rservo servo 0 1g

* input: at the trip point for the operating point, then +-2 mV about it,
* each change made while the clock is held low
vinn inn_source 0 {vcm}
rinn inn_source inn 1k
vbase base 0 {vcm}
eservo shifted base servo 0 1
vstep inp_source shifted pwl(0 0 0.1u 0 0.101u {overdrive} 2.3u {overdrive} 2.301u {-overdrive} 4.3u {-overdrive} 4.301u {overdrive})
rinp inp_source inp 1k

* clock from 50 ohm: three edges to set out, then one edge after each settled change
vclock clock_source 0 pwl(0 0
+ 2.0u 0 2.0002u {vdd} 2.05u {vdd} 2.0502u 0 2.1u 0 2.1002u {vdd} 2.15u {vdd} 2.1502u 0
+ 2.2u 0 2.2002u {vdd} 2.25u {vdd} 2.2502u 0
+ 4.0u 0 4.0002u {vdd} 4.05u {vdd} 4.0502u 0 4.1u 0 4.1002u {vdd} 4.15u {vdd} 4.1502u 0
+ 6.0u 0 6.0002u {vdd} 6.05u {vdd} 6.0502u 0)
rclock clock_source clk 50

xdut vdd vss ibias enable inp inn clk cal code5 code4 code3 code2 code1 code0 round out palisade
xload load_q load_q_b clk out vdd_logic vdd_logic vss sg13g2_dfrbp_1

.tran 1n 6.2u
.meas tran out_before_fall find v(out) at=3.99u
.meas tran out_before_rise find v(out) at=5.99u
.meas tran fall_s trig v(clk) val={vdd/2} rise=1 td=3.9u targ v(out) val={vdd/2} fall=1 td=3.9u
.meas tran rise_s trig v(clk) val={vdd/2} rise=1 td=5.9u targ v(out) val={vdd/2} rise=1 td=5.9u
.meas tran clk_to_out_ns param='max(fall_s, rise_s)*1e9'
.end
