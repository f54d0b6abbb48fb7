* palisade supply current with the clock running after calibration
.include $ROOT/spice/palisade.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/modes_idle.spice

.param vcm=0.3
.param t0=6.05u

* input flips by +-3 mV every clock after calibration
vinn inn_source 0 {vcm}
rinn inn_source inn 1k
vinp inp_source 0 pulse({vcm-3m} {vcm+3m} {t0+1n} 1n 1n 99n 200n)
rinp inp_source inp 1k

* The bench current and the flip-flop load have their own sources in the harness and are counted
* here as before, with the analog supply and the kit buffers.
.tran 5n {t0+2.1u} 0 25n
.meas tran calibrated find v(done) at={t0}
.meas tran analog_avg avg i(vsupply) from={t0+0.1u} to={t0+2.1u}
.meas tran logic_avg avg i(vlogic) from={t0+0.1u} to={t0+2.1u}
.meas tran load_avg avg i(vload) from={t0+0.1u} to={t0+2.1u}
.meas tran bench_avg avg i(vbench) from={t0+0.1u} to={t0+2.1u}
.meas tran supply_ua param='-(analog_avg+logic_avg+load_avg+bench_avg)*1e6'
.meas tran analog_ua param='-analog_avg*1e6'
.meas tran bench_ua param='-bench_avg*1e6'
.end
