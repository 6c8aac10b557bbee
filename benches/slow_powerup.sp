slow_powerup: V_O ramps from 0 to the corner's V_O in 1 ms with CLK running; reset until the trip, then one whole cycle a period
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc

* storage replaced by a ramping source
* These lines follow offchip.inc on purpose: its own store_c and store_v come first.
* 10 uF through 1 ohm follows the ramp within 12 mV and takes a cycle's 3 nC with 0.3 mV.
.param store_c=10u store_v=0
vramp ramp 0 pwl(0 0 1m {vdd})
rramp ramp store 1

* The late-reference case (vref_late = 1) brings V_REF at 0.95 ms, with V_O at 1.14 V of its ramp
* to 1.2 V: the reset must hold until then and release once V_REF is valid.
.param vref_at=950u

* The level reset releases at up to 1.07 V (ss_cold: about 0.99 ms into the ramp); the run
* ends after the second whole period that starts after the release at every corner.
.tran 1n {t_edge+1200u+1u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
