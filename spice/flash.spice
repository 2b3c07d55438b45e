* 2-bit back-end flash with the dummy sampling load of one stage

.include strongarm.spice

.subckt flash inp inn t0p t0n thp thn tlp tln clk f2 f1 f0 p1 p1b p1e p1eb vcmi vdda vddd vss

* comparators at +vref/2, 0 and -vref/2
* ca falls about 1.5 ns after the rising clk edge that captures the outputs, so they need no latch
xcomp2 inp inn thp thn clk f2 reset2 vddd vss strongarm $ outputs drive the 10 ff capture load
xcomp1 inp inn t0p t0n clk f1 reset1 vddd vss strongarm $ as xcomp2
xcomp0 inp inn tlp tln clk f0 reset0 vddd vss strongarm $ as xcomp2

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
cw_f2 f2 vss 3f
cw_f1 f1 vss 3f
cw_f0 f0 vss 3f

* the unused comparator outputs carry a copy of the capture load
* left bare, they moved the zero comparator's threshold by -1.3 mV at tt
xdummy2 reset2 vss cap_cmim w=2.9u l=2.9u $ about 13 ff, as the capture input and wire on f2
xdummy1 reset1 vss cap_cmim w=2.9u l=2.9u $ as xdummy2
xdummy0 reset0 vss cap_cmim w=2.9u l=2.9u $ as xdummy2

.ends
