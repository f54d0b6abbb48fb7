* trim_ref
.subckt trim_ref vdd vss ib_ref vb_dac

* reference mirror
* gm/ID 11 at L=4u, 0.25 uA/um
xpref ib_ref ib_ref vdd vdd sg13_lv_pmos w=20u l=4u ng=5 as=3.48p ad=2.9p ps=25.5u pd=19.2u
xptail common ib_ref vdd vdd sg13_lv_pmos w=40u l=4u ng=10 as=6.38p ad=5.8p ps=45.2u pd=43.2u
xpdrive g2 ib_ref vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate step and level
* The 1 uA drive makes about 25 mV across the rppd step. The rhigh level only
* places the gates near 0.22 V, so its spread does not reach the step.
xrstep g2 g1 vss rppd w=0.5u l=49.7u b=0
xrlevel g1 vss vss rhigh w=0.5u l=68u b=0

* replica pair, well at vdd as the input pair's
* gm/ID 20 at L=1u, 0.1 uA/um, the input pair's current per square
xmplus y g1 common vdd sg13_lv_pmos w=52u l=1u ng=8 as=9.9p ad=8.8p ps=60.3u pd=53.8u
xmminus x g2 common vdd sg13_lv_pmos w=52u l=1u ng=8 as=9.9p ad=8.8p ps=60.3u pd=53.8u

* branch subtraction
* gm/ID 14 at L=4u, 0.63 uA/um
xnminus x x vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.28p ad=0.92p ps=9.2u pd=6.8u
xnmirror y x vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.28p ad=0.92p ps=9.2u pd=6.8u
xndiff y y vss vss sg13_lv_nmos w=4u l=4u ng=2 as=0.92p ad=0.58p ps=6.8u pd=4.6u

* unit reference, half the difference
* The cascode gate sits on the replica's source node, which holds the output
* device's drain near y from 1.08 V to 1.32 V. Without it the ratio moved by 18%
* over the corners.
xnout out_low y vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncas vb_dac common out_low vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.58p ad=0.58p ps=5u pd=5u

* unit diode, five DAC units
* gm/ID 8 at L=4u, 0.52 uA/um
xpunit1 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit2 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit3 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit4 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpunit5 vb_dac vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xcw1 common vss cparasitic c=3f
xcw2 vb_dac vss cparasitic c=10f
xcw3 g1 vss cparasitic c=2f
xcw4 g2 vss cparasitic c=2f
.ends trim_ref
