* bias_tree
.subckt bias_tree vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref

* bench current through a cascoded diode stack; gm/ID 18 at L=2u, 0.63 uA/um
* Every mirror device, diodes included, has a footer of its own that opens in power-down, so its
* source rises and its gate, parked at vss, holds it off harder. The footers are alike and carry
* alike currents, so the ratios do not move. Drain switches were tried first and cut the leakage
* further, but their gates follow the supply ramp and started the sinks late (design note on
* power-down).
xnd1 mirror_g mirror_g diode1_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_diode1 diode1_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd2 mirror_g mirror_g diode2_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_diode2 diode2_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndc1 ibias ibias mirror_g vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xndc2 ibias ibias mirror_g vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB tail, left without cascode for headroom
xncmfb ib_cmfb mirror_g cmfb_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_cmfb cmfb_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascoded 5 uA sinks
xnref ref_c mirror_g ref_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_ref ref_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnrefc ib_ref ibias ref_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xntail tail_c mirror_g tail_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_tail tail_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntailc vb_tail ibias tail_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnload load_c mirror_g load_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_load load_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnloadc vb_pload ibias load_c vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS diodes, one tail or load finger each
xptail vb_tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpload vb_pload vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS cascode bias: a half-size cascode replica 0.25 V below vdd
* Its sink has no cascode, because vb_pcas falls to 0.2 V at the cold corner.
xrpcas1 vdd pcas_r vss rppd w=0.5u l=48.5u b=0
xrpcas2 pcas_r pcas_s vss rppd w=0.5u l=48.5u b=0
xppcas vb_pcas vb_pcas pcas_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpcas vb_pcas mirror_g pcas_foot vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfoot_pcas pcas_foot enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* NMOS cascode bias: a cascode replica of the same length 0.21 V above vss
xpncas vb_ncas vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnncas vb_ncas vb_ncas ncas_s vss sg13_lv_nmos w=2.6u l=0.18u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xrncas1 ncas_s ncas_r vss rppd w=0.5u l=41u b=0
xrncas2 ncas_r vss vss rppd w=0.5u l=41u b=0

* common-mode reference, cut at the top in power-down so that vcm_ref rests at vss
* The cut is 0.5 um long, because at 0.13 um it leaked 80 nA at ff, 1.08 V, 125 C. Its 2.6 kOhm
* lowers vcm_ref by about 2 mV against the bare divider.
xcut_cm cm_top sleep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrcm1_1 cm_top cm_high_1 vss rppd w=0.5u l=58.375u b=0
xrcm1_2 cm_high_1 cm_high_2 vss rppd w=0.5u l=58.375u b=0
xrcm1_3 cm_high_2 cm_high_3 vss rppd w=0.5u l=58.375u b=0
xrcm1_4 cm_high_3 cm_high_4 vss rppd w=0.5u l=58.375u b=0
xrcm1_5 cm_high_4 cm_high_5 vss rppd w=0.5u l=58.375u b=0
xrcm1_6 cm_high_5 cm_high_6 vss rppd w=0.5u l=58.375u b=0
xrcm1_7 cm_high_6 cm_high_7 vss rppd w=0.5u l=58.375u b=0
xrcm1_8 cm_high_7 vcm_ref vss rppd w=0.5u l=58.375u b=0
xrcm2_1 vcm_ref cm_low_1 vss rppd w=0.5u l=58.375u b=0
xrcm2_2 cm_low_1 cm_low_2 vss rppd w=0.5u l=58.375u b=0
xrcm2_3 cm_low_2 cm_low_3 vss rppd w=0.5u l=58.375u b=0
xrcm2_4 cm_low_3 cm_low_4 vss rppd w=0.5u l=58.375u b=0
xrcm2_5 cm_low_4 cm_low_5 vss rppd w=0.5u l=58.375u b=0
xrcm2_6 cm_low_5 cm_low_6 vss rppd w=0.5u l=58.375u b=0
xrcm2_7 cm_low_6 cm_low_7 vss rppd w=0.5u l=58.375u b=0
xrcm2_8 cm_low_7 vss vss rppd w=0.5u l=58.375u b=0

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
.ends bias_tree
