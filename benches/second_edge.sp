second_edge: a second request edge inside a running cycle is held: the cycle ends at zero detection, then one whole cycle
.include cells/boost_ctl.sp
* The first edge comes 2 us in: the level reset starts from zero under uic, and an edge
* before it releases is cleared.
.param vi=0.2 code=32 t_edge=2u clk_high=0.3u
.include benches/offchip.inc
* The second edge's delays in signoff/boost.toml, from a tt run at V_I 200 mV (first edge at
* 0): the check ends at 0.34 us and phi1 at 2.03 us (low side on), the low side ends at 3.36 us
* and the high side at 3.61 us. So 1.0 us is in phi1, 2.13 and 2.53 us are 0.1 and 0.5 us into
* the low side, and 3.49 us is 0.13 us into the high side, after its blanking.
.param second=1 second_delay=2u second_width=40u
.include benches/guide.inc
* The held request starts its cycle about 0.2 us after the first one ends (3.6 us after the
* first edge at V_I 200 mV), and that cycle ends about 3.6 us later, whatever the second delay.
.tran 1n {t_edge+9u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
