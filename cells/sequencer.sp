* sequencer: request latch, V_I check first, phase latches, power-on clear and the high side's
* maximum time

* minimum gates (0.5u n, 1u p: no static current, a few fF of load each)
.subckt seq_inv a y vo vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp y a vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends seq_inv

* output buffer for block inputs across the macro (up to 100 fF)
.subckt seq_buf a y vo vss
xn1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp1 m a vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn2 y m vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xp2 y m vo vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
.ends seq_buf

* inverting driver for the same loads
.subckt seq_drv a y vo vss
xn y a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xp y a vo vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
.ends seq_drv

.subckt seq_nand2 a b y vo vss
* series n doubled to match the single p
xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp1 y a vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp2 y b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends seq_nand2

.subckt seq_nand3 a b c y vo vss
xn1 y a n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xn2 n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xn3 n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xp1 y a vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp2 y b vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp3 y c vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends seq_nand3

.subckt seq_nor2 a b y vo vss
* series p doubled for a balanced edge
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp1 p1 a vo vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xp2 y b p1 vo sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends seq_nor2

.subckt seq_nor3 a b c y vo vss
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp1 p1 a vo vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xp2 p2 b p1 vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xp3 y c p2 vo sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
.ends seq_nor3

* slow-falling stage: strong p resets, long n discharges the load
.subckt seq_slow a y vo vss lslow=1u
xn y a vss vss sg13_lv_nmos w=0.3u l={lslow} as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp y a vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends seq_slow

.subckt sequencer clk tap done limit lsoff zout ready pass vo_low ibias act go run check ls_cmd hs_cmd damp cls_rst az_ls sel_ls az_zd th_zd vo vss

* clock input
xclk1 clk clkb vo vss seq_inv
xclk2 clkb clki vo vss seq_inv

* edge one-shot: rs lasts one starved delay after each rising edge and re-arms while CLK is low;
* it only sets the request latch
xos1 clki os1 vo vss seq_slow lslow=12u
* os1 discharge: 0.3u/12u n into 60 fF, about 15 ns at tt
xcos1 os1 vss cap_cmim w=6.3u l=6.3u
xos2 os1 os2 vo vss seq_inv
xos3 os2 os3 vo vss seq_inv
xos4 clki os3 rsb vo vss seq_nand2
xos5 rsb rs vo vss seq_inv

* power-on clear: por is high until the 0.15u/40u p charges 75 fF (about 0.4 us after a
* step) and while vo_low says V_O is below the level reset's trip. On a ramp slower than
* about 1 us the capacitor follows V_O, so there vo_low alone holds the clear.
xpor1 pnode vss vo vo sg13_lv_pmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xcpor pnode vss cap_cmim w=7u l=7u
xpor2 pnode por1 vo vss seq_inv
xpor3 por1 vo_low porb vo vss seq_nor2
xpor4 porb por vo vss seq_inv

* req: a request edge held until its cycle starts. Set by rs, cleared by power-on and by take,
* which lasts about 45 ns from act's rise: three times rs, so the edge that starts a cycle is
* never held for a second one. An edge inside that window joins the cycle it started.
xreq1 por take reqb req vo vss seq_nor3
xreq2 rs req reqb vo vss seq_nor2
* fresh: high while act is low, falls about 45 ns after act rises (0.3u/20u n into 150 fF)
xfr1 act fresh vo vss seq_slow lslow=20u
xcfr fresh vss cap_cmim w=10u l=10u
xtk1 act fresh takeb vo vss seq_nand2
xtk2 takeb take vo vss seq_inv

