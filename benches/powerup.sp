powerup: latches in each state at power-up, no conduction before the first edge, a whole cycle after it
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=2u clk_high=50u state=0 por_full=0
.include benches/offchip.inc
.include benches/guide.inc

* state bits: act, lsend (high side), seen; the power-on capacitor starts empty as at
* power-up, or full (por_full = 1) as after an upset in operation
.param s_act={floor(state/4)} s_hs={floor(state/2)-2*floor(state/4)} s_seen={state-2*floor(state/2)}
.ic v(xdut.act)={vdd*s_act} v(xdut.xseq.actb)={vdd*(1-s_act)}
.ic v(xdut.xseq.lsend)={vdd*s_hs} v(xdut.xseq.lsendb)={vdd*(1-s_hs)}
.ic v(xdut.xseq.seen)={vdd*s_seen} v(xdut.xseq.seenb)={vdd*(1-s_seen)}
.ic v(xdut.xseq.pnode)={vdd*por_full} v(xdut.xps.hsg)={vdd} v(xdut.xps.lsg)=0
* the level reset starts settled after an upset, from zero at power-up
.ic v(xdut.xrst.tap_high)={vdd*2/3*por_full} v(xdut.xrst.tap_low)={vdd/3*por_full}
.ic v(xdut.xrst.sense)={vdd*por_full} v(xdut.vo_low)={vdd*(1-por_full)}

* the cycle after the edge ends about 3.4 us later at V_I 200 mV
.tran 1n {t_edge+6u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
