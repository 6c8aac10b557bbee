* boost_ctl: macro top

.subckt boost_ctl vo vss lx vi vref clk trim5 trim4 trim3 trim2 trim1 trim0 lsmon

* control
xseq clk tap done lsoff zout act run ls_cmd hs_cmd damp cls_rst az_ls sel_ls az_zd th_zd vo vss sequencer
xdly run i_dly tap done vo vss dly
xbias act i_ls i_zd i_vi i_dly vo vss bias

* switches
xps ls_cmd hs_cmd damp lx vi lsmon hs_on vo vss power_stage

* timer: g*V_I into C_LS, compared with VREF
xvi vi i_vi act cls vo vss vi_conv
xcls cls cls_rst trim5 trim4 trim3 trim2 trim1 trim0 vo vss cls_array
xcmpls vref cls i_ls az_ls sel_ls vss lsoff vo vss cmp_az

* zero detection: LX against VO across the high side
xcmpzd vo lx i_zd az_zd hs_on th_zd zout vo vss cmp_az

* wire loads between blocks
Cw_cls cls vss 30f
Cw_act act vss 40f
Cw_lsoff lsoff vss 15f
Cw_zout zout vss 15f
Cw_run run vss 15f
Cw_hs_on hs_on vss 15f
Cw_ls_cmd ls_cmd vss 20f
Cw_hs_cmd hs_cmd vss 20f
Cw_bias_ls i_ls vss 20f
Cw_bias_zd i_zd vss 20f
Cw_bias_vi i_vi vss 20f
Cw_bias_dly i_dly vss 20f
.ends boost_ctl
