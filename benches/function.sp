* palisade function: calibration, 32 decisions at +-3 mV, then a blanked spike, power-down and wake-up
.include $ROOT/spice/palisade.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/harness.spice

.param vcm=0.3
.param t0=6.05u

* A residual shifts the 32-decision pattern, as a die whose trip point sits there would see it.
.param residual=0

* pattern - - - - + - - - - + + + + - + + + + then - + alternating, one level a clock
* Then, from t0+3.2u: -4 mV so that the flag falls, hysteresis of four steps, and -1 mV with a
* 20 mV spike for 200 ns under blank. From t0+6.2u: +-2 mV in runs of four through the wake-up.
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
+ {t0+3002n} {vcm-3m-residual} {t0+3101n} {vcm-3m-residual} {t0+3102n} {vcm+3m-residual} {t0+3201n} {vcm+3m-residual}
+ {t0+3202n} {vcm-4m} {t0+3401n} {vcm-4m} {t0+3402n} {vcm-1m} {t0+3901n} {vcm-1m}
+ {t0+3902n} {vcm+19m} {t0+4101n} {vcm+19m} {t0+4102n} {vcm-1m} {t0+6201n} {vcm-1m}
+ {t0+6202n} {vcm+2m} {t0+6601n} {vcm+2m} {t0+6602n} {vcm-2m} {t0+7001n} {vcm-2m}
+ {t0+7002n} {vcm+2m} {t0+7401n} {vcm+2m} {t0+7402n} {vcm-2m} {t0+7801n} {vcm-2m}
+ {t0+7802n} {vcm+2m} {t0+8201n} {vcm+2m} {t0+8202n} {vcm-2m})
rinp inp_source inp 1k

* mode inputs: hysteresis of four steps from t0+3.4u, blank over the spike, enable low from t0+4.8u
* to t0+6.2u; the logic's enable synchronizer adds two clocks to each change of enable
venable enable_in 0 pwl(0 0 1u {vdd} {t0+4801n} {vdd} {t0+4802n} 0 {t0+6201n} 0 {t0+6202n} {vdd})
vhyst1 hyst1_in 0 pwl(0 0 {t0+3401n} 0 {t0+3402n} {vdd} {t0+4801n} {vdd} {t0+4802n} 0)
vhyst0 hyst0_in 0 pwl(0 0 {t0+3401n} 0 {t0+3402n} {vdd} {t0+4801n} {vdd} {t0+4802n} 0)
vblank blank_in 0 pwl(0 0 {t0+3801n} 0 {t0+3802n} {vdd} {t0+4101n} {vdd} {t0+4102n} 0)
vrecal recal_in 0 0
vtrim_load trim_load_in 0 0
vfilter1 filter1_in 0 0
vfilter0 filter0_in 0 0
vtrim5 trim5_in 0 0
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0

.tran 5n {t0+8650n} 0 25n
.control
save v(inp) v(inn) v(out) v(clk) v(done) v(flag) v(ready) v(enable) v(ibias) i(vsupply) i(vlogic) i(vbench)
run
wrdata decisions.txt v(inp)-v(inn) v(out) v(clk)
wrdata modes.txt v(flag) v(ready) v(enable)
quit
.endc
.meas tran calibrated find v(done) at={t0}
.meas tran start param='t0'
.meas tran down_analog avg i(vsupply) from={t0+5200n} to={t0+6200n}
.meas tran down_logic avg i(vlogic) from={t0+5200n} to={t0+6200n}
.meas tran down_bench avg i(vbench) from={t0+5200n} to={t0+6200n}
.meas tran down_ibias avg v(ibias) from={t0+5200n} to={t0+6200n}
.end
