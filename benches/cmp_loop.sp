Comparator auto-zero loop phase margin, LS and ZD bias
.include cells/cmp_az.sp

.param zd=0
.param ib={3u + 7u*zd} refdc={0.4 + (vdd - 0.4)*zd}

* supply and bias
vvo vo 0 {vdd}
ibias_src vo ibias {ib}
rbias_out vo ibias 10meg

* reference plate: VREF through 1 kohm (LS) or vo itself (ZD)
vref_src ref_in 0 {refdc}
rref ref_in ref 1k
vsig_src sig 0 0

* auto-zero phase: az high, plate on ref, no threshold step
vaz_src az_in 0 {vdd}
raz az_in az 100
vsel_src sel_in 0 0
rsel sel_in sel 100
vth_src th_in 0 0
rth th_in th 100

xdut ref sig ibias az sel th out vo 0 sample gate cmp_az
cload out 0 20f

* loop break between the cell's sample and gate pins
* The inductor closes the DC loop and the capacitor injects the test signal on the
* gate side only.
lbreak sample gate 1g
cinject gate inject 1
vinject inject 0 dc 0 ac 1

.control
let pm_all = vector(2)
let fu_all = vector(2)
let dc_all = vector(2)
let run = 0
foreach bias 0 1
  alterparam zd=$bias
  reset
  ac dec 40 1k 10g
  let loop = -v(sample)/v(gate)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac deg_unity find loop_deg at=f_unity
  let pm_all[run] = 180 + deg_unity
  let fu_all[run] = f_unity
  let dc_all[run] = loop_db[0]
  let run = run + 1
end
let pm_ls = pm_all[0]
let pm_zd = pm_all[1]
let fu_ls = fu_all[0]/1e6
let fu_zd = fu_all[1]/1e6
let dc_ls = dc_all[0]
let dc_zd = dc_all[1]
echo "LS bias 3 uA: phase margin $&pm_ls deg at $&fu_ls MHz, low-frequency loop gain $&dc_ls dB"
echo "ZD bias 10 uA: phase margin $&pm_zd deg at $&fu_zd MHz, low-frequency loop gain $&dc_zd dB"
let pm_worst = vecmin(pm_all)
echo "pm_deg = $&pm_worst"
.endc
.end
