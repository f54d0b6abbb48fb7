* palisade DC trip point at every trim code, round off and on
.include $ROOT/spice/preamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
xbias vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree

* enable, code and round through kit buffers, code levels set from the control block
vcode5 code5_raw 0 0
vcode4 code4_raw 0 0
vcode3 code3_raw 0 0
vcode2 code2_raw 0 0
vcode1 code1_raw 0 0
vcode0 code0_raw 0 0
vround round_raw 0 0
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

* DC servo on the input difference, clipped at 200 mV as in the trim bench
vinn inn_source 0 {vcm}
rinn inn_source in_n 1k
bservo servo 0 v = 0.2 * tanh(5e4 * (v(out_n) - v(out_p)))
vshift inp_source servo {vcm}
rinp inp_source in_p 1k

.control
* results live in the constant plot, which every op plot can reach
setplot const
let trip_all = vector(128) * 0
let null_all = vector(128) * 0
let supply = 0
let code = 0
op
let const.supply = v(vdd)

* codes 0 to 63 with round off, then again with round on
foreach round_on 0 1
  setplot const
  let code = 0
  repeat 64
    let index = code + 64 * $round_on
    let level5 = supply * (floor(code / 32) % 2)
    let level4 = supply * (floor(code / 16) % 2)
    let level3 = supply * (floor(code / 8) % 2)
    let level2 = supply * (floor(code / 4) % 2)
    let level1 = supply * (floor(code / 2) % 2)
    let level0 = supply * (code % 2)
    let level_round = supply * $round_on
    alter vcode5 dc = level5
    alter vcode4 dc = level4
    alter vcode3 dc = level3
    alter vcode2 dc = level2
    alter vcode1 dc = level1
    alter vcode0 dc = level0
    alter vround dc = level_round
    op
    let const.trip_all[index] = (v(in_p) - v(in_n)) * 1e3
    let const.null_all[index] = abs(v(out_p) - v(out_n))
    let const.code = code + 1
  end
end

setplot new
let trim_code = vector(64)
setscale trim_code
let trip_off_mv = const.trip_all[0,63]
let trip_round_mv = const.trip_all[64,127]
let null_worst_uv = vecmax(const.null_all) * 1e6

let mean_step_mv = (trip_off_mv[63] - trip_off_mv[0]) / 63
let range_minus_mv = -trip_off_mv[0]
let range_plus_mv = trip_off_mv[63]
let mean_round_mv = mean(trip_off_mv - trip_round_mv)
let code_steps = trip_off_mv[1,63] - trip_off_mv[0,62]
let dnl_worst_steps = vecmax(abs(code_steps / mean_step_mv - 1))
wrdata trip_code.txt trip_off_mv trip_round_mv

* every operating point must hold the outputs nulled, not the servo clipped
if null_worst_uv > 20
  echo trip code servo did not null the preamp output
else
  print mean_step_mv
  print range_minus_mv
  print range_plus_mv
  print mean_round_mv
  print dnl_worst_steps
end
print null_worst_uv
.endc
.end
