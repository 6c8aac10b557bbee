vo_reset_ramp: the level reset alone, V_O ramping up and down, V_REF late and absent
* needs .param vdd; V_O peaks at max(vdd, 1.2 V)
.param vtop={max(vdd, 1.2)} t_ramp=2m t_hold=0.3m

* the reset's load: the sequencer's por NOR input (a minimum gate) as an inverter pair, and its wire
.subckt reset_load a vo vss
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp1 y a vo vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn2 z y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp2 z y vo vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw a vss 10f
.ends reset_load

* case a: V_O 0 -> vtop in t_ramp, held t_hold, vtop -> 0 in t_ramp; V_REF 0.4 V through 1 kohm
* 100 ohm of source; ia reads the cell's draw alone, ila the load's (its own supply branch)
va va_src 0 pwl(0 0 {t_ramp} {vtop} {t_ramp+t_hold} {vtop} {2*t_ramp+t_hold} 0)
rva va_src vo_a 100
via vo_a vo_a_cell 0
vila vo_a vo_a_load 0
vref_a vref_a_src 0 0.4
rref_a vref_a_src vref_a 1k
xa reset_a vref_a vo_a_cell 0 vo_reset
xla reset_a vo_a_load 0 reset_load

* case b: V_O up as in a and held; V_REF stays at 0 until t_late, then rises to 0.4 V in 1 ms;
* ib reads the cell's draw alone
.param t_late={t_ramp+0.2m}
vb vb_src 0 pwl(0 0 {t_ramp} {vtop})
rvb vb_src vo_b 100
vib vo_b vo_b_cell 0
vref_b vref_b_src 0 pwl(0 0 {t_late} 0 {t_late+1m} 0.4)
rref_b vref_b_src vref_b 1k
xb reset_b vref_b vo_b_cell 0 vo_reset
xlb reset_b vo_b 0 reset_load

* case c: V_O up as in a and held; V_REF absent (0 V through 1 kohm)
vc vc_src 0 pwl(0 0 {t_ramp} {vtop})
rvc vc_src vo_c 100
vref_c vref_c_src 0 0
rref_c vref_c_src vref_c 1k
xc reset_c vref_c vo_c 0 vo_reset
xlc reset_c vo_c 0 reset_load

* case d: V_O steps from 0 to vdd in 2 ns through 10 ohm at 20 us, as the converter benches
* start (from zero internal nodes); the reset must release within 1 us
vd vd_src 0 pwl(0 0 20u 0 20.002u {vdd})
rvd vd_src vo_d 10
vref_d vref_d_src 0 0.4
rref_d vref_d_src vref_d 1k
xd reset_d vref_d vo_d 0 vo_reset
xld reset_d vo_d 0 reset_load

* the storage or supply that each case's V_O comes from holds 1 nF at the cell
cva vo_a 0 1n
cvb vo_b 0 1n
cvc vo_c 0 1n
cvd vo_d 0 1n

* the step is held to 0.2 us: from longer steps Newton could not follow the hysteresis snap
.tran 0.2u {2*t_ramp+t_hold} 0 0.2u
.control
run
wrdata ramp.txt v(vo_a) v(reset_a) i(via) v(vo_b) v(reset_b) v(vref_b) v(vo_c) v(reset_c) v(vo_d) v(reset_d) i(vila) i(vib)
.endc
.end
