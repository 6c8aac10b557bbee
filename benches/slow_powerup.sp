slow_powerup: V_O ramps from 0 to 1.2 V in 1 ms with CLK running; reset until the trip, then one whole cycle a period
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

.tran 1n {t_edge+1000u+1u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
