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
to 16.8 us over the three corners), and a maximum high-side time a high side that zero detection
does not. A CLK edge during a cycle never ends a low or a high side: it is held, and its cycle
follows the running one. A level reset referenced to V_REF holds the converter off until V_O rises
through 1.01 to 1.07 V (over the corners, reset cell alone, schematic) with V_REF valid, and resets
it as V_O falls through 0.93 to 0.97 V. The timer core (cls_array, vi_conv, cmp_az) is drawn from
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

Figures from the CI run of commit b7e88d5 on 2026-12-21 (.ci/run in a clean clone, signoff run on every configuration); every figure is from the schematic unless the last column says otherwise.

| row | limit | unit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| ip_trimmed | 22.5 to 27.5 | mA | 24.38 | 24.53 | 24.67 | schematic |
| eta_100mv_typ | >= 65 | % | 80.75 | not run | not run | schematic |
| eta_100mv | >= 55 | % | 80.75 | 82.27 | 62.83 | schematic |
| zd_error | -3 to 3 | mA | 0.4509 | -0.7618 | 1.149 | schematic |
| ls_offset | -2 to 2 | mV | 0.247 to 0.559 (3sigma, 30 samples) | not run | not run | schematic |
| idle_current | <= 0.5 | uA | 0.185 | not run | not run | schematic |
| cycles_50mv | <= 0 | periods | 0 | 0 | 0 | schematic |
| model_ip | -5 to 5 | % | -0.064 | -0.086 | -0.062 | schematic |
| boost_tt | >= 65 | % | 86.59 | not run | not run | schematic |
| boost | >= 55 | % | 86.59 | 87.17 | 72.4 | schematic |
| vi_loop_pm | >= 60 | deg | 68.15 | 71.22 | 65.73 | schematic |
| cmp_loop_pm | >= 45 | deg | 86.2 | 58.54 | 92.6 | configured |
| bias_startup | <= 300 | ns | 80.75 | 94.2 | 56.91 | schematic |
| logic_bench | <= 0 | checks | 0 | not run | not run | configured |
| logic_reset | <= 0 | outputs | 0 | not run | not run | configured |
| flow_setup | >= 0 | ns | 1.637 | not run | not run | configured |
| flow_hold | >= 0 | ns | 0.0955 | not run | not run | configured |
| flow_violations | <= 0 | violations | 0 | not run | not run | configured |
| eta_300mv_model | >= 85 (stretch) | % | 89.07 | 89.01 | 77.78 | schematic |
| cycles_30mv | <= 0 (stretch) | periods | 0 | 0 | 0 | schematic |
| ip_untrimmed | 22.5 to 27.5 (stretch) | mA | 26.14 | 30.34 | 22.3 | schematic |
| ls_r_on | <= 0.3 | ohm | 0.199 | 0.2341 | 0.2007 | schematic |
| slow_powerup | <= 0 | runs | 0 | not run | not run | schematic |
| powerup_clear | <= 0 | states | 0 | not run | not run | schematic |
| upset_restart | <= 0 | states | 0 | not run | not run | schematic |
| short_clk | <= 0 | periods | 0 | not run | not run | schematic |
| boost_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| efficiency_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| lx_overshoot | <= 0.4 | V | 0.1893 | 0.2258 | 0.2679 | schematic |
| cls_steps | <= 0 | steps | 0 (worst of 30 samples) | not run | not run | configured |
| second_edge | <= 0 | cases | 0 | not run | not run | schematic |
| code_ends | -3 to 3 | mA | 0.3157 | not run | not run | schematic |
| idle_vi0 | <= 2 | uA | 1.241 | not run | not run | schematic |
| net_10mv | <= 0 | periods | 0 | not run | not run | schematic |
| vi_offset | -2 to 2 | mV | -0.789 to 1.15 (3sigma, 30 samples) | not run | not run | schematic |
| zd_offset | -2 to 2 | mV | 0.928 to 1.48 (3sigma, 30 samples) | not run | not run | schematic |
| vi_az_loop_pm | >= 45 | deg | 62.57 | 63.51 | 60.54 | schematic |
| phi1_time | 1 to 3 | us | 1.665 | 2.062 | 1.271 | schematic |
| max_on_time | >= 1 | ratio | 1.237 | 1.366 | 1.104 | schematic |

