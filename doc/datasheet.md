# boost_ctl datasheet

boost_ctl is a hard macro in IHP SG13G2 that holds the control core and the power switches of a
discontinuous-mode inductive boost converter. It lifts a thermoelectric generator's 50 to 300 mV
onto a 1.2 V storage rail (V_O), from which the macro itself is supplied. It is built from sg13_lv
MOS devices, rppd resistors and cap_cmim capacitors.

The peak inductor current is set by a timer. While the low side conducts, a current g*V_I charges
the capacitor C_LS from zero, and the low side turns off when C_LS reaches V_REF. The on-time is
therefore T_ON = C_LS*V_REF/(g*V_I), and the peak current I_P = V_I*T_ON/L = C_LS*V_REF/(g*L)
does not depend on V_I or V_O to first order. The nominal I_P is 25 mA. C_LS is a fixed cap_cmim
part plus a 6-bit binary-weighted array, and its code is found at test by the trim logic trim_ctl,
which counts T_ON in 100 MHz cycles at V_I = 200 mV.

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

## Operation

Each rising CLK edge requests one cycle. The request first runs the V_I check with only the bias
core and the check's own current on; phi1 starts only when V_I passes. The comparators and vi_conv
are auto-zeroed in phi1, before the low side turns on and while no current flows in the inductor.
Between cycles the bias, both comparators, vi_conv and the V_I check are switched off. The times
in the table come from run C (see "Electrical characteristics"), as ranges over the three corners
or at tt, except the check's, which come from the development runs of the vi_check bench
(schematic, signoff sim, 2026-12-21).

| phase | starts at | what happens | ends at |
|---|---|---|---|
| check | rising CLK edge, with act low | act rises; the bias core and vi_check start; vi_check reads "skip" until its own window has passed | ready, 0.26 to 0.43 us after the edge: go rises if V_I is above the threshold (14.6 to 20.1 mV over the corners), else act falls |
| phi1 | go | the other bias outputs start one group at a time, vi_conv and both comparators auto-zero, C_LS is held at zero | the delay line's done, after T_phi1 = 1.27 to 2.06 us |
| low side | done | the damping switch opens, the low side turns on and g*V_I charges C_LS | C_LS reaches V_REF (T_ON is about 1.24 us at 200 mV after the trim, at tt), or the maximum on-time (10.1 to 16.8 us) |
| high side | low-side gate off | the high side turns on as LX rises, and after a blanking time (57 to 79 ns over the three corners) the zero-detect comparator watches LX - V_O | LX - V_O falls to the comparator's threshold, with i_L within 3 mA of zero; or the maximum high-side time (0.53, 0.68 and 0.40 us at tt, ss_cold and ff_hot, row max_hs_time, CI run of 86e6883), which also ends at once a high side with no low side before it in this phi1 |
| idle | end of the high side | act falls and the bias, comparators and vi_conv switch off, while the damping switch (about 1 kohm) holds LX at V_I | the next request |

A CLK edge that comes while a cycle runs never ends the low or the high side: it is held, and
its cycle starts about 0.2 us after the running one ends (row second_edge, with edges in phi1,
0.1 and 0.5 us into the low side and in the high side). An edge within about 45 ns of the one that
started the cycle joins that cycle. At V_I = 0 a request costs only the check, about 2.9 pC at tt
(row vi_check_charge).

