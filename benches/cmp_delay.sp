LS comparator delay on the fastest CLS ramp, with the sequencer's phase order
.include cells/cmp_az.sp

* supply, and the LS bias current of the bias cell into the cell's input diode
vvo vo 0 {vdd}
ibias_src vo ibias 3u
rbias_out vo ibias 10meg

* VREF through 1 kohm
vref_src vref_in 0 0.4
rref vref_in ref 1k

* phases as the sequencer gives them: auto-zero ends at the tap (1.4 us), the plate
* moves to CLS 0.15 ns later, the low side starts at done (1.5 us)
vaz_src az_in 0 pwl(0 {vdd} 1.4u {vdd} 1.4002u 0)
raz az_in az 100
vsel_src sel_in 0 pwl(0 0 1.40015u 0 1.40035u {vdd})
rsel sel_in sel 100

* CLS at 0.5 mV/ns from done: T_ON of about 0.8 us, V_I 300 mV, the shortest of the range
vcls_src cls_in 0 pwl(0 0 1.5u 0 2.5u 0.5)
rcls cls_in sig 10k
ccls sig 0 8.3p

xdut ref sig ibias az sel 0 out vo 0 sample sample cmp_az
cload out 0 20f
rhalf_top vo half 1meg
rhalf_bottom half 0 1meg

.save v(out) v(sig) v(ref) v(half)
.tran 0.2n 2.5u 0 0.5n

.control
run
meas tran t_cross when v(sig)=v(ref) rise=1 from=1.5u
meas tran t_trip when v(out)=v(half) rise=1 from=1.5u
let delay = (t_trip - t_cross)*1e9
echo "delay_ns = $&delay"
.endc
.end
