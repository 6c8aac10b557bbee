LS comparator residual offset after auto-zero
.include cells/cmp_az.sp

* supply and bias
vvo vo 0 {vdd}
ibias_src vo ibias 3u
rbias_out vo ibias 10meg

* VREF through 1 kohm
vref_src vref_in 0 0.4
rref vref_in ref 1k

* CLS: held at 0, then a fast ramp to 8 mV below VREF and a 0.01 mV/ns ramp through it
* The slow ramp makes a 30 ns delay worth 0.3 mV.
vcls_src cls_in 0 pwl(0 0 1.6u 0 2.0u 0.392 3.6u 0.408 3.7u 0.45)
rcls cls_in sig 10k
ccls sig 0 8.3p

* phases: auto-zero 1.4 us, then az falls and sel rises 50 ns later
vaz_src az_in 0 pwl(0 {vdd} 1.4u {vdd} 1.402u 0)
raz az_in az 100
vsel_src sel_in 0 pwl(0 0 1.45u 0 1.452u {vdd})
rsel sel_in sel 100

xdut ref sig ibias az sel vss out vo 0 cmp_az
vvss vss 0 0
cload out 0 20f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(out) v(sig) v(ref) v(az) v(sel) v(half)
.tran 1n 3.8u

.control
run
meas tran t_trip when v(out)=v(half) rise=1 from=1.6u
meas tran sig_trip find v(sig) at=t_trip
meas tran ref_trip find v(ref) at=t_trip
let offset = (sig_trip - ref_trip)*1000
echo "offset_mv = $&offset"
echo "trip at $&t_trip s, sig $&sig_trip V, ref $&ref_trip V, ramp 0.01 mV/ns (30 ns of delay is 0.3 mV)"
.endc
.end
