preamp start-up from a supply ramp
.include $ROOT/spice/preamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

* supply ramp over 1 us, bench current from the start, enabled throughout
vdd vdd 0 pwl(0 0 1u {vdd})
iibias vdd ibias 10u
xbuf_enable enable vdd vdd 0 sg13g2_buf_1
xbias vdd 0 ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree

* trim DAC at code 31, round off
xbuf5 code5 0 vdd 0 sg13g2_buf_1
xbuf4 code4 vdd vdd 0 sg13g2_buf_1
xbuf3 code3 vdd vdd 0 sg13g2_buf_1
xbuf2 code2 vdd vdd 0 sg13g2_buf_1
xbuf1 code1 vdd vdd 0 sg13g2_buf_1
xbuf0 code0 vdd vdd 0 sg13g2_buf_1
xbufr round 0 vdd 0 sg13g2_buf_1
xref vdd 0 ib_ref vb_dac trim_ref
xdac vdd 0 vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac

* preamp with its latch load, clock held low; its own supply source shows its current
vpre vdd vdd_pre 0
xpre vdd_pre 0 in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep preamp
xbufclk clk 0 vdd 0 sg13g2_buf_1
xlatch vdd 0 clk out_p out_n latch_p latch_n strongarm
xcl_p out_p 0 cparasitic c=20f
xcl_n out_n 0 cparasitic c=20f

* inputs tied together at vcm through 1 kOhm
vcm_in cm_in 0 {vcm}
rsrc_p cm_in in_p 1k
rsrc_n cm_in in_n 1k

.tran 2n 5u uic
.control
run
let out_cm = (v(out_p) + v(out_n)) / 2
let cm_error = abs(out_cm - v(vcm_ref))
wrdata startup_cm.txt out_cm v(vcm_ref) v(vdd)
meas tran cm_final avg out_cm from=4.5u to=5u
meas tran ref_final avg v(vcm_ref) from=4.5u to=5u
meas tran preamp_a avg i(vpre) from=4.5u to=5u
let final_error_mv = abs(cm_final - ref_final) * 1e3
let preamp_ua = preamp_a * 1e6
print final_error_mv preamp_ua

* A preamp stuck at a rail can settle fast to the wrong place, so the settling time counts only
* when the output common mode ends inside the 10 mV band and the preamp draws its operating current
* (tail and loads about 60 uA; with the CMFB inverted both branches starve).
if (final_error_mv > 10) | (preamp_ua < 40) | (preamp_ua > 90)
  echo "start-up: output common mode or preamp current is off its operating point"
  let settle_us = 1000
else
  meas tran settle_s when cm_error=0.01 cross=last
  let settle_us = settle_s * 1e6
end
print settle_us
quit
.endc
.end
