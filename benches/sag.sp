sag: V_O falls from 1.2 V to 0.5 V and rises back through the storage, CLK running
* A make target's run (about 25 periods, some 50 CPU-minutes at tt): the level reset must
* hold the converter off from its falling trip down and release it again on the way up at
* its rising trip; every cycle between must be whole. No row reads it; the waves hold
* V_O, the reset (vo_low), LSMON, the high-side gate and i_L for the record.
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc

* storage: 10 uF through 1 ohm from a ramping source, as in slow_powerup; it follows the
* ramp within 12 mV and takes a cycle's 3 nC with 0.3 mV
* These lines follow offchip.inc on purpose: its own store_c and store_v come first.
.param store_c=10u store_v=1.2 v_low=0.5
vramp ramp 0 pwl(0 1.2 100u 1.2 1.1m {v_low} 1.3m {v_low} 2.3m 1.2)
rramp ramp store 1

* the level reset starts from zero internal nodes at 1.2 V and releases within about 0.1 us
* (reset_step); .ic values at a fixed V_O left its slow nodes unsettled (the brown-out bench)

.tran 1n 2.5m 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
