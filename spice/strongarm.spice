* strongarm comparator with four inputs and a nand sr latch

.subckt strongarm inp inn refp refn clk outp outn vddd vss

* clocked tails, one per input pair
* separate tails let each pair reject the common-mode kick on its own gates, which a shared tail turned into threshold error
xtailin tailin clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ integration time against kickback
xtailref tailref clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches xtailin

* input pairs
xinp dset inp tailin vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ area for offset, short for speed
xinn dreset inn tailin vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xinp
xrefn dset refn tailref vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xinp
xrefp dreset refp tailref vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xinp

* regenerative latch
xlatchn1 setb resetb dset vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ regeneration at 1.08 V cold
xlatchn2 resetb setb dreset vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ matches xlatchn1
xlatchp1 setb resetb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ restores the losing side
xlatchp2 resetb setb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ matches xlatchp1

* precharge while clk is low
xpreset setb clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets within a few ns
xpreresetb resetb clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches xpreset
xpredset dset clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears memory on the drains
xpredreset dreset clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches xpredset

* wire load estimates
cw_setb setb vss 2f
cw_resetb resetb vss 2f

* sr latch holds the decision through the reset phase
* setb and resetb go straight to input B, the bottom device of each nand. It is on with its drain
* near vss in either held state, so the latch nodes are loaded alike whatever the last decision was.
xnandp outp outn setb vddd vss sg13g2_nand2_1
xnandn outn outp resetb vddd vss sg13g2_nand2_1

.ends
