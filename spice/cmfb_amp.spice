* cmfb_amp
.subckt cmfb_amp vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb

* input pair, two 4u fingers a side drawn ABBA; gm/ID 23 at L=1u, 0.31 uA/um
xmb1 sense_d cm_sense ib_cmfb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmb2 sense_d cm_sense ib_cmfb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma1 ref_d vcm_ref ib_cmfb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xma2 ref_d vcm_ref ib_cmfb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* diode loads, two devices of three 2u fingers a side drawn ABBA; gm/ID 20 at L=1u, 0.21 uA/um
* With 6u fingers the 1u output devices ran about 16% above a twelfth, and the loop lost 6 deg of
* phase margin at fast; 2u fingers hold the ratio closer.
xpb1 sense_d sense_d vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.06p as=1.06p pd=7.06u ps=7.06u
xpb2 sense_d sense_d vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.06p as=1.06p pd=7.06u ps=7.06u
xpa1 ref_d ref_d vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.06p as=1.06p pd=7.06u ps=7.06u
xpa2 ref_d ref_d vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.06p as=1.06p pd=7.06u ps=7.06u

* output mirrors at a twelfth of the diodes' width
* The 1/12 scale sets the loop crossover near 15 MHz with the 10.8 fF compensation capacitors.
xpbo vcmfb sense_d vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpao mirror_n ref_d vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NMOS mirror 0.3u/3u, about the gate area of a 1u/1u pair so that its pole stays put
* The narrow, long diode sits near the sink gate voltage that xno sees, and the long channel cuts
* xno's output conductance. At 1u/1u the diode was 0.1 V below vcmfb at 125 C and the mirror's
* gain error left 6 to 8 mV of common-mode error.
xnm mirror_n mirror_n vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xno vcmfb mirror_n vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* sink gates to vss in power-down, narrowest finger to keep the loop's output node light
* Both output devices are off then and would leave vcmfb between two leakages. From vss a wake-up
* starts the loop where a power-up does.
xpark vcmfb sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends cmfb_amp
