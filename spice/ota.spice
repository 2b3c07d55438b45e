* gain-boosted folded-cascode ota with switched-capacitor cmfb and offset trim

.subckt ota inp inn outp outn cmfb cmc bnp bnn gnp gnn bpp bpn gpp gpn vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b vdda vss

* bias reference
xnref ibias ibias vss vss sg13_lv_nmos w=16u l=1.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 20 ua
xntail vbp ibias vss vss sg13_lv_nmos w=8u l=1.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; 10 ua unit
xptail vbp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; unit diode, low density for a 0.15 v tail
xpsb sinkdrop vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xpsd vbs vbs sinkdrop vdda sg13_lv_pmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=69.44u pd=69.44u ; drops xpsb to the tail's drain voltage, so the sinks track the tail
xnsb vbs vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; sink diode, weak inversion

* fold and top references
* Both drops are a bias_gen current through rppd, which holds them near 0.2 v and 0.15 v over process and temperature.
xpbn vbn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xnbt vbn vbn nref vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; booster common-gate density
xrn nref vss vss rppd w=0.5u l=33u b=0 ; 19 kohm
xnbp vbpc ibias vss vss sg13_lv_nmos w=8u l=1.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; 10 ua
xpbt vbpc vbpc pref vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; booster common-gate density
xrp vdda pref vss rppd w=0.5u l=24u b=0 ; 14 kohm

* input pair and tail
xptop tail vbp vdda vdda sg13_lv_pmos w=160u l=1u ng=20 as=54.4p ad=54.4p ps=347.2u pd=347.2u ; ten units, about 120 ua at tt
xpinp foldn inp tail tail sg13_lv_pmos w=24u l=0.4u ng=4 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; near weak inversion for gm, gate area against cp
xpinn foldp inn tail tail sg13_lv_pmos w=24u l=0.4u ng=4 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; near weak inversion for gm, gate area against cp

* folding sinks and nmos cascodes
xnsinkp foldp vbs vss vss sg13_lv_nmos w=144u l=0.5u ng=16 as=48.96p ad=48.96p ps=310.08u pd=310.08u ; 8 units, weak inversion for the 0.4 v edge
xnsinkn foldn vbs vss vss sg13_lv_nmos w=144u l=0.5u ng=16 as=48.96p ad=48.96p ps=310.08u pd=310.08u ; 8 units, weak inversion for the 0.4 v edge
xncp outp gnp foldp vss sg13_lv_nmos w=64u l=0.5u ng=8 as=21.76p ad=21.76p ps=139.36u pd=139.36u ; weak inversion for the 0.4 v edge
xncn outn gnn foldn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=21.76p ad=21.76p ps=139.36u pd=139.36u ; weak inversion for the 0.4 v edge

* pmos cascodes and sources
xpcp outp gpp topp vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=21.76p ad=21.76p ps=139.36u pd=139.36u ; weak inversion for the 0.8 v edge
xpcn outn gpn topn vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=21.76p ad=21.76p ps=139.36u pd=139.36u ; weak inversion for the 0.8 v edge
* Only half of each source hangs on cmc, so the cmfb node sees 0.26 pF of gate in place of 0.5 pF and the switched-capacitor loop settles in a few cycles.
xpsp topp cmref vdda vdda sg13_lv_pmos w=48u l=1u ng=6 as=16.32p ad=16.32p ps=104.64u pd=104.64u ; long, weak to moderate inversion
xpsn topn cmref vdda vdda sg13_lv_pmos w=48u l=1u ng=6 as=16.32p ad=16.32p ps=104.64u pd=104.64u ; long, weak to moderate inversion
xpqp topp cmc vdda vdda sg13_lv_pmos w=48u l=1u ng=6 as=16.32p ad=16.32p ps=104.64u pd=104.64u ; common-mode control
xpqn topn cmc vdda vdda sg13_lv_pmos w=48u l=1u ng=6 as=16.32p ad=16.32p ps=104.64u pd=104.64u ; common-mode control

