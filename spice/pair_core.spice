* stage pair: two flip-around 1.5-bit mdacs sharing one ota

.include ota.spice
.include boost_switch.spice

.subckt pair_core inp inn outp outn fbp fbn cmfb cmc bnp bnn gnp gnn bpp bpn gpp gpn refp refn vcmi vcmo ibias dap dam daz dbp dbm dbz trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb vdda vddd vss

* shared ota
xota sumn sump outp outn cmfb cmc bnp bnn gnp gnn bpp bpn gpp gpn vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b vdda vss ota

* reset
xrstsum sump rst sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the input difference in 3 ns
xrstp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores vcmi
xrstn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores vcmi
xrstout outp outn rst rstb vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt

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
xflipap cfa_p fbp amp2 amp2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xflipan cfa_n fbn amp2 amp2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt

* stage a dac
xinvdap dap dapb vddd vss pair_inverter
xinvdam dam damb vddd vss pair_inverter
xinvdaz daz dazb vddd vss pair_inverter
xdapp csa_p dapb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdapn csa_n dap refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdamp csa_p dam refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdamn csa_n damb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdazp csa_p vcmo daz dazb vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm at vcmo
xdazn csa_n vcmo daz dazb vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm at vcmo

* stage b capacitors
xcsbp topb_p csb_p cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfbp topb_p cfb_p cap_cmim w=8.1u l=8.1u ; cf, 100 ff
xcsbn topb_n csb_n cap_cmim w=8.1u l=8.1u ; cs, 100 ff
xcfbn topb_n cfb_n cap_cmim w=8.1u l=8.1u ; cf, 100 ff

* stage b sampling
xsamcsbp outp csb_p p2 p2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xsamcfbp outp cfb_p p2 p2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xsamcsbn outn csb_n p2 p2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xsamcfbn outn cfb_n p2 p2b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xtopbp topb_p p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi
xtopbn topb_n p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi

* stage b amplify
xsumbp topb_p amp1 sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
xsumbn topb_n amp1 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
xflipbp cfb_p fbp amp1 amp1b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt
xflipbn cfb_n fbn amp1 amp1b vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm over 0.4 to 0.8 v at tt

* stage b dac
xinvdbp dbp dbpb vddd vss pair_inverter
xinvdbm dbm dbmb vddd vss pair_inverter
xinvdbz dbz dbzb vddd vss pair_inverter
xdbpp csb_p dbpb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdbpn csb_n dbp refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdbmp csb_p dbm refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn
xdbmn csb_n dbmb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp
xdbzp csb_p vcmo dbz dbzb vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm at vcmo
xdbzn csb_n vcmo dbz dbzb vdda vss pair_tgate wn=3u wp=6u ; under 2 kohm at vcmo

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
cw_cfb_p cfb_p vss 2f
cw_cfb_n cfb_n vss 2f

.ends pair_core

.subckt pair_tgate a b on onb vdda vss wn=1u wp=2u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a onb b vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pair_tgate

.subckt pair_inverter a y vddd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two switch gates
xp y a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
.ends pair_inverter
