* palisade analog top
.subckt palisade vdd vss ibias enable inp inn clk cal code5 code4 code3 code2 code1 code0 round out

xbias vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref bias_tree
xswitch vdd vss inp inn cal in_p in_n cal_switch
xpreamp vdd vss in_p in_n pre_p pre_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep preamp
xref vdd vss ib_ref vb_dac trim_ref
xdac vdd vss vb_dac code5 code4 code3 code2 code1 code0 round fold_p fold_n trim_dac
xlatch vdd vss latch_clk pre_p pre_n set_b reset_b strongarm
xhold vdd vss set_b reset_b out out_b sr_latch

* latch clock, stopped low while enable is low so that the StrongARM stays in its reset phase
xclock_gate latch_clk_raw clk enable vdd vss sg13g2_lgcp_1

* The gating cell's own output stage (1.12u and 0.74u) edges the StrongARM's clock so slowly that
* the latch's offset grew to -198 uV input-referred on one sample and changed with the decisions
* before it; a buf_4 restores a sharp edge.
xclock_buf latch_clk latch_clk_raw vdd vss sg13g2_buf_4

* DAC gate line to vdd in power-down, narrowest finger
* trim_ref's copy device still leaks about 30 nA at the slow corner, which its unit diode would pass
* on to the DAC about 13 times over. The switch sits here because vb_dac joins two drawn blocks.
xpark_dac vb_dac enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
xw_in_p in_p vss cparasitic c=4f
xw_in_n in_n vss cparasitic c=4f
xw_pre_p pre_p vss cparasitic c=6f
xw_pre_n pre_n vss cparasitic c=6f
xw_dac vb_dac vss cparasitic c=5f
xw_clk clk vss cparasitic c=5f
xw_latch_clk latch_clk vss cparasitic c=1f
xw_latch_clk_raw latch_clk_raw vss cparasitic c=1f
xw_enable enable vss cparasitic c=3f
xw_sleep sleep vss cparasitic c=2f
xw_out out vss cparasitic c=3f
.ends palisade