**Reset and V_REF.** The level reset holds the converter off until three things hold: its
threshold detector has released (V_O above about 0.4 V), 3/7 of V_O exceeds V_REF, and V_REF is
above a minimum (0.15 to 0.32 V over the corners). It releases as V_O rises through 1.003 to
1.016 V and resets as V_O falls through 0.944 to 0.961 V (vo_reset_ramp, schematic, development
runs of 2026-12-22 on the landed cell): at or above 0.94 V, the lowest V_O at which one converter
cycle was whole at ss_cold. It draws 73 to 165 nA when released. V_REF must be valid (0.4 V)
before V_O first reaches 1.0 V, before V_O starts to rise where V_O can rise faster than in 2 ms,
and whenever the converter is to run: while V_REF is absent or low the macro stays in reset on a
V_O rise as slow as row reset_no_vref's (2 ms). A fast V_O rise with V_REF absent releases the
reset briefly, well below the rising trip, and a CLK edge in that time starts a cycle. Once V_REF
passes its minimum, the reset releases if V_O is above the rising trip (rows reset_late_vref,
reset_no_vref, slow_powerup_late_vref). A V_O that sags under the falling trip resets the converter; it runs again
once V_O rises through the rising trip.

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| vo | supply | 1.08 to 1.32 V | storage rail, high-side source and supply of all circuits in the macro |
| vss | ground | 0 V | low-side source and circuit ground |
| lx | inout | 0 V to V_O | switch node, to the inductor; up to 0.33 V above V_O in the dead time (lx_overshoot_zd and the crossed corners), and about a diode drop below ground after a high side that ends on reverse current (down to -0.364 V in zero_detect at ss_cold and 50 mV, CI run of 68c15e4, schematic) |
| vi | input | 50 to 300 mV | V_I at the input capacitor: vi_conv's and the V_I check's input, and the damping switch's far end |
| vref | input | 0.4 V | timer reference, loaded by the low-side comparator's sampling charge and the level reset's gates (no DC current); must be valid before V_O first reaches 1.0 V, and before V_O starts to rise where V_O can rise faster than in 2 ms |
| clk | input | V_O logic | cycle request, rising edge, 10 kHz |
| trim5 to trim0 | input | V_O logic | C_LS code from trim_ctl's code[5:0], trim5 the most significant bit |
| lsmon | output | V_O logic | copy of the low-side gate, high during T_ON, to trim_ctl's ls_mon (20 fF load in the benches) |

The trim logic trim_ctl is a separate SystemVerilog block (rtl/trim_ctl.sv), placed and routed in
the kit's standard cells.

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | count clock, 100 MHz, needed only during the trim |
| rst_n | input | 1 | asynchronous reset, active low, released through a two-flop synchroniser on clk |
| trim_en | input | 1 | high: trim search; low: code follows code_in |
| req | input | 1 | cycle request, the same signal as boost_ctl's clk |
| ls_mon | input | 1 | boost_ctl's lsmon |
| target | input | 8 | count that T_ON should reach, 125 for 1.25 us |
| code_in | input | 6 | stored code, used with trim_en low |
| code | output | 6 | C_LS code to trim5 to trim0 |
| count | output | 8 | clk cycles counted while ls_mon was high in the last closed cycle, saturating at 255 |
| done | output | 1 | high once the search has decided all six bits |

req and ls_mon pass two-flop synchronisers. The request synchroniser resets high, so a reset
released while CLK is high is not read as a request edge. In normal mode code is a plain
multiplexer from code_in, so the stored code reaches the macro with no clock running.

## Off-chip parts and bench signals

The macro expects the following parts and signals, and the benches provide them in this form.

| item | value |
|---|---|
| inductor | 10 uH with 0.1 ohm series resistance, between VI and LX |
| input capacitor | 100 uF on VI, fed by the generator model |
| generator model | a voltage source behind 3 ohm, set so that V_I averages the row's V_I |
| storage | 1 mF on VO, starting at V_O |
| reference | V_REF = 0.4 V, driven through 1 kohm |
| cycle request | CLK at 10 kHz, 50% duty, 2 ns edges through 100 ohm |
| count clock | 100 MHz on trim_ctl's clk, during the trim only |

The two large capacitors carry 10 mohm of series resistance in the benches.

## Ratings

| parameter | min | max | unit |
|---|---|---|---|
| V_O | 1.08 | 1.32 | V |
| temperature | 0 | 70 | C |
| V_I | 50 | 300 | mV |

The benches run at three corners, which cover the ratings at their ends.

| corner | process | temperature | V_O | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 27 C | 1.2 V | typical |
| ss_cold | slow | 0 C | 1.08 V | high R and C |
| ff_hot | fast | 70 C | 1.32 V | low R and C |

The shortest bench of each block was also run once at seven crossings of the rated ranges, and the
README's section "Crossed corners" lists what those runs showed.

### Behaviour outside normal operation

Figures in this section come from the development runs of this landing (`signoff sim`, one bench
at one corner, cls_array, vi_conv and cmp_az from their layouts, the other cells from their
schematics, 2026-12-21 and 22) unless they name run C.

