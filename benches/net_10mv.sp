net_10mv: two periods at V_I 10 mV, each with no conduction or net charge into storage
.include cells/boost_ctl.sp
.param vi=0.01 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc

* generator at 10 mV
* offchip.inc sizes the generator for cycles at 25 mA, which would lift an idle V_I
* towards 20 mV; this later line holds the open-circuit voltage at the row's V_I.
.param v_gen={vi}

.tran 1n {t_edge+200u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
