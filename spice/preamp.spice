* preamp
.subckt preamp vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep
xsplit vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep vcmfb vcmfb preamp_split
.ends preamp

* The CMFB loop is opened between the error amplifier output (vcmfb_amp) and the sink gates (vcmfb)
* so that the loop-gain bench can put its probe there; preamp joins the two.
.subckt preamp_split vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep vcmfb_amp vcmfb

xcore vdd vss vb_tail in_p in_n fold_p fold_n out_p out_n cm_sense vb_pcas vb_pload vb_ncas vcmfb preamp_core

xamp vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb_amp cmfb_amp
.ends preamp_split
