preamp common-mode feedback loop gain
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

* preamp with its latch load, clock held low, CMFB loop open at the error amplifier output
xpre vdd 0 in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep amp_out loop_in preamp_split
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
rsrc_p ac_p in_p 1k
rsrc_n ac_n in_n 1k
eservo servo_in 0 out_n out_p 100
rservo servo_in servo 1g noisy=0
cservo servo 0 1

* loop probe, series voltage and shunt current
vprobe loop_in amp_out dc 0 ac 1
iprobe 0 loop_in dc 0 ac 0

.control
ac dec 40 10 10g
let v_out = v(amp_out)
let v_in = v(loop_in)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 10g
let t_voltage = -ac1.v_out / ac1.v_in
let t_current = i(vprobe) / (1 - i(vprobe))
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata cmfb_loop.txt loop_mag loop_phase
* A loop that is positive at DC or never reaches unity gain has no margin.
let phase_margin_deg = 0
let crossover_mhz = 0
if loop_mag[0] > 1 and abs(loop_phase[0]) < 90
  meas ac crossover_hz when loop_mag=1 fall=last
  meas ac crossover_phase find loop_phase at=crossover_hz
  let phase_margin_deg = 180 + crossover_phase
  let crossover_mhz = crossover_hz / 1e6
end
let dc_loop_gain_db = db(loop_mag[0])
print phase_margin_deg crossover_mhz dc_loop_gain_db
.endc
.end
