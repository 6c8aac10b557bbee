C_LS at every code, from a small-signal admittance at 100 kHz
.include cells/cls_array.sp

* CLS held mid-ramp through 100 ohm, with the test signal on top
vcls_source cls_source 0 dc 0.2 ac 1
rcls cls_source cls 100

* reset off and the code from VO-level drivers through 1 kohm, stepped by alterparam
vreset reset_source 0 0
rreset reset_source rst 1k
.param code=0
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
rcode5 code5 t5 1k
rcode4 code4 t4 1k
rcode3 code3 t3 1k
rcode2 code2 t2 1k
rcode1 code1 t1 1k
rcode0 code0 t0 1k

xdut cls rst t5 t4 t3 t2 t1 t0 0 cls_array

.control
let code = 0
echo > capacitance.txt
while code < 64
  alterparam code = $&code
  reset
  ac lin 1 100k 100k
  let impedance = 1/i(vcls_source) + 100
  let capacitance = 1/(2*pi*100e3*imag(impedance))
  echo "$&code $&capacitance" >> capacitance.txt
  destroy
  let code = code + 1
end
.endc
.end
