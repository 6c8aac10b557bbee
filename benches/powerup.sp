powerup: latches in each state at power-up or upset, no conduction before the first edge after a power-up, a whole cycle after it
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=2u clk_high=50u state=0 por_full=0
.include benches/offchip.inc
.include benches/guide.inc

* states of the sequencer's latches (req: a held request; act; go: phi1 on; seen; lsend: the
* high side); the power-on capacitor starts empty as at power-up, or full (por_full = 1) as
* after an upset in operation
*   0 all clear            1 req                 2 act (the check)       3 act go (phi1)
*   4 act go seen (LS)     5 act go seen lsend   6 req go seen lsend     7 req act go seen lsend
* States 5 and 7 are to put the high side on at zero current. The blanking node, the high-side timer's
* ramp and the ready delay start where a cycle leaves them (precharged to V_O), so such a high
* side runs its whole blanking before zero detection may end it.
.param s_req={(state==1||state==6||state==7)?1:0}
.param s_act={(state>=2&&state!=6)?1:0}
.param s_go={(state>=3)?1:0}
.param s_seen={(state>=4)?1:0}
.param s_hs={(state>=5)?1:0}
.ic v(xdut.xseq.req)={vdd*s_req} v(xdut.xseq.reqb)={vdd*(1-s_req)}
.ic v(xdut.act)={vdd*s_act} v(xdut.xseq.actb)={vdd*(1-s_act)}
.ic v(xdut.xseq.gol)={vdd*s_go} v(xdut.xseq.gob)={vdd*(1-s_go)}
.ic v(xdut.xseq.lsend)={vdd*s_hs} v(xdut.xseq.lsendb)={vdd*(1-s_hs)}
.ic v(xdut.xseq.seen)={vdd*s_seen} v(xdut.xseq.seenb)={vdd*(1-s_seen)}
* Nodes on a kit MIM capacitor: cap_cmim is a 55 mohm resistor into the capacitor, whose inner
* node (INSTANCE.1) an .ic on the outer node does not set; under uic the capacitor then starts
* empty and pulls its node to zero in the first step (the power-on node, the blanking node and
* the high-side timer's ramp all started near 0 V, so the power-on clear ran for about 0.26 us
* in every upset case and cleared the states). Each such node is set on both.
.param hs0={s_hs*s_act*por_full}
.ic v(xdut.xseq.fresh)={vdd*(1-s_act)} v(xdut.xseq.xcfr.1)={vdd*(1-s_act)}
.ic v(xdut.xseq.gapn)={vdd*s_act} v(xdut.xseq.xcgap.1)={vdd*s_act}
.ic v(xdut.xseq.bnode)={vdd} v(xdut.xseq.xcbl.1)={vdd}
.ic v(xdut.xseq.hramp)={vdd} v(xdut.xseq.xhm_cap.1)={vdd}
.ic v(xdut.xseq.rdn)={vdd} v(xdut.xseq.xcrd.1)={vdd}
* the edge one-shot re-armed, as CLK leaves it while low
.ic v(xdut.xseq.os1)={vdd} v(xdut.xseq.xcos1.1)={vdd}
.ic v(xdut.xseq.pnode)={vdd*por_full} v(xdut.xseq.xcpor.1)={vdd*por_full}
* The delay line and the V_I check's ready window start where the state leaves them too. Both
* are precharged to V_O while idle (the delay line while run is low, the check's ramp while
* check is low), so in states 0 to 3 phi1 and the check start from full ramps; from state 4 on
* phi1 has run out (ramps 1 to 3 empty, the uic default, so tap and done are high) and the
* maximum on-time's ramp starts full. Left empty, the check's ready delay read 'ready' at once
* and ended state 2 with a failed check 8 ns in, and phi1 ran out at once in state 3. The bias,
* vi_conv and the comparators start from uic (capacitors empty): in state 4 the LS comparator
* auto-zeroes only in the 80 ns before the tap, while its bias starts.
.param s_dly={(state>=4)?0:1}
.ic v(xdut.xdly.ramp1)={vdd*s_dly} v(xdut.xdly.xcap1.1)={vdd*s_dly}
.ic v(xdut.xdly.ramp2)={vdd*s_dly} v(xdut.xdly.xcap2.1)={vdd*s_dly}
.ic v(xdut.xdly.ramp3)={vdd*s_dly} v(xdut.xdly.xcap3.1)={vdd*s_dly}
.ic v(xdut.xdly.ramp4)={vdd} v(xdut.xdly.xcap4.1)={vdd}
.ic v(xdut.xchk.ramp)={vdd} v(xdut.xchk.xramp_cap.1)={vdd}
.ic v(xdut.xchk.ready_d)={vdd} v(xdut.xchk.xready3_cap.1)={vdd}
* the power stage's driver chains as the state leaves them: the high side on (gate low) in
* states 5 and 7 after an upset (hs0 = 1; state 6 has lsend without act, so its command is off);
* at power-up the power-on clear holds its command off. The low side starts off.
.ic v(xdut.hs_cmd)={vdd*hs0} v(xdut.xps.hs_cmdb)={vdd*(1-hs0)} v(xdut.xps.hs_en)={vdd*hs0}
.ic v(xdut.xps.hsa)={vdd*(1-hs0)} v(xdut.xps.hsd1)={vdd*hs0} v(xdut.xps.hsg)={vdd*(1-hs0)}
.ic v(xdut.xps.hsgb)={vdd*hs0} v(xdut.xps.hs_off)={vdd*(1-hs0)} v(xdut.xps.hsgl)={vdd*hs0}
.ic v(xdut.xps.hsglb)={vdd*(1-hs0)} v(xdut.hs_on)={vdd*hs0}
.ic v(xdut.ls_cmd)=0 v(xdut.xps.lsa)={vdd} v(xdut.xps.lsd1)=0 v(xdut.xps.lsd2)={vdd}
.ic v(xdut.xps.lsg)=0 v(xdut.xps.ls_off)={vdd}

