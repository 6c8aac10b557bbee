# boost_ctl

boost_ctl is a hard macro for a wireless sensor chip: the control core and power switches of a
discontinuous-mode inductive boost converter that lifts a thermoelectric generator's 50 to 300 mV
onto a 1.2 V storage rail, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), supplied from that rail.
Each rising CLK edge (10 kHz) starts one cycle. The low side conducts until a timer ends it: a
current g*V_I charges C_LS to V_REF, so T_ON = C_LS*V_REF/(g*V_I) and the peak inductor current
I_P = C_LS*V_REF/(g*L) is 25 mA whatever V_I and V_O are. The high side then passes the energy to
the storage until a zero-detect comparator sees the inductor current reach zero. C_LS is trimmed at
test by the trim_ctl logic, which counts T_ON in 100 MHz cycles and binary-searches a 6-bit code.

Each request first runs a V_I check with only the bias core and the check's own current on; phi1
starts only when V_I is above the check's threshold (16.7 mV at tt, DC sweep of the cell, schematic),
so at zero input the macro draws about 0.2 uA. vi_conv and both comparators are auto-zeroed in
phi1, while the converter is idle. A maximum on-time ends a low side that the timer does not (10.1
to 16.8 us over the three corners), and a maximum high-side time (0.40 to 0.68 us) a high side
that zero detection does not; a high side with no low side before it in its cycle ends at once. A CLK edge during a cycle never ends a low or a high side: it is held, and its cycle
follows the running one. A level reset referenced to V_REF holds the converter off until V_O rises
through 1.003 to 1.016 V (over the corners, reset cell alone, schematic) with V_REF valid (V_REF
absent holds it off only on a slow V_O rise: the datasheet's "Reset and V_REF"), and resets it as
V_O falls through 0.944 to 0.961 V, at or above the 0.94 V at which one cycle was still whole at
ss_cold. The timer core (cls_array, vi_conv, cmp_az) is drawn from
the kit's device cells, and every row simulates those three cells from their extracted layouts.

A real-number SystemVerilog model of one cycle (model/boost_cycle.sv, run in Verilator) takes its
parameters from block simulations at each corner, with its timer fitted at 100 and 300 mV, and is
held against transistor cycles at 200 and 50 mV; it gives the efficiency sweep from 20 to 300 mV. trim_ctl has a self-checking bench around the model,
a reset test in Icarus, and goes through the kit's stock OpenROAD flow. doc/datasheet.md is the
macro's datasheet, with the tester procedure for the trim.

```
 V_G --3R--+-- VI -----------------------------+------------------------+ damping switch (idle)
           |100uF   L 10uH + 0.1R              |                        |
           +--------UUU------ LX ---+----------|----[power_stage]-------+
                                    |          |    LS NMOS, HS PMOS, tapered drivers, LX-sensed HS turn-on
   VO (storage 1 mF) ---------------+          |        ^ ls_cmd  ^ hs_cmd  ^ damp
   CLK --edge--> [sequencer] ------------------+--------+---------+
          ^ vo_low ^ tap, done, limit ^ lsoff  ^ zout   ^ ready, pass
     [vo_reset]  [dly]        [cmp_az LS]  [cmp_az ZD] <- VO, LX, threshold step
      ^ VO, VREF  ^ bias       ^ CLS vs VREF           [vi_check] <- VI
                 [bias] --> check: i_check only; go: currents to dly, both cmp_az, vi_conv
                 [vi_conv] -- g*V_I --> CLS = [cls_array] <- TRIM[5:0] <- trim_ctl (SV)
                                                   LSMON (LS gate copy) ------^
```

## Results

**Latest CI run: commit 68c15e4, 2026-12-23** (.ci/run in a clean clone with an empty HOME, pinned to
two cores): 218.0 minutes, 431 CPU-minutes, exit 0; boost SIGNOFF OPEN (56 of 59 spec items passed,
the three misses all pending: upset_restart's state 4, phase_gap_ls, and the timeout run at ss_cold,
which stopped ngspice at 20.2 us); cls_array, cmp_az and vi_conv PASS. slow_powerup at ss_cold ended
this time, met (release at 939.5 us), after 39.7 of its 40 minutes. CI's 120-minute stop would have
ended this run. The CI run of cbe2262 before it (two cores, 232.7 minutes, 460 CPU-minutes, boost
SIGNOFF FAIL) gave the figures listed here too but ran slow_powerup at ss_cold out to its time-out.
Figures of the run of 68c15e4 (tt, ss_cold, ff_hot where three are given; schematic): ip_trimmed 24.61, 24.27 and 24.67 mA (codes 25, 9 and 45); eta_100mv 80.65, 82.26
and 61.74%; boost 86.49, 87.15 and 71.43%; zd_error at 50 to 300 mV within -0.73 to +1.15 mA; model_ip
-0.101, -0.114 and -0.095%, model_ip_50mv +0.145, +0.304 and +0.155%; idle_current 0.230 uA at tt;
cycles at 50 and 30 mV 0 bad periods at every corner; powerup_clear met in all eight states;
slow_powerup released at 853.6 us (tt), 781.1 us (ff_hot) and 957.7 us (tt, V_REF late). The CI run
of 86e6883 (eight cores, 70.3 minutes, 426 CPU-minutes) stopped ngspice in every converter
run at tt whose delay-line tap fell at 2.92485 us, which cbe2262 cured by withdrawing the LS plate's
wait for its auto-zero line. The table below is still the CI run of e82df37.

Figures from the CI run of commit e82df37 on 2026-12-22 (.ci/run in a clean clone pinned to six cores, signoff run on every configuration); every figure is from the schematic unless the last column says otherwise.

| row | limit | unit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| ip_trimmed | 22.5 to 27.5 | mA | not run | not run | not run | no figure |
| eta_100mv_typ | >= 65 | % | 80.7 | not run | not run | schematic |
| eta_100mv | >= 55 | % | 80.7 | 82.32 | 59.73 | schematic |
| zd_error | -3 to 3 | mA | 0.4792 | -0.6952 | 1.165 | schematic |
| ls_offset | -2 to 2 | mV | 0.252 to 0.568 (3sigma, 30 samples) | not run | not run | schematic |
| idle_current | <= 0.5 | uA | 0.2222 | not run | not run | schematic |
| cycles_50mv | <= 0 | periods | 0 | 0 | 0 | schematic |
| model_ip | -5 to 5 | % | -0.101 | -0.113 | -0.094 | schematic |
| boost_tt | >= 65 | % | 86.53 | not run | not run | schematic |
| boost | >= 55 | % | 86.53 | 87.19 | 69.62 | schematic |
| vi_loop_pm | >= 60 | deg | 68.19 | 71.3 | 65.75 | schematic |
| cmp_loop_pm | >= 45 | deg | 86.2 | 58.54 | 92.6 | configured |
| bias_startup | <= 300 | ns | 124.3 | 181.6 | 86.62 | schematic |
| logic_bench | <= 0 | checks | 0 | not run | not run | configured |
| logic_reset | <= 0 | outputs | 0 | not run | not run | configured |
| flow_setup | >= 0 | ns | 1.637 | not run | not run | configured |
| flow_hold | >= 0 | ns | 0.0955 | not run | not run | configured |
| flow_violations | <= 0 | violations | 0 | not run | not run | configured |
| eta_300mv_model | >= 85 (stretch) | % | 88.81 | 88.92 | 74.98 | schematic |
| cycles_30mv | <= 0 (stretch) | periods | 0 | 0 | 0 | schematic |
| ip_untrimmed | 22.5 to 27.5 (stretch) | mA | 26.14 | 30.35 | 22.3 | schematic |
| ls_r_on | <= 0.3 | ohm | 0.199 | 0.2341 | 0.2007 | schematic |
| slow_powerup | <= 0 | runs | not run | not run | not run | no figure |
| slow_powerup_late_vref | <= 0 | runs | 0 | not run | not run | schematic |
| powerup_clear | <= 0 | states | 0 | not run | not run | schematic |
| upset_restart | <= 0 | states | 0 | not run | not run | schematic |
| short_clk | <= 0 | periods | 0 | not run | not run | schematic |
| boost_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| efficiency_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| lx_overshoot | <= 0.4 | V | 0.2302 | 0.09879 | 0.2705 | schematic |
| cls_steps | <= 0 | steps | 0 (worst of 30 samples) | not run | not run | configured |
| second_edge | <= 0 | cases | 0 | not run | not run | schematic |
| code_ends | -3 to 3 | mA | 0.3481 | not run | not run | schematic |
| idle_vi0 | <= 0.5 | uA | 0.2053 | not run | not run | schematic |
| net_10mv | <= 0 | periods | 0 | not run | not run | schematic |
| vi_offset | -2 to 2 | mV | -0.967 to 1.48 (3sigma, 30 samples) | not run | not run | schematic |
| zd_offset | -2 to 2 | mV | 0.93 to 1.52 (3sigma, 30 samples) | not run | not run | schematic |
| vi_az_loop_pm | >= 45 | deg | 62.58 | 63.52 | 60.54 | schematic |
| phi1_time | 1 to 3 | us | 1.673 | 2.098 | 1.274 | schematic |
| max_on_time | >= 1 | ratio | 1.241 | 1.401 | 1.106 | schematic |
| vi_check_zero | <= 0 | ns | 0 | 0 | 0 | schematic |
| vi_check_10mv | <= 0 | ns | 0 | 0 | 0 | schematic |
| vi_check_ready | <= 1000 | ns | 338.6 | 430.4 | 255.3 | schematic |
| vi_check_pass | <= 1000 | ns | 337.7 | 429.4 | 254.5 | schematic |
| vi_check_lead | >= 0.5 | ns | 0.9379 | 1.105 | 0.8813 | schematic |
| vi_check_off | <= 5 | ns | 0.62 | 0.91 | 0.314 | schematic |
| vi_check_threshold | 12 to 25 | mV | 16.68 | 14.55 | 20.05 | schematic |
| vi_check_threshold_mismatch | 12 to 25 | mV | 13.2 to 20.1 (3sigma, 30 samples) | not run | not run | schematic |
| vi_check_charge | <= 8 | pC | 2.886 | 2.535 | 3.249 | schematic |
| timeout_cycle | <= 0 | cycles | not run | not run | not run | no figure |
| lx_overshoot_zd | <= 0.4 | V | 0.3136 | 0.1005 | 0.2805 | schematic |
| model_ip_50mv | -5 to 5 | % | 0.145 | 0.304 | 0.155 | schematic |
| reset_fall_trip | 0.9 to 1.0 | V | 0.9252 | 0.9488 | 0.9656 | schematic |
| reset_rise_trip | <= 1.08 | V | 1.022 | 1.067 | 1.012 | schematic |
| reset_hysteresis | 0.02 to 0.15 | V | 0.09663 | 0.1184 | 0.04607 | schematic |
| reset_late_vref | <= 0 | runs | 0 | 0 | 0 | schematic |
| reset_no_vref | <= 0 | runs | 0 | 0 | 0 | schematic |
| reset_step | <= 0 | runs | 0 | 0 | 0 | schematic |
| brownout | <= 0 | runs | 0 | 0 | 0 | schematic |

In that run three rows gave no figure at some corner, so the table says "not run" there: ip_trimmed
at tt and ss_cold (the trim search stopped with d_cosim's "time reversal in Icarus Shim VPI"; at
ff_hot it ran: code 45, 24.668 mA), timeout_cycle at ss_cold and slow_powerup at ss_cold (both
stopped with "timestep too small"; timeout_cycle met at tt and ff_hot, slow_powerup met at tt and
missed at ff_hot with 5.13 uA before the release). boost's verdict in that run was SIGNOFF FAIL,
since ip_trimmed and timeout_cycle were not listed on signoff/pending. ip_trimmed and slow_powerup
are listed there now. The timeout bench has since moved to the SPARSE solver, as the brown-out bench
had: one run at each corner after that CI run gave a whole cycle ended by the maximum on-time
(T_ON 13.54, 16.85 and 10.14 us, off at +0.011, -0.777 and +0.793 mA, net charge +0.90, +1.82 and
-0.07 nC); no whole CI ran on that last commit.

In every converter run and in the model bench, cls_array, vi_conv and cmp_az are simulated from
their extracted layouts and the other cells from their schematics; signoff labels such a mixed run
"schematic", and a run of drawn cells or of the logic alone "configured". model_ip and
model_ip_50mv hold the cycle model's I_P against transistor cycles of the same run at 200 and 50 mV,
with the model's timer fitted at 100 and 300 mV; eta_300mv_model is the model's own figure. The
logic and flow rows have no analog corner. Each drawn cell's own configuration ended SIGNOFF PASS
in that run, with zero DRC errors, an LVS match and its row met, and the four planted faults were
caught (max_on_time_stack by max_on_time, ls_width_lost_zero by ls_r_on, trim_keep_over_target by
logic_bench, and the cls_array layout fault by LVS).

Against the CI run of b7e88d5 (the last landing's figures), the values that moved by more than 0.1%,
read from the two runs' values.csv: idle_vi0 1.241 to 0.205 uA (the V_I check before phi1);
idle_current 0.185 to 0.222 uA (tt); eta_100mv at ff_hot 62.83 to 59.73% and boost at ff_hot 72.40
to 69.62% (the level reset's 0.59 uA and the check); eta_300mv_model 89.07 to 88.81% at tt and 77.78
to 74.98% at ff_hot; lx_overshoot 0.189 to 0.230 V at tt and 0.226 to 0.099 V at ss_cold (the high
side's command has its own inverter); zd_error up by 0.02 to 0.07 mA at every point; model_ip -0.064
to -0.101% at tt; bias_startup 80.8 to 124.3 ns at tt and 94.2 to 181.6 ns at ss_cold (the bias's
outputs come on one group at a time; limit 300 ns); phi1_time and max_on_time within 2%. The
stretch rows missed are ip_untrimmed at ss_cold and ff_hot (as before) and eta_300mv_model at
ff_hot. The plot below is the first cycle of the boost bench at tt in the CI run of 2048602, before
this landing's check phase, and doc/core_layout.png shows the drawn core.

![i_L and phases at tt](doc/boost_tt.png)

![timer core layout](doc/core_layout.png)

### Crossed corners

Each block's shortest bench ran once at seven crossings of the rated ranges (`make crossings`,
2026-12-21, extracted core, zero_detect with the trial guide, before CLK's wire load was added): ss at 70 C and 1.08 V; ff at 70 C and 1.08 V; ff at 0 C and 1.32 V;
sf and fs at 0 C and 1.08 V; ss with low R and C (bcs) at 0 C and 1.08 V; ff with high R and C
(wcs) at 70 C and 1.32 V. zero_detect ran at 50 and 300 mV (code 32), the sampled rows with two
mismatch samples.

| bench | result over the seven crossings |
|---|---|
| zero_detect | i_L at turn-off -0.53 to +1.17 mA; I_P 20.6 to 31.1 mA; blanking 42.6 to 102 ns against a ZD recovery of 0.4 to 6.4 ns; max(LX - V_O) up to 0.33 V |
| bias_start | 56.5 to 108 ns |
| vi_loop | main loop 64.2 to 82.4 deg, auto-zero loop 60.1 to 72.4 deg |
| cmp_loop | 57.6 to 93.0 deg |
| ls_offset | within -0.31 to +0.83 mV |
| cls_steps | no bad step |
| zd_offset | mean 0.35 to 2.0 mV over the crossings, highest at ss_hot_low (1.72 and 2.00 mV); listed in signoff/pending |
| on_time | met at all seven: at ss_cold_bcs, where the deck's operating point had failed and left V_I at 0 V, the deck now sets V_I's initial condition and gives phi1 1.35 us and an on-time margin of 1.14 (rerun 2026-12-21, schematic bias and delay line) |

### Run time

Nearly all of CI is ngspice runs of the whole macro, one thread a run, and a bench costs what its
runs' transistor cycles cost (about 100 s of one core each). The table gives each bench's runs and
minutes, summed over its runs (`python3 doc/run_times.py LABEL=build/signoff ...`, which takes a
run's minutes as its log's last write less its start). b7e88d5 is the last landing, pinned to two
cores (`taskset -c 0,1 bash .ci/run`, 2026-12-21). This landing's runs, each `.ci/run` in a clean
clone with an empty HOME on 2026-12-22, ran side by side: d177a90 pinned to two cores, stopped
unfinished after 109 minutes (its partly run benches count only their finished runs), and e82df37 (the same design with the
brown-out bench on the SPARSE solver) pinned to the other six.

| configuration | bench | runs, b7e88d5, 2 cores | minutes, b7e88d5, 2 cores | runs, d177a90, 2 cores, stopped | minutes, d177a90, 2 cores, stopped | runs, e82df37, 6 cores | minutes, e82df37, 6 cores |
|---|---|---|---|---|---|---|---|
| boost | slow_powerup | 1 | 8.4 | 4 | 9.1 | 4 | 58.2 |
| boost | trim | 3 | 36.1 | 3 | 45.0 | 3 | 45.7 |
| boost | zero_detect | 14 | 27.9 | 12 | 28.7 | 14 | 39.0 |
| boost | cycles | 6 | 28.6 | 6 | 34.6 | 6 | 35.8 |
| boost | powerup | 16 | 31.8 | 4 | 0.1 | 16 | 35.7 |
| boost | model | 3 | 17.2 | 3 | 27.7 | 3 | 30.6 |
| boost | boost | 3 | 18.7 | 3 | 22.6 | 3 | 25.1 |
| boost | second_edge | 3 | 6.8 | - | - | 4 | 16.5 |
| boost | efficiency | 3 | 11.2 | 3 | 17.0 | 3 | 15.7 |
| boost | vi_offset | 30 | 5.3 | - | - | 30 | 7.2 |
| boost | brownout | - | - | - | - | 3 | 6.6 |
| boost | timeout | - | - | - | - | 3 | 5.9 |
| boost | short_clk | 1 | 4.7 | - | - | 1 | 5.2 |
| boost | zd_offset | 30 | 3.0 | - | - | 30 | 4.6 |
| boost | ls_offset | 30 | 3.4 | 30 | 4.2 | 30 | 3.9 |
| boost | idle | 1 | 3.5 | 1 | 4.1 | 1 | 3.8 |
| boost | vo_reset_ramp | - | - | - | - | 3 | 3.3 |
| boost | flow | 1 | 2.9 | 1 | 2.2 | 1 | 2.6 |
| boost | cls_steps | 30 | 3.0 | - | - | 30 | 2.4 |
| boost | net_10mv | 1 | 2.7 | - | - | 1 | 2.0 |
| boost | idle_vi0 | 1 | 2.6 | - | - | 1 | 1.9 |
| boost | fault max_on_time_stack | 6 | 3.1 | - | - | 6 | 1.7 |
| boost | on_time | 3 | 1.3 | - | - | 3 | 1.4 |
| boost | bias_start | 3 | 0.9 | 3 | 1.1 | 3 | 1.2 |
| boost | vi_check | - | - | - | - | 3 | 0.9 |
| boost | vi_loop | 6 | 0.6 | 6 | 0.7 | 6 | 0.8 |
| boost | vi_check_threshold | - | - | - | - | 30 | 0.6 |
| boost | fault trim_keep_over_target | 2 | 0.3 | - | - | 2 | 0.3 |
| boost | logic | 1 | 0.4 | 1 | 0.3 | 1 | 0.2 |
| boost | cmp_loop | 3 | 0.0 | 3 | 0.1 | 3 | 0.1 |
| boost | fault ls_width_lost_zero | 4 | 0.0 | - | - | 4 | 0.0 |
| boost | switches | 3 | 0.0 | 3 | 0.0 | 3 | 0.0 |
| boost | vi_conv extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| boost | cls_array extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| boost | cmp_az extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| cls_array | drc | 1 | 0.7 | - | - | 1 | 0.5 |
| cls_array | cls_steps | 3 | 0.6 | - | - | 3 | 0.3 |
| cls_array | fault cls_unit_wrong_bit | 2 | 0.1 | - | - | 2 | 0.1 |
| cls_array | cls_array extraction and LVS | 1 | 0.0 | - | - | 1 | 0.0 |
| cmp_az | drc | 1 | 0.8 | - | - | 1 | 0.4 |
| cmp_az | cmp_delay | 3 | 0.9 | - | - | 3 | 0.3 |
| cmp_az | cmp_az extraction and LVS | 1 | 0.0 | - | - | 1 | 0.0 |
| vi_conv | vi_conv_offset | 30 | 3.7 | - | - | 30 | 5.2 |
| vi_conv | drc | 1 | 0.6 | - | - | 1 | 0.3 |
| vi_conv | vi_conv extraction and LVS | 1 | 0.0 | - | - | 1 | 0.0 |
| all | | 255 | 232.0 | 89 | 197.7 | 301 | 366.3 |

| run | cores | wall (min) | CPU-minutes | verdict |
|---|---|---|---|---|
| b7e88d5 | 2 | 116.5 | 229.5 | SIGNOFF PASS on all four configurations |
| d177a90 | 2 | stopped after 109 | not measured | unfinished (89 runs, 197.7 run-minutes done) |
| e82df37 | 6 (beside the run above) | 64.2 | 366.1 | boost SIGNOFF FAIL (ip_trimmed at tt and ss_cold, timeout_cycle at ss_cold); cls_array, cmp_az, vi_conv PASS |

This landing's rows did not come with cuts that pay for them, and CI is far over its budget: 366
CPU-minutes against 200, and, from the six-core run's minutes, about 185 minutes on two cores
against 100 (CI stops at 120). The largest increases are slow_powerup (three corners and a
late-reference case: 8.4 to 58 minutes, its ss_cold run stopping or running to its 40-minute
time-out), the model bench's second transistor cycle and idle tail (17 to 31), second_edge's four
two-cycle cases (6.8 to 16.5), and the check phase in every cycle (cycles 29 to 36, zero_detect 28
to 39, trim 36 to 46). signoff/pending (ci_time) keeps the item.

## Use

```
make boost    # the converter at typical: eta, I_P and each cycle's T_ON, plot in build/boost_tt.png
make test     # unit tests, the layouts, then every configuration through signoff (what CI runs)
```

`make sim BENCH=cycles CORNER=ss_cold` runs one bench at one corner while designing. `make layout`
draws the timer core's cells into build/gds, `make core-png` redraws doc/core_layout.png, and
`make crossings` runs each block's shortest bench at the crossed corners (outside CI). `make
curves` runs the model bench at the three corners and redraws the datasheet's curves with the
transistor points of the last whole signoff run in build/ (`make signoff` first); `make model`
builds the cycle model alone, and `make flow-png` runs the trim logic's flow and redraws
doc/trim_ctl_layout.png. After a whole run, `python3 doc/run_times.py now=build/signoff` prints
its run-time table.

The project needs these tools on the PATH: `signoff` (the sign-off command: only its last line
SIGNOFF PASS means signed off; SIGNOFF OPEN means every miss is on the pending list), ngspice 45
with its XSPICE d_cosim library, Icarus Verilog, Verilator 5 (the cycle model and the logic
bench), KLayout with Python, Magic and Netgen (signoff's LVS and extraction), Yosys and OpenROAD
with OpenROAD-flow-scripts under FLOW_HOME (the trim logic's flow), Python 3 with numpy, matplotlib
and pytest, and the ihp-sg13g2 kit under PDK_ROOT. `.ci/run` installs the Python packages and any
missing Debian package; the kit and OpenROAD-flow-scripts come with the machine.

## Files

| folder | contents |
|---|---|
| cells | one leaf block a file (power_stage, sequencer, dly, bias, vi_conv, vi_check, vo_reset, cls_array, cmp_az) and the macro top boost_ctl |
| layout | one KLayout script a drawn cell (cls_array, vi_conv, cmp_az), placing the kit's device cells |
| rtl | trim_ctl, the trim logic |
| model | the cycle model and the program that runs it at one corner |
| flow | the trim logic's configuration and constraints for the kit's stock OpenROAD flow |
| benches | ngspice decks, the shared off-chip network, the timestep guide, the command benches (trim, model, logic, flow), the logic's SystemVerilog benches and the wave measurement |
| signoff | the converter's configuration, the locked limits, one analog configuration a drawn cell, the crossed corners, and the list of open items (signoff/pending) |
| doc | the datasheet, the design review, the review status, design failures, plots and their generators |
| tests | unit tests of the measurement code; tests/cases holds their inputs, tests/faults the planted faults |