* nmos cascode boosters
* Each compares its fold node with nref on a pmos pair and folds both drains into common gates, because the cascode gate sits above the pair's drains.
xbntp bntp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbnip bnfp foldp bntp bntp sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; weak inversion
xbnrp bnrp nref bntp bntp sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; weak inversion
xbnsp bnfp vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbnqp bnrp vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbncp bnp vbn bnfp vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xnbt, lifts the fold off the sink
xbndp bnmp vbn bnrp vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xnbt, lifts the fold off the sink
xbnlp bnp bnmp vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; mirror load
xbnmp bnmp bnmp vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; mirror diode
xbntn bntn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbnin bnfn foldn bntn bntn sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; weak inversion
xbnrn bnrn nref bntn bntn sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; weak inversion
xbnsn bnfn vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbnqn bnrn vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbncn bnn vbn bnfn vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xnbt, lifts the fold off the sink
xbndn bnmn vbn bnrn vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xnbt, lifts the fold off the sink
xbnln bnn bnmn vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; mirror load
xbnmn bnmn bnmn vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=17.68u pd=17.68u ; mirror diode
xcbnp bnp vss cap_cmim w=6.3u l=6.3u ; 60 ff, booster crossover under the fold pole
xcbnn bnn vss cap_cmim w=6.3u l=6.3u ; 60 ff, booster crossover under the fold pole

* pmos cascode boosters
xbptp bptp vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbpip bpfp topp bptp vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xbprp bprp pref bptp vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xbpsp bpfp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbpqp bprp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbpcp bpp vbpc bpfp vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xpbt, holds the fold below pref
xbpdp bpmp vbpc bprp vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xpbt, holds the fold below pref
xbplp bpp bpmp vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xbpmp bpmp bpmp vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror diode
xbptn bptn vbs vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; 10 ua
xbpin bpfn topn bptn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xbprn bprn pref bptn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xbpsn bpfn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbpqn bprn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 10 ua
xbpcn bpn vbpc bpfn vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xpbt, holds the fold below pref
xbpdn bpmn vbpc bprn vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; quarter density of xpbt, holds the fold below pref
xbpln bpn bpmn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xbpmn bpmn bpmn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror diode
* The top nodes carry the large source drains, so these boosters cross over at about 40 MHz, under the top-node pole.
xcbpp bpp vdda cap_cmim w=14.2u l=14.2u ; 300 ff to vdda, so the cascode gate follows the supply
xcbpn bpn vdda cap_cmim w=14.2u l=14.2u ; 300 ff to vdda, so the cascode gate follows the supply

* common-mode reference
* A one-fifth copy of one half (sink, tail half, trim half, cascoded source) sets cmref to the source gate voltage that balances the branch.
xnrep repfold vbs vss vss sg13_lv_nmos w=28.8u l=0.5u ng=3 as=9.792p ad=9.792p ps=61.68u pd=61.68u ; fifth of a sink
xnrepc cmref vbn repfold vss sg13_lv_nmos w=12.8u l=0.5u ng=2 as=4.352p ad=4.352p ps=29.12u pd=29.12u ; holds the copy near the fold voltage
xprept cmref vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; fifth of the tail half
xprepc cmref vbpc reptop vdda sg13_lv_pmos w=12.8u l=0.5u ng=2 as=4.352p ad=4.352p ps=29.12u pd=29.12u ; fifth of a cascode
xpretr cmref trimg vdda vdda sg13_lv_pmos w=1.8u l=4u ng=6 as=0.612p ad=0.612p ps=7.68u pd=7.68u ; fifth of the trim half
xpreps reptop cmref vdda vdda sg13_lv_pmos w=25.6u l=1u ng=4 as=8.704p ad=8.704p ps=52.88u pd=52.88u ; a third over a fifth of a source, which takes up the mirror errors of the copy

