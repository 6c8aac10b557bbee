brownout: one cycle at code 32 with V_O held just above the level reset's falling trip
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=40u clk_high=50u
* V_O of the run: above the falling trip at every corner (0.944 V tt, 0.951 V ss_cold,
* 0.961 V ff_hot in vo_reset_ramp, development runs of 2026-12-22), below the rated 1.08 V
.param v_brown=0.98
.include benches/offchip.inc
.include benches/guide.inc
* SPARSE 1.3 here in place of offchip.inc's KLU: at V_O 0.98 V and tt, KLU met a singular matrix at
* the bias cell's off3 node in phi1 and the run stopped ('timestep too small', 2.795 us); SPARSE's
* pivoting solves the same timepoints (Design failures, 'Safe in every state')
.option sparse
* V_O falls here from above, as in a brown-out: the storage is a ramping source, as in
* slow_powerup (10 uF through 1 ohm follows it within a few mV and takes a cycle's 3 nC with
* 0.3 mV). V_O starts at the corner's rated value, where the level reset releases within 0.45 us
* from zero internal nodes (reset_step), falls to v_brown from 5 to 25 us, slowly against the
* reset's MIM-divided tap, and stays there through the cycle at 40 us.
* These lines follow offchip.inc on purpose: its own store_c and store_v come first. A start
* from .ic values at v_brown was tried: the level reset's slow internal nodes (nA on fF to pF)
* were not settled and it tripped 1.1 us in at ff_hot, even with the edge moved to 5 us.
.param store_c=10u store_v={vdd}
vramp ramp 0 pwl(0 {vdd} 5u {vdd} 25u {v_brown})
rramp ramp store 1

* as zero_detect: the run ends 1.5 us or more after the cycle
.tran 1n {t_edge+min(12u, 3.5u+0.4u/vi)} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
