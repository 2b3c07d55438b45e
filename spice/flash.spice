* 2-bit back-end flash with the dummy sampling load of one stage

.include strongarm.spice

.subckt flash inp inn t0p t0n thp thn tlp tln clk f2 f1 f0 p1 p1b p1e p1eb vcmi vdda vddd vss

* comparators at +vref/2, 0 and -vref/2
xcomp2 inp inn thp thn clk high2 high2b vddd vss strongarm
xcomp1 inp inn t0p t0n clk high1 high1b vddd vss strongarm
xcomp0 inp inn tlp tln clk high0 high0b vddd vss strongarm

* thermometer outputs
xbuf2 f2 high2 vddd vss sg13g2_buf_1
xbuf1 f1 high1 vddd vss sg13g2_buf_1
xbuf0 f0 high0 vddd vss sg13g2_buf_1

* dummy sampling network, same caps as stage a
xcsp topp botsp cap_cmim w=8.1u l=8.1u
xcfp topp botfp cap_cmim w=8.1u l=8.1u
xcsn topn botsn cap_cmim w=8.1u l=8.1u
xcfn topn botfn cap_cmim w=8.1u l=8.1u

* bottom plates to the input during p1
xtgspn inp p1 botsp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stage sampling switch size
xtgspp inp p1b botsp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ covers the top of the 0.4 to 0.8 V range
xtgfpn inp p1 botfp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xtgspn
xtgfpp inp p1b botfp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xtgspp
xtgsnn inn p1 botsn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xtgspn
xtgsnp inn p1b botsn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xtgspp
xtgfnn inn p1 botfn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xtgspn
xtgfnp inn p1b botfn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as xtgspp

* top plates to vcmi during p1e
xtopp topp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stage top-plate switch size
xtopn topn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xtopp

* wire load estimates
cw_topp topp vss 3f
cw_topn topn vss 3f

.ends
