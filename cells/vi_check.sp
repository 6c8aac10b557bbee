* vi_check: V_I against a built-in threshold near 17 mV, read in phi1
.subckt vi_check vi ibias en low vo vss

* enable inverter
Xenable_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage
Xenable_p en_b en vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage

* bias
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1 uA from bias
Xbias_copy ptail ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy for the tail
Xbias_ptail ptail ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; tail reference
Xoff_ptail ptail en vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cuts tail and stage 2 while en is low

* input pair
* The threshold is built in: six unit devices on V_I against four on vss balance
* at V_I = n*Ut*ln(3/2), about 17 mV at 27 C, because the pair runs in weak inversion. Bulks
* sit on vo: the body effect lifts the common source, which gives the pair drain
* headroom over the NMOS loads with its gates near vss.
Xtail common ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA tail
Xinput_vi1 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit, weak inversion, large for matching
Xinput_vi2 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_vi3 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_vi4 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_vi5 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_vi6 left vi common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_ground1 right vss common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_ground2 right vss common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_ground3 right vss common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
Xinput_ground4 right vss common vo sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit

* mirror load, large for matching
Xload_left left left vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; diode on the V_I side
Xload_right right left vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; copy

* stage 2, at the loads' current density so that its trip matches the balance
Xstage2_n out2 right vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; half the load at half the current
Xstage2_p out2 ptail vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 0.5 uA
Xpark_out2 out2 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds out2 low while off

* output buffer
Xbuffer1_n out2_b out2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xbuffer1_p out2_b out2 vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate
Xbuffer2_n low out2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xbuffer2_p low out2_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate

* wire loads
Cw_common common vss 5f
Cw_left left vss 3f
Cw_right right vss 3f
Cw_out2 out2 vss 3f
Cw_low low vss 5f
.ends vi_check
