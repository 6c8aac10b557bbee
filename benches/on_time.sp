on_time: the maximum on-time against T_ON at V_I 30 mV and the array's top code
.include cells/bias.sp
.include cells/dly.sp
.include cells/vi_conv.sp
.include cells/cls_array.sp

.param vi=0.03 code=63

vsupply vo 0 {vdd}

* V_I from a 3 ohm source onto the input capacitor
vinput vi_source 0 {vi}
rinput vi_source vi 3
cinput vi 0 100u
* the operating point starts V_I at its value: where the operating point fails (ss, 0 C, low R
* and C) ngspice's fallback would otherwise charge the 100 uF from 0 V through 3 ohm
.ic v(vi)={vi}

* phases as the sequencer gives them: act and run at the edge, az off 100 ns before
* the low side, then the CLS reset opens; the delay line times its own done and limit
venable_source en_source 0 pwl(0 0 100n 0 102n {vdd})
renable en_source en 100
vaz_source az_source 0 pwl(0 0 100n 0 102n {vdd} 1.5u {vdd} 1.502u 0)
raz az_source az 100
vreset_source reset_source 0 pwl(0 {vdd} 1.6u {vdd} 1.602u 0)
rreset reset_source reset 100

xbias 0 en i_ls i_zd i_vi i_dly i_check vo 0 bias
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* delay line: done starts the low side, limit ends it
xdelay en i_dly tap done limit vo 0 dly
cload_tap tap 0 10f
cload_done done 0 10f
cload_limit limit 0 10f

* timer: g*V_I into C_LS at code 63
xconverter vi i_vi en az cls fb fb vo 0 vi_conv
xcls cls reset t5 t4 t3 t2 t1 t0 0 cls_array
vcode5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 t0 0 {vdd*(code-2*floor(code/2))}

.save v(vo) v(cls) v(reset) v(en) v(done) v(limit)

.control
tran 5n 24u
let half = v(vo)[0]/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_limit when v(limit)=$&half rise=1
meas tran t_release when v(reset)=$&half fall=1
meas tran t_ref when v(cls)=0.4 rise=1
let t_phi1_us = (t_done - t_enable)*1e6
let t_max_us = (t_limit - t_done)*1e6
let t_on_us = (t_ref - t_release)*1e6
let margin = t_max_us/t_on_us
echo "t_phi1_us = $&t_phi1_us"
echo "t_max_us = $&t_max_us"
echo "t_on_us = $&t_on_us"
echo "margin = $&margin"
.endc
.end
