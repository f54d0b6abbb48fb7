* bias_tree branch currents against their 5 uA design value
* Every branch is read through a copy of its own diode or load outside the block, with the copy's
* terminals forced to the block's node voltages, so the copy carries exactly the branch current.

vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
ibias vdd_bench ibias 10u
venable enable 0 {vdd}
xdut vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree

* trim_ref's reference diode on ib_ref, as in the comparator
vref_meter ib_ref ref_diode 0
xref_diode ref_diode ref_diode vdd vdd sg13_lv_pmos w=19.5u l=4u ng=5 as=6.63p ad=6.63p ps=42.4u pd=42.4u

* the CMFB amplifier's input pair on ib_cmfb, both gates on vcm_ref and drains at vdd
vcmfb_meter ib_cmfb cmfb_common 0
xcmfb_a vdd vcm_ref cmfb_common vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
xcmfb_b vdd vcm_ref cmfb_common vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u

* copies of the PMOS diodes, drains forced to the diodes' own voltage
etail tail_drain 0 vb_tail 0 1
xtail tail_drain vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
eload load_drain 0 vb_pload 0 1
xload load_drain vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* copies of the two cascode replicas with their rppd pieces
epcas pcas_drain 0 vb_pcas 0 1
xrpcas_copy vdd pcas_source vss rppd w=0.5u l=97u
xpcas pcas_drain vb_pcas pcas_source vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
encas ncas_drain 0 vb_ncas 0 1
xncas ncas_drain vb_ncas ncas_source vss sg13_lv_nmos w=2.6u l=0.18u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xrncas_copy ncas_source vss vss rppd w=0.5u l=82u

.control
op
let i_tail = @n.xtail.nsg13_lv_pmos[ids] * 1e6
let i_load = @n.xload.nsg13_lv_pmos[ids] * 1e6
let i_pcas = @n.xpcas.nsg13_lv_pmos[ids] * 1e6
let i_ncas = @n.xncas.nsg13_lv_nmos[ids] * 1e6
let i_ref = -i(vref_meter) * 1e6
let i_cmfb = -i(vcmfb_meter) * 1e6
print i_tail i_load i_ref i_cmfb i_pcas i_ncas
let cascoded_error_pct = 20 * max(max(abs(i_tail - 5), abs(i_load - 5)), abs(i_ref - 5))
let worst_error_pct = 20 * max(max(cascoded_error_pct / 20, abs(i_cmfb - 5)), max(abs(i_pcas - 5), abs(i_ncas - 5)))
print cascoded_error_pct worst_error_pct
let vcm_ref_mv = v(vcm_ref) * 1e3
print vcm_ref_mv
quit
.endc
.end
