sequencer: the sequencer alone with the bias and the delay line: its maximum high-side time with zero detection never tripping, and its phase gaps
.include cells/bias.sp
.include cells/dly.sp
.include cells/sequencer.sp
.include cells/power_stage.sp

* The sequencer with the bias cell and the delay line that feed its high-side timer, driven as
* the macro drives them, and zero detection held at 'not zero' all through the high side: the
* case of a comparator that never trips (review finding H1). The high side's command is loaded
* with the power stage's own input gates.

vsupply vo 0 {vdd}

* one request edge, 2 ns through 100 ohm
vclk_src clk_in 0 pwl(0 0 1u 0 1.002u {vdd} 1.3u {vdd} 1.302u 0)
rclk clk_in clk 100
* the V_I check reads 'pass' 0.35 us after the edge, as at 30 mV and tt
vready_src ready_in 0 pwl(0 0 1.35u 0 1.352u {vdd})
rready ready_in ready 100
rpass ready_in pass 100
* the low side's timer trips 1.5 us into the low side (the low side starts at about 3 us)
vlsoff_src lsoff_in 0 pwl(0 0 4.5u 0 4.502u {vdd})
rlsoff lsoff_in lsoff 100
* zero detection never sees zero: zout stays high ('not zero')
vzout zout_in 0 {vdd}
rzout zout_in zout 100
* the level reset released
vlow_src vo_low_in 0 0
rlow vo_low_in vo_low 100

xbias check go i_ls i_zd i_vi i_dly i_check vo 0 bias
* the bias outputs' loads: the mirror inputs of the comparators, vi_conv and the check
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_vi i_vi i_vi 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdly run i_dly tap done limit vo 0 dly
xseq clk tap done limit lsoff zout ready pass vo_low i_dly act go run check ls_cmd hs_cmd damp cls_rst az_ls sel_ls az_zd th_zd vo 0 sequencer

* the power stage's gates on the commands (its high-side NAND and enable inverter, its low-side
* NAND and its damping inverter), and the macro's wire loads on them
xhs_nand hs_cmd vo hs_load1 vo 0 ps_nand2
xhs_inv hs_cmd hs_load2 vo 0 ps_inv wn=1u wp=2u
xls_nand ls_cmd vo ls_load1 vo 0 ps_nand2
xdamp_inv damp damp_load vo 0 ps_inv
cw_hs_cmd hs_cmd 0 20f
cw_ls_cmd ls_cmd 0 20f
cw_damp damp 0 20f
cw_go go 0 40f
cw_az_ls az_ls 0 40f
cw_sel_ls sel_ls 0 20f
cw_az_zd az_zd 0 20f
cw_th_zd th_zd 0 20f
cw_cls_rst cls_rst 0 25f
cw_check check 0 15f
cw_i_dly i_dly 0 25f

.save v(vo) v(hs_cmd) v(az_ls) v(sel_ls) v(az_zd) v(th_zd) v(act)
.control
tran 1n 8u
let half = v(vo)[0]/2
meas tran t_hs_on when v(hs_cmd)=$&half rise=1
meas tran t_hs_off when v(hs_cmd)=$&half fall=1
meas tran t_act_end when v(act)=$&half fall=1
let t_max_hs_us = (t_hs_off - t_hs_on)*1e6
* the longest normal high side: I_P at the row's top 27.5 mA falling at (V_O - 0.3 V)/10 uH
let t_normal_us = 10e-6*27.5e-3/(v(vo)[0] - 0.3)*1e6
let margin = t_max_hs_us/t_normal_us
let act_after_ns = (t_act_end - t_hs_off)*1e9
echo "t_max_hs_us = $&t_max_hs_us"
echo "t_hs_normal_us = $&t_normal_us"
echo "margin = $&margin"
echo "act_after_ns = $&act_after_ns"
* the phase order: each auto-zero switch opens before its comparator's plate or threshold moves
meas tran t_az_ls when v(az_ls)=$&half fall=1
meas tran t_sel_ls when v(sel_ls)=$&half rise=1
meas tran t_az_zd when v(az_zd)=$&half fall=1
meas tran t_th_zd when v(th_zd)=$&half rise=1
let gap_ls_ns = (t_sel_ls - t_az_ls)*1e9
let gap_zd_ns = (t_th_zd - t_az_zd)*1e9
echo "gap_ls_ns = $&gap_ls_ns"
echo "gap_zd_ns = $&gap_zd_ns"
.endc
.end
