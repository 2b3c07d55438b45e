* stage pair: two flip-around 1.5-bit mdacs sharing one ota

.include ota.spice
.include boost_switch.spice
.include gate_boost.spice

.subckt pair_core inp inn outp outn fbp fbn cmfb cmc refp refn vcmi vcmo ibias dap dam daz dbp dbm dbz trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb vdda vddd vss

* shared ota
xota sumn sump outp outn cmfb cmc vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b vdda vss ota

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
xcsap1 topa_p csa_p1 cap_cmim w=5.71u l=5.71u ; half of cs with its share of edge, 49.9 ff
xcsap2 topa_p csa_p2 cap_cmim w=5.71u l=5.71u ; half of cs
xcfap topa_p cfa_p cap_cmim w=8.1u l=8.1u ; cf, 100 ff
xcsan1 topa_n csa_n1 cap_cmim w=5.71u l=5.71u ; half of cs with its share of edge, 49.9 ff
xcsan2 topa_n csa_n2 cap_cmim w=5.71u l=5.71u ; half of cs
xcfan topa_n cfa_n cap_cmim w=8.1u l=8.1u ; cf, 100 ff

* stage a sampling
xboostp inp csa_p1 csa_p2 cfa_p p1 p1b vdda vss boost_switch
xboostn inn csa_n1 csa_n2 cfa_n p1 p1b vdda vss boost_switch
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
* Cs is split in halves, so a zero decision takes one half of each side to refp and the other
* to refn, which leaves the bottom plates at the ladder midpoint without a switch to vcmo.
xnordapz dap daz dapzb vddd vss pair_nor
xnordamz dam daz damzb vddd vss pair_nor
xinvdapz dapzb dapz vddd vss pair_inverter
xinvdamz damzb damz vddd vss pair_inverter
xinvdap dap dapb vddd vss pair_inverter
xinvdam dam damb vddd vss pair_inverter
xcsa_p1p csa_p1 dapzb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on plus or zero
xcsa_p1n csa_p1 dam refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on minus
xcsa_p2p csa_p2 dapb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on plus
xcsa_p2n csa_p2 damz refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on minus or zero
xcsa_n1n csa_n1 dapz refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on plus or zero
xcsa_n1p csa_n1 damb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on minus
xcsa_n2n csa_n2 dap refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on plus
xcsa_n2p csa_n2 damzb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on minus or zero

* stage b capacitors
* The feedback capacitors stay on the outputs, because their bottom plates sit there both while
* the stage samples and while it amplifies.
xcsbp1 topb_p csb_p1 cap_cmim w=5.71u l=5.71u ; half of cs with its share of edge, 49.9 ff
xcsbp2 topb_p csb_p2 cap_cmim w=5.71u l=5.71u ; half of cs
xcfbp topb_p fbp cap_cmim w=8.1u l=8.1u ; cf, 100 ff
xcsbn1 topb_n csb_n1 cap_cmim w=5.71u l=5.71u ; half of cs with its share of edge, 49.9 ff
xcsbn2 topb_n csb_n2 cap_cmim w=5.71u l=5.71u ; half of cs
xcfbn topb_n fbn cap_cmim w=8.1u l=8.1u ; cf, 100 ff

* stage b sampling
xboostsp outp sample_gate_p p2 p2b vdda vss gate_boost side=9u ; 120 ff for two 4 um gates
xboostsn outn sample_gate_n p2 p2b vdda vss gate_boost side=9u ; 120 ff for two 4 um gates
xsamcsbp1 outp sample_gate_p csb_p1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 kohm at 0.8 v, ss_cold, into 50 ff
xsamcsbp2 outp sample_gate_p csb_p2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 kohm at 0.8 v, ss_cold, into 50 ff
xsamcsbn1 outn sample_gate_n csb_n1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 kohm at 0.8 v, ss_cold, into 50 ff
xsamcsbn2 outn sample_gate_n csb_n2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 kohm at 0.8 v, ss_cold, into 50 ff
xtopbp topb_p p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi
xtopbn topb_n p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; top plate to vcmi

* stage b amplify
xsumbp topb_p amp1 sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out
xsumbn topb_n amp1 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, keeps the zero far out

* stage b dac
* Cs is split in halves, so a zero decision takes one half of each side to refp and the other
* to refn, which leaves the bottom plates at the ladder midpoint without a switch to vcmo.
xnordbpz dbp dbz dbpzb vddd vss pair_nor
xnordbmz dbm dbz dbmzb vddd vss pair_nor
xinvdbpz dbpzb dbpz vddd vss pair_inverter
xinvdbmz dbmzb dbmz vddd vss pair_inverter
xinvdbp dbp dbpb vddd vss pair_inverter
xinvdbm dbm dbmb vddd vss pair_inverter
xcsb_p1p csb_p1 dbpzb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on plus or zero
xcsb_p1n csb_p1 dbm refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on minus
xcsb_p2p csb_p2 dbpb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on plus
xcsb_p2n csb_p2 dbmz refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on minus or zero
xcsb_n1n csb_n1 dbpz refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on plus or zero
xcsb_n1p csb_n1 dbmb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on minus
xcsb_n2n csb_n2 dbp refn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refn on plus
xcsb_n2p csb_n2 dbmzb refp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refp on minus or zero

* wiring estimates
cw_sump sump vss 4f
cw_sumn sumn vss 4f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_topa_p topa_p vss 2f
cw_topa_n topa_n vss 2f
cw_topb_p topb_p vss 2f
cw_topb_n topb_n vss 2f
cw_csa_p1 csa_p1 vss 1f
cw_csa_p2 csa_p2 vss 1f
cw_csa_n1 csa_n1 vss 1f
cw_csa_n2 csa_n2 vss 1f
cw_cfa_p cfa_p vss 2f
cw_cfa_n cfa_n vss 2f
cw_csb_p1 csb_p1 vss 1f
cw_csb_p2 csb_p2 vss 1f
cw_csb_n1 csb_n1 vss 1f
cw_csb_n2 csb_n2 vss 1f
cw_short_mid short_mid vss 1f
cw_short_gate short_gate vss 1f
cw_sample_gate_p sample_gate_p vss 2f
cw_sample_gate_n sample_gate_n vss 2f

.ends pair_core

.subckt pair_inverter a y vddd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two switch gates
xp y a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
.ends pair_inverter

.subckt pair_nor a b y vddd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as pair_inverter
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as pair_inverter
xpa y a series vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the inverter's, two in series
xpb series b vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the inverter's, two in series
.ends pair_nor
