* preamp_core
.subckt preamp_core vdd vss vb_tail in_p in_n fold_p fold_n out_p out_n cm_sense vb_pcas vb_pload vb_ncas vcmfb

* tail, 8 units in one row about the pair's axis; gm/ID 14 at L=1u, 0.63 uA/um
xmt1 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt2 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt3 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt4 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt5 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt6 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt7 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt8 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* input pair, n-well at vdd; gm/ID 23 at L=0.5u, 0.19 uA/um
* The well is tied to vdd, not to tail: the body effect lifts vsg by about 50 mV, which the pair
* needs for drain headroom at vcm 0.05 V and 125 C; the tail still has 0.28 V at cold and vcm 0.3 V.
xmp1a fold_n in_p tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp1b fold_n in_p tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp1c fold_n in_p tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp1d fold_n in_p tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp2a fold_p in_n tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp2b fold_p in_n tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp2c fold_p in_n tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
xmp2d fold_p in_n tail vdd sg13_lv_pmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u

* folding sinks; gm/ID 16 at L=1u, 1.4 uA/um
* 30u rather than 20u, because at ff, 1.08 V, 125 C with bcs passives the folded nodes sit near
* 0.2 V, on a 20u sink's knee, where its output conductance is half again its saturated value.
xms_p fold_p vcmfb vss vss sg13_lv_nmos w=30u l=1u ng=2 ad=5.1p as=10.2p pd=30.68u ps=61.36u
xms_n fold_n vcmfb vss vss sg13_lv_nmos w=30u l=1u ng=2 ad=5.1p as=10.2p pd=30.68u ps=61.36u

* NMOS cascodes; gm/ID 19 at L=0.18u, 2.4 uA/um
* The extra length raises their intrinsic gain, which sets the gain at 125 C; the bias tree's replica
* has the same length, so the folded nodes stay put.
xmc_p out_p vb_ncas fold_p vss sg13_lv_nmos w=4u l=0.18u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmc_n out_n vb_ncas fold_n vss sg13_lv_nmos w=4u l=0.18u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS loads; gm/ID 13 at L=0.5u, 1.25 uA/um
xml_pa load_p vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xml_pb load_p vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xml_na load_n vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xml_nb load_n vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS cascodes; gm/ID 13 at L=0.13u, 5 uA/um
xmpc_p out_p vb_pcas load_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpc_n out_n vb_pcas load_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* summing resistors, 4 x 637 squares each
xrp1 out_p sum_p1 vss rhigh w=0.5u l=293u
xrp2 sum_p1 sum_p2 vss rhigh w=0.5u l=293u
xrp3 sum_p2 sum_p3 vss rhigh w=0.5u l=293u
xrp4 sum_p3 cm_sense vss rhigh w=0.5u l=293u
xrn1 out_n sum_n1 vss rhigh w=0.5u l=293u
xrn2 sum_n1 sum_n2 vss rhigh w=0.5u l=293u
xrn3 sum_n2 sum_n3 vss rhigh w=0.5u l=293u
xrn4 sum_n3 cm_sense vss rhigh w=0.5u l=293u

* summing resistor bypass, 27 fF, top plate first
* Both capacitor pairs load each output in full, because cm_sense and vcmfb are differential virtual
* grounds. They are trimmed to keep the output time constant under 65 ns at ss, 1.32 V, -40 C;
* smaller bypass capacitors make start-up at cold ring past 2 us. The outputs sit on the bottom plates,
* which need no TopMetal1.
xcs_p cm_sense out_p cap_cmim w=4.2u l=4.2u
xcs_n cm_sense out_n cap_cmim w=4.2u l=4.2u

* CMFB Miller compensation, 10.8 fF from the sink gates to each output
xcc_p vcmfb out_p cap_cmim w=2.64u l=2.64u
xcc_n vcmfb out_n cap_cmim w=2.64u l=2.64u
.ends preamp_core
