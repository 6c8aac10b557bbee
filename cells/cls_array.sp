* cls_array: binary-weighted timing capacitor with reset switch
.subckt cls_array cls rst t5 t4 t3 t2 t1 t0 vo vss

* fixed part
Xfixed cls vss cap_cmim w=61.9u l=61.9u ; 5.76 pF, with the switch parasitics gives C(0) = 5.81 pF

* weighted units
* Each bit uses 2^k copies of the 79 fF unit so the ratios hold, and its switch
* width scales with the weight so every off switch adds the same share per unit.
Xunit0 cls bottom0 cap_cmim w=7.22u l=7.22u ; 79 fF unit
Xunit1 cls bottom1 cap_cmim w=7.22u l=7.22u m=2 ; two units
Xunit2 cls bottom2 cap_cmim w=7.22u l=7.22u m=4 ; four units
Xunit3 cls bottom3 cap_cmim w=7.22u l=7.22u m=8 ; eight units
Xunit4 cls bottom4 cap_cmim w=7.22u l=7.22u m=16 ; 16 units
Xunit5 cls bottom5 cap_cmim w=7.22u l=7.22u m=32 ; 32 units

* bit switches
Xswitch0 bottom0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 2 kohm against 79 fF is far below 1 ns
Xswitch1 bottom1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u ; width scales with the weight
Xswitch2 bottom2 t2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u ; width scales with the weight
Xswitch3 bottom3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u ; width scales with the weight
Xswitch4 bottom4 t4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.044p ad=0.696p ps=8.94u pd=5.96u ; width scales with the weight
Xswitch5 bottom5 t5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8 as=1.74p ad=1.392p ps=14.9u pd=11.92u ; width scales with the weight

* reset switch
Xreset cls rst vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.725p ps=11.16u pd=5.58u ; about 150 ohm at ss_cold, 0.6 mV at 4 uA

* wire loads
Cw_cls cls vss 30f
Cw_bottom5 bottom5 vss 5f
Cw_bottom4 bottom4 vss 3f
.ends cls_array
