.subckt bias_gen ibias1 ibias2 ibias3 vcmi vdda vss

* ptat loop
xmp1 gate_p pbias_p vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance
xmp2 pbias_p pbias_p vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xmp1
xmn1 gate_p gate_p vss vss sg13_lv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ weak inversion at 2.5 uA
xmn2 pbias_p gate_p source_p vss sg13_lv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u m=8 $ eight units sets delta vgs
xrp source_p vss vss rppd w=1u l=111u b=0 $ delta vgs over 2.5 uA

* vgs over r loop
xmp3 drain_c pbias_c vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xmp4
xmp4 pbias_c pbias_c vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance
xmn3 drain_c gate_c vss vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ its vgs sets the current
xmn4 pbias_c drain_c gate_c vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide follower keeps drain_c low
xrc gate_c vss vss rppd w=0.5u l=173u b=0 $ vgs over 2.5 uA

* the ptat loop wakes the vgs loop through a small bleed
xmbleed drain_c pbias_p vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a small fraction of a unit current

* start-up
xms1 startup vss vdda vdda sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, tens of nA
xms2 startup gate_p vss vss sg13_lv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u m=2 $ releases the kick once running
xms3 pbias_p startup vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kick into the ptat loop

* outputs
xmo1p ibias1 pbias_p vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ ptat share
xmo1c ibias1 pbias_c vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ vgs share
xmo2p ibias2 pbias_p vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ ptat share
xmo2c ibias2 pbias_c vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ vgs share
xmo3p ibias3 pbias_p vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ ptat share
xmo3c ibias3 pbias_c vdda vdda sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ vgs share

* vcmi
* A source follower drives vcmi, with a diode replica at the same current density on the old
* 50 kohm reference, so the level stays near 0.25 V while the output sits near 1 kohm. The
* reservoir then settles in tens of ns after the bias currents and still holds the charge that
* each rst draws.
xmvp follow_gate pbias_p vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ quarter units
xmvc follow_gate pbias_c vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ quarter units
xmreplica follow_gate follow_gate reference vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the follower's vgs at 5 uA
xrv reference vss vss rppd w=0.5u l=88u b=0 $ 0.25 V at 5 uA
xmfollow vdda follow_gate vcmi vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=7 $ seven units for 50 uA, because its larger drain voltage lowers its threshold
xrload vcmi vss vss rppd w=0.5u l=8.8u b=0 $ 5 kohm for 50 uA
xcv1 vcmi vss cap_cmim w=70u l=70u $ about 7.4 pF each, 59 pF in all
xcv2 vcmi vss cap_cmim w=70u l=70u
xcv3 vcmi vss cap_cmim w=70u l=70u
xcv4 vcmi vss cap_cmim w=70u l=70u
xcv5 vcmi vss cap_cmim w=70u l=70u
xcv6 vcmi vss cap_cmim w=70u l=70u
xcv7 vcmi vss cap_cmim w=70u l=70u
xcv8 vcmi vss cap_cmim w=70u l=70u

.ends bias_gen
