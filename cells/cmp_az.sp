* cmp_az: auto-zeroed two-stage comparator with input offset storage

.subckt cmp_az ref sig ibias az sel th out vo vss sample gate

* bias from ibias
xbias_diode ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ long L for mirror accuracy
xtail1 tail1 ibias vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1x ibias, wide for headroom at ss_cold
xtail2 out2 ibias vss vss sg13_lv_nmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 0.5x ibias, long for stage 2 gain
xcommon_sink common ibias vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5x ibias, common level

* common level, one PMOS Vsg below vo
* Same current density as the stage 1 loads, so out1 rests near the mirror level in
* auto-zero and both input devices see the same Vds.
xcommon_diode common common vo vo sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches loads at 0.5x ibias
xcommon_cap common vo cap_cmim w=6u l=6u $ 54 fF holds the level against kickback from the pair

* stage 1
xinput_ref mirror1 common tail1 vss sg13_lv_nmos w=1.5u l=0.8u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ twin of the sampling-side device
xinput_sample out1 gate tail1 vss sg13_lv_nmos w=1.5u l=0.8u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ L for gain; gate tunnelling stays near 3 fA
xload_diode mirror1 mirror1 vo vo sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 0.5x ibias each
xload_out out1 mirror1 vo vo sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 0.5x ibias each

* The sample node and the input gate are separate pins, joined outside the cell by one
* wire, so that benches/cmp_loop.sp can open the auto-zero loop there.

* stage 2, auto-zeroed on its own coupling capacitor
* Its switch opens two gate delays after the sample switch. The sequencer moves sel and th
* only 0.1 to 0.8 ns after az falls, so the two openings and the plate move overlap; the
* offset rows are met with that order. Stage 1 offset and stage 2 mismatch then cancel, not
* just shrink by A1.
xcouple_cap gate2 out1 cap_cmim w=11.5u l=11.5u $ 0.2 pF, large against stage 2 gate leakage
xstage2_enable stage2_source bias_off vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cuts stage 2 with the bias off, nothing on gate2 to leak
xstage2 out2 gate2 stage2_source vo sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ narrow: out2 rests near mid-supply in auto-zero
* split switch as in stage 1, NMOS on the gate2 side
* In hold gate2 sits near vo (LS) or out2 does (ZD). Any switch tied straight to out2
* then leaks tens of pA into 0.2 pF; this inner NMOS sees Vgs of minus the common level.
xstage2_az_gate mid2 az_p2 gate2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ small for charge injection
xstage2_az_out_n out2 az_p2 mid2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ in the self-bias loop only
xstage2_az_out_p out2 az_n2 mid2 vo sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ in the self-bias loop only
xmid2_hold mid2 az_p2 common vo sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ turns on only after the inner NMOS is off

* output logic
* out2 rests at its trip level in auto-zero, so the first gate is a NOR with az to avoid crowbar current.
xgate_out_n1 out2_n out2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate, light load on out2
xgate_out_n2 out2_n az_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xgate_out_p1 out2_n out2 gate_out1 vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xgate_out_p2 gate_out1 az_p vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xnor_n1 out out2_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives 20 fF
xnor_n2 out az_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives 20 fF
xnor_n3 out bias_off vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives 20 fF
xnor_p1 out out2_n nor1 vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series
xnor_p2 nor1 az_p nor2 vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series
xnor_p3 nor2 bias_off vo vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series

* bias-off detector
* A ratioed pair: with ibias gone the sink is off and bias_off rises to vo, which cuts
* stage 2 and parks out2 and out low with no path from vo to vss.
xdetect_sink bias_off ibias vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5x ibias
xdetect_load bias_off vss vo vo sg13_lv_pmos w=0.15u l=30u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak, under the sink at every corner
* out2 is parked only with az low: in auto-zero it is tied to gate2.
xpark_out2 out2 bias_off park_out2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ only holds a floating node
xpark_out2_az park_out2 az_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ only holds a floating node

* control buffers
xaz_inv1_n az_n az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xaz_inv1_p az_n az vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xaz_inv2_n az_p az_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xaz_inv2_p az_p az_n vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xaz_inv3_n az_n2 az_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xaz_inv3_p az_n2 az_p vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xaz_inv4_n az_p2 az_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xaz_inv4_p az_p2 az_n2 vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xsel_inv1_n sel_n sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xsel_inv1_p sel_n sel vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xsel_inv2_n sel_p sel_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xsel_inv2_p sel_p sel_n vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
xth_inv_n th_n th vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate
xth_inv_p th_n th vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate

* input plate switches
xref_pass_n plate sel_n ref vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ passes 0.4 V
xref_pass_p plate sel_p ref vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ passes vo
xsig_pass_n plate sel_p sig vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ passes 0 to 0.45 V
xsig_pass_p plate sel_n sig vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ passes vo
xinput_cap sample plate cap_cmim w=25.8u l=25.8u $ 1 pF: kT/C 64 uV and hold droop

* threshold step
* th_n falls when th rises and pulls the sample node down by about vo/200, 6 mV.
xthreshold_cap sample th_n cap_cmim w=1.35u l=1.35u $ 2.8 fF with fringe sets V_th near 4 mV, which centres the ZD error for the 10 ns delay

* auto-zero switch, split
* Two switches in series with the middle held at the common level while open: the
* switch on the sample node then sees a small Vds and a Vgs of minus one Vsg, and
* leaks far less than a single switch facing a saturated out1.
xaz_sample mid az_n sample vo sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ small for charge injection
xaz_out_p out1 az_n mid vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ low on-resistance
xaz_out_n out1 az_p mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ low on-resistance
xmid_hold mid az_p common vo sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ closes one gate delay after az_n opens

.ends cmp_az
