LS comparator residual offset after auto-zero, with the chip's bias, phase gap and longest hold
.include cells/bias.sp
.include cells/cmp_az.sp

* supply and bias cell, enabled by act through 100 ohm
vvo vo 0 {vdd}
vact_src act_in 0 pwl(0 0 50n 0 52n {vdd})
ract act_in act 100
xbias 0 act i_ls i_zd i_vi i_dly i_check vo 0 bias

* the other bias outputs into their blocks' input diodes
xload_zd i_zd i_zd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xload_vi i_vi i_vi 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* VREF through 1 kohm
vref_src vref_in 0 0.4
rref vref_in ref 1k

* phases as the sequencer gives them: auto-zero ends at the tap (1.4 us), the plate
* moves to CLS 0.15 ns later (the sequencer's gap at tt), the low side starts at done
vaz_src az_in 0 pwl(0 {vdd} 1.4u {vdd} 1.4002u 0)
raz az_in az 100
vsel_src sel_in 0 pwl(0 0 1.40015u 0 1.40035u {vdd})
rsel sel_in sel 100

* CLS: held at 0 until done (1.5 us), then the longest hold of the range: it reaches
* 8 mV below VREF 6.2 us later (T_ON at 50 mV, ss_cold, is about 6.5 us) and passes
* VREF at 0.01 mV/ns, so 30 ns of delay is worth 0.3 mV
vcls_src cls_in 0 pwl(0 0 1.5u 0 7.7u 0.392 9.3u 0.408 9.4u 0.45)
rcls cls_in sig 10k
ccls sig 0 8.3p

xdut ref sig i_ls az sel 0 out vo 0 sample sample cmp_az
cload out 0 20f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(out) v(sig) v(ref) v(half)
* 5 ns largest step: CLS is a straight ramp at the trip, and 1 ns gave the same offset
* within 0.002 mV at three times the run time.
.tran 5n 9.5u

.control
run
meas tran t_trip when v(out)=v(half) rise=1 from=7.7u
meas tran sig_trip find v(sig) at=t_trip
meas tran ref_trip find v(ref) at=t_trip
let offset = (sig_trip - ref_trip)*1000
let hold = (t_trip - 1.4e-6)*1e6
echo "offset_mv = $&offset"
echo "hold_us = $&hold"
.endc
.end
