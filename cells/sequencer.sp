* sequencer: cycle one-shot, phase latches, power-on clear and cycle skip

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

.subckt sequencer clk tap done limit lsoff zout vi_low vo_low act run check ls_cmd hs_cmd damp cls_rst az_ls sel_ls az_zd th_zd vo vss

* clock input
xclk1 clk clkb vo vss seq_inv
xclk2 clkb clki vo vss seq_inv

* edge one-shot: rs lasts one starved delay after each rising edge and re-arms while CLK is low
xos1 clki os1 vo vss seq_slow lslow=12u
* os1 discharge: 0.3u/6u n into 60 fF, about 15 ns at tt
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

* act: set by the edge, cleared by power-on, an accepted zero or a skip
xact1 por clear actb act vo vss seq_nor3
xact2 rs act actb vo vss seq_nor2

* seen: lsoff read low during the low side
xseen1 rs por seenb seen vo vss seq_nor3
xseen2 seenset seen seenb vo vss seq_nor2
xseen3 lsph lsoffb seensetb vo vss seq_nand2
xseen4 seensetb seenset vo vss seq_inv
xlsoffb lsoff lsoffb vo vss seq_inv

* lsend: an accepted lsoff or the maximum on-time ends the low side and starts the high side
xlse1 rs por lsendb lsend vo vss seq_nor3
xlse2 lsacc timeout lsend lsendb vo vss seq_nor3
xlsa1 lsph seen lsoff lsaccb vo vss seq_nand3
xlsa2 lsaccb lsacc vo vss seq_inv
xtmo1 lsph limit timeoutb vo vss seq_nand2
xtmo2 timeoutb timeout vo vss seq_inv

* phases
xlsp1 act done lsendb lsphb vo vss seq_nand3
xlsp2 lsphb lsph vo vss seq_inv
xhsp1 act lsend hsphb vo vss seq_nand2
xhsp2 hsphb hsph vo vss seq_inv

* blanking: zd is read about 60 ns after the high side starts, at least 40 ns at every corner
xbl1 hsph bnode vo vss seq_slow lslow=20u
xcbl bnode vss cap_cmim w=12u l=12u
xbl2 bnode bdone vo vss seq_inv
xzo zout zoutb vo vss seq_inv
xzd1 bdone zoutb rsb zdaccb vo vss seq_nand3

* skip: V_I below the check's threshold between tap and done ends the cycle before the low side
xdoneb done doneb vo vss seq_inv
xskip1 tap doneb vi_low skipb vo vss seq_nand3
xclear zdaccb skipb clear vo vss seq_nand2
xchk1 act doneb checkb vo vss seq_nand2
xchk2 checkb check vo vss seq_inv

* commands to the power stage, held off by power-on clear
xlc1 lsph porb lscb vo vss seq_nand2
xlc2 lscb ls_cmd vo vss seq_inv
xhc1 hsph porb hscb vo vss seq_nand2
xhc2 hscb hs_cmd vo vss seq_inv

* delay line runs from the end of the restart pulse
xrun1 act rsb runb vo vss seq_nand2
xrun2 runb run vo vss seq_drv

* damping switch open from the low side on
xdmp1 act done dampb vo vss seq_nand2
xdmp2 dampb damp_i vo vss seq_inv
xdmp3 damp_i damp vo vss seq_inv

* timing capacitor held at zero outside the low side
xcr1 lsph cls_rst vo vss seq_inv

* LS comparator: auto-zero in phi1a, plate to CLS one slow stage after the tap
xtap1 tap tapb vo vss seq_inv
xazl1 act tapb azlb vo vss seq_nand2
xazl2 azlb az_ls vo vss seq_drv
xtd1 tap td1 vo vss seq_slow lslow=1u
xtd2 td1 td2 vo vss seq_inv
xsel1 act td2 sellb vo vss seq_nand2
xsel2 sellb sel_ls vo vss seq_drv

* ZD comparator: auto-zero until the high side, threshold step one slow stage later
xazz1 act lsendb azzb vo vss seq_nand2
xazz2 azzb az_zd vo vss seq_drv
xthd1 hsph thd1 vo vss seq_slow lslow=1u
xthd2 thd1 thd2 vo vss seq_inv
xth1 thd2 th_zd vo vss seq_buf

* wire loads
Cw_act act vss 5f
Cw_lsend lsend vss 5f
Cw_rs rs vss 5f
Cw_hsph hsph vss 5f
Cw_clear clear vss 3f
.ends sequencer
