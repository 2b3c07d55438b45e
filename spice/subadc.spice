* 1.5-bit sub-adc with gated dac controls

.include strongarm.spice

.subckt subadc inp inn thp thn tlp tln clk amp dp dm dz bh bl vddd vss

* comparators at +vref/4 and -vref/4, whose latches drive the raw decisions
xhigh inp inn thp thn clk bh highb vddd vss strongarm
xlow inp inn tlp tln clk bl lowb vddd vss strongarm

* dac decode gated by amp
xnandp dpb bh amp vddd vss sg13g2_nand2_1
xnandmz mz amp highb vddd vss sg13g2_nand2_2

* switch gate drivers, about 20 fF each
xdrvp dp dpb vddd vss sg13g2_inv_2

* dm and dz as nor gates of mz, with the pull-up of the inv_2 driver
xmpa dmx mz vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u  $ twice the inv_2 pmos, as two are in series
xmpb dm bl dmx vddd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u  $ as xmpa
xmna dm mz vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.28p ps=4.32u pd=2.24u  $ inv_2 pull-down
xmnb dm bl vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.28p ps=4.32u pd=2.24u  $ as xmna

xzpa dzx mz vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u  $ as xmpa
xzpb dz lowb dzx vddd sg13_lv_pmos w=4.48u l=0.13u ng=2 as=1.52p ad=0.85p ps=10.32u pd=5.24u  $ as xmpa
xzna dz mz vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.28p ps=4.32u pd=2.24u  $ as xmna
xznb dz lowb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.28p ps=4.32u pd=2.24u  $ as xmna

.ends
