* vi_conv input-referred offset after auto-zero, from T_ON at two V_I
.include cells/bias.sp
.include cells/vi_conv.sp
.include cells/cls_array.sp

.param vi=0.05

vsupply vo 0 {vdd}

* V_I from a 3 ohm source onto the input capacitor
vinput vi_source 0 {vi}
rinput vi_source vi 3
cinput vi 0 100u

* phases as the sequencer gives them: act and az at the edge, az off 100 ns before
* the low side, then the CLS reset opens
venable_source en_source 0 pwl(0 0 100n 0 102n {vdd})
renable en_source en 100
vaz_source az_source 0 pwl(0 0 100n 0 102n {vdd} 1.5u {vdd} 1.502u 0)
raz az_source az 100
vreset_source reset_source 0 pwl(0 {vdd} 1.6u {vdd} 1.602u 0)
rreset reset_source reset 100

xbias 0 en i_ls i_zd i_vi i_dly i_check vo 0 bias
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xconverter vi i_vi en az cls fb fb vo 0 vi_conv

* C_LS at code 32
xcls cls reset t5 t4 t3 t2 t1 t0 0 cls_array
vcode5 t5 0 {vdd}
vcode4 t4 0 0
vcode3 t3 0 0
vcode2 t2 0 0
vcode1 t1 0 0
vcode0 t0 0 0

.save v(cls) v(reset) v(vi) v(fb)

* T_ON = C_LS*V_REF/(g*(V_I + V_os)) at two V_I gives V_os with C_LS and g cancelled.
* A 10 ns print step (and so a 10 ns largest step): CLS is a straight ramp at the crossing,
* and 2 ns gave the same offset within 0.002 mV at three times the run time.
.control
tran 10n 7.5u
meas tran t_release when v(reset)=0.6 fall=1
meas tran t_ref when v(cls)=0.4 rise=1
meas tran vi_mean avg v(vi) from=1.6u to=t_ref
let t_on_low = t_ref - t_release
let vi_low = vi_mean
alterparam vi=0.2
reset
tran 10n 4.5u
meas tran t_release when v(reset)=0.6 fall=1
meas tran t_ref when v(cls)=0.4 rise=1
meas tran vi_mean avg v(vi) from=1.6u to=t_ref
let t_on_high = t_ref - t_release
let k = (vi_mean - tran1.vi_low)/(1/t_on_high - 1/tran1.t_on_low)
let offset = (k/tran1.t_on_low - tran1.vi_low)*1000
let t_on_50mv_us = tran1.t_on_low*1e6
let t_on_200mv_us = t_on_high*1e6
echo "t_on_50mv_us = $&t_on_50mv_us"
echo "t_on_200mv_us = $&t_on_200mv_us"
echo "offset_mv = $&offset"
.endc
.end
