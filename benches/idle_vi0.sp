idle_vi0: the macro's average draw from VO over two periods with the generator at 0 V
.include cells/boost_ctl.sp
* The first edge comes 2 us in: the level reset starts from zero under uic, and an edge
* before it releases is cleared (a period without its check would read low).
.param vi=0 code=32 t_edge=2u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc

* generator at 0 V
* offchip.inc sizes the generator for cycles at 25 mA; this later line overrides it.
.param v_gen=0

.tran 1n {t_edge+200u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
