* power_stage: low- and high-side switches, tapered drivers, damping switch

.subckt ps_inv a y vo vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w=wn l=0.13u as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
xp y a vo vo sg13_lv_pmos w=wp l=0.13u as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
.ends ps_inv

.subckt ps_nand2 a b y vo vss
xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y a vo vo sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y b vo vo sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ps_nand2

.subckt power_stage ls_cmd hs_cmd damp lx vi lsmon hs_on vo vss

* low-side switch: 0.21 ohm at tt, 0.25 ohm at ss_cold (budget 0.3)
xls lx lsg vss vss sg13_lv_nmos w=3000u l=0.13u ng=300 as=573p ad=570p ps=3135u pd=3114u

* high-side switch: 2.8 ohm at tt gives about 3 mV/mA of zero-detect sense
* and leaks 21 nA at tt, 1.2 uA at ff_hot
xhs lx hsg vo vo sg13_lv_pmos w=760u l=0.13u ng=76 as=147.4p ad=144.4p ps=809.5u pd=788.9u

* damping switch: about 1 kohm, near critical for 10 uH and the LX capacitance
xdmp lx dmpg vi vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdb1 damp dmpb vo vss ps_inv
xdb2 dmpb dmpg vo vss ps_inv

* break-before-make: each side starts only once the other gate is sensed off
xlsen1 hsg hsgb vo vss ps_inv wn=0.5u wp=2u
xlsen2 hsgb hs_off vo vss ps_inv
xhsen1 lsg ls_off vo vss ps_inv wn=2u wp=0.5u

* low-side driver, taper about 4 into 8 pF of gate
xlnd ls_cmd hs_off lsa vo vss ps_nand2
xld1 lsa lsd1 vo vss ps_inv wn=3u wp=6u
xld2 lsd1 lsd2 vo vss ps_inv wn=12u wp=24u
xld3n lsg lsd2 vss vss sg13_lv_nmos w=48u l=0.13u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xld3p lsg lsd2 vo vo sg13_lv_pmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* high-side driver into 2 pF of gate; the gate is low when on
* The pull-up lets go with hs_cmd. LX itself then pulls the gate down through the
* stack below as soon as it rises: LX can rise only once the low side has let go of
* the inductor current, so this keeps break-before-make. Sensing the low-side gate
* alone turned the high side on 0.4 ns after LX, and LX overshot V_O by 0.67 V.
xhnd hs_cmd ls_off hsa vo vss ps_nand2
xhd1 hsa hsd1 vo vss ps_inv wn=3u wp=6u
xhd2n hsg hsd1 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xhd2p hsg hs_en vo vo sg13_lv_pmos w=48u l=0.13u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xhen1 hs_cmd hs_cmdb vo vss ps_inv wn=1u wp=2u
xhen2 hs_cmdb hs_en vo vss ps_inv wn=4u wp=8u
* 192u each: LX kicks the floating gate up through the switch's Cgd as it rises, and
* with 96u LX still passed V_O by 0.6 V at ss_cold on the boost bench
xhlx hsg lx hs_lx vss sg13_lv_nmos w=192u l=0.13u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u
xhle hs_lx hs_en vss vss sg13_lv_nmos w=192u l=0.13u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u

* high side fully on, for the zero-detect plate
xhon1 hsg hsgl vo vss ps_inv wn=2u wp=0.5u
xhon2 hsgl hsglb vo vss ps_inv
xhon3 hsglb hs_on vo vss ps_inv wn=1u wp=2u

* LSMON: VO-level copy of the low-side gate
xmon1 lsg monb vo vss ps_inv
xmon2 monb lsmon vo vss ps_inv wn=2u wp=4u

* wire loads
Cw_lx lx vss 200f
Cw_lsg lsg vss 100f
Cw_hsg hsg vss 50f
Cw_hs_en hs_en vss 20f
.ends power_stage
