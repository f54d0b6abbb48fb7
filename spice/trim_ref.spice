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

* branch subtraction and copy, 7u by 9u fingers in a common-centroid row pair
* Each device's spread is about 0.6% at gm/ID 12 to 21. The copy is one
* 9u finger against the diode's two 7u fingers, about 0.7 of the difference.
* Wider fingers at this current would not lower the copy's saturation voltage,
* which sits near its weak-inversion floor, but would drop x and y and widen
* the unit current's spread over temperature.
xnminus x x vss vss sg13_lv_nmos w=14u l=9u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xnmirror y x vss vss sg13_lv_nmos w=14u l=9u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xndiff y y vss vss sg13_lv_nmos w=14u l=9u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xnout out_low y vss vss sg13_lv_nmos w=9u l=9u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* copy cascode
* The copy and its cascode share the 0.43 V under vb_dac at cold and must both
* stay saturated, so out_low is held near 0.25 V at every corner. The gate is a
* 2 uA diode of the cascode's own length over 20 rppd pieces, so the NMOS
* threshold cancels and out_low is about 2 uA times the 124 kOhm. Two more
* 1 uA fingers of the reference mirror feed it.
xncas vb_dac cas_g out_low vss sg13_lv_nmos w=7.8u l=1u ng=1 as=2.65p ad=2.65p ps=16.28u pd=16.28u
xpbias cas_g ib_ref vdd vdd sg13_lv_pmos w=7.8u l=4u ng=2 as=2.65p ad=2.65p ps=16.96u pd=16.96u
xnbias cas_g cas_g bias0 vss sg13_lv_nmos w=15.6u l=1u ng=2 as=5.3p ad=5.3p ps=32.56u pd=32.56u
xrbias1 bias0 bias1 vss rppd w=0.5u l=12.425u b=0
xrbias2 bias1 bias2 vss rppd w=0.5u l=12.425u b=0
xrbias3 bias2 bias3 vss rppd w=0.5u l=12.425u b=0
xrbias4 bias3 bias4 vss rppd w=0.5u l=12.425u b=0
xrbias5 bias4 bias5 vss rppd w=0.5u l=12.425u b=0
xrbias6 bias5 bias6 vss rppd w=0.5u l=12.425u b=0
xrbias7 bias6 bias7 vss rppd w=0.5u l=12.425u b=0
xrbias8 bias7 bias8 vss rppd w=0.5u l=12.425u b=0
xrbias9 bias8 bias9 vss rppd w=0.5u l=12.425u b=0
xrbias10 bias9 bias10 vss rppd w=0.5u l=12.425u b=0
xrbias11 bias10 bias11 vss rppd w=0.5u l=12.425u b=0
xrbias12 bias11 bias12 vss rppd w=0.5u l=12.425u b=0
xrbias13 bias12 bias13 vss rppd w=0.5u l=12.425u b=0
xrbias14 bias13 bias14 vss rppd w=0.5u l=12.425u b=0
xrbias15 bias14 bias15 vss rppd w=0.5u l=12.425u b=0
xrbias16 bias15 bias16 vss rppd w=0.5u l=12.425u b=0
xrbias17 bias16 bias17 vss rppd w=0.5u l=12.425u b=0
xrbias18 bias17 bias18 vss rppd w=0.5u l=12.425u b=0
xrbias19 bias18 bias19 vss rppd w=0.5u l=12.425u b=0
xrbias20 bias19 vss vss rppd w=0.5u l=12.425u b=0

* unit diode, five DAC units
* gm/ID 8 at L=4u, 0.52 uA/um
xpunit1 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit2 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit3 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit4 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit5 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_ref