**Zero and very low input.** A request first runs the V_I check alone: below its threshold (16.7 mV
at tt, 14.6 mV at ss_cold, 20.1 mV at ff_hot in a DC sweep; 13.3 to 19.1 mV over 30 mismatch
samples at tt) the cycle ends after the check, and phi1 never starts. The check reads "skip" while
it is off and until its window has passed, so V_I = 0 and 10 mV never pass at any corner (rows
vi_check_zero, vi_check_10mv). With the generator at 0 V the macro draws 0.197 uA on average from
V_O at tt (row idle_vi0, limit 0.5 uA; 0.205 uA in the CI run of e82df37), 0.080 uA at ss_cold and 3.16 uA at ff_hot, where leakage
dominates (those two recorded once, not bound). At 10 mV no period conducts (row net_10mv, tt).

**Between the threshold and 30 mV.** There the timer's T_ON can exceed the maximum on-time, which
then ends the low side, and the high side and zero detection close the cycle as usual. At 20 mV and
code 63 the maximum on-time ends the low side and the cycle closes whole (row timeout_cycle): T_ON
13.54 and 10.14 us, the high side off at +0.011 and +0.79 mA, and a net charge into storage of
+0.90 and -0.07 nC at tt and ff_hot in the CI run of e82df37; at ff_hot such a cycle costs slightly
more than it brings. At ss_cold that CI run stopped at the maximum on-time's trip ("timestep too
small"); with the bench on the SPARSE solver since, a development run gives a whole cycle there
(16.85 us, -0.777 mA, +1.82 nC).

**Slow power-up and brown-out.** The level reset (see "Operation") holds act, the low side and the
high side off below its trip. With V_O ramping from 0 to the corner's V_O in 1 ms and CLK running,
the reset released at 874.7 us and V_O 1.038 V at tt, with the inductor current under 0.09 mA and
the draw from V_O under 1.46 uA in any 1 us before it, and every period after it held one whole
cycle (row slow_powerup; slow_powerup_late_vref, tt, with V_REF arriving at 0.95 ms, released at
957.7 us). The row binds every corner and is missed at the other two (see "Open items"): at ss_cold the
reset released at 1005.5 us (V_O 1.074 V), leaving one whole period before the run's end where two are
asked for, and at ff_hot the draw before the release reached 5.13 uA in 1 us against 5 uA.
A single cycle at a fixed V_O of 0.98 V, just above the falling trip, is whole at every corner (row
brownout): at ss_cold the high side turned off at -0.53 mA with LX 0.11 V over V_O.

**Power-up in any latch state.** With the power-on capacitor empty, no inductor current flows
before the first edge and one whole cycle follows it (row powerup_clear, tt). The bench's upset
states, among them a high side on at zero current, do not yet hold at the start of a run (see
"Open items"), so rows powerup_clear and upset_restart show the cycle from the cleared state only.

**A second CLK edge inside a cycle.** It is held (see "Operation"): every high-side turn-off in the
run stays within 3 mA and LX within 0.4 V of V_O, and the held request gives one whole cycle after
the running one ends (row second_edge at tt, edges 1, 2.13, 2.53 and 3.49 us after the first, that
is in phi1, 0.1 and 0.5 us into the low side and in the high side: every turn-off within 0.33 mA,
LX - V_O at most 0.229 V, CI run of e82df37).

**Short CLK pulses.** Only the rising edge requests a cycle, so 20 ns CLK pulses give one whole
cycle a period, as the 50% duty clock does (row short_clk, tt).

**Maximum on-time.** A fourth delay stage ends a low side that the timer does not end, after 10.1 to
16.8 us over the three corners. At 30 mV and code 63, which give a longer T_ON than any rated case,
the maximum on-time is 1.10 to 1.37 times T_ON (row max_on_time, run C), so it does not end a cycle
in the rated range.

The rows second_edge, powerup_clear, upset_restart and short_clk were not run at ss_cold and
ff_hot, as they are cases of the sequencer's logic. V_I = 0 was not run with a mismatch sample of
vi_conv.

## Electrical characteristics

