cycles: four periods at code 32, each to hold one whole cycle with net charge into storage
.include cells/boost_ctl.sp
.param vi=0.05 code=32 t_edge=1u
.include benches/offchip.inc
.tran 10n {t_edge+400u} 0 10n uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac)
.endc
.end
