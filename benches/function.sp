* palisade function: calibration, then 32 decisions at +-3 mV
.include $ROOT/spice/palisade.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/harness.spice

.param vcm=0.3
.param t0=5.85u

* A residual shifts the whole pattern, as a die whose trip point sits there would see it.
.param residual=0

* pattern - - - - + - - - - + + + + - + + + + then - + alternating, one level a clock
vinn inn_source 0 {vcm}
rinn inn_source inn 1k
vinp inp_source 0 pwl(
+ 0 {vcm-3m-residual} {t0+401n} {vcm-3m-residual} {t0+402n} {vcm+3m-residual} {t0+501n} {vcm+3m-residual}
+ {t0+502n} {vcm-3m-residual} {t0+901n} {vcm-3m-residual} {t0+902n} {vcm+3m-residual} {t0+1301n} {vcm+3m-residual}
+ {t0+1302n} {vcm-3m-residual} {t0+1401n} {vcm-3m-residual} {t0+1402n} {vcm+3m-residual} {t0+1801n} {vcm+3m-residual}
+ {t0+1802n} {vcm-3m-residual} {t0+1901n} {vcm-3m-residual} {t0+1902n} {vcm+3m-residual} {t0+2001n} {vcm+3m-residual}
+ {t0+2002n} {vcm-3m-residual} {t0+2101n} {vcm-3m-residual} {t0+2102n} {vcm+3m-residual} {t0+2201n} {vcm+3m-residual}
+ {t0+2202n} {vcm-3m-residual} {t0+2301n} {vcm-3m-residual} {t0+2302n} {vcm+3m-residual} {t0+2401n} {vcm+3m-residual}
+ {t0+2402n} {vcm-3m-residual} {t0+2501n} {vcm-3m-residual} {t0+2502n} {vcm+3m-residual} {t0+2601n} {vcm+3m-residual}
+ {t0+2602n} {vcm-3m-residual} {t0+2701n} {vcm-3m-residual} {t0+2702n} {vcm+3m-residual} {t0+2801n} {vcm+3m-residual}
+ {t0+2802n} {vcm-3m-residual} {t0+2901n} {vcm-3m-residual} {t0+2902n} {vcm+3m-residual} {t0+3001n} {vcm+3m-residual}
+ {t0+3002n} {vcm-3m-residual} {t0+3101n} {vcm-3m-residual} {t0+3102n} {vcm+3m-residual})
rinp inp_source inp 1k

.tran 5n {t0+3350n} 0 25n
.control
save v(inp) v(inn) v(out) v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata decisions.txt v(inp)-v(inn) v(out) v(clk)
quit
.endc
.meas tran calibrated find v(done) at={t0}
.meas tran start param='t0'
.end