* switched-capacitor cmfb
xcsensep outp cmfb cap_cmim w=4.4u l=4.4u ; 30 ff sense, small beside the refresh
xcsensen outn cmfb cap_cmim w=4.4u l=4.4u ; 30 ff sense, small beside the refresh
* Only capacitors and gates reach cmfb, so the operating point can leave it low, with the outputs at vdda and the sources in triode, where the refresh moves it only 45 mV a phase.
* Each output holds cmfb at most one threshold below it, so the loop starts in its linear range. The followers are off while the outputs swing, because cmfb runs above 0.64 V and the outputs below 0.8 V.
xclampp vdda outp cmfb vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long enough for a clean operating point, 0.13 um stalled gmin stepping at ss_cold
xclampn vdda outn cmfb vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long enough for a clean operating point, 0.13 um stalled gmin stepping at ss_cold
xcp1 rp1t rp1b cap_cmim w=6.2u l=6.2u ; 60 ff refresh, twice the sense, so each phase moves the sense voltage two thirds of the way
xcp2 rp2t rp2b cap_cmim w=6.2u l=6.2u ; 60 ff refresh, twice the sense, so each phase moves the sense voltage two thirds of the way
xcn1 rn1t rn1b cap_cmim w=6.2u l=6.2u ; 60 ff refresh, twice the sense, so each phase moves the sense voltage two thirds of the way
xcn2 rn2t rn2b cap_cmim w=6.2u l=6.2u ; 60 ff refresh, twice the sense, so each phase moves the sense voltage two thirds of the way

* top plates follow the outputs from 0.4 to 0.8 V and need both devices
xsp1a rp1t vcmo p1 p1b vdda vss ota_switch
xsp1c rp1t outp p2 p2b vdda vss ota_switch
xsp2a rp2t vcmo p2 p2b vdda vss ota_switch
xsp2c rp2t outp p1 p1b vdda vss ota_switch
xsn1a rn1t vcmo p1 p1b vdda vss ota_switch
xsn1c rn1t outn p2 p2b vdda vss ota_switch
xsn2a rn2t vcmo p2 p2b vdda vss ota_switch
xsn2c rn2t outn p1 p1b vdda vss ota_switch

* bottom plates
* cmref and cmfb stay above about 0.6 V, so a PMOS alone passes them. Each sits in its own well on the cmref or cmfb side, because with the well on vdda the body effect left it nearly off at ss_cold.
xsp1b rp1b p1b cmref cmref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p1
xsp1d rp1b p2b cmfb cmfb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p2
xsp2b rp2b p2b cmref cmref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p2
xsp2d rp2b p1b cmfb cmfb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p1
xsn1b rn1b p1b cmref cmref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p1
xsn1d rn1b p2b cmfb cmfb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p2
xsn2b rn2b p2b cmref cmref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p2
xsn2d rn2b p1b cmfb cmfb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on in p1

* offset trim
* Each bit steers its own current to foldp when set. The extra current starves the outp cascode, so a higher code raises outp.
* The foldp side of each bit has its gate on vbs (about 0.35 V) in place of the inverted bit. A cleared bit (gate at vss) takes the current to foldn, and a set bit (gate at vdda) leaves it to the vbs side.
xntrim trimg ibias vss vss sg13_lv_nmos w=6u l=2u ng=5 as=2.04p ad=2.04p ps=16.08u pd=16.08u ; plus and minus 8 mv input-referred in 0.25 mv steps at tt
xptrim trimg trimg vdda vdda sg13_lv_pmos w=11.1u l=4u ng=37 as=3.774p ad=3.774p ps=47.36u pd=47.36u ; one 0.3u finger gives the unit current
xpt5 t5 trimg vdda vdda sg13_lv_pmos w=9.6u l=4u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u ; 32 units
xpt4 t4 trimg vdda vdda sg13_lv_pmos w=4.8u l=4u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u ; 16 units
xpt3 t3 trimg vdda vdda sg13_lv_pmos w=2.4u l=4u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u ; 8 units
xpt2 t2 trimg vdda vdda sg13_lv_pmos w=1.2u l=4u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; 4 units
xpt1 t1 trimg vdda vdda sg13_lv_pmos w=0.6u l=4u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; 2 units
xpt0 t0 trimg vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 unit
xst5n foldn trim5 t5 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; steering
xst5p foldp vbs t5 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; steering against vbs
xst4n foldn trim4 t4 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst4p foldp vbs t4 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering against vbs
xst3n foldn trim3 t3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst3p foldp vbs t3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering against vbs
xst2n foldn trim2 t2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst2p foldp vbs t2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering against vbs
xst1n foldn trim1 t1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst1p foldp vbs t1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering against vbs
xst0n foldn trim0 t0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst0p foldp vbs t0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering against vbs

.ends ota

.subckt ota_switch a b on onb vdda vss
xn a on b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, refresh caps are 60 ff
xp a onb b vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, refresh caps are 60 ff
.ends ota_switch

