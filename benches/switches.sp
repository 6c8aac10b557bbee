* power stage on-resistance: each side on alone, 10 mA into LX, from operating points
.include cells/power_stage.sp

.param ls_on=1 hs_on=0

vsupply vo 0 {vdd}
vinput vi 0 0.2

* commands through 100 ohm; damping off
vls_src ls_in 0 {vdd*ls_on}
rls ls_in ls_cmd 100
vhs_src hs_in 0 {vdd*hs_on}
rhs hs_in hs_cmd 100
vdamp_src damp_in 0 0
rdamp damp_in damp 100

itest 0 lx dc 10m
xdut ls_cmd hs_cmd damp lx vi lsmon hs_on vo 0 power_stage

* LSMON into the trim logic's input, hs_on into the ZD comparator's plate logic
clsmon lsmon 0 20f
chs_on hs_on 0 15f

.control
op
let r_ls = v(lx)/10m
echo "r_ls_ohm = $&r_ls"
alterparam ls_on=0
alterparam hs_on=1
reset
op
let r_hs = (v(lx)-v(vo))/10m
echo "r_hs_ohm = $&r_hs"
.endc
.end
