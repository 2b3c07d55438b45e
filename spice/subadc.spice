* 1.5-bit sub-adc with gated dac controls

.include strongarm.spice

.subckt subadc inp inn thp thn tlp tln clk amp dpb dmb dzb bh bl vddd vss

* comparators at +vref/4 and -vref/4
xhigh inp inn thp thn clk hset hreset vddd vss strongarm
xlow inp inn tlp tln clk lset lreset vddd vss strongarm

* raw decisions held through precharge
* a stage clocked by cb decides just after the rising clk edge and is captured on the next one
xlatchh bh highb hreset vddd vss sg13g2_nor2_1 $ drives the 10 ff capture load and one gate
xlatchhb highb bh hset vddd vss sg13g2_nor2_1 $ two gates
xlatchl bl lowb lreset vddd vss sg13g2_nor2_1 $ as xlatchh
xlatchlb lowb bl lset vddd vss sg13g2_nor2_1 $ as xlatchhb

* dac decode gated by amp, active low
* the nand outputs drive the pmos switch gates directly, and pair_core makes the nmos polarity
xnandp dpb bh amp vddd vss sg13g2_nand2_1 $ one 1 um pmos switch and the nmos-side inverter
xnandm dmb lowb highb amp vddd vss sg13g2_nand3_1 $ as xnandp
xnandz dzb bl highb amp vddd vss sg13g2_nand3_1 $ two 6 um pmos gates, 0.3 ns edges at tt

* wire load estimates
cw_bh bh vss 3f
cw_bl bl vss 3f
cw_dpb dpb vss 3f
cw_dmb dmb vss 3f
cw_dzb dzb vss 3f

.ends
