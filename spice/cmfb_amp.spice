* cmfb_amp
.subckt cmfb_amp vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb

* input pair; gm/ID 23 at L=1u, 0.31 uA/um
xmb sense_d cm_sense ib_cmfb vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
xma ref_d vcm_ref ib_cmfb vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u

* diode loads, 12 fingers; gm/ID 20 at L=1u, 0.21 uA/um
xpb sense_d sense_d vdd vdd sg13_lv_pmos w=12u l=1u ng=12 ad=2.04p as=2.38p pd=16.08u ps=18.76u
xpa ref_d ref_d vdd vdd sg13_lv_pmos w=12u l=1u ng=12 ad=2.04p as=2.38p pd=16.08u ps=18.76u

* output mirrors at one finger in twelve
* The 1/12 scale sets the loop crossover near 15 MHz with the 10.5 fF compensation capacitors.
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

* wiring
xcw_out vcmfb vss cparasitic c=2f
xcw_sense sense_d vss cparasitic c=1f
xcw_ref ref_d vss cparasitic c=1f
.ends cmfb_amp
