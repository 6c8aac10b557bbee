* vi_check: the V_I check with the bias cell's check branch feeding it
* One edge raises the bias's check input and vi_check's en, as the sequencer's check phase
* does. Figures: pass at V_I = 0 (time above V_O/2 from before the edge to past the window),
* enable to ready, pass at 30 mV, the threshold (a DC sweep with en held high), the charge
* drawn from V_O over the window, and pass's fall when en falls.
.include cells/bias.sp
.include cells/vi_check.sp

.param vi=0 en0=0

vsupply vo 0 {vdd}

* V_I through a 1 kohm source (only gates load it)
vinput vi_source 0 {vi}
rinput vi_source vi 1k

* check phase: 2 ns edges through 100 ohm; en0 = 1 holds it high for the DC sweep
venable en_source 0 pwl(0 {en0*vdd} 200n {en0*vdd} 202n {vdd} 2.2u {vdd} 2.202u {en0*vdd})
renable en_source en 100

xbias en 0 i_ls i_zd i_vi i_dly i_check vo 0 bias
xcheck vi i_check en ready pass vo 0 vi_check

* the sequencer's gates: a minimum inverter and 15 fF of wire on each output
xready_n ready_b ready 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xready_p ready_b ready vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cready ready 0 15f
xpass_n pass_b pass 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpass_p pass_b pass vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cpass pass 0 15f

.save v(vo) v(en) v(vi) v(ready) v(pass) i(vsupply)

.control
* disabled: the supply current of both cells at rest
op
let idle_na = -i(vsupply)*1e9
echo "idle_na = $&idle_na"

* V_I = 0: pass must never rise, before, through and after the window
tran 1n 2.6u
let half = v(vo)[0]/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_disable when v(en)=$&half fall=1
meas tran q_window integ i(vsupply) from=$&t_enable to=$&t_ready
let ready_ns = (t_ready - t_enable)*1e9
let charge_pc = -q_window*1e12
let i_check_ua = charge_pc/ready_ns*1e3
let pass_at_zero_ns = 0
echo "ready_ns = $&ready_ns"
echo "charge_pc = $&charge_pc"
echo "i_check_ua = $&i_check_ua"
linearize v(pass) v(vo)
let high = v(pass) gt (v(vo)[0]/2)
let pass_at_zero_ns = mean(high)*2600
echo "pass_at_zero_ns = $&pass_at_zero_ns"

* V_I = 10 mV, below the threshold at every corner: pass must never rise either
alterparam vi=0.01
reset
tran 1n 2.6u
linearize v(pass) v(vo)
let high = v(pass) gt (v(vo)[0]/2)
let pass_at_10mv_ns = mean(high)*2600
echo "pass_at_10mv_ns = $&pass_at_10mv_ns"

* V_I = 30 mV: pass rises with ready, and falls with en
alterparam vi=0.03
reset
tran 1n 2.6u
let half = v(vo)[0]/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_pass when v(pass)=$&half rise=1
meas tran t_disable when v(en)=$&half fall=1
meas tran t_pass_off when v(pass)=$&half fall=1
let pass_30mv_ns = (t_pass - t_enable)*1e9
let pass_lead_ns = (t_ready - t_pass)*1e9
let pass_off_ns = (t_pass_off - t_disable)*1e9
echo "pass_30mv_ns = $&pass_30mv_ns"
echo "pass_lead_ns = $&pass_lead_ns"
echo "pass_off_ns = $&pass_off_ns"

* threshold: en held high, V_I swept up
alterparam en0=1
reset
dc vinput 0 0.04 0.0001
let half = v(vo)[0]/2
meas dc vth when v(pass)=$&half rise=1
let threshold_mv = vth*1000
echo "threshold_mv = $&threshold_mv"
.endc
.end
