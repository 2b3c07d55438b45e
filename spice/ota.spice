* folded-cascode ota with switched-capacitor cmfb and offset trim

.subckt ota inp inn outp outn cmfb cmc vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p2 p2b vdda vss

* bias reference
xnref ibias ibias vss vss sg13_lv_nmos w=16u l=1.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 20 ua reference
xntail vbp ibias vss vss sg13_lv_nmos w=8u l=1.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; about 11 ua for the tail mirror
xptail vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail mirror diode

* nmos cascode bias
xpbn1 vbn1 vbp vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 ua
xnb1t vbn1 vbn1 nb1 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode density
xnb1b nb1 vbn1 vss vss sg13_lv_nmos w=0.7u l=1.5u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; triode, puts the fold nodes near 0.2 v
xpbn2 vbn2 vbp vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 ua
xnb2t vbn2 vbn2 nb2 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode density
xnb2b nb2 vbn2 vss vss sg13_lv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; triode, puts the middle nodes near 0.37 v

* pmos cascode bias
xnbp vbpc ibias vss vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 ua
xpbt vbpc vbpc pb vdda sg13_lv_pmos w=4.8u l=0.5u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; cascode density
xpbb pb vbpc vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; triode, keeps the load sources near 0.15 v

* input pair and tail
xptop tail vbp vdda vdda sg13_lv_pmos w=20u l=1u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u ; about 55 ua
xpinp foldn inp tail tail sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matching area against gate load
xpinn foldp inn tail tail sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matching area against gate load

* folding sinks and two nmos cascodes
* The lv nmos gives only about 25 at 0.15 v across it, so the sinks carry two cascodes.
xnsinkp foldp ibias vss vss sg13_lv_nmos w=36u l=1.5u ng=9 as=12.24p ad=12.24p ps=78.12u pd=78.12u ; about 42 ua
xnsinkn foldn ibias vss vss sg13_lv_nmos w=36u l=1.5u ng=9 as=12.24p ad=12.24p ps=78.12u pd=78.12u ; about 42 ua
xnc1p midp vbn1 foldp vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom
xnc1n midn vbn1 foldn vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom
xnc2p outp vbn2 midp vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom
xnc2n outn vbn2 midn vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion for headroom

* pmos loads under common-mode control
xpcp outp vbpc topp vdda sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; weak inversion for headroom
xpcn outn vbpc topn vdda sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; weak inversion for headroom
xpsp topp cmc vdda vdda sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; gain against cmc load
xpsn topn cmc vdda vdda sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; gain against cmc load

* common-mode reference
* A one-ninth copy of one half (sink, tail half, cascoded load) sets cmref to the load gate voltage that balances the branch.
xnrep repfold ibias vss vss sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ninth of a sink
xnrepc cmref vbn1 repfold vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the copy at the fold voltage
xprept cmref vbp vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ninth of the tail half
xprepc cmref vbpc reptop vdda sg13_lv_pmos w=1.35u l=0.5u as=0.459p ad=0.459p ps=3.38u pd=3.38u ; ninth of a load cascode
xpreps reptop cmref vdda vdda sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; ninth of a load source

* switched-capacitor cmfb
xcsensep outp cmfb cap_cmim w=5.8u l=5.8u ; 50 ff sense
xcsensen outn cmfb cap_cmim w=5.8u l=5.8u ; 50 ff sense
xcp1 rp1t rp1b cap_cmim w=4u l=4u ; 24 ff refresh
xcp2 rp2t rp2b cap_cmim w=4u l=4u ; 24 ff refresh
xcn1 rn1t rn1b cap_cmim w=4u l=4u ; 24 ff refresh
xcn2 rn2t rn2b cap_cmim w=4u l=4u ; 24 ff refresh

xsp1a rp1t vcmo p1 p1b vdda vss ota_switch
xsp1b rp1b cmref p1 p1b vdda vss ota_switch
xsp1c rp1t outp p2 p2b vdda vss ota_switch
xsp1d rp1b cmfb p2 p2b vdda vss ota_switch
xsp2a rp2t vcmo p2 p2b vdda vss ota_switch
xsp2b rp2b cmref p2 p2b vdda vss ota_switch
xsp2c rp2t outp p1 p1b vdda vss ota_switch
xsp2d rp2b cmfb p1 p1b vdda vss ota_switch
xsn1a rn1t vcmo p1 p1b vdda vss ota_switch
xsn1b rn1b cmref p1 p1b vdda vss ota_switch
xsn1c rn1t outn p2 p2b vdda vss ota_switch
xsn1d rn1b cmfb p2 p2b vdda vss ota_switch
xsn2a rn2t vcmo p2 p2b vdda vss ota_switch
xsn2b rn2b cmref p2 p2b vdda vss ota_switch
xsn2c rn2t outn p1 p1b vdda vss ota_switch
xsn2d rn2b cmfb p1 p1b vdda vss ota_switch

* offset trim
* Each bit steers its own current to foldp when set. The extra current starves the outp cascode, so a higher code raises outp.
xntrim trimg ibias vss vss sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 3 ua
xptrim trimg trimg vdda vdda sg13_lv_pmos w=11.1u l=4u ng=37 as=3.774p ad=3.774p ps=47.36u pd=47.36u ; one 0.3u finger gives the unit current
xpt5 t5 trimg vdda vdda sg13_lv_pmos w=9.6u l=4u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u ; 32 units
xpt4 t4 trimg vdda vdda sg13_lv_pmos w=4.8u l=4u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u ; 16 units
xpt3 t3 trimg vdda vdda sg13_lv_pmos w=2.4u l=4u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u ; 8 units
xpt2 t2 trimg vdda vdda sg13_lv_pmos w=1.2u l=4u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; 4 units
xpt1 t1 trimg vdda vdda sg13_lv_pmos w=0.6u l=4u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; 2 units
xpt0 t0 trimg vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 unit
xst5n foldn trim5 t5 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; steering
xst5p foldp trimb5 t5 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; steering
xst4n foldn trim4 t4 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst4p foldp trimb4 t4 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst3n foldn trim3 t3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst3p foldp trimb3 t3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst2n foldn trim2 t2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst2p foldp trimb2 t2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst1n foldn trim1 t1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst1p foldp trimb1 t1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst0n foldn trim0 t0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xst0p foldp trimb0 t0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xit5 trim5 trimb5 vdda vss ota_inverter
xit4 trim4 trimb4 vdda vss ota_inverter
xit3 trim3 trimb3 vdda vss ota_inverter
xit2 trim2 trimb2 vdda vss ota_inverter
xit1 trim1 trimb1 vdda vss ota_inverter
xit0 trim0 trimb0 vdda vss ota_inverter

.ends ota

.subckt ota_switch a b on onb vdda vss
xn a on b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, refresh caps are 24 ff
xp a onb b vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, refresh caps are 24 ff
.ends ota_switch

.subckt ota_inverter a y vdda vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static
xp y a vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static
.ends ota_inverter
