* palisade trim range and step, DC trip point by servo
.include $ROOT/spice/preamp.spice

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 br=0

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
xbias vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree

* enable, code and round through kit buffers
vcode5 code5_raw 0 {b5*vdd}
vcode4 code4_raw 0 {b4*vdd}
vcode3 code3_raw 0 {b3*vdd}
vcode2 code2_raw 0 {b2*vdd}
vcode1 code1_raw 0 {b1*vdd}
vcode0 code0_raw 0 {b0*vdd}
vround round_raw 0 {br*vdd}
xbuf_code5 code5 code5_raw vdd vss sg13g2_buf_1
xbuf_code4 code4 code4_raw vdd vss sg13g2_buf_1
xbuf_code3 code3 code3_raw vdd vss sg13g2_buf_1
xbuf_code2 code2 code2_raw vdd vss sg13g2_buf_1
xbuf_code1 code1 code1_raw vdd vss sg13g2_buf_1
xbuf_code0 code0 code0_raw vdd vss sg13g2_buf_1
xbuf_round round round_raw vdd vss sg13g2_buf_1
xbuf_enable enable vdd vdd vss sg13g2_buf_1

* preamp, trim reference and DAC, latch as the load
xpreamp vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep preamp
xref vdd vss ib_ref vb_dac trim_ref
xdac vdd vss vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac
xlatch vdd vss clk out_p out_n set_b reset_b strongarm
vclock clk 0 0

* DC servo on the input difference
* The servo is clipped at 200 mV, so the operating point cannot settle with one
* input device cut off and the servo output far outside the supply.
vinn inn_source 0 {vcm}
rinn inn_source in_n 1k
bservo servo 0 v = 0.2 * tanh(5e4 * (v(out_n) - v(out_p)))
vshift inp_source servo {vcm}
rinp inp_source in_p 1k

.control
setplot new
op
set plot_low = $curplot

alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
setplot new
op
set plot_31 = $curplot

alterparam br=1
reset
setplot new
op
set plot_31_round = $curplot

alterparam br=0
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
setplot new
op
set plot_32 = $curplot

alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
setplot new
op
set plot_high = $curplot

let trip_low = ({$plot_low}.in_p - {$plot_low}.in_n) * 1e3
let trip_31 = ({$plot_31}.in_p - {$plot_31}.in_n) * 1e3
let trip_31_round = ({$plot_31_round}.in_p - {$plot_31_round}.in_n) * 1e3
let trip_32 = ({$plot_32}.in_p - {$plot_32}.in_n) * 1e3
let trip_high = ({$plot_high}.in_p - {$plot_high}.in_n) * 1e3

* every operating point must hold the outputs nulled, not the servo clipped
set servo_ok = 1
foreach name $plot_low $plot_31 $plot_31_round $plot_32 $plot_high
  let null_error = abs({$name}.out_p - {$name}.out_n)
  if null_error > 20e-6
    set servo_ok = 0
  end
end

let range_minus_mv = -trip_low
let range_plus_mv = trip_high
let step_mv = trip_32 - trip_31
let round_mv = trip_31 - trip_31_round
if $servo_ok = 1
  print range_minus_mv
  print range_plus_mv
  print step_mv
  print round_mv
else
  echo trim servo did not null the preamp output
end
.endc
.end
