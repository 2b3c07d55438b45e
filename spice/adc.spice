* FirstPairShare converter: three shared-OTA pairs, flash, phases, bias and reference ladder
.subckt adc vinp vinn clk rst_en refp refn
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f2 f1 f0 vdda vddd vss

xphase clk rst_en p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb vddd vss phase_gen
xbias ibias1 ibias2 ibias3 vcmi vdda vss bias_gen
xladder refp refn vcmo tp8 tn8 tp4 tn4 vss ref_ladder

xpair1 vinp vinn o1p o1n tp8 tn8 refp refn vcmi vcmo ibias1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb d1h d1l d2h d2l vdda vddd vss pair
xpair2 o1p o1n o2p o2n tp8 tn8 refp refn vcmi vcmo ibias2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb d3h d3l d4h d4l vdda vddd vss pair
xpair3 o2p o2n o3p o3n tp8 tn8 refp refn vcmi vcmo ibias3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb d5h d5l d6h d6l vdda vddd vss pair

* flash decides stage 6's residue at the end of p1
xflash o3p o3n vcmo vcmo tp4 tn4 tn4 tp4 ca f2 f1 f0 p1 p1b p1e p1eb vcmi vdda vddd vss flash

* estimated wire loads: residue lines between pairs, phase lines across three pairs
cw_o1p o1p vss 10f
cw_o1n o1n vss 10f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_o3p o3p vss 10f
cw_o3n o3n vss 10f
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
.ends adc
