* vi_conv: V_I to current converter, g = 1/R_G
* The loop is closed from fb to sense here; the loop-gain bench opens it at that gate.
.subckt vi_conv vi ibias en out vo vss
Xloop vi ibias en out vo vss fb fb vi_conv_loop
.ends vi_conv

.subckt vi_conv_loop vi ibias en out vo vss fb sense

* bias
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1 uA from bias
Xbias_tail ptail ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy for the tail
Xbias_ptail ptail ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; tail reference, matches the tail
Xbias_casc pcasc ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy for the OTA cascode gate
Xbias_pcasc pcasc pcasc vo vo sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; OTA cascode gate about 0.5 V below vo
Xbias_dcasc dcasc ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy for the driver cascode gate
Xbias_pdcasc dcasc dcasc vo vo sg13_lv_pmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; driver cascode gate about 0.75 V below vo, for headroom at 3.8 uA
Xbias_ncasc_src ncasc ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA from the tail reference
Xbias_ncasc ncasc ncasc vss vss sg13_lv_nmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NMOS cascode gate about 0.55 V

* input pair
* The PMOS pair works at V_I down to 30 mV because its drains sit on NMOS diodes
* near 0.3 V. Bulks are tied to the common source to avoid body effect.
Xtail common ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA tail
Xinput_vi left vi common common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; weak inversion, wide for offset
Xinput_fb right sense common common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; matches the vi side

* cascoded mirror load
* Every mirror is a wide-swing cascode, so diode and copy sides see the same
* drain voltage and the OTA has no systematic offset.
Xload_left_casc left ncasc left_low vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; cascode, short L
Xload_left left_low left vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 0.5 uA diode, moderate inversion
Xload_right_casc right ncasc right_low vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; cascode, short L
Xload_right right_low right vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 0.5 uA diode, moderate inversion
Xfold_left fold_low left vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy of the vi side
Xfold_casc fold ncasc fold_low vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; cascode, short L
Xfold_pcasc fold pcasc fold_mid vo sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xfold_pdiode fold_mid fold vo vo sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; wide for a low Vsg, short to keep the mirror pole near 50 MHz
Xout_up up_low fold vo vo sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1:1 copy of the fold diode
Xout_up_casc gate pcasc up_low vo sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xout_down_casc gate ncasc down_low vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; cascode, short L
Xout_down down_low right vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy of the fb side

* dominant pole and zero
* The series resistor puts a zero near 14 MHz, which offsets the fb pole of R_G and its
* own distributed capacitance. Being rppd, it tracks R_G over corners.
Xcomp gate zero cap_cmim w=16u l=16u ; 0.39 pF, sets the unity-gain frequency
Xzero zero vo vss rppd w=2u l=232u ; 30 kohm

* R_G and its driver
Xdrive_source src_g vo vss rppd w=2u l=154.5u ; 20 kohm degeneration narrows the loop-gain spread over V_I
Xdrive src_g_d gate src_g vo sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; narrow enough that the gate stays 0.3 V below vo at 30 mV, fast-hot
Xdrive_casc fb dcasc src_g_d vo sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; wide for a low Vsg at 3.8 uA, keeps out compliance to 0.45 V
Xgain fb vss vss rppd w=2u l=604.4u ; R_G = 78.1 kohm, g = 12.8 uA/V

* output copy
Xcopy_source src_o vo vss rppd w=2u l=154.5u ; matched to the driver degeneration
Xcopy src_o_d gate src_o vo sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; matches the driver
Xcopy_casc out dcasc src_o_d vo sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; matches the driver cascode

* disable
Xoff_gate gate en vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cuts the mirror off while en is low

* wire loads
Cw_gate gate vss 5f
Cw_fb fb vss 10f
Cw_out out vss 10f
.ends vi_conv_loop
