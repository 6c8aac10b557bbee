* vi_conv loop gain and phase margin, Tian probe between the cell's fb and sense pins
.include cells/bias.sp
.include cells/vi_conv.sp
.include cells/cls_array.sp

.param vi=0.2
.param az=0

vsupply vo 0 {vdd}
venable en 0 {vdd}
vinput vi_source 0 {vi}
rinput vi_source vi 3
cinput vi 0 100u
vphase az_source 0 {az*vdd}
rphase az_source az 100

xbias 0 en i_ls i_zd i_vi i_dly i_check vo 0 bias
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* converter, its loop opened between its fb and sense pins
xconverter vi i_vi en az out fb sense vo 0 vi_conv

* held offset
* In the low side the nulling pair's gates float on their hold capacitors, which an
* operating point cannot set. Chokes tie them to what auto-zero samples (vi and sense)
* at DC and leave them open at the loop's frequencies. They resonate with the hold
* capacitors near 8 Hz, well below the first point of the sweep.
lhold_vi xconverter.vi_hold vi 1e9
lhold_fb xconverter.fb_hold sense 1e9

* probe: series voltage from fb to sense, shunt current into fb
vprobe fb sense dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* CLS at code 32, held near mid-ramp for the operating point only
xcls out rst t5 t4 t3 t2 t1 t0 0 cls_array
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
* low side
op
let fb_over_vi = v(fb)/v(vi)
print fb_over_vi
alter vprobe ac = 1
alter iprobe ac = 0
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

* auto-zero loop of phi1: az high, the nulling pair closes it
alterparam az=1
reset
op
let fb_over_vi = v(fb)/v(vi)
print fb_over_vi
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1k 1g
let v1 = v(fb)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let gain = -1/(1-1/(2*(ac3.i1*v(fb)-ac3.v1*i(vprobe))+ac3.v1+i(vprobe)))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac az_dc_gain_db find gain_db at=1k
meas ac az_f_unity when gain_db=0 fall=1
meas ac az_phase_unity find phase_deg when gain_db=0 fall=1
let az_pm = 180 + az_phase_unity
let az_f_unity_mhz = az_f_unity/1e6
echo "az_f_unity_mhz = $&az_f_unity_mhz"
echo "az_pm_deg = $&az_pm"
.endc
.end
