second_edge: a second request edge inside a running cycle, then one whole cycle
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=0.3u
.include benches/offchip.inc
.param second=1 second_delay=2u second_width=40u
.include benches/guide.inc
* the whole cycle after the second edge ends about 3.4 us later at V_I 200 mV
.tran 1n {t_edge+second_delay+6u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
