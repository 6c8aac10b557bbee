ZD comparator residual offset after auto-zero, at its own operating point
.include cells/bias.sp
.include cells/cmp_az.sp

.param th_on=1

* supply and bias cell, enabled by act through 100 ohm
vvo vo 0 {vdd}
vact_src act_in 0 pwl(0 0 50n 0 52n {vdd})
ract act_in act 100
xbias 0 act i_ls i_zd i_vi i_dly i_check vo 0 bias

* the other bias outputs into their blocks' input diodes
xload_ls i_ls i_ls 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_vi i_vi i_vi 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_dly i_dly i_dly 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_check i_check i_check 0 0 sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* phases in the sequencer's order: auto-zero ends with the low side at 2 us, the
* threshold step follows 0.55 ns later (the sequencer at tt), and the plate moves to LX
* with hs_on, which waits for the low-side gate to fall: 3 ns after here
vaz_src az_in 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
raz az_in az 100
vth_src th_in 0 pwl(0 0 2.00045u 0 2.00065u {vdd*th_on})
rth th_in th 100
vsel_src sel_in 0 pwl(0 0 2.0029u 0 2.0031u {vdd})
rsel sel_in sel 100

* LX through the high side's 3 ohm: near 0 in the low side, VO + 20 mV in the dead
* time, then 12 mV above VO and down through VO at 0.01 mV/ns, so 30 ns of delay is
* worth 0.3 mV
vlx_src lx_in 0 pwl(0 0.05 2u 0.05 2.002u {vdd+0.02} 2.1u {vdd+0.012} 3.7u {vdd-0.004} 3.8u {vdd-0.01})
rlx lx_in lx 3

xdut vo lx i_zd az sel th out vo 0 sample sample cmp_az
cload out 0 20f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(out) v(lx) v(vo) v(half)
* 5 ns largest step: LX is a straight ramp at the trip, and 1 ns gave the same offset
* within 0.001 mV at twice the run time.
.tran 5n 3.8u

* The same sample runs twice: with the threshold step, and with th held low. The
* second trip is the residual offset; the difference is the threshold the step sets.
.control
run
meas tran t_trip when v(out)=v(half) fall=1 from=2.1u
meas tran lx_trip find v(lx) at=t_trip
meas tran vo_trip find v(vo) at=t_trip
let trip_with_step = (lx_trip - vo_trip)*1000
set with_step = "$&trip_with_step"
alterparam th_on=0
reset
run
meas tran t_trip when v(out)=v(half) fall=1 from=2.1u
meas tran lx_trip find v(lx) at=t_trip
meas tran vo_trip find v(vo) at=t_trip
let offset = (lx_trip - vo_trip)*1000
let threshold = $with_step - offset
echo "offset_mv = $&offset"
echo "threshold_mv = $&threshold"
.endc
.end