In every converter run and in the model bench, cls_array, vi_conv and cmp_az are simulated from
their extracted layouts and the other cells from their schematics; signoff labels such a mixed run
"schematic", and a run of drawn cells or of the logic alone "configured". model_ip holds the cycle
model's I_P against one transistor cycle of the same run, and eta_300mv_model is the model's own
figure. The logic and flow rows have no analog corner: the logic bench made 190 checks over eight
plants and the reset test 6, and the flow timed the routed trim logic (227 cells, 9,435 um2 of
core) at its slow and fast libraries with a 5% derate (setup 1.637 and 1.857 ns, hold 0.310 and
0.096 ns) with no routing violation. The run ended SIGNOFF PASS on every configuration. Against the CI run of
2048602, whose figures the last landing printed, every figure is the same to the digits printed
here but lx_overshoot at ss_cold (0.2258 against 0.2260 V), a peak that KLU's timepoints sample
0.25 mV lower; ls_r_on is new. The
stretch rows missed are ip_untrimmed at ss_cold and ff_hot (trimming brings I_P to 24.4 to 24.7 mA
with codes 24, 10 and 45) and eta_300mv_model at ff_hot, where the controller's draw (2.3 uA in
idle, about 100 uA through each phase) costs most. The three planted faults in boost.toml were
caught: max_on_time_stack by max_on_time, ls_width_lost_zero (the low-side switch a tenth of its
width) by ls_r_on, and trim_keep_over_target by logic_bench. The same slip moves the model: the
model bench on a patched copy at tt (`signoff sim`, 2026-12-21) gave r_ls 2.38 ohm against 0.199,
the model's I_P 22.69 mA against 26.12 and its efficiency at 100 mV 52.7% against 80.5%. Each
drawn cell's own configuration ended SIGNOFF PASS in the same run, with zero DRC errors, an LVS match and its row met, and the
cls_array layout fault caught by LVS. The datasheet (doc/datasheet.md) gives the model's sweep, its
parameters and the tester procedure; the plot below is the first cycle of the boost bench at tt in
the CI run of 2048602, and doc/core_layout.png shows the drawn core.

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

Nearly all of CI is ngspice runs of the whole macro, one thread a run. A transistor cycle costs
about 100 s of one core (some 3,600 timepoints with about 550 PSP transistors, about 70% of the
time in the transistor model and the maths it calls), so a bench costs what its runs' cycles
cost. The table gives each bench's runs and minutes, summed over its runs
(`python3 doc/run_times.py LABEL=build/signoff ...`, which takes a run's minutes as its log's last
write less its start). f9e7a6b is the last landing and b7e88d5 this change, each run by `.ci/run`
in a clean clone with an empty HOME on 2026-12-21: f9e7a6b pinned to four cores while a trial run
and single runs used the other four, b7e88d5 on all eight and again pinned to two
(`taskset -c 0,1 bash .ci/run`).

