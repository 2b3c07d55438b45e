* 1.5-bit sub-adc with gated dac controls

.include strongarm.spice

.subckt subadc inp inn thp thn tlp tln clk amp dp dm dz bh bl vddd vss

* comparators at +vref/4 and -vref/4
xhigh inp inn thp thn clk high highb vddd vss strongarm
xlow inp inn tlp tln clk low lowb vddd vss strongarm

* raw decisions
xbufbh bh high vddd vss sg13g2_buf_2
xbufbl bl low vddd vss sg13g2_buf_2

* dac decode gated by amp
xnandp dpb high amp vddd vss sg13g2_nand2_1
xnandm dmb lowb highb amp vddd vss sg13g2_nand3_1
xnandz dzb low highb amp vddd vss sg13g2_nand3_1

* switch gate drivers, about 20 fF each
xdrvp dp dpb vddd vss sg13g2_inv_2
xdrvm dm dmb vddd vss sg13g2_inv_2
xdrvz dz dzb vddd vss sg13g2_inv_2

.ends
