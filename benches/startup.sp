startup: bias_gen loaded by three pair_cores, analog supply ramped in 100 ns and in 10 us
.include spice/pair.spice
.option rshunt=1e10

* analog supply: full level for the operating point, a ramp for the transients
.param ramp = 100n
vsupply_a vdda_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply_a vdda_source vdda 1
vsupply_d vddd_source 0 {vddd}
rsupply_d vddd_source vddd 1
vref_p refp_source 0 0.8
rref_p refp_source refp 10
vref_n refn_source 0 0.4
rref_n refn_source refn 10
vinput_p vinp_source 0 0.6
rinput_p vinp_source vinp 50
vinput_n vinn_source 0 0.6
rinput_n vinn_source vinn 50

xbias ibias1 ibias2 ibias3 vcmi vdda 0 bias_gen
xladder refp refn vcmo tp8 tn8 tp4 tn4 0 ref_ladder

* each current is read where it enters its pair_core
vsense1 ibias1 core1 0
vsense2 ibias2 core2 0
vsense3 ibias3 core3 0

* phases held low, trim at code 0: only the bias path of each core matters here
xcore1 vinp vinn o1p o1n o1p o1n c1 c1 refp refn vcmi vcmo core1 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vdda vddd 0 pair_core
xcore2 vinp vinn o2p o2n o2p o2n c2 c2 refp refn vcmi vcmo core2 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vdda vddd 0 pair_core
xcore3 vinp vinn o3p o3n o3p o3n c3 c3 refp refn vcmi vcmo core3 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vdda vddd 0 pair_core

* the intended operating point at tt, so that the final values come from the running state
.nodeset v(xbias.gate_p)=0.223 v(xbias.pbias_p)=0.600 v(xbias.source_p)=0.081
.nodeset v(xbias.drain_c)=0.389 v(xbias.pbias_c)=0.634 v(xbias.gate_c)=0.191 v(vcmi)=0.252

.control
set filetype=binary
save v(vdda) i(vsense1) i(vsense2) i(vsense3) v(vcmi)
op
let final1 = i(vsense1)
let final2 = i(vsense2)
let final3 = i(vsense3)
echo "note: final current 1 $&final1"
echo "note: final current 2 $&final2"
echo "note: final current 3 $&final3"
let finalv = v(vcmi)
echo "note: final vcmi $&finalv"
tran 2n 4.1u
write startup_fast.raw v(vdda) i(vsense1) i(vsense2) i(vsense3) v(vcmi)
alterparam ramp = 10u
reset
tran 10n 14u
write startup_slow.raw v(vdda) i(vsense1) i(vsense2) i(vsense3) v(vcmi)
.endc
.end
