* trim_ref
.subckt trim_ref vdd vss ib_ref vb_dac

* reference mirror, 1 uA fingers interleaved over two rows
* gm/ID 11 at L=4u, 0.25 uA/um
xpref ib_ref ib_ref vdd vdd sg13_lv_pmos w=19.5u l=4u ng=5 as=6.63p ad=6.63p ps=42.4u pd=42.4u
xptail common ib_ref vdd vdd sg13_lv_pmos w=31.2u l=4u ng=8 as=10.61p ad=10.61p ps=67.84u pd=67.84u
xpdrive g2 ib_ref vdd vdd sg13_lv_pmos w=3.9u l=4u ng=1 as=1.33p ad=1.33p ps=8.48u pd=8.48u

* gate step and level, in the drawn pieces
* The 1 uA drive makes about 25 mV across the rppd step. The rhigh level only
* places the gates near 0.22 V, so its spread does not reach the step. The
* pieces' heads add 1.4% to the step against one 49.7u resistor.
xrstep1 g2 step1 vss rppd w=0.5u l=12.425u b=0
xrstep2 step1 step2 vss rppd w=0.5u l=12.425u b=0
xrstep3 step2 step3 vss rppd w=0.5u l=12.425u b=0
xrstep4 step3 g1 vss rppd w=0.5u l=12.425u b=0
xrlevel1 g1 level1 vss rhigh w=0.5u l=17u b=0
xrlevel2 level1 level2 vss rhigh w=0.5u l=17u b=0
xrlevel3 level2 level3 vss rhigh w=0.5u l=17u b=0
xrlevel4 level3 vss vss rhigh w=0.5u l=17u b=0

* replica pair, well at vdd as the input pair's
* The input pair's current per square (0.096 uA) at a fifth of its W/L, so
* gm/ID tracks the pair's. L=2u against the pair's 0.5u moves the tracking by
* under 1% at every corner and halves the offset of L=1u at this current. Four
* fingers a side,
* drawn ABBAABBA.
xmplus y g1 common vdd sg13_lv_pmos w=83.2u l=2u ng=4 as=28.28p ad=28.28p ps=169.1u pd=169.1u
xmminus x g2 common vdd sg13_lv_pmos w=83.2u l=2u ng=4 as=28.28p ad=28.28p ps=169.1u pd=169.1u

* branch subtraction and copy, 8u by 8u fingers in a common-centroid row pair
* Each device's spread is about 0.6% at gm/ID 12 to 21. The copy is one
* 9.9u finger against the diode's two 8u fingers, about 0.65 of the difference.
xnminus x x vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xnmirror y x vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xndiff y y vss vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xnout out_low y vss vss sg13_lv_nmos w=9.9u l=8u ng=1 as=3.37p ad=3.37p ps=20.48u pd=20.48u

* copy cascode
* The gate sits on the replica's source node, which holds the copy's drain
* within 0.12 V of the diode's from 1.08 V to 1.32 V, where vb_dac alone would
* move it by 0.35 V.
xncas vb_dac common out_low vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit diode, five DAC units
* gm/ID 8 at L=4u, 0.52 uA/um
xpunit1 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit2 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit3 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit4 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit5 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_ref
