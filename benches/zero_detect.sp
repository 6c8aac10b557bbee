zero_detect: one cycle at code 32, i_L when the high side turns off
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
* The run ends 1.5 us or more after the cycle at every corner and code: phi1 (up to 2.1 us)
* plus T_ON (about 0.31 us*V/V_I at ss_cold and code 32, 0.4 us*V/V_I at code 63) plus the
* high side; the measures read nothing after the cycle's end but LX settling.
.tran 1n {t_edge+min(12u, 3.5u+0.4u/vi)} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone)
.endc
.end
