timeout: one cycle at V_I 20 mV and code 63, whose low side the maximum on-time ends
.include cells/boost_ctl.sp
.param vi=0.02 code=63 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
* SPARSE 1.3 in place of offchip.inc's KLU, as in the brown-out bench: with KLU the run stopped at
* ss_cold at the maximum on-time's trip ('timestep too small', 20.294 us, in the CI run of e82df37
* and again alone); with SPARSE the same cycle is whole there (Design failures, 'Safe in every state')
.option sparse
* 20 mV lies above the V_I check's threshold at every corner and, at code 63, gives a timer
* on-time longer than the maximum on-time at every corner (the max_on_time row's margin is at
* most 1.37 at 30 mV and code 63, where 20 mV asks for 1.5).
* The step is held to 0.2 us: with the converter benches' 1 us, the steps grew to about 0.6 us in
* the quiet low side, and at ff_hot the step over the maximum on-time stage's trip stopped the run
* ('timestep too small'; Design failures, 'Safe in every state').
* The run covers the check, phi1 (up to 2.1 us), the maximum on-time (up to about 20 us at
* ss_cold) and the high side.
.tran 1n {t_edge+26u} 0 0.2u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.limit)
.endc
.end
