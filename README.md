# boost_ctl

boost_ctl is a hard macro for a wireless sensor chip: the control core and power switches of a
discontinuous-mode inductive boost converter that lifts a thermoelectric generator's 50 to 300 mV
onto a 1.2 V storage rail, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), supplied from that rail.
Each rising CLK edge (10 kHz) starts one cycle. The low side conducts until a timer ends it: a
current g*V_I charges C_LS to V_REF, so T_ON = C_LS*V_REF/(g*V_I) and the peak inductor current
I_P = C_LS*V_REF/(g*L) is 25 mA whatever V_I and V_O are. The high side then passes the energy to
the storage until a zero-detect comparator sees the inductor current reach zero. C_LS is trimmed at
test by the trim_ctl logic, which counts T_ON in 100 MHz cycles and binary-searches a 6-bit code.

vi_conv and both comparators are auto-zeroed in phi1, while the converter is idle. A V_I check
skips the cycle before the low side when V_I is below its threshold (16.6 mV at tt in a DC sweep
of the cell alone, schematic), so the macro stays idle at zero input, and a maximum on-time ends a
low side that the timer does not (10.1 to 16.7 us over the three corners, on_time bench). A
level-sensing reset holds act, the low side and the high side off on a slow power-up until V_O
passes its threshold (0.81 V at tt in the slow_powerup bench; 0.52 to 1.0 V over the corners in
ramp runs of the reset cell alone, schematic). The timer core (cls_array, vi_conv, cmp_az) is drawn
from the kit's device cells, and every row simulates those three cells from their extracted
layouts.

A real-number SystemVerilog model of one cycle (model/boost_cycle.sv, run in Verilator) takes its
parameters from block simulations at each corner and is held against one transistor cycle; it
gives the efficiency sweep from 20 to 300 mV. trim_ctl has a self-checking bench around the model,
a reset test in Icarus, and goes through the kit's stock OpenROAD flow. doc/datasheet.md is the
macro's datasheet, with the tester procedure for the trim.

```
 V_G --3R--+-- VI -----------------------------+------------------------+ damping switch (idle)
           |100uF   L 10uH + 0.1R              |                        |
           +--------UUU------ LX ---+----------|----[power_stage]-------+
                                    |          |    LS NMOS, HS PMOS, tapered drivers, LX-sensed HS turn-on
   VO (storage 1 mF) ---------------+          |        ^ ls_cmd  ^ hs_cmd  ^ damp
   CLK --edge--> [sequencer] ------------------+--------+---------+
          ^ vo_low ^ tap, done, limit ^ lsoff  ^ zout   ^ vi_low
     [vo_reset]  [dly]        [cmp_az LS]  [cmp_az ZD] <- VO, LX, threshold step
                  ^ bias       ^ CLS vs VREF           [vi_check] <- VI
                 [bias] --> currents to dly, both cmp_az, vi_conv, vi_check
                 [vi_conv] -- g*V_I --> CLS = [cls_array] <- TRIM[5:0] <- trim_ctl (SV)
                                                   LSMON (LS gate copy) ------^
```

## Results

Figures from the CI run of commit 2048602 on 2026-12-21 (.ci/run in a clean clone, signoff run on every configuration); every figure is from the schematic unless the last column says otherwise.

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
| slow_powerup | <= 0 | runs | 0 | not run | not run | schematic |
| powerup_clear | <= 0 | states | 0 | not run | not run | schematic |
| upset_restart | <= 0 | states | 0 | not run | not run | schematic |
| short_clk | <= 0 | periods | 0 | not run | not run | schematic |
| boost_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| efficiency_cycles | <= 0 | periods | 0 | 0 | 0 | schematic |
| lx_overshoot | <= 0.4 | V | 0.1893 | 0.226 | 0.2679 | schematic |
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
0.096 ns) with no routing violation. The run ended SIGNOFF PASS on every configuration. The
stretch rows missed are ip_untrimmed at ss_cold and ff_hot (trimming brings I_P to 24.4 to 24.7 mA
with codes 24, 10 and 45) and eta_300mv_model at ff_hot, where the controller's draw (2.3 uA in
idle, about 100 uA through each phase) costs most. The three planted faults in boost.toml were
caught: max_on_time_stack by max_on_time, ls_width_lost_zero (the low-side switch a tenth of its
width) by eta_100mv, and trim_keep_over_target by logic_bench. Each drawn cell's own configuration
ended SIGNOFF PASS in the same run, with zero DRC errors, an LVS match and its row met, and the
cls_array layout fault caught by LVS. The datasheet (doc/datasheet.md) gives the model's sweep, its
parameters and the tester procedure; the plot below is the first cycle of the boost bench at tt in
this run, and doc/core_layout.png shows the drawn core.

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

