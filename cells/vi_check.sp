* vi_check: V_I against a built-in threshold near 17 mV, before phi1
* ready rises once the comparator's output is valid: a ramp cap discharged by a copy of
* ibias (so it cannot time out before the bias runs), sensed by an inverter whose crowbar
* is limited by a tail copy. pass = en AND ready AND (V_I above the threshold); it reads
* skip while disabled, while not ready and at V_I = 0.
.subckt vi_check vi ibias en ready pass vo vss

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
Xpark_out2 out2 en vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds out2 high (skip) while off
Xclamp_right right en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds stage 2 off while off: left to decay, right kept stage 2 on against the park and drew up to 4 uA for 20 us after each check

* ready window
Xramp_pre ramp en vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; recharges the ramp while en is low
Xramp_sw ramp en ramp_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; switch, minimum L
Xramp_src ramp_tail ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 ibias copy
Xramp_cap ramp vss cap_cmim w=16u l=16u ; 0.38 pF: ready 0.43 us after en at ss_cold, where 10 mV settles to skip at about 0.27 us
Xsense_n sense ramp vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L keeps the trip near the NMOS threshold
Xsense_p sense ramp sense_lim vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; in series with the limiter
Xsense_lim sense_lim ptail vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 0.5 uA tail copy caps the crowbar
Xready1_n ready_b sense vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L limits the crowbar on the slow sense edge
Xready1_p ready_b sense vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L limits the crowbar on the slow sense edge
* ready trails pass by about 1 ns: pass is valid when ready rises
Xready2_n ready_m ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; logic buffer
Xready2_p ready_m ready_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; logic buffer
Xready3_n ready_d ready_m vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L into the MIM: the delay
Xready3_p ready_d ready_m vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L into the MIM: the delay
Xready3_cap ready_d vss cap_cmim w=5u l=5u ; 37 fF, also keeps the gates' overlap kick small
Xready4_n ready ready_d vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives the sequencer; long L limits the crowbar on the slow ready_d edge
Xready4_p ready ready_d vo vo sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the sequencer; long L as the NMOS

* pass = NOR(out2, ready_b, en_b)
Xpass_p1 pass_m1 en_b vo vo sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u ; series stack of three
Xpass_p2 pass_m2 ready_b pass_m1 vo sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u ; series stack
Xpass_p3 pass out2 pass_m2 vo sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u ; series stack
Xpass_n1 pass en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drops pass with en
Xpass_n2 pass ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds pass low until ready
Xpass_n3 pass out2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; V_I below the threshold

* wire loads
Cw_common common vss 5f
Cw_left left vss 3f
Cw_right right vss 3f
Cw_out2 out2 vss 3f
Cw_ramp ramp vss 3f
Cw_sense sense vss 2f
Cw_ready_d ready_d vss 2f
Cw_ready ready vss 5f
Cw_pass pass vss 5f
.ends vi_check