Every figure in the table but ls_r_on comes from run C, the CI run (`.ci/run` in a clean clone)
of commit 2048602 on 2026-12-21, which ran `signoff run` on every configuration and ended SIGNOFF
PASS. In
its converter benches and the model bench, cls_array, vi_conv and cmp_az (the drawn timer core) are
simulated from their extracted layouts and the other cells from their schematics. signoff labels
such a run "schematic", and that is the label used here. The rows cmp_loop_pm and cls_steps
simulate drawn cells alone and are marked "extracted". The model rows compare the cycle model with
one transistor cycle of the same run, and the logic and flow rows come from the trim logic's own
benches in that run. Run D, the CI run of commit b7e88d5 on the same day (SIGNOFF PASS on every
configuration), gave every figure of the table to the digits printed here but lx_overshoot at
ss_cold (0.2258 V), and added the row ls_r_on. Unless a row says otherwise, the converter runs at
code 32 (untrimmed), and efficiency is the energy into storage less all controller energy from
V_O, over the energy from V_I. It is taken over the periods after the first, which settles the
auto-zero capacitors.

**This table predates the check-first cycle.** Its figures come from runs C and D, before this
landing's redesign of the sequencer, the V_I check, the bias and the level reset. The CI run of
e82df37 (2026-12-22) gives the present design's figures in the README's "Results", with every
value that moved by more than 0.1% listed there; its new rows (the V_I check, the level reset, the
brown-out and timeout cycles, the model at 50 mV, LX on the zero_detect runs) are in that table
only. That run gave no trimmed I_P at tt and ss_cold (see "Open items").

| row | what it is | limit | unit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| ip_trimmed | I_P at 200 mV, trimmed at 27 C and 1.2 V, measured at the corner | 22.5 to 27.5 | mA | 24.38 | 24.53 | 24.67 | schematic |
| eta_100mv_typ | efficiency at 100 mV, period 2 of a two-period run, typical | >= 65 | % | 80.75 | not run | not run | schematic |
| eta_100mv | efficiency at 100 mV, period 2 of a two-period run | >= 55 | % | 80.75 | 82.27 | 62.83 | schematic |
| boost_tt | efficiency at 200 mV, periods 2 and 3 of a three-period run, typical | >= 65 | % | 86.59 | not run | not run | schematic |
| boost | efficiency at 200 mV, periods 2 and 3 of a three-period run | >= 55 | % | 86.59 | 87.17 | 72.4 | schematic |
| zd_error | i_L at high-side turn-off, worst of 50, 100, 200 and 300 mV | -3 to 3 | mA | 0.4509 | -0.7618 | 1.149 | schematic |
| code_ends | i_L at high-side turn-off at codes 0 and 63, 200 mV | -3 to 3 | mA | 0.3157 | not run | not run | schematic |
| lx_overshoot | largest LX - V_O in the boost bench | <= 0.4 | V | 0.1893 | 0.226 | 0.2679 | schematic |
| idle_current | draw from V_O between cycles, 27 C | <= 0.5 | uA | 0.185 | not run | not run | schematic |
| ls_r_on | low-side switch at 10 mA, power stage alone (run D) | <= 0.3 | ohm | 0.199 | 0.2341 | 0.2007 | schematic |
| cycles_50mv | periods at 50 mV without one whole cycle ending at zero detection and positive net charge (four periods in run C, two in run D) | <= 0 | periods | 0 | 0 | 0 | schematic |
| boost_cycles | bad periods of the boost bench | <= 0 | periods | 0 | 0 | 0 | schematic |
| efficiency_cycles | bad periods of the efficiency bench | <= 0 | periods | 0 | 0 | 0 | schematic |
| ls_offset | low-side comparator offset after auto-zero, 3 sigma band of 30 samples | -2 to 2 | mV | 0.247 to 0.559 | not run | not run | schematic |
| zd_offset | zero-detect comparator offset after auto-zero, 3 sigma band of 30 samples | -2 to 2 | mV | 0.928 to 1.48 | not run | not run | schematic |
| vi_offset | vi_conv offset after auto-zero, from T_ON at 50 and 200 mV, 3 sigma band of 30 samples | -2 to 2 | mV | -0.789 to 1.15 | not run | not run | schematic |
| cls_steps | C_LS steps not positive or not under 1% of C(31), worst of 30 samples | <= 0 | steps | 0 | not run | not run | extracted |
| vi_loop_pm | vi_conv loop phase margin at 30 and 300 mV | >= 60 | deg | 68.15 | 71.22 | 65.73 | schematic |
| vi_az_loop_pm | vi_conv auto-zero loop phase margin at 30 and 300 mV | >= 45 | deg | 62.57 | 63.51 | 60.54 | schematic |
| cmp_loop_pm | comparator auto-zero loop phase margin | >= 45 | deg | 86.2 | 58.54 | 92.6 | extracted |
| bias_startup | bias enable to 5% of final current | <= 300 | ns | 80.75 | 94.2 | 56.91 | schematic |
| phi1_time | delay line, enable to done | 1 to 3 | us | 1.665 | 2.062 | 1.271 | schematic |
| max_on_time | maximum on-time over T_ON at 30 mV and code 63 | >= 1 | ratio | 1.237 | 1.366 | 1.104 | schematic |
| idle_vi0 | average draw from V_O with the generator at 0 V | <= 2 | uA | 1.241 | not run | not run | schematic |
| net_10mv | periods at 10 mV that conduct and lose charge | <= 0 | periods | 0 | not run | not run | schematic |
| slow_powerup | bad runs with V_O ramping 0 to 1.2 V in 1 ms | <= 0 | runs | 0 | not run | not run | schematic |
| powerup_clear | latch states of 8 that conduct before the first edge or lack a whole cycle after it | <= 0 | states | 0 | not run | not run | schematic |
| upset_restart | upset latch states of 8 without a whole cycle after the next edge | <= 0 | states | 0 | not run | not run | schematic |
| second_edge | cases of 3 without exactly one whole cycle after a second edge | <= 0 | cases | 0 | not run | not run | schematic |
| short_clk | bad periods with 20 ns CLK pulses | <= 0 | periods | 0 | not run | not run | schematic |
| model_ip | model's I_P at 200 mV and code 32 against the transistors | -5 to 5 | % | -0.064 | -0.086 | -0.062 | model and schematic |
| logic_bench | failed checks of the self-checking trim logic bench | <= 0 | checks | 0 | n/a | n/a | RTL |
| logic_reset | trim logic outputs unknown after reset, in Icarus | <= 0 | outputs | 0 | n/a | n/a | RTL |
| flow_setup | worst setup slack of the routed trim logic, slow and fast | >= 0 | ns | 1.637 | n/a | n/a | routed layout |
| flow_hold | worst hold slack of the routed trim logic, slow and fast | >= 0 | ns | 0.0955 | n/a | n/a | routed layout |
| flow_violations | routing DRC violations of the trim logic | <= 0 | violations | 0 | n/a | n/a | routed layout |
| eta_300mv_model | efficiency at 300 mV, code 32 (stretch) | >= 85 | % | 89.07 | 89.01 | 77.78, missed | model |
| cycles_30mv | bad periods at 30 mV (stretch) | <= 0 | periods | 0 | 0 | 0 | schematic |
| ip_untrimmed | I_P at 200 mV, code 32 (stretch, reported) | 22.5 to 27.5 | mA | 26.14 | 30.34, missed | 22.3, missed | schematic |