The CI run of the table (`.ci/run` in a clean clone of commit 2048602, empty HOME, 2026-12-21)
took 75.1 minutes on 8 cores and 485 CPU-minutes (user plus system), and ended SIGNOFF PASS on
all four configurations. The run of commit 3ba2d66 just before it, with the same benches and rows
and without the wire loads added in 2048602, took 54.8 minutes and 344 CPU-minutes, and the run of
9179998, before the model, logic and flow benches, 34.1 minutes and 257 CPU-minutes. The machine
accounts for part of the spread: the zero_detect run at tt and 200 mV (3,620 timepoints in both)
took 3.2 minutes alone after the CI run and about 7.5 minutes inside it, among seven other runs.
In 2048602's run the boost configuration's rows took 55.7 minutes, its three faults 12.3 minutes
(the eta_100mv fault reruns the efficiency bench at three corners), and the three drawn cells'
configurations the rest. In that run the model bench took 8 to 10 minutes of one core at each
corner (3 to 4 of them the transistor cycle), the flow 4.2 minutes on two cores, and the logic
bench and reset test about 20 seconds with their builds. CI stays over its 30-minute aim, and
over the 120-minute stop on a 2-core machine; see signoff/pending.

Before the model and logic benches, the development run at df1a06a took 35.9 minutes on 8 cores
and 238 CPU-minutes (`time signoff run signoff/boost.toml`, nothing else running), against 66
minutes and 398 CPU-minutes for the development run before it. By bench, in CPU-minutes:
cycles 46, trim 45, powerup 32, zero_detect 29, boost 18, efficiency 14, second_edge 10,
vi_offset 8, slow_powerup 7, short_clk 5, zd_offset 5, cls_steps 4, the rest under 4 each.

What made the converter runs cheaper, with every row and corner kept:
- The timestep guide (benches/guide.inc) sets its 20 ns breakpoints only before each CLK edge and
  while act is high and LSMON low, that is through phi1 and the high side; it reads act and LSMON
  as voltages and drives only its own resistors. The old guide held them for 14 us after every
  edge, through the low side's on-time and, at high V_I, 8 us of idle. A zero_detect run at
  200 mV now takes 3,625 timepoints against 5,596.
- CLK's route now carries its wire load (20 fF) in boost_ctl. Without it, guides that ended
  earlier than the old one stopped runs a nanosecond into a CLK edge (doc/failures.md).
- The single-cycle runs (zero_detect, powerup, second_edge, the trim's measuring run) end a few
  microseconds after their cycle instead of at a fixed 12 us or a whole period.
- The offset benches take 5 to 10 ns steps (CLS and LX are straight ramps at the trip), which gave
  the same offsets within 0.002 mV at a third of the run time.
Looser tolerances were tried and not used: trtol=7 stopped half of 29 trial runs with "timestep
too small", and reltol=1e-3 lost the zero crossing (doc/failures.md).

What remains: the time of a converter run now goes to the switching
events themselves: the uic start, the start and end of phi1 and the two LX edges of the high side
take nearly 90% of a cycle's timepoints (zero_detect at 200 mV), at steps down to 0.05 ns. With the present guide,
trtol=2 and 3 (26 zero_detect runs over the three corners) and Newton iteration limits of 20 to 100
(6 runs) gave exactly the timepoints of trtol=1 and the default limit, so neither sets those steps now.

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
doc/trim_ctl_layout.png.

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
