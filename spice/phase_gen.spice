.subckt phase_gen clk rst_en p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb vddd vss

* clock input
xin0 clkb clk vddd vss sg13g2_inv_1
xin1 t0 clkb vddd vss sg13g2_inv_2

* delay line taps at 0, 0.5, 1.5, 4.5 and 5.0 ns
* rc sections instead of a gate chain: four switching events per edge instead of sixty-four
xr05 t0 s05 vss rppd w=0.5u l=20u b=0 $ 10 kohm, 0.5 ns section
xc05 s05 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xi05a s05b s05 vddd vss sg13g2_inv_1
xi05b t05 s05b vddd vss sg13g2_inv_1
xr15 t05 s15 vss rppd w=0.5u l=48u b=0 $ 25 kohm, 1.0 ns section
xc15 s15 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xi15a s15b s15 vddd vss sg13g2_inv_1
xi15b t15 s15b vddd vss sg13g2_inv_1
xr45 t15 s45 vss rppd w=0.5u l=78u b=0 $ 40 kohm, 3.0 ns section
xc45 s45 vss cap_cmim w=8.1u l=8.1u $ 100 ff
xi45a s45b s45 vddd vss sg13g2_inv_1
xi45b t45 s45b vddd vss sg13g2_inv_1
xr50 t45 s50 vss rppd w=0.5u l=20u b=0 $ 10 kohm, 0.5 ns section
xc50 s50 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xi50a s50b s50 vddd vss sg13g2_inv_1
xi50b t50 s50b vddd vss sg13g2_inv_1

* inverted taps
xu0 u0 t0 vddd vss sg13g2_inv_1
xu05 u05 t05 vddd vss sg13g2_inv_1
xu15 u15 t15 vddd vss sg13g2_inv_1
xu45 u45 t45 vddd vss sg13g2_inv_1
xu50 u50 t50 vddd vss sg13g2_inv_1

* phase decode
xg1e n1e t15 t0 vddd vss sg13g2_nand2_1
xg1 n1 t15 t05 vddd vss sg13g2_nand2_1
xga1 na1 t50 t05 vddd vss sg13g2_nand2_1
xg2e n2e u15 u0 vddd vss sg13g2_nand2_1
xg2 n2 u15 u05 vddd vss sg13g2_nand2_1
xga2 na2 u50 u05 vddd vss sg13g2_nand2_1
xh1e w1e n1e vddd vss sg13g2_inv_2
xh1 w1 n1 vddd vss sg13g2_inv_2
xha1 wa1 na1 vddd vss sg13g2_inv_2
xh2e w2e n2e vddd vss sg13g2_inv_2
xh2 w2 n2 vddd vss sg13g2_inv_2
xha2 wa2 na2 vddd vss sg13g2_inv_2

* reset decode, gated by rst_en
xr1 nr1 t15 u45 rst_en vddd vss sg13g2_nand3_1
xr2 nr2 u15 t45 rst_en vddd vss sg13g2_nand3_1
xr3 wr nr1 nr2 vddd vss sg13g2_nand2_2

* output drivers, inv_8 for about 150 fF of switch gates each
xo1e0 m1e w1e vddd vss sg13g2_inv_2
xo1e1 p1e m1e vddd vss sg13g2_inv_8
xo1e2 p1eb w1e vddd vss sg13g2_inv_8
xo10 m1 w1 vddd vss sg13g2_inv_2
xo11 p1 m1 vddd vss sg13g2_inv_8
xo12 p1b w1 vddd vss sg13g2_inv_8
xoa10 ma1 wa1 vddd vss sg13g2_inv_2
xoa11 amp1 ma1 vddd vss sg13g2_inv_8
xoa12 amp1b wa1 vddd vss sg13g2_inv_8
xo2e0 m2e w2e vddd vss sg13g2_inv_2
xo2e1 p2e m2e vddd vss sg13g2_inv_8
xo2e2 p2eb w2e vddd vss sg13g2_inv_8
xo20 m2 w2 vddd vss sg13g2_inv_2
xo21 p2 m2 vddd vss sg13g2_inv_8
xo22 p2b w2 vddd vss sg13g2_inv_8
xoa20 ma2 wa2 vddd vss sg13g2_inv_2
xoa21 amp2 ma2 vddd vss sg13g2_inv_8
xoa22 amp2b wa2 vddd vss sg13g2_inv_8
xor0 mr wr vddd vss sg13g2_inv_2
xor1 rst mr vddd vss sg13g2_inv_8
xor2 rstb wr vddd vss sg13g2_inv_8

* comparator clocks, inv_4 for about 60 fF
xca ca p1e vddd vss sg13g2_inv_4
xcb cb p2e vddd vss sg13g2_inv_4

.ends phase_gen