* The bench's stimulus, not part of the IP: a hold of each latch node. Under uic the .ic values
* above only set where the first solve starts, and the gates' unset inner nodes (series stacks,
* buffers) can pull a latch over within a nanosecond. Each of the ten latch nodes is driven to its state from its own bench level through
* a kit transmission gate, which the bench's hold pulse opens after t_hold with 1 ns edges. While
* held, every gate after the latches (to the switch gates) settles to the state; once released,
* only the loop itself holds the state, and each latch node keeps the transmission gate's
* junctions (about 2 fF) as its load.
.param t_hold=5n
.subckt bench_hold node lev en enb well
* 1u n, 2u p: from its level the pair holds a latch node past its gates' threshold against the
* minimum gate (0.5u n) that clears it, as the power-on clear does at power-up
xn node en lev 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp node enb lev well sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_hold
vhold_well hold_well 0 {vdd}
vhold_n hold_n_src 0 pulse({vdd} 0 {t_hold} 1n 1n 1 2)
rhold_n hold_n_src hold_n 100
vhold_p hold_p_src 0 pulse(0 {vdd} {t_hold} 1n 1n 1 2)
rhold_p hold_p_src hold_p 100
vlev_req lev_req 0 {vdd*s_req}
vlev_reqb lev_reqb 0 {vdd*(1-s_req)}
vlev_act lev_act 0 {vdd*s_act}
vlev_actb lev_actb 0 {vdd*(1-s_act)}
vlev_go lev_go 0 {vdd*s_go}
vlev_gob lev_gob 0 {vdd*(1-s_go)}
vlev_seen lev_seen 0 {vdd*s_seen}
vlev_seenb lev_seenb 0 {vdd*(1-s_seen)}
vlev_lsend lev_lsend 0 {vdd*s_hs}
vlev_lsendb lev_lsendb 0 {vdd*(1-s_hs)}
xhold_req xdut.xseq.req lev_req hold_n hold_p hold_well bench_hold
xhold_reqb xdut.xseq.reqb lev_reqb hold_n hold_p hold_well bench_hold
xhold_act xdut.act lev_act hold_n hold_p hold_well bench_hold
xhold_actb xdut.xseq.actb lev_actb hold_n hold_p hold_well bench_hold
xhold_go xdut.xseq.gol lev_go hold_n hold_p hold_well bench_hold
xhold_gob xdut.xseq.gob lev_gob hold_n hold_p hold_well bench_hold
xhold_seen xdut.xseq.seen lev_seen hold_n hold_p hold_well bench_hold
xhold_seenb xdut.xseq.seenb lev_seenb hold_n hold_p hold_well bench_hold
xhold_lsend xdut.xseq.lsend lev_lsend hold_n hold_p hold_well bench_hold
xhold_lsendb xdut.xseq.lsendb lev_lsendb hold_n hold_p hold_well bench_hold