The logic and flow rows have no analog corner, and their single figure stands in the tt column. The
flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate and a
10 ns clock. Setup slack is 1.637 ns slow and 1.857 ns fast, and hold slack 0.310 ns slow and
0.096 ns fast. The routed trim logic has 227 cells in a core of 9,435 um2 on a 140 x 140 um die,
from the kit's stock OpenROAD flow, with parasitics from the flow's extraction of the routed layout.
The logic bench made 190 checks over eight plants and the reset test 6. The two
ip_untrimmed misses are in a stretch row and gate nothing. The trim corrects this spread, and brings
I_P to 24.4 to 24.7 mA with codes 24 (tt), 10 (ss_cold) and 45 (ff_hot).

## Curves

| file | what it shows | source and run |
|---|---|---|
| doc/efficiency.png | efficiency against V_I at code 32 at each corner, with transistor points at 100 mV (row eta_100mv) and 200 mV (row boost) | model, with points from transistors (run C) |
| doc/ip_vi.png | I_P against V_I at the model's own trimmed code at each corner | model (run C) |
| doc/ip_corners.png | trimmed I_P at 200 mV at each corner | transistors (trim bench) and model (run C) |
| doc/boost_tt.png | i_L and the phases of the first cycle of the boost bench at tt | transistors (run C), drawn by benches/plot_boost.py |
| doc/core_layout.png | the drawn timer core (cls_array, vi_conv and cmp_az) | layout, `make core-png` |
| doc/trim_ctl_layout.png | the routed trim logic | layout of run C's flow bench, drawn by flow/layout_png.py |

