* trim_dac
.subckt trim_dac vdd vss vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n

* complements
xninv_code5 code5_b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code5 code5_b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_code4 code4_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code4 code4_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_code3 code3_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code3 code3_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_code2 code2_b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code2 code2_b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_code1 code1_b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code1 code1_b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_code0 code0_b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_code0 code0_b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xninv_round round_b round vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpinv_round round_b round vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* unit sources and steering switches
* Units are gm/ID 8 at L=4u, 0.52 uA/um. Each bit's units are fingers in the
* common-centroid array, merged here into one device per bit.
* Switches are one finger each, at 0.15u of width per unit (gm/ID 17 at L=0.13u,
* 1.8 uA/um), so every bit's source node sits near the same voltage. Magic
* extracts every finger as its own device, so one finger per switch keeps the
* extracted DAC small; bit 0 and the rounding pair take the 0.3u narrowest
* finger that the gate contact below the device reaches.

* bit 5, 32 units
xpu5 source5 vb_dac vdd vdd sg13_lv_pmos w=16u l=4u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
xsn5 fold_n code5_b source5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xsp5 fold_p code5 source5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* bit 4, 16 units
xpu4 source4 vb_dac vdd vdd sg13_lv_pmos w=8u l=4u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
xsn4 fold_n code4_b source4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xsp4 fold_p code4 source4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* bit 3, 8 units
xpu3 source3 vb_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
xsn3 fold_n code3_b source3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsp3 fold_p code3 source3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bit 2, 4 units
xpu2 source2 vb_dac vdd vdd sg13_lv_pmos w=2u l=4u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
xsn2 fold_n code2_b source2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp2 fold_p code2 source2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 1, 2 units
xpu1 source1 vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xsn1 fold_n code1_b source1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 fold_p code1 source1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 0, 1 unit
xpu0 source0 vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn0 fold_n code0_b source0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp0 fold_p code0 source0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* half unit, two units in series
xpuh1 stack vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpuh2 sourceh vb_dac stack vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsph fold_p round_b sourceh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnh fold_n round sourceh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends trim_dac