* idle: act has been low for about 190 ns (0.3u/40u n into 0.34 pF), so the delay line, the
* bias start-up, the V_I check and the timers are reset before a held request starts a cycle.
* gapn is precharged from actd, act delayed by about 6 ns, not from actb: a held request's cycle
* starts on gapn's slow fall, and with the precharge on actb, act's own set pulled gapn back up
* within a nanosecond, removing idle while act was still regenerating (a snap driven by a slow
* ramp; ngspice stopped there). With actd, take clears req (and so ends sact) before idle falls.
* The discharge still starts with act's fall: actd rises through the strong p at once.
xgd1 act actd vo vss seq_slow lslow=12u
xcgd actd vss cap_cmim w=4u l=4u ; 24 fF: with the 0.3u/12u n about 6 ns (as rdn), far longer than act to take to req's clear
xgap1 actd gapn vo vss seq_slow lslow=40u
xcgap gapn vss cap_cmim w=15u l=15u
xgap2 gapn idle vo vss seq_inv
* a cycle starts only with go clear (ngo high): a held request after an upset with go set and
* act low (go is cleared only while act is low) otherwise set act before go was cleared, and the
* cycle went from the check straight to a high side with no low side
xsact1 req idle ngo sactb vo vss seq_nand3
xsact2 sactb sact vo vss seq_inv

* act: the cycle, from the request through the check to its end. Set by a request while idle;
* cleared by power-on, a failed check, an accepted zero or the high side's maximum time
xact1 por endx actb act vo vss seq_nor3
xact2 sact act actb vo vss seq_nor2
xend1 failb zdaccb hsmaxb endx vo vss seq_nand3

* check: act until go; the V_I check and the bias core run, nothing else
xngo gol ngo vo vss seq_inv
xck1 act ngo checkb vo vss seq_nand2
xck2 checkb check vo vss seq_drv

* ready is read about 6 ns late for a fail (0.3u/12u n into 24 fF), so that pass, valid with
* ready, has settled; a pass is taken at once (pass is low whenever ready is)
xrd1 ready rdn vo vss seq_slow lslow=12u
xcrd rdn vss cap_cmim w=4u l=4u
xrd2 rdn readyd vo vss seq_inv
xpassb pass passb vo vss seq_inv
xfail1 check readyd passb failb vo vss seq_nand3

* go: V_I passed; starts phi1 (bias outputs, vi_conv, delay line, comparators). Cleared while act is low
xgos1 check ready pass gosetb vo vss seq_nand3
xgos2 gosetb goset vo vss seq_inv
xgo1 actb por gob gol vo vss seq_nor3
xgo2 goset gol gob vo vss seq_nor2
xgo3 gol go vo vss seq_buf

* seen: lsoff read low during the low side
xseen1 ngo por seenb seen vo vss seq_nor3
xseen2 seenset seen seenb vo vss seq_nor2
xseen3 lsph lsoffb seensetb vo vss seq_nand2
xseen4 seensetb seenset vo vss seq_inv
xlsoffb lsoff lsoffb vo vss seq_inv

* lsend: an accepted lsoff or the maximum on-time ends the low side and starts the high side;
* cleared while go is low, so no state outside phi1 can start a high side
xlse1 ngo por lsendb lsend vo vss seq_nor3
xlse2 lsacc timeout lsend lsendb vo vss seq_nor3
xlsa1 lsph seen lsoff lsaccb vo vss seq_nand3
xlsa2 lsaccb lsacc vo vss seq_inv
xtmo1 lsph limit timeoutb vo vss seq_nand2
xtmo2 timeoutb timeout vo vss seq_inv

* phases
xlsp1 gol done lsendb lsphb vo vss seq_nand3
xlsp2 lsphb lsph vo vss seq_inv
* act as well, so that the end of the cycle drops the high side two gates after act
xhsp1 act gol lsend hsphb vo vss seq_nand3
* hs drives only the high side's command: an extra gate load on it delays the high side's
* turn-on after the low side's turn-off, and LX overshoots V_O (0.46 V at ss_cold with every
* hsph load on one inverter); the blanking, threshold step and timer read hsph
xhsp2 hsphb hs vo vss seq_inv
xhsp3 hsphb hsph vo vss seq_inv

* blanking: zd is read about 60 ns after the high side starts, at least 40 ns at every corner
xbl1 hsph bnode vo vss seq_slow lslow=20u
xcbl bnode vss cap_cmim w=12u l=12u
xbl2 bnode bdone vo vss seq_inv
xzo zout zoutb vo vss seq_inv
xzd1 bdone zoutb hsph zdaccb vo vss seq_nand3

