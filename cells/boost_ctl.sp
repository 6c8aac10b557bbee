* boost_ctl: macro top

.subckt boost_ctl vo vss lx vi vref clk trim5 trim4 trim3 trim2 trim1 trim0 lsmon

* control
xseq clk tap done limit lsoff zout ready pass vo_low i_dly act go run check ls_cmd hs_cmd damp cls_rst az_ls sel_ls az_zd th_zd vo vss sequencer
xrst vo_low vref vo vss vo_reset
xdly run i_dly tap done limit vo vss dly
xbias check go i_ls i_zd i_vi i_dly i_check vo vss bias
xchk vi i_check check ready pass vo vss vi_check

* switches
xps ls_cmd hs_cmd damp lx vi lsmon hs_on vo vss power_stage

* timer: g*V_I into C_LS, compared with VREF
xvi vi i_vi go az_ls cls vi_fb vi_fb vo vss vi_conv
xcls cls cls_rst trim5 trim4 trim3 trim2 trim1 trim0 vss cls_array
xcmpls vref cls i_ls az_ls sel_ls vss lsoff vo vss ls_sample ls_sample cmp_az

* zero detection: LX against VO across the high side
xcmpzd vo lx i_zd az_zd hs_on th_zd zout vo vss zd_sample zd_sample cmp_az

* wire loads between blocks
* CLK's route from the pin to the sequencer's input inverter, about 100 um: without it the pin
* node held only two minimum gates behind the driver's 100 ohm, and runs stopped ('timestep too
* small') a nanosecond into a CLK edge
Cw_clk clk vss 20f
Cw_cls cls vss 30f
* act stays inside the sequencer; go runs to the bias cell and vi_conv
Cw_go go vss 40f
Cw_lsoff lsoff vss 15f
Cw_zout zout vss 15f
Cw_run run vss 15f
Cw_hs_on hs_on vss 15f
Cw_ls_cmd ls_cmd vss 20f
Cw_hs_cmd hs_cmd vss 20f
Cw_bias_ls i_ls vss 20f
Cw_bias_zd i_zd vss 20f
Cw_bias_vi i_vi vss 20f
* i_dly also reaches the sequencer's high-side timer
Cw_bias_dly i_dly vss 25f
Cw_bias_check i_check vss 20f
Cw_limit limit vss 10f
Cw_ready ready vss 10f
Cw_pass pass vss 10f
Cw_vo_low vo_low vss 10f

* phase lines from the sequencer across the core
Cw_check check vss 15f
Cw_damp damp vss 20f
Cw_cls_rst cls_rst vss 25f
Cw_az_ls az_ls vss 40f
Cw_sel_ls sel_ls vss 20f
Cw_az_zd az_zd vss 20f
Cw_th_zd th_zd vss 20f

* pins to their blocks
Cw_vi vi vss 30f
Cw_vref vref vss 20f
Cw_lsmon lsmon vss 15f
Cw_trim5 trim5 vss 15f
Cw_trim4 trim4 vss 15f
Cw_trim3 trim3 vss 15f
Cw_trim2 trim2 vss 15f
Cw_trim1 trim1 vss 15f
Cw_trim0 trim0 vss 15f

* vi_conv's feedback join between its fb and sense pins, beside the cell
Cw_vi_fb vi_fb vss 5f
* The sample joins (ls_sample, zd_sample) jump between two neighbouring pins at each comparator's
* edge: both tracks are in the cell's extraction and the jump adds well under 1 fF, so they get none.
.ends boost_ctl
