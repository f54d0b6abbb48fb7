* strongarm regeneration time at 1 mV about the preamp's output common mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* Inputs at vcm_ref (half the supply), 1 mV apart, the sign changed while the clock is low.
* Ideal sources, so the figure is the latch's own and leaves out its kickback into the preamp.
vin_p in_p 0 pwl(0 {vdd/2 + 0.5m} 100n {vdd/2 + 0.5m} 101n {vdd/2 - 0.5m})
vin_n in_n 0 {vdd/2}

* 10 MHz clock through the buf_4 that drives the latch in the top
vclock clock_source 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd})
xclock_buf clk clock_source vdd vss sg13g2_buf_4

xdut vdd vss clk in_p in_n out_p out_n strongarm

* the SR latch's input buffers as the load
xload_pn load_p out_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xload_pp load_p out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_nn load_n out_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xload_np load_n out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
bsplit split 0 v=v(out_n)-v(out_p)

.tran 10p 200n
.meas tran plus_s trig v(clk) val={vdd/2} rise=1 targ v(split) val={vdd/2} rise=1
.meas tran minus_s trig v(clk) val={vdd/2} rise=2 targ v(split) val={-vdd/2} fall=1 td=140n
.meas tran regeneration_ns param='max(plus_s, minus_s)*1e9'
.end
