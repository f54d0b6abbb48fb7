* palisade analog top
.subckt palisade vdd vss ibias inp inn clk cal code5 code4 code3 code2 code1 code0 round out

xbias vdd vss ibias vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree
xswitch vdd vss inp inn cal in_p in_n cal_switch
xpreamp vdd vss in_p in_n pre_p pre_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref preamp
xref vdd vss ib_ref vb_dac trim_ref
xdac vdd vss vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac
xlatch vdd vss clk pre_p pre_n set_b reset_b strongarm
xhold vdd vss set_b reset_b out out_b sr_latch

* wire loads
xw_in_p in_p vss cparasitic c=4f
xw_in_n in_n vss cparasitic c=4f
xw_pre_p pre_p vss cparasitic c=6f
xw_pre_n pre_n vss cparasitic c=6f
xw_dac vb_dac vss cparasitic c=5f
xw_clk clk vss cparasitic c=5f
xw_out out vss cparasitic c=3f
.ends palisade
