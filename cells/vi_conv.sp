* vi_conv: V_I to current converter, g = 1/R_G, auto-zeroed in phi1
* fb and sense are joined one level up; the loop-gain bench opens the loop between them.
.subckt vi_conv vi ibias en az out fb sense vo vss

* bias
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1 uA from bias
Xbias_tail ptail ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy for the tails
Xbias_ptail ptail ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; tail reference, matches the tails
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
Xinput_vi left vi_gate common common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; weak inversion
Xinput_fb right sense common common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; matches the vi side

* nulling pair
* In phi1 both input gates sit on sense, and this pair, fed from the hold capacitors, closes
* the loop: it then supplies the whole OTA offset current and keeps it through the low side.
* Equal to the input pair, so fb stays within the raw offset of vi while auto-zeroing.
Xnull_tail null_common ptail vo vo sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA tail, as the input pair
Xnull_vi left vi_hold null_common null_common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; same gm as the input pair
Xnull_fb right fb_hold null_common null_common sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; matches the vi side

* input select and hold
Xselect_vi vi_gate az_b vi vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; passes 0 to 0.45 V outside phi1
Xselect_sense vi_gate az_d sense vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; shorts the pair in phi1
Xhold_vi vi_hold az_p vi vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small for charge injection, twin of the fb side
Xhold_fb fb_hold az_p sense vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; both inject alike, so the difference cancels
* Each hold capacitor sits behind a resistor. On fb itself in phi1 it made a pole near
* 4 MHz with R_G, close to the auto-zero loop's unity gain; behind 156 kohm it no longer
* does, and the nulling gate still follows sense at once. No DC flows in the resistors,
* so the held voltage is the capacitor's.
Xhold_vi_cap vi_store vss cap_cmim w=16u l=16u ; 0.39 pF: the az edge's coupling and charge stay under 0.5 mV of difference
Xhold_fb_cap fb_store vss cap_cmim w=16u l=16u ; twin of the vi side
Xisolate_vi vi_hold vi_store vss rppd w=0.5u l=300u ; 156 kohm, twin of the fb side
Xisolate_fb fb_hold fb_store vss rppd w=0.5u l=300u ; 156 kohm, above the capacitor's reactance at 3 MHz; 60 ns charging

* phase buffers
* The hold switches open first, on a sharp local edge; only then does the pair's vi
* side leave sense, since fb starts to move as soon as it does.
Xphase1_n az_n az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xphase1_p az_n az vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate
Xphase2_n az_p az_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xphase2_p az_p az_n vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate
Xphase3_n az_b az_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xphase3_p az_b az_p vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate
Xphase4_n az_d az_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; minimum gate
Xphase4_p az_d az_b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum gate

* cascoded mirror load
* Every mirror is a wide-swing cascode, so diode and copy sides see the same
* drain voltage and the OTA has no systematic offset.
Xload_left_casc left ncasc left_low vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xload_left left_low left vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA diode, moderate inversion
Xload_right_casc right ncasc right_low vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xload_right right_low right vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1 uA diode, moderate inversion
Xfold_left fold_low left vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1:1 copy of the vi side
Xfold_casc fold ncasc fold_low vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xfold_pcasc fold pcasc fold_mid vo sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; cascode, short L
Xfold_pdiode fold_mid fold vo vo sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; wide for a low Vsg, short to keep the mirror pole near 50 MHz
Xout_up up_low fold vo vo sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1:1 copy of the fold diode
Xout_up_casc gate pcasc up_low vo sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; cascode, short L
Xout_down_casc gate ncasc down_low vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode, short L
Xout_down down_low right vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 1:1 copy of the fb side

* dominant pole and zero
* The series resistor puts a zero near 14 MHz, which offsets the fb pole of R_G and its
* own distributed capacitance. Being rppd, it tracks R_G over corners.
Xcomp gate zero cap_cmim w=16u l=16u ; 0.39 pF, sets the unity-gain frequency
Xzero zero vo vss rppd w=2u l=232u ; 30 kohm

* R_G and its driver
Xdrive_source src_g vo vss rppd w=2u l=154.5u ; 20 kohm degeneration narrows the loop-gain spread over V_I
Xdrive src_g_d gate src_g vo sg13_lv_pmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 32 um2: driver and copy lie outside the auto-zero, so their match sets the residual offset
Xdrive_casc fb dcasc src_g_d vo sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; wide for a low Vsg at 3.8 uA, keeps out compliance to 0.45 V
Xgain fb vss vss rppd w=2u l=604.4u ; R_G = 78.1 kohm, g = 12.8 uA/V

* output copy
Xcopy_source src_o vo vss rppd w=2u l=154.5u ; matched to the driver degeneration
Xcopy src_o_d gate src_o vo sg13_lv_pmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; matches the driver
Xcopy_casc out dcasc src_o_d vo sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; matches the driver cascode

* disable
Xoff_gate gate en vo vo sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cuts the mirror off while en is low
.ends vi_conv
