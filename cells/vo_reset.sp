* vo_reset: level reset of V_O against V_REF with hysteresis, tens of nA
* reset is high (hold the converter off) unless all three hold:
* (a) a threshold detector has released (V_O above about 0.4 V), so
*     that the comparator below has headroom;
* (b) the ratio: 3/7 of V_O above V_REF (V_O above 0.93 to 0.97 V falling, 0.05 to 0.12 V
*     higher rising, over the corners);
* (c) V_REF above a minimum (0.15 to 0.32 V): with V_REF absent, (b) would pass at any V_O.
* A step of V_O from zero internal nodes reaches the tap and the pair through MIM dividers
* at once, so the reset settles within about 0.25 us.
.subckt vo_reset reset vref vo vss

* divider
* Seven equal diode-connected PMOS, each in its own well (bulk on its source), carry one
* current and so share V_O in seven equal parts in any region (0.17 V each at 1.2 V, weak
* inversion), a few nA at tt. The MIM divider puts the tap at 3/7 of a fast step of V_O.
Xd7 d6 d6 vo vo sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit of the divider
Xd6 d5 d5 d6 d6 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd5 d4 d4 d5 d5 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd4 tap tap d4 d4 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd3 d2 d2 tap tap sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit, tap = 3/7 V_O
Xd2 d1 d1 d2 d2 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd1 vss vss d1 d1 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xc_top vo tap cap_cmim w=4.5u l=4.5u m=6 ; 6 x 30 fF, tap to VO
Xc_bottom tap vss cap_cmim w=4.5u l=4.5u m=10 ; 10 x 30 fF, tap to VSS: 3/7 with the gates (some 50 fF to VO and cs)

* bias: a long PMOS with the gate on VSS, near strong inversion, so that its current varies
* far less with the corners than a weak-inversion source's would
Xtail1 tail1 vss vo vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; tail, two in series: tens of nA, sets only the comparator speed
Xtail2 cs vss tail1 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series

* ratio comparator (b): PMOS pair in weak inversion, NMOS mirror on the tap side; ratio_ok
* is high while the tap is above V_REF (the V_REF side then conducts more). The tail sets only
* the speed; the trip is where the pair's currents match. Without headroom for the V_REF side
* (V_O too low) nothing pulls ratio_ok up and the mirror's leakage holds it low: reset.
* The MIM from VO to cs lifts the pair with a fast step of V_O (start from zero); on a slow
* ramp it only adds to the tail.
Xc_cs vo cs cap_cmim w=4.5u l=4.5u m=2 ; 60 fF
Xin_tap mirror tap cs vo sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pair: small gates, so the tail moves cs quickly
Xin_ref ratio_ok vref cs vo sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pair, only a gate on VREF
Xmirror_d mirror mirror vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror, long for matching
Xmirror_o ratio_ok mirror vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to the diode
* hysteresis: twice the tap device, its current steered into the mirror in reset and to VSS
* once released (no node floats), so the tap must exceed V_REF by about n*kT/q*ln(3)
* (some 38 mV, 90 mV of V_O) to release; once released only the ratio holds
Xhyst hyst_d tap cs vo sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 x the tap device
Xhyst_on mirror hyst_ctl hyst_d vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; on in reset (hyst_ctl low)
Xhyst_off hyst_d hyst_ctl vss vss sg13_lv_nmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; on once released
* hyst_ctl follows ok through a slow inverter (some 0.5 us into 60 fF), so the hysteresis
* closes over about a microsecond, not in one regenerative snap that a simulator's step,
* sized for the slow V_O, cannot follow
Xctl_n hyst_ctl nand vss vss sg13_lv_nmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; weak: slow edge
Xctl_p hyst_ctl nand vo vo sg13_lv_pmos w=0.15u l=20u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; weak: slow edge
Xc_ctl hyst_ctl vss cap_cmim w=6.3u l=6.3u ; 60 fF

* threshold detector (a): two PMOS of one kind, so that their thresholds cancel. a_up (gate on
* the tap: 4/7 of V_O) pulls vo_good up; a_copy (gate on d6: 1/7 of V_O, as the divider's
* top unit) pulls it down through the NMOS mirror. In weak inversion a_up's current grows
* three times faster with V_O and overtakes a_copy, 100 times its W/L, where
* 3/7 V_O = n*kT/q*ln(100): about 0.4 V, moving with temperature only.
Xa_copy a_m d6 vo vo sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to a divider unit: its current
Xa_m_d a_m a_m vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode
Xa_m_o vo_good a_m vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output, equal
Xa_up vo_good tap vo vo sg13_lv_pmos w=0.15u l=30u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; W/L 1/100 of a_copy, 4.5 um2 of gate on the tap

* V_REF minimum (c): an NMOS on VREF against a pull-up that still works at 0.6 V of V_O,
* so that it holds the reset before (a) releases
Xpu_ref1 pu_ref1 vss vo vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; pull-up, four in series
Xpu_ref2 pu_ref2 vss pu_ref1 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xpu_ref3 pu_ref3 vss pu_ref2 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xpu_ref4 vref_low vss pu_ref3 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xdet_ref vref_low vref vss vss sg13_lv_nmos w=0.15u l=10u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; sinks the pull-up from V_REF 0.15 to 0.32 V, only a gate on VREF

* output: reset = not (ratio_ok and vo_good and vref_ok)
* long devices: their inputs move slowly, so they limit the crowbar through the trips
Xref_inv_n vref_ok vref_low vss vss sg13_lv_nmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; long: its input moves slowly
Xref_inv_p vref_ok vref_low vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; long: its input moves slowly
Xnand_p1 nand ratio_ok vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_p2 nand vo_good vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_p3 nand vref_ok vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_n1 nand ratio_ok nand_n1 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide: ratio_ok reads high from about 0.3 V (it swings to cs)
Xnand_n2 nand_n1 vo_good nand_n2 vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series n
Xnand_n3 nand_n2 vref_ok vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series n
Xok_n ok nand vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; minimum inverter
Xok_p ok nand vo vo sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
Xout_n reset ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the por gate and its wire
Xout_p reset ok vo vo sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the por gate and its wire

* wire loads
Cw_tap tap vss 2f
Cw_d6 d6 vss 1f
Cw_hyst_d hyst_d vss 1f
Cw_a_m a_m vss 1f
Cw_cs cs vss 1f
Cw_tail1 tail1 vss 0.5f
Cw_mirror mirror vss 1f
Cw_ratio_ok ratio_ok vss 1f
Cw_vref_ok vref_ok vss 1f
Cw_nand nand vss 1f
Cw_vo_good vo_good vss 1f
Cw_vref_low vref_low vss 1f
Cw_ok ok vss 2f
Cw_reset reset vss 5f
Cw_pu_ref1 pu_ref1 vss 0.5f
Cw_pu_ref2 pu_ref2 vss 0.5f
Cw_pu_ref3 pu_ref3 vss 0.5f
Cw_nand_n1 nand_n1 vss 0.5f
Cw_nand_n2 nand_n2 vss 0.5f
.ends vo_reset