| configuration | bench | runs, f9e7a6b, 4 cores | minutes, f9e7a6b, 4 cores | runs, b7e88d5, 8 cores | minutes, b7e88d5, 8 cores | runs, b7e88d5, 2 cores | minutes, b7e88d5, 2 cores |
|---|---|---|---|---|---|---|---|
| boost | trim | 3 | 42.1 | 3 | 35.4 | 3 | 36.1 |
| boost | powerup | 16 | 29.1 | 16 | 27.6 | 16 | 31.8 |
| boost | cycles | 6 | 49.3 | 6 | 22.0 | 6 | 28.6 |
| boost | zero_detect | 14 | 24.7 | 14 | 25.5 | 14 | 27.9 |
| boost | boost | 3 | 21.4 | 3 | 15.4 | 3 | 18.7 |
| boost | model | 3 | 14.5 | 3 | 12.3 | 3 | 17.2 |
| boost | efficiency | 3 | 12.8 | 3 | 12.7 | 3 | 11.2 |
| boost | slow_powerup | 1 | 8.2 | 1 | 6.8 | 1 | 8.4 |
| boost | second_edge | 3 | 7.5 | 3 | 6.7 | 3 | 6.8 |
| boost | vi_offset | 30 | 7.3 | 30 | 6.1 | 30 | 5.3 |
| boost | short_clk | 1 | 4.5 | 1 | 4.2 | 1 | 4.7 |
| boost | idle | 1 | 3.1 | 1 | 2.6 | 1 | 3.5 |
| boost | ls_offset | 30 | 3.1 | 30 | 2.5 | 30 | 3.4 |
| boost | fault max_on_time_stack | 6 | 2.3 | 6 | 1.2 | 6 | 3.1 |
| boost | cls_steps | 30 | 3.3 | 30 | 3.2 | 30 | 3.0 |
| boost | zd_offset | 30 | 4.9 | 30 | 3.5 | 30 | 3.0 |
| boost | flow | 1 | 2.9 | 1 | 2.2 | 1 | 2.9 |
| boost | net_10mv | 1 | 2.8 | 1 | 2.6 | 1 | 2.7 |
| boost | idle_vi0 | 1 | 2.7 | 1 | 2.3 | 1 | 2.6 |
| boost | on_time | 3 | 1.7 | 3 | 1.3 | 3 | 1.3 |
| boost | bias_start | 3 | 1.2 | 3 | 0.9 | 3 | 0.9 |
| boost | vi_loop | 6 | 0.6 | 6 | 0.5 | 6 | 0.6 |
| boost | logic | 1 | 0.4 | 1 | 0.3 | 1 | 0.4 |
| boost | fault trim_keep_over_target | 2 | 0.3 | 2 | 0.2 | 2 | 0.3 |
| boost | cmp_loop | 3 | 0.1 | 3 | 0.1 | 3 | 0.0 |
| boost | fault ls_width_lost_zero | 7 | 21.4 | 4 | 0.0 | 4 | 0.0 |
| boost | switches | - | - | 3 | 0.0 | 3 | 0.0 |
| boost | cls_array extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| boost | vi_conv extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| boost | cmp_az extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| cls_array | drc | 1 | 0.6 | 1 | 0.4 | 1 | 0.7 |
| cls_array | cls_steps | 3 | 0.6 | 3 | 0.2 | 3 | 0.6 |
| cls_array | fault cls_unit_wrong_bit | 2 | 0.1 | 2 | 0.1 | 2 | 0.1 |
| cls_array | cls_array extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| cmp_az | cmp_delay | 3 | 0.5 | 3 | 0.3 | 3 | 0.9 |
| cmp_az | drc | 1 | 0.4 | 1 | 0.3 | 1 | 0.8 |
| cmp_az | cmp_az extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| vi_conv | vi_conv_offset | 30 | 12.7 | 30 | 3.6 | 30 | 3.7 |
| vi_conv | drc | 1 | 0.5 | 1 | 0.4 | 1 | 0.6 |
| vi_conv | vi_conv extraction and LVS | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| all | | 255 | 287.5 | 255 | 203.3 | 255 | 232.0 |

| run | cores | wall minutes | CPU-minutes (user plus system) |
|---|---|---|---|
| f9e7a6b | 4 (beside other runs) | 80.3 | 276.2 |
| b7e88d5 | 8 | 27.3 | 203.4 |
| b7e88d5 | 2 | 116.5 | 229.5 |

Every run ended SIGNOFF PASS on all four configurations. On 8 cores CI is within its 30-minute
aim and 2% over its 200 CPU-minutes. Pinned to two cores it took 116.5 minutes, over the
100-minute aim and 3.5 minutes inside CI's 120-minute stop: its runs took 14% more minutes than
the same runs on 8 cores, and there is no room for new rows (signoff/pending, ci_time). The cuts,
with every row, corner and sample kept:
- The converter runs use the KLU solver (`.option klu` in benches/offchip.inc): about 6% less time
  in a pair of runs pinned to a core each, with the same timepoints. The block benches keep SPARSE
  1.3, because KLU's operating points failed at ss_cold (doc/failures.md).
- The fault ls_width_lost_zero is caught by the new row ls_r_on (the power stage alone, two
  operating points a corner) instead of eta_100mv, which reran the efficiency bench at three
  corners on one core (21 minutes).
- The trim's measuring run ends after the first cycle at the found code instead of measuring the
  second: ip_trimmed is the same at every corner to the 0.001 mA that the bench prints.
- The cycles bench runs two periods instead of four: a first cycle from power-up and one after a
  whole period with 50 us of CLK high. In f9e7a6b's run periods 3 and 4 gave the verdicts of
  period 2 and its T_phi1 within 0.1 ns, while T_ON drifted by at most 1.1% a period as V_I
  settled. This is the largest cut (27 minutes, KLU included).
- vi_conv's own offset bench takes 10 ns steps and a 4.5 us second run, as the converter's
  vi_offset bench does: every sample's offset within 0.0024 mV, 12.7 to 3.6 minutes.

Each bench keeps signoff's time-out of 30 minutes a run, or its own (trim 45, slow_powerup 40,
model and flow 20). The longest runs of the 2-core run were the trim at 12.9 minutes a corner
(search and measuring run), slow_powerup 8.4, boost 6.8 and the model bench 6.5, so every bench
has at least three times its longest run. Options tried and not used are in doc/failures.md
(CI run time).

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
