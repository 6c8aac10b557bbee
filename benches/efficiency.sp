efficiency: V_I 100 mV and code 32 over two periods, the second one measured
.include cells/boost_ctl.sp
.param vi=0.1 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
.tran 1n {t_edge+200u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
