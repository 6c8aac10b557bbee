* cls_array: binary-weighted timing capacitor with reset switch
.subckt cls_array cls rst t5 t4 t3 t2 t1 t0 vss

* fixed part
* The drawn array's striped floor adds about 3 pF from CLS to vss, which this netlist
* does not hold (a drawn cell carries no wire loads): C(0) is 5.8 pF only when the cell
* is simulated from its layout, and 2.78 pF from this netlist.
xfixed vss cls cap_cmim w=23.3u l=23.3u ; 0.81 pF
xfixed_unit vss cls cap_cmim w=7u l=7u m=26 ; the ring's top and side units, 1.91 pF

* weighted units
* One instance a unit, so each draws its own mismatch as the drawn units do. The bottom
* plates carry CLS and each bit is a top plate: a top plate has almost no capacitance
* to ground, so an off (floating) bit adds the same small share at every code.
* A bit comes in segments (one column or line of the array), each with its own switch.
xunit0_0 plate0 cls cap_cmim w=7u l=7u ; 73.5 fF of MIM, about 76.5 fF with its edges in the drawn array
xunit1a_0 plate1a cls cap_cmim w=7u l=7u
xunit1b_0 plate1b cls cap_cmim w=7u l=7u
xunit2a_0 plate2a cls cap_cmim w=7u l=7u
xunit2a_1 plate2a cls cap_cmim w=7u l=7u
xunit2b_0 plate2b cls cap_cmim w=7u l=7u
xunit2b_1 plate2b cls cap_cmim w=7u l=7u
xunit3a_0 plate3a cls cap_cmim w=7u l=7u
xunit3a_1 plate3a cls cap_cmim w=7u l=7u
xunit3a_2 plate3a cls cap_cmim w=7u l=7u
xunit3a_3 plate3a cls cap_cmim w=7u l=7u
xunit3b_0 plate3b cls cap_cmim w=7u l=7u
xunit3b_1 plate3b cls cap_cmim w=7u l=7u
xunit3b_2 plate3b cls cap_cmim w=7u l=7u
xunit3b_3 plate3b cls cap_cmim w=7u l=7u
xunit4a_0 plate4a cls cap_cmim w=7u l=7u
xunit4a_1 plate4a cls cap_cmim w=7u l=7u
xunit4a_2 plate4a cls cap_cmim w=7u l=7u
xunit4a_3 plate4a cls cap_cmim w=7u l=7u
xunit4a_4 plate4a cls cap_cmim w=7u l=7u
xunit4a_5 plate4a cls cap_cmim w=7u l=7u
xunit4a_6 plate4a cls cap_cmim w=7u l=7u
xunit4a_7 plate4a cls cap_cmim w=7u l=7u
xunit4b_0 plate4b cls cap_cmim w=7u l=7u
xunit4b_1 plate4b cls cap_cmim w=7u l=7u
xunit4b_2 plate4b cls cap_cmim w=7u l=7u
xunit4b_3 plate4b cls cap_cmim w=7u l=7u
xunit4b_4 plate4b cls cap_cmim w=7u l=7u
xunit4b_5 plate4b cls cap_cmim w=7u l=7u
xunit4b_6 plate4b cls cap_cmim w=7u l=7u
xunit4b_7 plate4b cls cap_cmim w=7u l=7u
xunit5a_0 plate5a cls cap_cmim w=7u l=7u
xunit5a_1 plate5a cls cap_cmim w=7u l=7u
xunit5a_2 plate5a cls cap_cmim w=7u l=7u
xunit5a_3 plate5a cls cap_cmim w=7u l=7u
xunit5a_4 plate5a cls cap_cmim w=7u l=7u
xunit5a_5 plate5a cls cap_cmim w=7u l=7u
xunit5a_6 plate5a cls cap_cmim w=7u l=7u
xunit5a_7 plate5a cls cap_cmim w=7u l=7u
xunit5b_0 plate5b cls cap_cmim w=7u l=7u
xunit5b_1 plate5b cls cap_cmim w=7u l=7u
xunit5b_2 plate5b cls cap_cmim w=7u l=7u
xunit5b_3 plate5b cls cap_cmim w=7u l=7u
xunit5b_4 plate5b cls cap_cmim w=7u l=7u
xunit5b_5 plate5b cls cap_cmim w=7u l=7u
xunit5b_6 plate5b cls cap_cmim w=7u l=7u
xunit5b_7 plate5b cls cap_cmim w=7u l=7u
xunit5c_0 plate5c cls cap_cmim w=7u l=7u
xunit5c_1 plate5c cls cap_cmim w=7u l=7u
xunit5c_2 plate5c cls cap_cmim w=7u l=7u
xunit5c_3 plate5c cls cap_cmim w=7u l=7u
xunit5c_4 plate5c cls cap_cmim w=7u l=7u
xunit5c_5 plate5c cls cap_cmim w=7u l=7u
xunit5c_6 plate5c cls cap_cmim w=7u l=7u
xunit5c_7 plate5c cls cap_cmim w=7u l=7u
xunit5d_0 plate5d cls cap_cmim w=7u l=7u
xunit5d_1 plate5d cls cap_cmim w=7u l=7u
xunit5d_2 plate5d cls cap_cmim w=7u l=7u
xunit5d_3 plate5d cls cap_cmim w=7u l=7u
xunit5d_4 plate5d cls cap_cmim w=7u l=7u
xunit5d_5 plate5d cls cap_cmim w=7u l=7u
xunit5d_6 plate5d cls cap_cmim w=7u l=7u
xunit5d_7 plate5d cls cap_cmim w=7u l=7u

* bit switches
* Width scales with the units, 0.3 um each, so every off switch adds the same share per unit.
xswitch0 plate0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 2 kohm against 79 fF is far below 1 ns
xswitch1a plate1a t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xswitch1b plate1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xswitch2a plate2a t2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xswitch2b plate2b t2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xswitch3a plate3a t3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xswitch3b plate3b t3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xswitch4a plate4a t4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
xswitch4b plate4b t4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
xswitch5a plate5a t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
xswitch5b plate5b t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
xswitch5c plate5c t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
xswitch5d plate5d t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u

* reset switch
xreset cls rst vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.725p ps=11.16u pd=5.58u ; about 150 ohm at ss_cold, 0.6 mV at 4 uA

.ends cls_array
