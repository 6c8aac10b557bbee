boost: the converter at V_I 200 mV and code 32 over two periods, the second one measured
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
* eta over the second period, as the architecture defines it (the first settles the auto-zero
* capacitors). In the CI run of e82df37 the third period that the landings before ran repeated
* the second's verdicts at every corner, with T_ON within 0.25 ns and T_phi1 within 0.11 ns
.tran 1n {t_edge+200u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
