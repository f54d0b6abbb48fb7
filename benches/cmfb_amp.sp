cmfb_amp open-loop gain and unity-gain frequency into the folding sinks' gates
* signoff supplies cmfb_amp as extracted from the layout. The tail takes the bias tree's 5 uA from
* ib_cmfb, and the load is the preamp core's two folding sinks with their drains at the folded
* nodes' level. A servo that is open above 1 uHz sets cm_sense so that the sinks carry their
* operating current, about 40 uA each (input pair 20 uA, DAC about 8 uA, cascode branch about 10 uA).

vsupply vdd 0 {vdd}
vground vss 0 0
vsleep sleep 0 0
itail ib_cmfb 0 5u
vref vcm_ref 0 {vdd / 2}
xamp vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb cmfb_amp

* folding sinks as drawn in preamp_core
vfold fold 0 0.25
xsink_p fold vcmfb vss vss sg13_lv_nmos w=30u l=1u ng=2 ad=5.1p as=10.2p pd=30.68u ps=61.36u
xsink_n fold vcmfb vss vss sg13_lv_nmos w=30u l=1u ng=2 ad=5.1p as=10.2p pd=30.68u ps=61.36u

* servo on the sinks' current, and the input step on top of it
bservo servo_in 0 v = 1e4 * (80u + i(vfold))
.nodeset v(vcmfb)=0.35 v(servo)=0 v(servo_in)=0
rservo servo_in servo 1g noisy=0
cservo servo 0 1
eservo cm_mid vcm_ref servo 0 1
vac cm_sense cm_mid dc 0 ac 1

.control
op
let sinks_ua = -i(vfold) * 1e6
let vcmfb_v = v(vcmfb)
let offset_mv = (v(cm_sense) - v(vcm_ref)) * 1e3
print sinks_ua vcmfb_v offset_mv
ac dec 20 1 1g
let gain = vdb(vcmfb) - vdb(cm_sense)
meas ac dc_gain_db find gain at=10
meas ac ugf_hz when gain=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print dc_gain_db ugf_mhz
.endc
.end
