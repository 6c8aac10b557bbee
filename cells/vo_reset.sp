* vo_reset: level-sensing reset of V_O with hysteresis, tens of nA
.subckt vo_reset reset vo vss

* divider
* Three equal diode-connected PMOS, each in its own well, carry one current and so
* share V_O in three equal parts in any region. Below about 0.5 V at ss_cold they
* carry less than the leakage of the gates on the taps and the ratio is lost.
Xdivider_top tap_high tap_high vo vo sg13_lv_pmos w=0.15u l=10u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; 6 nA at 1.2 V, tt
Xdivider_mid tap_low tap_low tap_high tap_high sg13_lv_pmos w=0.15u l=10u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; equal to the top
Xdivider_bottom vss vss tap_low tap_low sg13_lv_pmos w=0.15u l=10u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; equal to the top

* comparison
* The PMOS and the NMOS stack both see 2/3 of V_O. In weak inversion the NMOS wins on
* its lower threshold and holds sense low (reset); once the wider PMOS reaches strong
* inversion it wins and sense rises. The trip sits near 0.82 V at tt, 1.01 V at ss_cold
* and 0.52 V at ff_hot.
Xsense sense tap_low vo vo sg13_lv_pmos w=0.15u l=16u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; sets the trip against the stack
Xload1 sense tap_high load1 vss sg13_lv_nmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; four in series cap the crowbar at 70 nA, tt
Xload2 load1 tap_high load2 vss sg13_lv_nmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; stack
Xload3 load2 tap_high load3 vss sg13_lv_nmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; stack
Xload4 load3 tap_high vss vss sg13_lv_nmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; stack

* hysteresis: a fifth of the PMOS joins once out of reset, so V_O must fall about 0.2 V to reset again
Xhysteresis sense tap_low hysteresis vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; 16u/80u of the sense device
Xhysteresis_switch hysteresis reset vo vo sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off in reset

* output, long L: its input moves slowly with V_O
Xoutput_n reset sense vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; limits the crowbar near the trip
Xoutput_p reset sense vo vo sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; limits the crowbar near the trip

* wire loads
Cw_tap_high tap_high vss 2f
Cw_tap_low tap_low vss 2f
Cw_sense sense vss 2f
Cw_reset reset vss 5f
.ends vo_reset
