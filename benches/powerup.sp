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
.ic v(xdut.xseq.fresh)={vdd*(1-s_act)} v(xdut.xseq.gapn)={vdd*s_act}
.ic v(xdut.xseq.bnode)={vdd} v(xdut.xseq.hramp)={vdd} v(xdut.xseq.rdn)={vdd}
.ic v(xdut.xseq.pnode)={vdd*por_full} v(xdut.xps.hsg)={vdd} v(xdut.xps.lsg)=0
* the level reset starts released and settled after an upset, from zero at power-up
.ic v(xdut.xrst.d6)={vdd*6/7*por_full} v(xdut.xrst.d5)={vdd*5/7*por_full} v(xdut.xrst.d4)={vdd*4/7*por_full}
.ic v(xdut.xrst.tap)={vdd*3/7*por_full} v(xdut.xrst.d2)={vdd*2/7*por_full} v(xdut.xrst.d1)={vdd/7*por_full}
.ic v(xdut.xrst.cs)={(vdd-0.3)*por_full} v(xdut.xrst.ratio_ok)={(vdd-0.3)*por_full} v(xdut.xrst.mirror)={0.1*por_full}
.ic v(xdut.xrst.hyst_d)=0 v(xdut.xrst.hyst_ctl)={vdd*por_full} v(xdut.xrst.vo_good)={vdd*por_full}
.ic v(xdut.xrst.a_m)={0.05*por_full} v(xdut.xrst.vref_low)=0 v(xdut.xrst.vref_ok)={vdd*por_full}
.ic v(xdut.xrst.nand)=0 v(xdut.xrst.ok)={vdd*por_full} v(xdut.vo_low)=0

* An upset cycle from the start (about 3.6 us long at V_I 200 mV, tt) holds the edge's request,
* whose cycle then ends about 3.8 us after the upset one: about 7.4 us in.
.tran 1n {t_edge+7u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
