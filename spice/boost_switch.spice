* gate-boosted sampling switch, one input driving the two halves of cs and cf

.subckt boost_switch in out1 out2 out3 on onb vdda vss

* sampling devices
xsample1 in gate out1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; ron near 400 ohm into 50 ff
xsample2 in gate out2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; ron near 400 ohm into 50 ff
xsample3 in gate out3 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; ron near 200 ohm into 100 ff

* boost capacitor and its charge path
xcboost top bottom cap_cmim w=12u l=12u ; 220 ff, ten times the gate load
xptop top gate vdda top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharge, off while boosted

* bottom plate hold
* As in gate_boost, the bottom plate is pulled down only once the gate is off, because the lift
* device ties the input to the bottom plate while the gate is high.
xnbottom bottom hold vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; recharges the capacitor while off
xrhold onb hold vss rppd w=0.5u l=88u b=0 ; 50 kohm, slow on both edges
xnsense hold discharge vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds off the pull-down while the gate is up

* turn-on path
xninput bottom gate in vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, so it draws little from the input while the gate falls
xptransfer top control gate top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate up in about 0.3 ns, and the top plate lags the gate at turn-off
xpcontrol top gate control top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the transfer device off
xnkick control on bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the transfer
xnhold control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps it on near the top of the range

* turn-off path
* The series device gated by vdda keeps the discharge device below vdda while the gate sits at
* vin+vdda. It is four times as wide as the discharge device, so the middle node stays up while
* the gate falls and its own drain-source voltage stays low.
xnprotect gate vdda discharge vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stress relief
xndischarge discharge onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate below the input in about 0.1 ns

.ends boost_switch
