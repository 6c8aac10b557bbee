* bias: gated beta-multiplier current reference
* check high: the core and i_check only (the V_I check before phi1). en high: the core
* and every output. Both low: all off. Under en the outputs come on one by one, timed by
* the core's own current, so the supply sees no step: the core and i_check first, then
* i_vi and i_dly, then i_ls, then i_zd (the largest).
.subckt bias check en i_ls i_zd i_vi i_dly i_check vo vss

* core enable: core_off = NOR(check, en), core_on its inverse
Xnor_pcheck nor_mid check vo vo sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; series pair, long L to cut leakage
Xnor_pen core_off en nor_mid vo sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; series pair
Xnor_ncheck core_off check vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage
Xnor_nen core_off en vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage
Xenable_p core_on core_off vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage
Xenable_n core_on core_off vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage

* beta multiplier core
Xcore_n1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit device, long L for matching to the x8 side
Xcore_n2 n2drain ngate rtop vss sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; eight unit fingers, K = 8
Xcore_p1 ngate pgate vo vo sg13_lv_pmos w=1u l=1u ng=2 as=0.29p ad=0.145p ps=3.16u pd=1.58u ; two 1 uA units, small gates for fast start
Xcore_p2 pgate pgate vo vo sg13_lv_pmos w=1u l=1u ng=2 as=0.29p ad=0.145p ps=3.16u pd=1.58u ; two 1 uA units, diode side
Xcore_switch pgate core_on n2drain vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; stacks with the x8 side to cut its off leakage
Xcore_r rtop vss vss rppd w=2u l=380u ; 49 kohm sets 2 uA per branch (strong inversion, K = 8)

* start-up
* The kick node is precharged high while off, so injection starts with the enable edge.
* The pull-up draws about 0.1 uA while enabled, so its L is long.
Xstart_pre kick core_on vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; precharge while off
Xstart_pu kick core_off vo vo sg13_lv_pmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; weak pull-up of the kick node
Xstart_pd kick ngate vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; core copy overpowers the pull-up once running
Xstart_inj pgate kick inject vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pulls pgate down and ngate up while the core is off
Xstart_gate inject core_on ngate vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; opens the injection path only when enabled

* disable clamps
Xclamp_pgate pgate core_on vo vo sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; holds the mirror off
Xclamp_ngate ngate core_off vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; holds the core at zero

* output stagger under en: three ramps, each discharged by a 1 uA copy of the core
* (so nothing moves before the core runs) and recharged at once when en falls. A ramp
* node is its group's off line: it opens the drain switches and releases the pull-downs
* as it falls, a soft turn-on. A sense inverter, its crowbar limited to a 1 uA mirror
* copy, starts the next ramp. About 25 ns a stage at tt: 30 fF of MIM each.
* stage 1: i_vi and i_dly
Xs1_pre off1 en vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; recharges the ramp while en is low
Xs1_sw off1 en s1_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; switch, minimum L
Xs1_src s1_tail ngate vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1 uA core copy
Xs1_cap off1 vss cap_cmim w=4.5u l=4.5u ; 30 fF
Xs1_sn on1 off1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; sense, long L
Xs1_sp on1 off1 s1_lim vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; sense, in series with the limiter
Xs1_lim s1_lim pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA crowbar limit
* stage 2: i_ls
Xs2_pre off2 on1 vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs2_sw off2 on1 s2_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs2_src s2_tail ngate vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as stage 1
Xs2_cap off2 vss cap_cmim w=4.5u l=4.5u ; 30 fF
Xs2_sn on2 off2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs2_sp on2 off2 s2_lim vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs2_lim s2_lim pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
* stage 3: i_zd
Xs3_pre off3 on2 vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs3_sw off3 on2 s3_tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as stage 1
Xs3_src s3_tail ngate vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as stage 1
Xs3_cap off3 vss cap_cmim w=4.5u l=4.5u ; 30 fF

* output mirrors; the gated ones through a drain switch (on the drain side, so the
* switch's drop leaves the mirror ratio alone; its bulk on its source, in its own well,
* so that the body effect does not raise its drop with the line near vss)
Xout_ls ls_d pgate vo vo sg13_lv_pmos w=1.5u l=1u ng=3 as=0.29p ad=0.29p ps=3.16u pd=3.16u ; 3 uA, three units
Xsw_ls i_ls off2 ls_d ls_d sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; drain switch
Xout_zd zd_d pgate vo vo sg13_lv_pmos w=5u l=1u ng=10 as=0.87p ad=0.725p ps=9.48u pd=7.9u ; 10 uA, ten units
Xsw_zd i_zd off3 zd_d zd_d sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u ; drain switch
Xout_vi vi_d pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit
Xsw_vi i_vi off1 vi_d vi_d sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drain switch
Xout_dly dly_d pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit
Xsw_dly i_dly off1 dly_d dly_d sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drain switch
Xout_check i_check pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit, on with the core

* output pull-downs
Xoff_ls i_ls off2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_zd i_zd off3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_vi i_vi off1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_dly i_dly off1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_check i_check core_off vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss

* wire loads
Cw_pgate pgate vss 10f
Cw_ngate ngate vss 5f
Cw_ls i_ls vss 20f
Cw_zd i_zd vss 20f
Cw_vi i_vi vss 20f
Cw_dly i_dly vss 20f
Cw_check i_check vss 20f
Cw_off1 off1 vss 3f
Cw_off2 off2 vss 3f
Cw_off3 off3 vss 3f
.ends bias
