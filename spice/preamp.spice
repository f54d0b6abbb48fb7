* preamp
.subckt preamp vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep
xsplit vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep vcmfb vcmfb preamp_split
.ends preamp

* The CMFB loop is opened between the error amplifier output (vcmfb_amp) and the sink gates (vcmfb)
* so that the loop-gain bench can put its probe there; preamp joins the two.
.subckt preamp_split vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep vcmfb_amp vcmfb

* tail, 8 units; gm/ID 14 at L=1u, 0.63 uA/um
xmt1 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt2 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt3 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt4 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt5 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt6 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt7 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmt8 tail vb_tail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

xcore vdd vss tail in_p in_n fold_p fold_n out_p out_n cm_sense vb_pcas vb_pload vb_ncas vcmfb preamp_core

* summing resistor bypass, 27 fF
* Both capacitor pairs load each output in full, because cm_sense and vcmfb are differential virtual
* grounds. They are trimmed to keep the output time constant under 65 ns with the extracted core at
* ss, 1.32 V, -40 C; smaller bypass capacitors make start-up at cold ring past 2 us.
xcs_p out_p cm_sense cap_cmim w=4.2u l=4.2u
xcs_n out_n cm_sense cap_cmim w=4.2u l=4.2u

* CMFB Miller compensation, 10.5 fF from the sink gates to each output
xcc_p out_p vcmfb cap_cmim w=2.6u l=2.6u
xcc_n out_n vcmfb cap_cmim w=2.6u l=2.6u

xamp vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb_amp cmfb_amp
.ends preamp_split