* the level reset starts released and settled after an upset (nodes of vo_reset.sp as of
* 2026-12-22 04:36: the divider, the ratio comparator and its gain stage, the threshold and
* V_REF detectors, with the inner nodes of their MIM capacitors); at power-up every node starts
* at zero and V_O arrives on them as a step, as the cell is designed for
.ic v(xdut.xrst.d6)={vdd*6/7*por_full} v(xdut.xrst.d5)={vdd*5/7*por_full} v(xdut.xrst.d4)={vdd*4/7*por_full}
.ic v(xdut.xrst.tap)={vdd*3/7*por_full} v(xdut.xrst.d2)={vdd*2/7*por_full} v(xdut.xrst.d1)={vdd/7*por_full}
.ic v(xdut.xrst.xc_top.1)={vdd*por_full} v(xdut.xrst.xc_bottom.1)={vdd*3/7*por_full} v(xdut.xrst.xc_trim.1)={vdd*3/7*por_full}
.ic v(xdut.xrst.xc_d4_top.1)={vdd*por_full} v(xdut.xrst.xc_d4_bottom.1)={vdd*4/7*por_full}
.ic v(xdut.xrst.cs)={(vdd-0.3)*por_full} v(xdut.xrst.xc_cs.1)={vdd*por_full}
.ic v(xdut.xrst.ratio_ok)={(vdd-0.3)*por_full} v(xdut.xrst.mirror)={0.1*por_full} v(xdut.xrst.hyst_d)={0.3*por_full}
.ic v(xdut.xrst.ratio_n)=0 v(xdut.xrst.xc_g2.1)={vdd*por_full} v(xdut.xrst.g2_p1)={vdd*por_full} v(xdut.xrst.ratio_hi)={vdd*por_full}
.ic v(xdut.xrst.a_m)={0.05*por_full} v(xdut.xrst.vo_good)={vdd*por_full} v(xdut.xrst.vref_low)=0 v(xdut.xrst.vref_ok)={vdd*por_full}
.ic v(xdut.xrst.nand)=0 v(xdut.xrst.nand_n1)=0 v(xdut.xrst.nand_n2)=0 v(xdut.xrst.ok)={vdd*por_full} v(xdut.vo_low)=0

* An upset cycle from the start (about 3.6 us long at V_I 200 mV, tt) holds the edge's request,
* whose cycle then ends about 3.8 us after the upset one: about 7.4 us in. Every case runs to
* the edge + 7 us: after a power-up, where the edge's cycle ends about 3.6 us after it, the
* idle to the end adds only 14 of about 3000 timepoints (0.5 %), so no case is cut shorter.
.param t_after=7u
.tran 1n {t_edge+t_after} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
* the states as they start (not judged; the report's evidence that each state held)
wrdata states.txt v(xdut.xseq.req) v(xdut.act) v(xdut.go) v(xdut.xseq.seen) v(xdut.xseq.lsend) v(xdut.xps.hsg) i(vil) v(xdut.xseq.por) v(xdut.xseq.bnode) v(xdut.xseq.hramp) v(xdut.xseq.hsph) v(xdut.xseq.endx) v(xdut.lsoff) v(xdut.limit) v(xdut.cls) v(xdut.i_dly) v(xdut.tap) v(xdut.ready) v(xdut.pass) v(xdut.i_ls) v(xdut.sel_ls) v(xdut.az_ls) v(xdut.ls_sample)
.endc
.end
