* cal_switch on resistance and leakage with the switches open
.param vcm=0.3

vsupply vdd 0 {vdd}
vground vss 0 0
vlow cal_low 0 0
vhigh cal_high 0 {vdd}

* on resistance: cal low, each output held 1 mV above its input
von_in on_in 0 {vcm}
von_p on_p 0 {vcm + 1m}
von_n on_n 0 {vcm + 1m}
xon vdd vss on_in on_in cal_low on_p on_n cal_switch

* leakage: inputs at the two ends of the common-mode range through their 1 kOhm sources, in both cal
* states and both orders
vtop top 0 0.3
vbottom bottom 0 0.05
vtop_a top_a top 0
vbottom_a bottom_a bottom 0
ra_p top_a a_inp 1k
ra_n bottom_a a_inn 1k
xa vdd vss a_inp a_inn cal_low a_p a_n cal_switch
vtop_b top_b top 0
vbottom_b bottom_b bottom 0
rb_p top_b b_inp 1k
rb_n bottom_b b_inn 1k
xb vdd vss b_inp b_inn cal_high b_p b_n cal_switch
vtop_c top_c top 0
vbottom_c bottom_c bottom 0
rc_p bottom_c c_inp 1k
rc_n top_c c_inn 1k
xc vdd vss c_inp c_inn cal_low c_p c_n cal_switch
vtop_d top_d top 0
vbottom_d bottom_d bottom 0
rd_p bottom_d d_inp 1k
rd_n top_d d_inn 1k
xd vdd vss d_inp d_inn cal_high d_p d_n cal_switch

.control
op
let r_p = 1m / abs(i(von_p)) / 1e3
let r_n = 1m / abs(i(von_n)) / 1e3
let on_kohm = max(r_p, r_n)
print r_p r_n on_kohm
let leak_a = max(abs(i(vtop_a)), abs(i(vbottom_a)))
let leak_b = max(abs(i(vtop_b)), abs(i(vbottom_b)))
let leak_c = max(abs(i(vtop_c)), abs(i(vbottom_c)))
let leak_d = max(abs(i(vtop_d)), abs(i(vbottom_d)))
let leak_na = max(max(leak_a, leak_b), max(leak_c, leak_d)) * 1e9
print leak_na
quit
.endc
.end
