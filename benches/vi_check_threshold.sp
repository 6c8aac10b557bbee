* vi_check_threshold: the V_I check's threshold alone, a DC sweep with en held high
* The vi_check bench's circuit without its transients, so that the 30 mismatch samples of the
* threshold row each cost a sweep and not the whole bench.
.include cells/bias.sp
.include cells/vi_check.sp

.param vi=0 en0=1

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
dc vinput 0 0.04 0.0001
let half = v(vo)[0]/2
meas dc vth when v(pass)=$&half rise=1
let threshold_mv = vth*1000
echo "threshold_mv = $&threshold_mv"
.endc
.end
