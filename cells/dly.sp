* dly: current-starved delay line for phi1 and the maximum on-time
.subckt dly run ibias tap done limit vo vss

* bias mirrors
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; long L so the copies hold their ratio over the ramp
Xbias_copy pbias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy feeding the PMOS reference
Xbias_pdiode pbias pbias vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; reference for the sense limiters

* No latch device snaps the ramps: the regenerative snap stopped the converter
* benches with 'timestep too small'. The sense gain alone gives an edge of a few
* tens of ns, which the 1.5 us timing does not mind.

* stage 1
Xprecharge1 ramp1 run vo vo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; refills 0.98 pF within 3 ns
Xstart1 ramp1 run tail1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; switch, minimum L
Xsource1 tail1 ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 bias copy
Xcap1 ramp1 vss cap_cmim w=25.6u l=25.6u ; 0.98 pF, about 0.75 us at 1 uA
Xsense_n1 stage1 ramp1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L keeps the trip point near the NMOS threshold
Xsense_p1 stage1 ramp1 limit1 vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; in series with the limiter
Xlimit1 limit1 pbias vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; caps the crowbar at the bias current

* stage 2
Xprecharge2 ramp2 run vo vo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; as stage 1
Xstart2 ramp2 stage1 tail2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; switch, minimum L
Xsource2 tail2 ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 bias copy
Xcap2 ramp2 vss cap_cmim w=25.6u l=25.6u ; 0.98 pF
Xsense_n2 stage2 ramp2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xsense_p2 stage2 ramp2 limit2 vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xlimit2 limit2 pbias vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as stage 1

* stage 3, tap to done
Xprecharge3 ramp3 run vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; refills 0.13 pF within 2 ns
Xstart3 ramp3 stage2 tail3 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; switch, minimum L
Xsource3 tail3 ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 bias copy
Xcap3 ramp3 vss cap_cmim w=9.3u l=9.3u ; 0.13 pF, about 100 ns at 1 uA
Xsense_n3 stage3 ramp3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xsense_p3 stage3 ramp3 limit3 vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xlimit3 limit3 pbias vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as stage 1

* stage 4, done to limit: the maximum on-time
* A 1/8 copy through eight stacked unit devices keeps the capacitor near 2 pF. The ramp
* falls from vo as in stages 1 to 3, so it tracks T_ON over the corners: a ramp rising
* from vss to the NMOS threshold ran 3.5 times longer at ss_cold than at ff_hot,
* against 1.5 times for T_ON.
Xprecharge4 ramp4 done vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; refills 1.9 pF within 50 ns
Xstart4 ramp4 done tail4_1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; switch, minimum L
Xsource4_1 tail4_1 ibias tail4_2 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit of the 1:8 stack
Xsource4_2 tail4_2 ibias tail4_3 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_3 tail4_3 ibias tail4_4 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_4 tail4_4 ibias tail4_5 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_5 tail4_5 ibias tail4_6 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_6 tail4_6 ibias tail4_7 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_7 tail4_7 ibias tail4_8 vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xsource4_8 tail4_8 ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit
Xcap4 ramp4 vss cap_cmim w=36u l=36u ; 1.9 pF, about 12 us at tt
Xsense_n4 stage4 ramp4 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xsense_p4 stage4 ramp4 limit4 vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xlimit4 limit4 pbias vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as stage 1

* output buffers
Xtap_n1 tap_b stage2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; logic buffer, fast edges
Xtap_p1 tap_b stage2 vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; logic buffer, fast edges
Xtap_n2 tap tap_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives the sequencer
Xtap_p2 tap tap_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the sequencer
Xdone_n1 done_b stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; logic buffer, fast edges
Xdone_p1 done_b stage3 vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; logic buffer, fast edges
Xdone_n2 done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives the sequencer
Xdone_p2 done done_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the sequencer
Xlimit_n1 limit_b stage4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; logic buffer, sharpens the slow trip
Xlimit_p1 limit_b stage4 vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; logic buffer, sharpens the slow trip
Xlimit_n2 limit limit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives the sequencer
Xlimit_p2 limit limit_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the sequencer

* wire loads
Cw_ramp1 ramp1 vss 5f
Cw_ramp2 ramp2 vss 5f
Cw_ramp3 ramp3 vss 5f
Cw_stage1 stage1 vss 2f
Cw_stage2 stage2 vss 3f
Cw_stage3 stage3 vss 2f
Cw_tap tap vss 10f
Cw_done done vss 10f
Cw_ramp4 ramp4 vss 5f
Cw_stage4 stage4 vss 2f
Cw_limit limit vss 10f
.ends dly
