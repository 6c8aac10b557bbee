slow_powerup: V_O ramps from 0 to the corner's V_O in 1 ms with CLK running; reset until the trip, then one whole cycle a period
.include cells/boost_ctl.sp
.param vi=0.2 code=32 t_edge=1u clk_high=50u
.include benches/offchip.inc
.include benches/guide.inc
* SPARSE 1.3 in place of offchip.inc's KLU, as in the brown-out and timeout benches: the ramp
* passes V_O 0.98 V, where KLU met a singular matrix at the bias cell's off3 node, and with KLU
* the ss_cold run stopped ('timestep too small', 1005.44 us) at the release in the CI run of e82df37
.option sparse

* storage replaced by a ramping source
* These lines follow offchip.inc on purpose: its own store_c and store_v come first.
* 10 uF through 1 ohm follows the ramp within 12 mV and takes a cycle's 3 nC with 0.3 mV.
.param store_c=10u store_v=0
vramp ramp 0 pwl(0 0 1m {vdd})
rramp ramp store 1

* The late-reference case (vref_late = 1) brings V_REF at 0.95 ms, with V_O at 1.14 V of its ramp
* to 1.2 V: the reset must hold until then and release once V_REF is valid.
.param vref_at=950u

* The run ends after the second whole period that starts after the release: edges come at 1 us
* and every 100 us after it, and V_O lags the ramp by about 10 us (10 uF through 1 ohm). At tt and
* ff_hot the ramp passes 1.06 V by 0.89 and 0.80 ms, so a release below that leaves at least the
* edges at 901 and 1001 us after it: the run ends at 1102 us. At ss_cold (1.08 V only at 1 ms) and with V_REF late
* (0.95 ms) the release comes after 0.9 ms: the edges at 1001 and 1101 us, the run to 1202 us.
* A later release leaves fewer than two periods, which the judgement counts as a miss.
.param t_after={(vdd < 1.1 || vref_late > 0) ? 1200u : 1100u}
.tran 1n {t_edge+t_after+1u} 0 1u uic
.control
run
wrdata waves.txt v(clk) v(lsmon) v(xdut.act) v(xdut.xps.hsg) i(vil) v(vo) i(vsto) v(vi) v(lx) v(xdut.done) i(vmac) v(xdut.hs_on) v(xdut.zout) v(xdut.xseq.bdone) v(xdut.vo_low)
.endc
.end
