brownout: one cycle at code 32 with V_O held just above the level reset's falling trip
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
* V_O of the run: above the falling trip at every corner (0.925 V tt, 0.949 V ss_cold,
* 0.966 V ff_hot in vo_reset_ramp), below the rated 1.08 V
.param v_brown=0.98
.include benches/offchip.inc
.include benches/guide.inc
* SPARSE 1.3 here in place of offchip.inc's KLU: at V_O 0.98 V and tt, KLU met a singular matrix at
* the bias cell's off3 node in phi1 and the run stopped ('timestep too small', 2.795 us); SPARSE's
* pivoting solves the same timepoints (doc/failures.md)
.option sparse
* These lines follow offchip.inc on purpose: its own store_v comes first.
.param store_v={v_brown}

* V_O has fallen here from above: the level reset starts released and settled
.ic v(xdut.xrst.d6)={v_brown*6/7} v(xdut.xrst.d5)={v_brown*5/7} v(xdut.xrst.d4)={v_brown*4/7}
.ic v(xdut.xrst.tap)={v_brown*3/7} v(xdut.xrst.d2)={v_brown*2/7} v(xdut.xrst.d1)={v_brown/7}
.ic v(xdut.xrst.cs)={v_brown-0.3} v(xdut.xrst.ratio_ok)={v_brown-0.3} v(xdut.xrst.mirror)=0.1
.ic v(xdut.xrst.hyst_d)=0 v(xdut.xrst.hyst_ctl)={v_brown} v(xdut.xrst.vo_good)={v_brown}
.ic v(xdut.xrst.a_m)=0.05 v(xdut.xrst.vref_low)=0 v(xdut.xrst.vref_ok)={v_brown}
.ic v(xdut.xrst.nand)=0 v(xdut.xrst.ok)={v_brown} v(xdut.vo_low)=0

* as zero_detect: the run ends 1.5 us or more after the cycle
.tran 1n {t_edge+min(12u, 3.5u+0.4u/vi)} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
