.subckt phase_gen clk rst_en p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb vddd vss

* clock input
xin0 u0 clk vddd vss sg13g2_inv_2 $ 10 ff of gates
xin1 t0 u0 vddd vss sg13g2_inv_4 $ the first rc section and 8 ff of gates, small lag behind u0

* delay line taps, each in both polarities
xr05 t0 s05 vss rppd w=0.5u l=20u b=0 $ 10 kohm, 0.5 ns section, sets the lead of p1e and p2e
xc05 s05 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xa05 a05 s05 vddd vss sg13g2_inv_1 $ restores the rc ramp
xt05 t05 a05 vddd vss sg13g2_inv_4 $ 35 ff of gates and the next section
xu05 u05 t05 vddd vss sg13g2_inv_8 $ 35 ff of gates, short lag behind t05
xr15 t05 s15 vss rppd w=0.5u l=46u b=0 $ 23 kohm, 1.0 ns section, sets the comparator hold
xc15 s15 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xa15 a15 s15 vddd vss sg13g2_inv_1 $ restores the rc ramp
xt15 t15 a15 vddd vss sg13g2_inv_4 $ 40 ff of gates and the next section
xu15 u15 t15 vddd vss sg13g2_inv_8 $ 40 ff of gates, short lag behind t15
xr45 t15 s45 vss rppd w=0.5u l=74u b=0 $ 38 kohm, 2.9 ns section, sets rst
xc45 s45 vss cap_cmim w=8.1u l=8.1u $ 100 ff
xa45 a45 s45 vddd vss sg13g2_inv_1 $ restores the rc ramp
xt45 t45 a45 vddd vss sg13g2_inv_2 $ 17 ff of gates and the next section
xu45 u45 t45 vddd vss sg13g2_inv_4 $ 17 ff of gates
xr50 t45 s50 vss rppd w=0.5u l=11u b=0 $ 6 kohm, 0.3 ns section
xc50 s50 vss cap_cmim w=5.8u l=5.8u $ 50 ff
xa50 a50 s50 vddd vss sg13g2_inv_1 $ restores the rc ramp
xt50 t50 a50 vddd vss sg13g2_inv_2 $ 16 ff of gates
xu50 u50 t50 vddd vss sg13g2_inv_4 $ 16 ff of gates

* phases and complements, each one gate from its taps
* Each output is sized for an edge of about 200 ps at tt on its own load, because sharper
* edges only add time points to every run that contains the adc.
xp1 p1 u15 u05 vddd vss phase_nor wn=1u wp=3.9u $ 55 ff
xp1b p1b t15 t05 vddd vss phase_nand wn=2.5u wp=2.8u $ 70 ff
xp1e p1e u15 u0 vddd vss phase_nor wn=1u wp=3.7u $ 50 ff with ca
xp1eb p1eb t15 t0 vddd vss phase_nand wn=1u wp=1.2u $ 30 ff, wire only
xamp1 amp1 u50 u05 vddd vss phase_nor wn=1.7u wp=6.4u $ 90 ff
xamp1b amp1b t50 t05 vddd vss phase_nand wn=2.4u wp=2.7u $ 70 ff
xp2 p2 t15 t05 vddd vss phase_nor wn=1.6u wp=6.2u $ 85 ff
xp2b p2b u15 u05 vddd vss phase_nand wn=4u wp=4.6u $ 115 ff
xp2e p2e t15 t0 vddd vss phase_nor wn=0.9u wp=3.3u $ 45 ff with cb
xp2eb p2eb u15 u0 vddd vss phase_nand wn=1u wp=1.2u $ 30 ff, wire only
xamp2 amp2 t50 t05 vddd vss phase_nor wn=1.7u wp=6.4u $ 90 ff
xamp2b amp2b u50 u05 vddd vss phase_nand wn=2.4u wp=2.7u $ 70 ff

* reset from the t15 edge to the t45 edge, gated by rst_en
xenb enb rst_en vddd vss sg13g2_inv_1 $ static
xrst rst t15 t45 u15 u45 enb vddd vss phase_xor wn=1.8u wp=6u $ 55 ff
xrstb rstb t15 t45 u15 u45 rst_en vddd vss phase_xnor wn=2.6u wp=3.6u $ 50 ff

* comparator clocks
xca ca p1e vddd vss sg13g2_inv_4 $ 105 ff, nine comparator tails
xcb cb p2e vddd vss sg13g2_inv_4 $ 80 ff, six comparator tails

.ends phase_gen

.subckt phase_nand y a b vddd vss wn=1u wp=1u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends phase_nand

.subckt phase_nor y a b vddd vss wn=1u wp=1u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa mid a vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b mid vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends phase_nor

* high while a and b differ and off is low: not (a b + ab bb + off)
.subckt phase_xor y a b ab bb off vddd vss wn=1u wp=1u
xn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn3 y ab n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn4 n3 bb vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn5 y off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, holds rst low
xp1 p1 a vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p1 b vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 p2 ab p1 vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp4 p2 bb p1 vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp5 y off p2 vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends phase_xor

* low while a and b differ and on is high: not ((a bb + ab b) on)
.subckt phase_xnor y a b ab bb on vddd vss wn=1u wp=1u
xn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n1 bb n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn3 y ab n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn4 n2 b n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn5 n3 on vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 p1 a vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p1 bb vddd vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 y ab p1 vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp4 y b p1 vddd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp5 y on vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, holds rstb high
.ends phase_xnor
