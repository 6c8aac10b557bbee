* vo_reset: level reset of V_O against V_REF with hysteresis, 70 to 170 nA idle
* reset is high (hold the converter off) unless all three hold:
* (a) a threshold detector has released (V_O above about 0.4 to 0.6 V), so
*     that the comparator below has headroom;
* (b) the ratio: 3/7 of V_O above V_REF (V_O above 0.944 to 0.961 V falling, 53 to 64 mV
*     higher rising, over the corners);
* (c) V_REF above a minimum (0.15 to 0.32 V): with V_REF absent, (b) would pass at any V_O.
* A step of V_O from zero internal nodes reaches the tap and the pair through MIM dividers
* at once, so the reset settles within about 0.45 us. Every stage that sees a slow input is
* starved to tens of nA; the gates after it see a snapped edge, so on a slow ramp the cell
* draws well under 1 uA through its trips.
.subckt vo_reset reset vref vo vss

* divider
* Seven equal diode-connected PMOS, each in its own well (bulk on its source), carry one
* current and so share V_O in seven equal parts in any region (0.17 V each at 1.2 V, weak
* inversion), a few nA at 1.2 V, tt. At 0 C on the ss corner they carry only some 4 pA near
* the trips, so on a ramp of ms the MIMs, not the diodes, set the tap: 6 to 8 equal units
* plus a trim for the pair's gates put it within 0.2 % of 3/7 of a ramp at every corner.
* Nothing else hangs on the tap: 4.5 um2 of a_up's gate once pulled it 25 mV under 3/7 on the
* ramp at ss_cold (gate charge) and 30 mV over it at rest (gate leakage into pA).
Xd7 d6 d6 vo vo sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit of the divider
Xd6 d5 d5 d6 d6 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd5 d4 d4 d5 d5 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd4 tap tap d4 d4 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd3 d2 d2 tap tap sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit, tap = 3/7 V_O
Xd2 d1 d1 d2 d2 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xd1 vss vss d1 d1 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal unit
Xc_top vo tap cap_cmim w=4.5u l=4.5u m=6 ; 6 x 30 fF, tap to VO
Xc_bottom tap vss cap_cmim w=4.5u l=4.5u m=8 ; 8 x 30 fF, tap to VSS: 6 to 8 equal units is 3/7
Xc_trim tap vss cap_cmim w=1.3u l=1.3u ; 3 fF to VSS against the pair's two gates (a few fF to VO and cs)

* bias: a long PMOS with the gate on VSS, near strong inversion, so that its current varies
* far less with the corners than a weak-inversion source's would
Xtail1 tail1 vss vo vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; tail, two in series: tens of nA, sets only the comparator speed
Xtail2 cs vss tail1 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series

* ratio comparator (b): PMOS pair in weak inversion, NMOS mirror on the tap side; ratio_ok
* is high while the tap is above V_REF (the V_REF side then conducts more). The tail sets only
* the speed; the trip is where the pair's currents match. Without headroom for the V_REF side
* (V_O too low) nothing pulls ratio_ok up and the mirror holds it low: reset.
* The MIM from VO to cs lifts the pair with a fast step of V_O (start from zero); on a slow
* ramp it only adds to the tail.
Xc_cs vo cs cap_cmim w=4.5u l=4.5u m=2 ; 60 fF
Xin_tap mirror tap cs vo sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pair: small gates, so the tail moves cs quickly
Xin_ref ratio_ok vref cs vo sg13_lv_pmos w=0.8u l=1u as=0.27p ad=0.27p ps=2.28u pd=2.28u ; pair, only a gate on VREF; 20 % narrower than in_tap, so that the currents match with the tap a few mV above V_REF: the falling trip sits 11 to 28 mV over 7/3 V_REF (0.933 V) over the corners, at or above 0.94 V, the lowest V_O at which a cycle was whole at ss_cold (brown-out cycles with the reset held released, 2026-12-22); 0.9 um gave 0.937 V at tt, and 0.7 um slowed the release after a V_O step at ss_cold to 0.74 us
Xmirror_d mirror mirror vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror: W/L 1/20, so that at a few nA and 70 C its gate sits near 0.1 V, over 3 kT/q (0.03 V with W/L 1/4), and the diode saturates as the output does
Xmirror_o ratio_ok mirror vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; equal to the diode
* gain stage: ratio_ok swings only from VSS to about cs and moves with the tap's few mV at the
* comparator's low gain; read by full gates it sat mid-rail for some 10 us on a slow ramp
* (their crowbar, up to 15 uA at ff_hot) and kept a NAND PMOS gate 0.5 V below V_O once
* released (0.47 uA of idle draw at ff_hot). An NMOS against a load of tens of nA turns it
* into ratio_n, rail to rail, with a crowbar no larger than the load's current; a feedback
* PMOS from ratio_hi makes ratio_n snap at both edges.
Xg2_n ratio_n ratio_ok vss vss sg13_lv_nmos w=0.15u l=6u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; W/L 1/2 of a mirror device: at ratio_ok's low level (mirror_o linear, 20 to 70 mV) it sinks far less than the load even at 70 C (a W/L of 0.15 held ratio_n low there), some 3 n*kT/q above the mirror's gate far more
Xg2_p1 g2_p1 vss vo vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; load, two in series as the tail: tens of nA
Xg2_p2 ratio_n vss g2_p1 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xg2_fb ratio_n ratio_hi vo vo sg13_lv_pmos w=0.15u l=40u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; feedback: in reset adds some 4 times the load (ratio_ok then some 50 mV higher at the release, under 1 mV of the tap), so ratio_n snaps at both edges; no current once released or in reset
Xc_g2 vo ratio_n cap_cmim w=4.5u l=4.5u ; 30 fF, some 4 times ratio_n's other load: from zero internal nodes a step of V_O starts ratio_n near V_O (reset, the hysteresis in); 6 fF left it at 0.3 V, g3's threshold at ff_hot, and a step to 0.9 V released for 1.5 us
Xg3_n ratio_hi ratio_n vss vss sg13_lv_nmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; 1 um long: about 1 uA of crowbar for the fraction of a us that ratio_n crosses; drives the NAND and the feedback in ns
Xg3_p ratio_hi ratio_n vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; as the n
* hysteresis: a copy of the tap device, its current steered into the mirror in reset and to VSS
* once released (no node floats), so the tap must exceed V_REF by n*kT/q*ln(2) to release;
* once released only the ratio holds. The switches close the loop ratio_ok -> ratio_n ->
* mirror through nodes of nA, so the snap is regenerative and takes a fraction of a us.
* Size: the falling trip sits at 7/3 V_REF (0.933 V) plus in_ref's 8 mV plus the corners'
* offsets (up to 14 mV), and the rising trip must stay some 40 mV under the lowest rated V_O
* (1.08 V): at most about 85 mV of hysteresis, at least 20 mV. 7/3*n*kT/q*ln(1 + k) is 52 to
* 62 mV over 0 to 70 C for k = 1, 83 to 98 mV for the former k = 2 (which, with the tap 25 mV
* low on the ramp at ss_cold, put the rising trip at 1.067 V there).
Xhyst hyst_d tap cs vo sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; k = 1, equal to the tap device: n*kT/q*ln(2) of the tap, 52 to 63 mV of V_O
Xhyst_on mirror ratio_n hyst_d vss sg13_lv_nmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; on in reset (ratio_n high); passes the low mirror node well
Xhyst_off vss ratio_n hyst_d vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; on once released (ratio_n low), hyst_d then some |Vtp| above VSS; a PMOS on the same gate: the n conducts only with ratio_n above hyst_d + Vtn, the p only below hyst_d - |Vtp|, so they never pass the mirror to VSS, and in reset the p is off by all of V_O, not leaking nA as an n at 0 V would at 70 C