The first three curves were drawn by doc/curves.py from run C's model bench and figures. `make
curves` redraws them from a fresh run of the model bench and the last whole signoff run in build/.

![efficiency against V_I](efficiency.png)

![trimmed I_P against V_I](ip_vi.png)

![trimmed I_P at each corner](ip_corners.png)

![one cycle at tt](boost_tt.png)

![timer core layout](core_layout.png)

![trim logic layout](trim_ctl_layout.png)

## Cycle model

The cycle model (model/boost_cycle.sv) is a real-number SystemVerilog model of one switching cycle,
built and run in Verilator. From a set of parameters it computes T_ON from C_LS(code), g and the
vi_conv offset, integrates the inductor current through the low side with its resistive droop and
through the high side until the zero-detect comparator trips, and charges the controller's draw
from V_O to each phase. It prints the figures at 200 mV and code 32, the efficiency at 20, 50, 100,
200 and 300 mV at code 32, its own trim at 200 mV (the same binary search with target 125), and a
sweep from 20 to 300 mV.

The model bench (benches/model.py) takes every parameter from block simulations at the corner,
writes them to a file the model reads, and then runs one transistor cycle of the whole macro at
200 mV and code 32 (the zero_detect bench) to compare I_P. The block runs are these:

| parameters | block run |
|---|---|
| c_fixed, c_bit0 to c_bit5 | cls_array alone, admittance at 100 kHz with the reset switch open, codes 0 and each bit |
| g, vi_offset | the vi_offset bench's timer runs at 50 and 200 mV, with C_LS at code 32 |
| r_ls, r_hs, q_gate | power_stage alone: on-resistance from operating points at 10 mA, and the charge from V_O of one low-side and one high-side pulse |
| t_phi1, i_phi1, i_low_side, i_high_side, c_load, ls_delay | the controller's blocks as boost_ctl joins them, with the phases from sources, and the power stage's gate delays |
| zd_threshold, zd_delay | the zero-detect comparator's trip on a slow and a fast LX ramp, and the high side's turn-off delay |
| i_idle | the whole macro from 20 to 30 us after a 2 us supply ramp, CLK low |
| vref, r_inductor, r_generator, inductance, vo | the benches' values and the corner's V_O |

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| c_fixed | pF | 5.810 | 6.083 | 5.557 |
| c_bit0 | fF | 77.6 | 85.0 | 69.8 |
| c_bit1 | fF | 153.5 | 168.1 | 137.9 |
| c_bit2 | fF | 302.3 | 331.6 | 271.3 |
| c_bit3 | fF | 591.8 | 650.5 | 529.7 |
| c_bit4 | fF | 1183 | 1300 | 1059 |
| c_bit5 | fF | 2356 | 2590 | 2110 |
| c_load | fF | 172 | 171 | 172 |
| g | uA/V | 12.712 | 11.663 | 14.020 |
| vi_offset | mV | 0.249 | -0.640 | -0.010 |
| ls_delay | ns | 21.9 | 34.1 | 15.2 |
| zd_threshold | mV | 5.15 | 4.90 | 5.12 |
| zd_delay | ns | 16.1 | 21.0 | 13.0 |
| r_ls | ohm | 0.199 | 0.234 | 0.201 |
| r_hs | ohm | 2.64 | 3.42 | 2.01 |
| q_gate | pC | 8.2 | 6.3 | 11.7 |
| t_phi1 | us | 1.655 | 2.052 | 1.261 |
| i_phi1 | uA | 73.9 | 53.2 | 104.6 |
| i_low_side | uA | 70.6 | 51.3 | 99.1 |
| i_high_side | uA | 73.7 | 55.0 | 103.1 |
| i_idle | uA | 0.125 | 0.040 | 2.301 |
| vo | V | 1.20 | 1.08 | 1.32 |

The model's I_P agrees with the transistors within the 5% of row model_ip at every corner.

| corner | model I_P (mA) | transistor I_P (mA) | error (%) | model T_ON (us) | transistor T_ON (us) |
|---|---|---|---|---|---|
| tt | 26.12 | 26.14 | -0.064 | 1.3321 | 1.3342 |
| ss_cold | 30.32 | 30.34 | -0.086 | 1.5556 | 1.5589 |
| ff_hot | 22.29 | 22.30 | -0.062 | 1.1334 | 1.1348 |

Efficiency from the model (run C), at code 32 as in the transistor benches and at the model's own
trimmed code:

| V_I (mV) | tt, code 32 | ss_cold, code 32 | ff_hot, code 32 | tt, code 25 | ss_cold, code 10 | ff_hot, code 45 |
|---|---|---|---|---|---|---|
| 20 | 33.0 | 44.3 | -6.3 | 31.4 | 43.4 | 1.4 |
| 50 | 68.7 | 72.3 | 46.2 | 67.9 | 72.0 | 51.1 |
| 100 | 80.5 | 82.0 | 63.7 | 80.0 | 81.8 | 67.6 |
| 200 | 86.7 | 87.1 | 73.5 | 86.3 | 87.1 | 76.7 |
| 300 | 89.1 | 89.0 | 77.8 | 88.8 | 89.1 | 80.5 |

At 100 and 200 mV the model is within 1.1 points of the transistor rows eta_100mv and boost at
every corner (run C).

At ff_hot the model gives a net loss at 20 mV and code 32 (1.4% at code 45), and misses the 85%
stretch figure at 300 mV at either code. The controller's draw from V_O is highest there (2.3 uA in
idle and about 100 uA in each phase), and code 32 leaves I_P near 22 mA, so each cycle carries less
energy to pay for it.

The model's own trim at 200 mV finds codes 25, 10 and 45 at tt, ss_cold and ff_hot, where the
transistor trim bench found 24, 10 and 45, and gives a trimmed I_P of 24.60, 24.50 and 24.68 mA
(transistors 24.38, 24.53 and 24.67 mA). At tt code 25 sits on the target: the model's T_ON there
is 1.2530 us (125.3 counts), which it truncates to 125 and keeps, while the transistor search
counted 126 for code 25 (T_ON 1.2428 us at code 24 in the trim bench, plus about one count a code
step) and dropped the bit. With its own trim the model gives 22.8 to 23.1 mA at
50 mV and 25.0 mA at 300 mV, so the trimmed I_P moves by -6 to -7% and +1 to +2% from its value at
200 mV (doc/ip_vi.png).

The model leaves out the following, as read in its source and bench:
- dead time and body-diode conduction (the high side starts as the low side ends)
- the maximum on-time and the V_I check, so the model runs a cycle at any V_I
- any change of V_I or V_O over the cycle (both are held constant)
- the sequencer's gate delays and the restart, with phi1 a fixed time at a constant current
- LX capacitance, ringing and the damping switch
- changes of the switch resistances with current (both are taken at 10 mA)

The comparators enter as fixed delays and a fixed zero-detect threshold, and the controller's draw
as one constant current for each phase plus a gate charge a cycle. The model's trim counts T_ON
exactly and truncates it, without the synchronisers' one count, and uses the corner's own
temperature and V_O where the trim bench searches at 27 C and 1.2 V.

## Trim at test

The trim sets C_LS/g, so that T_ON at the test conditions equals the target count of the 100 MHz
clock. We run it on every part with the following connections and conditions, which are those of
the trim bench (benches/trim.py). That bench runs trim_ctl in Icarus against the transistor macro
through ngspice's d_cosim.
- The off-chip network of "Off-chip parts and bench signals", with the generator set so that V_I
  averages 200 mV (199.90 mV in the bench's measuring run at tt).
- V_O at 1.2 V, 27 C, V_REF at 0.4 V.
- trim_ctl's req on CLK, its ls_mon on LSMON and its code on trim5 to trim0.
- The 100 MHz count clock on trim_ctl's clk, trim_en high and target at 125 (nominal, 1.25 us).

The trim has only been simulated with this network in place. A tester without the inductor was not
simulated.

The sequence is as follows.
1. With the count clock running, pulse rst_n low (100 ns in the bench). The reset releases two clock
   cycles after rst_n rises, and code reads 32 from the reset on.
2. Run CLK at 10 kHz. The first rising edge after the reset with trim_en high starts the search,
   and the cycle that it starts runs at code 32.
3. Each later edge closes the count of the cycle before it (100 MHz edges while LSMON was high) and
   decides one bit, from the most significant. A bit stays set if count <= target, since a larger
   code gives a longer T_ON. The next bit is then set on trial for the cycle that this edge starts.
   The code changes a few count-clock cycles after the edge, well inside phi1, so the low side of
   that cycle already runs at the new code.
4. done rises after the seventh edge, and code holds the result from then on. A reset during the
   search, released in either phase of CLK, starts the search again from the next edge (a case of
   the logic bench).
5. The eighth edge closes the count of the seventh cycle, which ran at the found code.
6. Read code[5:0], count[7:0] and done after the eighth edge. The bench reads each step 200 ns
   after its edge, after the synchroniser and the closing clock edge.

In the trim bench at tt (run C) the six counts were 134, 115, 124, 129, 127 and 126, and the
search found code 24. At ss_cold's process it found code 10, and at ff_hot's code 45. The bench
stops after the seventh edge and measures the found code's T_ON in a separate run (1.243 us at tt,
which is 124.3 counts), so the eighth cycle's count has not been simulated on the transistors. The
logic bench checks it against the cycle model's T_ON.

A part passes when all of the following hold after the eighth edge:
- done is high.
- code is between 1 and 62. A code at either end of the array means that the search ran out of
  range, and the part cannot be trimmed.
- count is within target - 2 to target + 1 (123 to 126 for target 125).

We derive the count window from the search. The found code c was itself measured with
count <= target when its lowest set bit was on trial. The code c + 1 was measured with
count > target, because the lowest clear bit of c was dropped on trial with every lower bit clear.
A count is within one of the true T_ON in count-clock cycles, since the synchroniser samples both
edges of LSMON against a free-running clock. So the true T_ON at c is below target + 1, and above
target minus one code step. A code step is under 1% of C(31) (row cls_steps), which is 1.25 counts
near code 31 and at most about 1.8 counts at code 1, where C_LS is about 0.7 of C(31). The eighth
count, with its own one count either way, therefore lies above target - 2.8 and below target + 2,
that is from target - 2 to target + 1. In the trim bench two successive cycles at the same code
differed by 0.2 ns (0.02 counts), so the window needs no margin for repeatability.

From the first request edge to the eighth the trim takes seven CLK periods (700 us), and the read
follows 200 ns later, so with the reset a part needs about eight periods (0.8 ms). The bench starts
with the input capacitor already at V_I. On a tester the 100 uF charges through the generator's
3 ohm with a time constant of 0.3 ms, so V_I needs about 2 ms to settle before the first edge.

The found code is stored outside the macro and driven onto code_in. In normal operation trim_en is
low, code follows code_in through a multiplexer, and neither the count clock nor rst_n is needed.

The trim fixes T_ON at the test conditions, not I_P. The following remain in I_P after the trim:
- The inductor's tolerance, since I_P goes as 1/L. A 10 uH part of +/-20% moves I_P by about -17%
  to +25%.
- The resistive droop of the low side, since I_P = (V_I*T_ON/L)(1 - R*T_ON/(2L)) with R the low
  side and the inductor's resistance. I_P falls at low V_I, where T_ON is long. At code 32 the
  zero_detect bench (run C) gave 24.3, 25.4, 26.1 and 26.5 mA at 50, 100, 200 and 300 mV at tt.
- Drift from 27 C and 1.2 V to the corner, held by the row ip_trimmed.
- The count clock's frequency and V_REF, which set T_ON directly. A count clock 1% fast gives an
  I_P 1% low, and I_P goes as the V_REF used in operation over the V_REF used at test.

## Open items

These items stay in signoff/pending, with their figures and the runs that gave them. From the CI run
of 86e6883 (2026-12-22, eight cores; boost SIGNOFF FAIL):
- slow_powerup at ss_cold did not end within its 40-minute time-out; at tt and ff_hot it is met
  (release at 853.6 and 781.1 us, draw before it 0.25 and 2.16 uA).
- upset_restart misses state 4 (the low side on after an upset runs on to the maximum on-time);
  the other seven upset states and all eight power-up states are met at tt.
- The LS comparator's plate moves only 0.07 to 0.14 ns after its auto-zero line (row phase_gap_ls);
  the one attempt at it stopped the simulator at tt and was withdrawn after that run.
- The level reset's trip under mismatch is not sampled; V_REF arriving late was not run to its end
  at ss_cold; the V_I check's threshold under mismatch reaches 10.93 mV (3 sigma) at ss_cold.
- The zero-detect comparator's mean offset rises to about 2 mV at the crossed corner ss_hot_low;
  three attempts did not bring it down, and zd_error is met at every crossing.
- CI takes 70 minutes and 426 CPU-minutes on eight cores, and about 195 minutes on two.
