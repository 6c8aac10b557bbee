cycles: two periods at code 32, each to hold one whole cycle with net charge into storage
.include cells/boost_ctl.sp
.param vi=0.05 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
* Two edges: the first cycle from power-up and one after a whole cycle, 50 us of CLK high and the
* delay line's reset. The CI run of f9e7a6b over four periods gave periods 3 and 4 the verdicts of
* period 2 and its T_phi1 within 0.1 ns; T_ON drifted by at most 1.1% a period as V_I settled.
.tran 1n {t_edge+200u+2u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
