* bias start-up from idle: enable to every output current within 5% of its final value
.include cells/bias.sp
.include cells/vi_conv.sp
.include cells/dly.sp
.include cells/cls_array.sp
.include cells/vi_check.sp

vsupply vo 0 {vdd}

* enable, 2 ns edge through 100 ohm
venable en_source 0 pwl(0 0 200n 0 202n {vdd})
renable en_source en 100

xbias 0 en i_ls i_zd i_vi i_dly i_check vo 0 bias

* comparator bias inputs: diode and mirror gates, through ammeters
vmeter_ls i_ls ls 0
xload_ls ls ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xgate_ls 0 ls 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
vmeter_zd i_zd zd 0
xload_zd zd zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xgate_zd 0 zd 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u

* converter and delay line
* The delay line is held in reset: its stage edges kick its own bias line for a few ns,
* which is not bias start-up.
vmeter_vi i_vi vi 0
vinput vi_source 0 0.2
rinput vi_source vi_in 3
xconverter vi_in vi en en out vi_fb vi_fb vo 0 vi_conv
xcls out en vo 0 0 0 0 0 0 cls_array
vmeter_dly i_dly dly 0
xdelay 0 dly tap done limit vo 0 dly

* V_I check, enabled with the bias
vmeter_check i_check check 0
xcheck vi_in check en ready pass vo 0 vi_check

.save v(vo) v(en) i(vmeter_ls) i(vmeter_zd) i(vmeter_vi) i(vmeter_dly) i(vmeter_check) i(vsupply)

.control
tran 0.5n 1.5u uic
let half = v(vo)[0]/2
meas tran t_enable when v(en)=$&half rise=1
let settles = vector(5)
let finals = vector(5)
let n = 0
foreach name ls zd vi dly check
  let current = i(vmeter_$name)
  let final = current[length(current)-1]
  let error = abs(current/final - 1)
  let k = length(current) - 1
  while (error[k] < 0.05) and (k > 0)
    let k = k - 1
  end
  let settles[n] = (time[k+1] - t_enable)*1e9
  let finals[n] = final*1e6
  let n = n + 1
end
let ls_final_ua = finals[0]
echo "ls_final_ua = $&ls_final_ua"
let zd_final_ua = finals[1]
echo "zd_final_ua = $&zd_final_ua"
let vi_final_ua = finals[2]
echo "vi_final_ua = $&vi_final_ua"
let dly_final_ua = finals[3]
echo "dly_final_ua = $&dly_final_ua"
let check_final_ua = finals[4]
echo "check_final_ua = $&check_final_ua"
let ls_settle_ns = settles[0]
echo "ls_settle_ns = $&ls_settle_ns"
let zd_settle_ns = settles[1]
echo "zd_settle_ns = $&zd_settle_ns"
let vi_settle_ns = settles[2]
echo "vi_settle_ns = $&vi_settle_ns"
let dly_settle_ns = settles[3]
echo "dly_settle_ns = $&dly_settle_ns"
let check_settle_ns = settles[4]
echo "check_settle_ns = $&check_settle_ns"
let t_ns = vecmax(settles)
let supply_ua = -i(vsupply)[length(time)-1]*1e6
echo "supply_ua = $&supply_ua"
echo "t_ns = $&t_ns"
.endc
.end