* maximum high-side time: a 1:1 copy of the delay line's bias current discharges 0.71 pF from
* V_O, as the delay line's stage 1 does, so it tracks the phases over the corners: about 0.6 us
* at tt against about 0.4 us for the longest normal high side. The ramp is precharged while the
* high side is off.
xhm_pre hramp hsph vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; refills 0.7 pF within a few ns
xhm_start hramp hsph htail vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; switch, minimum L
xhm_source htail ibias vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1:1 copy of the delay line's bias diode
xhm_cap hramp vss cap_cmim w=21.8u l=21.8u ; 0.71 pF
xhm_sn hsense hramp vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long L: trip near the NMOS threshold
xhm_sp hsense hramp vo vo sg13_lv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak: caps the crowbar on the slow ramp at a few uA
xhm_out1 hsense hexpb vo vss seq_inv
* hexp also ends a high side that no low side preceded in this phi1 (lsmem low), at once: after an
* upset into the high side at zero current the blanking let the current reach -6.4 mA
xhm_out2 hexpb lsmem hexp vo vss seq_nand2
xhm1 hsph hexp hsmaxb vo vss seq_nand2

* lsmem: the low side ran in this phi1. Not a latch but a charge on 60 fF: set through a p while
* lsph is high, cleared through an n while go is low, floating (held by the capacitor) in
* between. Having no loop, it is not flipped with the latches: an upset of the latches into a
* high side leaves it at its true value (empty unless this phi1's low side ran)
xlsm_p lsmem lsphb vo vo sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fills 60 fF within about 1 ns of the low side's start
xlsm_n lsmem ngo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties it within about 1 ns of go's fall
xclsm lsmem vss cap_cmim w=6.3u l=6.3u ; 60 fF: by estimate, the p's off leakage (about 1.6 nA at ff_hot) moves it by about 50 mV over the 2 us of phi1 before the low side

* commands to the power stage, held off by power-on clear
xlc1 lsph porb lscb vo vss seq_nand2
xlc2 lscb ls_cmd vo vss seq_inv
xhc1 hs porb hscb vo vss seq_nand2
xhc2 hscb hs_cmd vo vss seq_inv

* delay line runs from go
xrun1 gol runb vo vss seq_inv
xrun2 runb run vo vss seq_drv

* damping switch open from the low side on
xdmp1 gol done dampb vo vss seq_nand2
xdmp2 dampb damp_i vo vss seq_inv
xdmp3 damp_i damp vo vss seq_inv

* timing capacitor held at zero outside the low side
xcr1 lsph cls_rst vo vss seq_inv

* LS comparator: auto-zero in phi1a, plate to CLS one slow stage after the tap
xtap1 tap tapb vo vss seq_inv
xazl1 gol tapb azlb vo vss seq_nand2
xazl2 azlb az_ls vo vss seq_drv
xtd1 tap td1 vo vss seq_slow lslow=1u
xtd2 td1 td2 vo vss seq_inv
xsel1 gol td2 sellb vo vss seq_nand2
xsel2 sellb sel_ls vo vss seq_drv

* ZD comparator: auto-zero until the high side, threshold step one slow stage later
xazz1 gol lsendb azzb vo vss seq_nand2
xazz2 azzb az_zd vo vss seq_drv
xthd1 hsph thd1 vo vss seq_slow lslow=1u
xthd2 thd1 thd2 vo vss seq_inv
xth1 thd2 th_zd vo vss seq_buf

* wire loads
Cw_act act vss 5f
Cw_gol gol vss 8f
Cw_req req vss 3f
Cw_lsend lsend vss 5f
Cw_rs rs vss 3f
Cw_hsph hsph vss 8f
Cw_hs hs vss 2f
Cw_endx endx vss 3f
Cw_hramp hramp vss 5f
Cw_actd actd vss 3f
Cw_idle idle vss 2f
Cw_lsmem lsmem vss 2f
.ends sequencer
