preamp input-referred noise
.include $ROOT/spice/preamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 10u
xbias vdd 0 ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree

* enabled, trim DAC at code 31, round off
vlogic_hi logic_hi 0 {vdd}
vlogic_lo logic_lo 0 0
xbuf_enable enable logic_hi vdd 0 sg13g2_buf_1
xbuf5 code5 logic_lo vdd 0 sg13g2_buf_1
xbuf4 code4 logic_hi vdd 0 sg13g2_buf_1
xbuf3 code3 logic_hi vdd 0 sg13g2_buf_1
xbuf2 code2 logic_hi vdd 0 sg13g2_buf_1
xbuf1 code1 logic_hi vdd 0 sg13g2_buf_1
xbuf0 code0 logic_hi vdd 0 sg13g2_buf_1
xbufr round logic_lo vdd 0 sg13g2_buf_1
xref vdd 0 ib_ref vb_dac trim_ref
xdac vdd 0 vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac

* preamp with its latch load, clock held low
xpre vdd 0 in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep preamp
xbufclk clk logic_lo vdd 0 sg13g2_buf_1
xlatch vdd 0 clk out_p out_n latch_p latch_n strongarm
xcl_p out_p 0 cparasitic c=20f
xcl_n out_n 0 cparasitic c=20f

* inputs from 1 kOhm, held at the trip point by a servo that is open above 1 uHz
vcm_in cm_in 0 {vcm}
esrc_p src_p cm_in servo 0 0.5
esrc_n src_n cm_in servo 0 -0.5
vac_p ac_p src_p dc 0 ac 0.5
vac_n ac_n src_n dc 0 ac 0.5 180
* source resistors kept quiet so that the figure is the preamp's own
rsrc_p ac_p in_p 1k noisy=0
rsrc_n ac_n in_n 1k noisy=0
eservo servo_in 0 out_n out_p 100
rservo servo_in servo 1g noisy=0
cservo servo 0 1

.control
ac dec 10 1 100
let gain = mag(v(out_p) - v(out_n))
meas ac gain_lf find gain at=10
noise v(out_p, out_n) vac_p dec 20 1 100meg
let output_noise_uv = onoise_total * 1e6
let input_noise_uv = output_noise_uv / ac1.gain_lf
print output_noise_uv input_noise_uv
.endc
.end
