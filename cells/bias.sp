* bias: gated beta-multiplier current reference
.subckt bias en i_ls i_zd i_vi i_dly i_check vo vss

* enable inverter
Xenable_p en_b en vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage
Xenable_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum logic, long L to cut leakage

* beta multiplier core
Xcore_n1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit device, long L for matching to the x8 side
Xcore_n2 n2drain ngate rtop vss sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; eight unit fingers, K = 8
Xcore_p1 ngate pgate vo vo sg13_lv_pmos w=1u l=1u ng=2 as=0.29p ad=0.145p ps=3.16u pd=1.58u ; two 1 uA units, small gates for fast start
Xcore_p2 pgate pgate vo vo sg13_lv_pmos w=1u l=1u ng=2 as=0.29p ad=0.145p ps=3.16u pd=1.58u ; two 1 uA units, diode side
Xcore_switch pgate en n2drain vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; stacks with the x8 side to cut its off leakage
Xcore_r rtop vss vss rppd w=2u l=380u ; 49 kohm sets 2 uA per branch (strong inversion, K = 8)

* start-up
* The kick node is precharged high while off, so injection starts with the enable edge.
* The pull-up draws about 0.1 uA while enabled, so its L is long.
Xstart_pre kick en vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; precharge while off
Xstart_pu kick en_b vo vo sg13_lv_pmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; weak pull-up of the kick node
Xstart_pd kick ngate vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; core copy overpowers the pull-up once running
Xstart_inj pgate kick inject vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pulls pgate down and ngate up while the core is off
Xstart_gate inject en ngate vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; opens the injection path only when enabled

* disable clamps
Xclamp_pgate pgate en vo vo sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; holds the mirror off
Xclamp_ngate ngate en_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; holds the core at zero

* output mirrors
Xout_ls i_ls pgate vo vo sg13_lv_pmos w=1.5u l=1u ng=3 as=0.29p ad=0.29p ps=3.16u pd=3.16u ; 3 uA, three units
Xout_zd i_zd pgate vo vo sg13_lv_pmos w=5u l=1u ng=10 as=0.87p ad=0.725p ps=9.48u pd=7.9u ; 10 uA, ten units
Xout_vi i_vi pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit
Xout_dly i_dly pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit
Xout_check i_check pgate vo vo sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 uA, one unit

* output pull-downs
Xoff_ls i_ls en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_zd i_zd en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_vi i_vi en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_dly i_dly en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss
Xoff_check i_check en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small: only holds the line at vss

* wire loads
Cw_pgate pgate vss 10f
Cw_ngate ngate vss 5f
Cw_ls i_ls vss 20f
Cw_zd i_zd vss 20f
Cw_vi i_vi vss 20f
Cw_dly i_dly vss 20f
Cw_check i_check vss 20f
.ends bias
