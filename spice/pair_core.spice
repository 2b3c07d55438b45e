* stage pair: two flip-around 1.5-bit mdacs sharing one ota

.include ota.spice
.include boost_switch.spice
.include gate_boost.spice

.subckt pair_core inp inn outp outn fbp fbn cmfb cmc bnp bnn gnp gnn bpp bpn gpp gpn refp refn vcmi vcmo ibias dap dam daz dbp dbm dbz trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb vdda vddd vss

* shared ota
xota sumn sump outp outn cmfb cmc bnp bnn gnp gnn bpp bpn gpp gpn vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b vdda vss ota

* reset
xrstsum sump rst sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the input difference in 3 ns
xrstp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores vcmi
xrstn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores vcmi

* output short
* The two halves are lifted from their shared middle node, so the gate never rides the higher output.
xboostshort short_mid short_gate rst rstb vdda vss gate_boost side=10u ; 150 ff for two 6 um gates
xshortp outp short_gate short_mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 0.6 kohm for the pair at 0.8 v, ss_cold
xshortn short_mid short_gate outn vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 0.6 kohm for the pair at 0.8 v, ss_cold

* stage a capacitors
xcsap topa_p csa_p cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfap topa_p cfa_p cap_cmim w=8.1u l=8.1u ; cf, 100 ff
xcsan topa_n csa_n cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfan topa_n cfa_n cap_cmim w=8.1u l=8.1u ; cf, 100 ff

* stage a sampling
xboostp inp csa_p cfa_p p1 p1b vdda vss boost_switch
xboostn inn csa_n cfa_n p1 p1b vdda vss boost_switch
xtopap topa_p p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi
xtopan topa_n p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi

* stage a amplify
xsumap topa_p amp2 sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
xsuman topa_n amp2 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
* The flip switches close with stage B's sampling at the start of rst, while the stage-A top
* plates float, so that one bootstrap on each output serves both.
xflipap cfa_p sample_gate_p fbp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kohm at 0.8 v, ss_cold
xflipan cfa_n sample_gate_n fbn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kohm at 0.8 v, ss_cold

* stage a dac
xinvdap dap dapb vddd vss pair_inverter
xinvdam dam damb vddd vss pair_inverter
xinvdaz daz dazb vddd vss pair_inverter
xdapp csa_p dapb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdapn csa_n dap refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdamp csa_p dam refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdamn csa_n damb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xboostza vcmo zero_gate_a daz dazb vdda vss gate_boost side=8u ; 100 ff for two 3 um gates
xdazp csa_p zero_gate_a vcmo vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.9 kohm at 0.8 v, ss_cold
xdazn csa_n zero_gate_a vcmo vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.9 kohm at 0.8 v, ss_cold

* stage b capacitors
* The feedback capacitors stay on the outputs, because their bottom plates sit there both while
* the stage samples and while it amplifies.
xcsbp topb_p csb_p cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfbp topb_p fbp cap_cmim w=8.1u l=8.1u ; cf, 100 ff
xcsbn topb_n csb_n cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfbn topb_n fbn cap_cmim w=8.1u l=8.1u ; cf, 100 ff

* stage b sampling
xboostsp outp sample_gate_p p2 p2b vdda vss gate_boost side=9u ; 120 ff for two 4 um gates
xboostsn outn sample_gate_n p2 p2b vdda vss gate_boost side=9u ; 120 ff for two 4 um gates
xsamcsbp outp sample_gate_p csb_p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kohm at 0.8 v, ss_cold
xsamcsbn outn sample_gate_n csb_n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kohm at 0.8 v, ss_cold
xtopbp topb_p p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi
xtopbn topb_n p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi

* stage b amplify
xsumbp topb_p amp1 sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
xsumbn topb_n amp1 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out

* stage b dac
xinvdbp dbp dbpb vddd vss pair_inverter
xinvdbm dbm dbmb vddd vss pair_inverter
xinvdbz dbz dbzb vddd vss pair_inverter
xdbpp csb_p dbpb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdbpn csb_n dbp refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdbmp csb_p dbm refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdbmn csb_n dbmb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xboostzb vcmo zero_gate_b dbz dbzb vdda vss gate_boost side=8u ; 100 ff for two 3 um gates
xdbzp csb_p zero_gate_b vcmo vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.9 kohm at 0.8 v, ss_cold
xdbzn csb_n zero_gate_b vcmo vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.9 kohm at 0.8 v, ss_cold

* wiring estimates
cw_sump sump vss 4f
cw_sumn sumn vss 4f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_topa_p topa_p vss 2f
cw_topa_n topa_n vss 2f
cw_topb_p topb_p vss 2f
cw_topb_n topb_n vss 2f
cw_csa_p csa_p vss 2f
cw_csa_n csa_n vss 2f
cw_cfa_p cfa_p vss 2f
cw_cfa_n cfa_n vss 2f
cw_csb_p csb_p vss 2f
cw_csb_n csb_n vss 2f
cw_short_mid short_mid vss 1f
cw_short_gate short_gate vss 1f
cw_sample_gate_p sample_gate_p vss 2f
cw_sample_gate_n sample_gate_n vss 2f
cw_zero_gate_a zero_gate_a vss 1f
cw_zero_gate_b zero_gate_b vss 1f

.ends pair_core

.subckt pair_inverter a y vddd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two switch gates
xp y a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
.ends pair_inverter
