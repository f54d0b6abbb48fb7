* sr_latch delay into the flip-flop load that out drives in the top
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vground vss 0 0

* StrongARM outputs: high in precharge, one side falls on each rising clock edge. Edges shaped like
* the extracted StrongARM's at slow (0.74 ns from 80% to 20% falling, 0.14 ns rising).
vset s_b 0 pwl(0 {vdd} 50n {vdd} 51.2n 0 100n 0 100.2n {vdd})
vreset r_b 0 pwl(0 {vdd} 20n {vdd} 21.2n 0 30n 0 30.2n {vdd} 150n {vdd} 151.2n 0 200n 0 200.2n {vdd})

xdut vdd vss s_b r_b q q_b sr_latch

* the top's wire load on out and the flip-flop that samples it
xwire q vss cparasitic c=3f
vclock clock 0 pwl(0 0 90n 0 90.2n {vdd} 140n {vdd} 140.2n 0 190n 0 190.2n {vdd})
xload load_q load_q_b clock q vdd_logic vdd_logic vss sg13g2_dfrbp_1

.tran 10p 220n
.meas tran set_s trig v(s_b) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1 td=40n
.meas tran reset_s trig v(r_b) val={vdd/2} fall=2 targ v(q) val={vdd/2} fall=1 td=140n
.meas tran delay_ns param='max(set_s, reset_s)*1e9'
.end
