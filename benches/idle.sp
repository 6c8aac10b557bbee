idle: the macro's draw from VO between the end of one cycle and the next edge
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
.tran 1n {t_edge+100u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