* threshold detector (a): two PMOS of one kind, so that their thresholds cancel. a_up (gate on
* d4: 3/7 of V_O below VO) pulls vo_good up; a_copy (gate on d6: 1/7 of V_O, as the divider's
* top unit) pulls it down through the NMOS mirror. In weak inversion a_up's current grows
* three times faster with V_O and overtakes a_copy, 26 times its W/L, where
* 2/7 V_O = n*kT/q*ln(26): about 0.4 V, moving with temperature only (on the ramp vo_good
* crosses half of V_O at 0.57 to 0.60 V). Two MIMs hold d4 at 4/7 of a fast step.
Xa_copy a_m d6 vo vo sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to a divider unit: its current
Xa_m_d a_m a_m vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode
Xa_m_o vo_good a_m vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output, equal
Xa_up vo_good d4 vo vo sg13_lv_pmos w=0.15u l=8u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; W/L 1/26 of a_copy, 1.2 um2 of gate on d4, not on the tap
Xc_d4_top vo d4 cap_cmim w=4.5u l=4.5u ; 30 fF, with a_up's gate (some 10 fF to VO) about 4 to 3 against the next: d4 near 4/7 of a fast step
Xc_d4_bottom d4 vss cap_cmim w=4.5u l=4.5u ; 30 fF

* V_REF minimum (c): an NMOS on VREF against a pull-up that still works at 0.6 V of V_O,
* so that it holds the reset before (a) releases on a V_O rise of 2 ms; on a rise of tens of us
* the long pull-up lags V_O, vref_ok reads valid and the reset lifts for some us
Xpu_ref1 pu_ref1 vss vo vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; pull-up, four in series
Xpu_ref2 pu_ref2 vss pu_ref1 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xpu_ref3 pu_ref3 vss pu_ref2 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xpu_ref4 vref_low vss pu_ref3 vo sg13_lv_pmos w=0.15u l=80u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; in series
Xdet_ref vref_low vref vss vss sg13_lv_nmos w=0.15u l=10u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; sinks the pull-up from V_REF 0.15 to 0.32 V, only a gate on VREF

* output: reset = not (ratio_hi and vo_good and vref_ok)
* ratio_hi snaps; vref_low moves as slowly as V_REF does, so its inverter is long
Xref_inv_n vref_ok vref_low vss vss sg13_lv_nmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; long: its input moves slowly
Xref_inv_p vref_ok vref_low vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; long: its input moves slowly
Xnand_p1 nand ratio_hi vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_p2 nand vo_good vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_p3 nand vref_ok vo vo sg13_lv_pmos w=0.15u l=1u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; parallel p
Xnand_n1 nand ratio_hi nand_n1 vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series n, ratio_hi now rail to rail
Xnand_n2 nand_n1 vo_good nand_n2 vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series n
Xnand_n3 nand_n2 vref_ok vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series n
Xok_n ok nand vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.054p ad=0.054p ps=1.02u pd=1.02u ; minimum inverter
Xok_p ok nand vo vo sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
Xout_n reset ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the por gate and its wire
Xout_p reset ok vo vo sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the por gate and its wire

* wire loads
Cw_tap tap vss 2f
Cw_d6 d6 vss 1f
Cw_d4 d4 vss 1f
Cw_hyst_d hyst_d vss 1f
Cw_a_m a_m vss 1f
Cw_cs cs vss 1f
Cw_tail1 tail1 vss 0.5f
Cw_mirror mirror vss 1f
Cw_ratio_ok ratio_ok vss 1f
Cw_ratio_n ratio_n vss 1f
Cw_ratio_hi ratio_hi vss 1f
Cw_g2_p1 g2_p1 vss 0.5f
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
