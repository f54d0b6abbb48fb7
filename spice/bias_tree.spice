* bias_tree
.subckt bias_tree vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref

* bench current through a cascoded diode stack; gm/ID 18 at L=2u, 0.63 uA/um
xnd1 mirror_g mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnd2 mirror_g mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xndc1 ibias ibias mirror_g vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xndc2 ibias ibias mirror_g vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB tail, left without cascode for headroom
xncmfb ib_cmfb mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cascoded 5 uA sinks
xnref ref_c mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnrefc ib_ref ibias ref_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xntail tail_c mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xntailc vb_tail ibias tail_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnload load_c mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnloadc vb_pload ibias load_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS diodes, one tail or load finger each
xptail vb_tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpload vb_pload vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS cascode bias: a half-size cascode replica 0.25 V below vdd
* Its sink has no cascode, because vb_pcas falls to 0.2 V at the cold corner.
xrpcas vdd pcas_s vss rppd w=0.5u l=97u
xppcas vb_pcas vb_pcas pcas_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpcas vb_pcas mirror_g vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* NMOS cascode bias: a half-size cascode replica 0.21 V above vss
xpncas vb_ncas vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnncas vb_ncas vb_ncas ncas_s vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xrncas ncas_s vss vss rppd w=0.5u l=82u

* common-mode reference, cut at the top in power-down so that vcm_ref rests at vss
* The 8u switch moves vcm_ref by at most 0.4 mV (slow) against the bare divider.
xcut_cm cm_top sleep vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrcm1 cm_top vcm_ref vss rppd w=0.5u l=467u
xrcm2 vcm_ref vss vss rppd w=0.5u l=467u

* power-down control, kit inv_1 sizes
xsleep_n sleep enable vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xsleep_p sleep enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u

* bench current steered to vss, about 1.1 kOhm at slow, so ibias sits 11 mV above vss
* A series cut would leave the bench current pushing ibias up to a junction, with the NMOS
* cascode gates on it.
xsteer ibias sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gates parked at their rails; each switch only holds gate charge, so the narrowest finger
* keeps the junction on the bias line small
xpark_mirror mirror_g sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_ncas vb_ncas sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_tail vb_tail enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_pload vb_pload enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpark_pcas vb_pcas enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* trim_ref's mirror gate to vdd as well, so that the sink's leakage does not bias its replica
xpark_ref ib_ref enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wiring
xcw_tail vb_tail vss cparasitic c=5f
xcw_load vb_pload vss cparasitic c=5f
xcw_pcas vb_pcas vss cparasitic c=5f
xcw_ncas vb_ncas vss cparasitic c=5f
xcw_cm vcm_ref vss cparasitic c=5f
.ends bias_tree
