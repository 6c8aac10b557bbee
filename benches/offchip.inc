* off-chip network, sources and the macro, shared by the converter benches
* needs .param vi, vdd, code, t_edge (first CLK edge)

* The converter runs start from uic, where KLU takes about 6% less time than SPARSE 1.3 with the
* same timepoints. The block benches, which solve an operating point first, keep SPARSE: KLU's
* gmin and source stepping failed on a floating layout net of vi_conv at ss_cold.
.option klu

* generator: 3 ohm, set so that the mean V_I is the row's V_I for I_P = 25 mA
.param e_cycle = {10u*25m*25m/2*vdd/(vdd-vi)}
.param v_gen = {vi + 3*e_cycle*10k/vi}
vgen vg 0 {v_gen}
rgen vg vi 3
cin vi vi_esr 100u ic={vi}
rin vi_esr 0 10m

* inductor with its winding resistance; vil reads i_L into LX
lbst vi lx_l 10u ic=0
rbst lx_l lx_r 0.1
vil lx_r lx 0

* storage, starting at V_O; vsto reads the current into it, vmac the macro's draw from VO
* Both large capacitors carry 10 mohm of ESR: bare, they made Newton take about
* 20 iterations a timepoint on VO and stop on VI at the low side's turn-on.
* store_c and store_v let the power-up bench put a small capacitor here, fed by its ramp
.param store_c=1m store_v={vdd}
cstore store store_esr {store_c} ic={store_v}
resr store_esr 0 10m
vsto vo store 0
vmac vo vo_mac 0

* cycle request, 10 kHz, 2 ns edges through 100 ohm
* vsecond adds a request edge second_delay after each edge (the restart bench); it is 0 V elsewhere
.param second=0 second_delay=2u second_width=1u
vclk clk_src clk_second pulse(0 {vdd} {t_edge} 2n 2n {clk_high} 100u)
vsecond clk_second 0 pulse(0 {vdd*second} {t_edge+second_delay} 2n 2n {second_width} 100u)
rclk clk_src clk 100

* reference through 1 kohm
* vref_late = 1 holds the reference at 0 V until vref_at and ramps it to 0.4 V over 10 us (the
* power-up bench's late reference); its default leaves 0.4 V from the start, with no breakpoint
* inside a run
.param vref_late=0 vref_at=1
vref vref_src vref_step 0.4
vref_step vref_step 0 pwl(0 {-0.4*vref_late} {vref_at} {-0.4*vref_late} {vref_at+10u} 0)
rref vref_src vref 1k

* trim code from VO-level inverters
.subckt bench_inv a y vo vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp y a vo vo sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_inv
vb5 b5 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
vb4 b4 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vb3 b3 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vb2 b2 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vb1 b1 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vb0 b0 0 {vdd*(1-(code-2*floor(code/2)))}
xt5 b5 trim5 vo 0 bench_inv
xt4 b4 trim4 vo 0 bench_inv
xt3 b3 trim3 vo 0 bench_inv
xt2 b2 trim2 vo 0 bench_inv
xt1 b1 trim1 vo 0 bench_inv
xt0 b0 trim0 vo 0 bench_inv

* LSMON into the trim logic's input (a 20 fF gate load)
clsmon lsmon 0 20f

xdut vo_mac 0 lx vi vref clk trim5 trim4 trim3 trim2 trim1 trim0 lsmon boost_ctl
