* pair 1 as it sits in the adc, with phases, bias, reference ladder and the next stage as its load
* the next pair's core samples pair 1 through its real switches; its own output sees a stage-sized load
.subckt pair_front vinp vinn clk rst_en refp refn t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 d1h d1l d2h d2l vdda vddd vss

xphase clk rst_en p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb vddd vss phase_gen
xbias ibias1 ibias2 ibias3 vcmi vdda vss bias_gen
xladder refp refn vcmo tp8 tn8 tp4 tn4 vss ref_ladder

xpair1 vinp vinn o1p o1n tp8 tn8 refp refn vcmi vcmo ibias1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb d1h d1l d2h d2l vdda vddd vss pair

* next stage: core at mid trim code and its stage-A sub-adc
xload o1p o1n o2p o2n o2p o2n cmfb2 cmfb2 refp refn vcmi vcmo ibias2 dap dam daz dbp dbm dbz
+ vdda vss vss vss vss vss p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb vdda vddd vss pair_core
xsub o1p o1n tp8 tn8 tn8 tp8 ca amp2 dap dam daz d3h d3l vddd vss subadc
xdbz dbz amp1 vddd vss sg13g2_buf_1
xdbp dbp vss vddd vss sg13g2_buf_1
xdbm dbm vss vddd vss sg13g2_buf_1
xcload2p o2p vss cap_cmim w=12u l=12u
xcload2n o2n vss cap_cmim w=12u l=12u

* estimated wire loads, as in the adc
cw_o1p o1p vss 10f
cw_o1n o1n vss 10f
cw_p1 p1 vss 30f
cw_p1b p1b vss 30f
cw_p1e p1e vss 30f
cw_p1eb p1eb vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_p2e p2e vss 30f
cw_p2eb p2eb vss 30f
cw_amp1 amp1 vss 30f
cw_amp1b amp1b vss 30f
cw_amp2 amp2 vss 30f
cw_amp2b amp2b vss 30f
cw_rst rst vss 30f
cw_rstb rstb vss 30f
cw_ca ca vss 20f
cw_cb cb vss 20f
cw_vcmi vcmi vss 20f
cw_vcmo vcmo vss 20f
.ends pair_front
