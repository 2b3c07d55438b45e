* bootstrap that holds a switch gate one capacitor charge above its source node

* Each instance sets the capacitor to about four times its gate load, so the gate rides near
* 0.8 vdda above the source. A larger capacitor adds to the voltage left across a switch
* when it closes and takes the gate above 1.32 V from its far terminal.
.subckt gate_boost src gate on onb vdda vss side=9u

* boost capacitor and its charge path
xcboost top bottom cap_cmim w={side} l={side}
xptop top gate vdda top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 45 ns to recharge, small

* bottom plate hold
* The bottom plate is held at vss until the gate is up at turn-on and is pulled down only after
* the gate is off at turn-off, because the lift device ties the source node to the bottom plate
* whenever the gate is high. The middle node of the discharge path follows the gate up to vdda
* less a threshold, so it releases the hold while the gate is up.
xnbottom bottom hold vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; recharges the capacitor while off
xrhold onb hold vss rppd w=0.5u l=88u b=0 ; 50 kohm, slow on both edges
xnsense hold discharge vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds off the pull-down while the gate is up

* turn-on path
* The lift device is kept narrow, so the gate first settles near 0.8 vdda and closes the gap
* across the switch before it rides up with the source.
xninput bottom gate src vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow lift
xptransfer top control gate top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate up in about 0.3 ns, slow enough for the hold
xpcontrol top gate control top sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak keeper, so the kick wins at ss_cold
xnkick control on bottom vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the transfer
xnhold control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps it on near the top of the range

* turn-off path
* The discharge device is weaker than the series device gated by vdda, so the middle node
* never falls ahead of the gate and neither device sees more than vdda.
xnprotect gate vdda discharge vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stress relief, a larger one loads the gate
xndischarge discharge onb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of xnprotect, gate below its source in about 0.2 ns

* wiring estimates
cw_top top vss 1f
cw_bottom bottom vss 1f
cw_gate gate vss 1f
cw_hold hold vss 1f

.ends gate_boost
