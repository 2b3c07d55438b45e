* gate-boosted sampling switch, one input driving two bottom plates

.subckt boost_switch in out1 out2 on onb vdda vss

* sampling devices
xsample1 in gate out1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; ron near 200 ohm
xsample2 in gate out2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; ron near 200 ohm

* boost capacitor and its charge path
xcboost top bottom cap_cmim w=12u l=12u ; 220 ff, ten times the gate load
xnbottom bottom onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; discharge
xptop top gate vdda top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharge, off while boosted

* turn-on path
xninput bottom gate in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the capacitor onto the input
xptransfer top control gate top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; capacitor onto the gate
xpcontrol top gate control top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the transfer device off
xnkick control on bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the transfer
xnhold control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps it on near the top of the range

* turn-off path
* The series device gated by vdda keeps the discharge device below vdda while the gate sits at vin+vdda.
xnprotect gate vdda discharge vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stress relief
xndischarge discharge onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate to vss

.ends boost_switch
