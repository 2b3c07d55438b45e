* 2-bit back-end flash with the dummy sampling load of one stage

.include strongarm.spice
.include boost_switch.spice

.subckt flash inp inn t0p t0n thp thn tlp tln clk f2 f1 f0 p1 p1b p1e p1eb vcmi vdda vddd vss

* comparators at +vref/2, 0 and -vref/2
xcomp2 inp inn thp thn clk high2 high2b vddd vss strongarm
xcomp1 inp inn t0p t0n clk high1 high1b vddd vss strongarm
xcomp0 inp inn tlp tln clk high0 high0b vddd vss strongarm

* thermometer outputs
xbuf2 f2 high2 vddd vss sg13g2_buf_1
xbuf1 f1 high1 vddd vss sg13g2_buf_1
xbuf0 f0 high0 vddd vss sg13g2_buf_1

* dummy sampling network, the caps and input switch of a stage a
xcsp1 topp botsp1 cap_cmim w=5.71u l=5.71u
xcsp2 topp botsp2 cap_cmim w=5.71u l=5.71u
xcfp topp botfp cap_cmim w=8.1u l=8.1u
xcsn1 topn botsn1 cap_cmim w=5.71u l=5.71u
xcsn2 topn botsn2 cap_cmim w=5.71u l=5.71u
xcfn topn botfn cap_cmim w=8.1u l=8.1u
xboostp inp botsp1 botsp2 botfp p1 p1b vdda vss boost_switch
xboostn inn botsn1 botsn2 botfn p1 p1b vdda vss boost_switch

* top plates to vcmi during p1e
xtopp topp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stage top-plate switch size
xtopn topn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xtopp

* wire load estimates
cw_topp topp vss 3f
cw_topn topn vss 3f

.ends
