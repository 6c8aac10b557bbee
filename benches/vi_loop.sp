* vi_conv loop gain and phase margin, Tian probe at the OTA feedback gate
.include cells/bias.sp
.include cells/vi_conv.sp
.include cells/cls_array.sp

.param vi=0.2

vsupply vo 0 {vdd}
venable en 0 {vdd}
vinput vi 0 {vi}

xbias en i_ls i_zd i_vi i_dly vo 0 bias
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* converter with its loop opened between fb and the OTA gate
xconverter vi i_vi en out vo 0 fb sense vi_conv_loop

* probe: series voltage from fb to sense, shunt current into fb
vprobe fb sense dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* CLS at code 32, held near mid-ramp for the operating point only
xcls out rst t5 t4 t3 t2 t1 t0 vo 0 cls_array
vreset rst 0 0
vcode5 t5 0 {vdd}
vcode4 t4 0 0
vcode3 t3 0 0
vcode2 t2 0 0
vcode1 t1 0 0
vcode0 t0 0 0
lhold out hold 1e6
vhold hold 0 0.2

.control
op
let fb_over_vi = v(fb)/v(vi)
print fb_over_vi
alter vprobe ac = 1
ac dec 40 1k 1g
let v1 = v(fb)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let gain = -1/(1-1/(2*(ac1.i1*v(fb)-ac1.v1*i(vprobe))+ac1.v1+i(vprobe)))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm"
.endc
.end
