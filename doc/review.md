# Review status

Each finding of the design reviews, the bench or case that shows it, and what that run showed.
Unless a row names another run, every figure comes from the development run of
`signoff run signoff/boost.toml` on 2026-12-21 (started at commit 'Timer bench: phi1 and the
maximum on-time against T_ON at 30 mV and code 63'), with cls_array, vi_conv and cmp_az simulated
from their extracted layouts and the other cells from their schematics. The CI run of commit
2048602 (2026-12-21), which added wire loads on the sequencer's phase lines and the macro's pins,
gave every transistor figure of this table within 0.01 mA, 0.01 points of efficiency, 6 mV of LX
overshoot and 0.002 mV of offset; the README's results come from that run.

## Review of the plan

| # | finding | test | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| R1 | CLK level read as a request | cycles: one whole cycle in each period with the 50% duty CLK (four periods in the development run, two since b7e88d5, whose CI run met them at every corner); short_clk: 20 ns CLK pulses | met at 50 and 30 mV; short_clk 0 bad periods | cycles met | cycles met |
| R2 | lock-up from power-up latch states | powerup_clear: act, lsend and seen in each of 8 states with the power-on capacitor empty | met in all 8 states | not run (a logic case) | not run |
| R3 | delay line never reset between cycles | cycles prints T_phi1 of every period; phi1_time row (on_time bench) | 1.671 us in periods 1 and 4 (50 mV); 1.671 us in periods 1 and 2 in the CI run of b7e88d5 | 2.075 / 2.074 us | 1.289 / 1.289 us |
| R4 | runt LS pulse at the phi1 handover | T_ON of each cycle (cycles, boost, trim) | 5.28 us at 50 mV, 8.82 us at 30 mV, 1.33 us at 200 mV; none under 0.5 us | 6.17 / 10.35 us | 4.51 / 7.54 us |
| R5 | auto-zero reference undefined, LX sampled | zero_detect at 50, 100, 200 and 300 mV; ls_offset runs the same phase sequence | every cycle ends at ZD | every cycle ends at ZD | every cycle ends at ZD |
| R6 | ZD auto-zero cancels its own threshold | zero_detect prints i_L at HS turn-off (row zd_error) | +0.03 to +0.44 mA | -0.77 to -0.23 mA | +0.81 to +1.15 mA |
| R7 | ZD read while saturated | zero_detect prints the ZD recovery and the blanking, both from the plate's move to LX | recovery 3.9 ns, blanking 62 ns | 6.0 ns, 79 ns | 0.45 ns, 57 ns |
| R8 | ZD error budget | row zd_error at every corner and V_I, limit +/-3 mA; zd_offset, 30 samples | met, worst +0.44 mA; ZD offset mean 1.21 mV, 3 sigma band 0.93 to 1.48 mV | met, worst -0.77 mA | met, worst +1.15 mA |
| R9 | idle leakage at ff_hot | idle at tt (bound); eta_100mv at every corner | 0.185 uA | see the pending list | see the pending list; eta_100mv 62.8% against 55% |
| R10 | trimmed I_P droop; array short at bcs | trim prints each step's count and the found code | code 24, last count 126, I_P 24.38 mA | code 10, last count 126, I_P 24.53 mA | code 45, last count 125, I_P 24.67 mA |
| R11 | LX rings through idle | cycles prints LX's settling to within 10 mV of V_I after the cycle | 36 ns | 53 ns | 46 ns |
| S1 | HS on at zero current from power-up or at V_I = 0 | powerup_clear states with lsend = 1; upset_restart; idle_vi0 | met | not run | not run |
| S2 | restart with act high skips phi1 | upset_restart: the 8 states with the power-on capacitor full; second_edge: a second CLK edge in phi1, in the low side and in the high side | met in all 8 states; second_edge met at all three points (T_ON 1.33 us, turn-off +0.28 to +0.29 mA) | not run | not run |
| S3 | idle window missed the first 20 us after the cycle | idle averages from act falling to the next edge; a unit test with a 4 uA tail of 15 us over 0.3 uA | the unit test reads the tail (0.88 uA expected and read) | | |

## Review of the first landing

| # | finding | test | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| F1 | the macro never idles at V_I = 0 | idle_vi0 (average draw from V_O at V_I = 0 over two periods, <= 2 uA at tt); net_10mv (periods at 10 mV with conduction and negative net charge); max_on_time (on_time bench: maximum on-time over T_ON at 30 mV and code 63) | idle_vi0 1.24 uA; net_10mv 0 bad, no conduction; on-time 13.5 us, ratio 1.24 | idle_vi0 1.05 uA, net_10mv 0 bad (one run each of `signoff sim`, before the last power-stage sizing); ratio 1.37 | idle_vi0 3.71 uA (not bound; leakage), net_10mv 0 bad (same kind of run); ratio 1.10 |
| F2 | vi_conv offset of 7.3 mV sigma | vi_offset: 30 samples at tt, from T_ON at 50 and 200 mV; vi_loop_pm and vi_az_loop_pm at every corner; the trim bench's found codes | offset mean +0.18 mV, sigma 0.32 mV, 3 sigma band -0.79 to +1.15 mV; trim code 24 | trim code 10 | trim code 45; with the offset's 3 sigma share (0.6% of I_P at 200 mV, under one code) every code stays inside 4 to 59 |
| F3 | the cycle check passed a cycle with no zero detection | every period of cycles, boost, efficiency and short_clk needs one HS pulse ending within 3 mA (rows boost_cycles, efficiency_cycles, cycles_50mv, short_clk); unit test test_a_stuck_high_side_is_a_bad_period on tests/cases/hs_stuck_waves.txt | 0 bad periods in every bench; the unit test reads 4 bad periods of 4 | 0 bad periods | 0 bad periods |
| F4 | power-on clear works only for a supply step | slow_powerup: V_O ramps 0 to 1.2 V in 1 ms with CLK running | reset released at 0.808 V; 0.089 mA and 0.75 uA before it; 3 whole periods after it | run once, first edge at 301 us: released at 0.996 V, 0.091 mA and 0.81 uA before it, 3 whole periods after it | run once: released at 0.52 V; the first cycle after it (V_O near 0.64 V) ends at 15.5 mA, the next four within 1.8 mA: 1 bad run, on the pending list |
| F5 | LX overshoots V_O in the dead time | lx_overshoot (boost bench, max(LX - V_O) <= 0.4 V); every converter bench prints max(LX - V_O) and min(LX) per period | 0.186 V | 0.220 V | 0.268 V |
| F6 | I_P moves with V_I (information) | zero_detect prints I_P at each V_I (code 32); model_ip holds the cycle model's I_P at 200 mV against one transistor cycle (CI run of 2048602); the datasheet's trimmed I_P curve comes from the model | 24.3, 25.4, 26.1, 26.5 mA at 50, 100, 200, 300 mV; model 26.12 mA at 200 mV (-0.06%); trimmed, the model gives 22.9 mA at 50 mV and 25.0 mA at 300 mV | 27.6, 29.2, 30.3, 30.9 mA; model -0.09% | 21.0, 21.8, 22.3, 22.6 mA; model -0.06% |
| F7 | two documentation folders | docs/ merged into doc/ | | | |

Not run: second_edge, powerup_clear and upset_restart at ss_cold and ff_hot (logic cases, bound at
tt). V_I = 0 with either sign of vi_conv's offset: the V_I check's threshold (about 17 mV at tt in
a DC sweep of the cell alone, 13.8 to 18.9 mV over 20 mismatch seeds) is far above vi_conv's
residual offset (3 sigma under 1.2 mV), so idle_vi0 at the nominal part stands for both signs;
no bench runs it with a mismatch sample.

## Review of the built specification

Figures marked (D) come from the development runs of this landing (`signoff sim`, one bench at one
corner, 2026-12-21 and 22, the design as committed in d177a90 unless a row says otherwise); the
others from the CI run of e82df37 (clean clone, six cores, 2026-12-22) named in the README's "Run time".

| # | finding | test | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| G1 | at zero input every edge ran a whole phi1 | idle_vi0 (limit 0.5 uA at tt); vi_check_charge | idle_vi0 0.205 uA (1.24 uA before); one check 2.89 pC | idle_vi0 0.080 uA (D, recorded); 2.53 pC | idle_vi0 3.16 uA (D, recorded, leakage); 3.25 pC |
| G2 | the level reset tripped anywhere from 0.52 to 1.0 V | vo_reset_ramp (trips, static draw); slow_powerup; brownout at V_O 0.98 V | rise 1.022 V, fall 0.925 V, 68 nA (D); slow_powerup met (release 874.7 us at 1.038 V) | rise 1.067 V, fall 0.949 V, 41 nA; brownout whole (-0.53 mA, LX 0.11 V over V_O, D); slow_powerup missed: the CI run stopped at the release (1005.4 us); a development run released at 1005.5 us with one whole period after it where two are asked for (D, signoff/pending) | rise 1.012 V, fall 0.966 V, 586 nA (D); slow_powerup missed: 5.13 uA before the release against 5 uA (signoff/pending) |
| G3 | a request edge during conduction cut the high side at 21 mA | second_edge: edges at 1, 2.13, 2.53 and 3.49 us (phi1, 0.1 and 0.5 us into the low side, the high side) | 0 bad cases; every turn-off within 0.33 mA, LX - V_O at most 0.229 V | not run (a logic case) | not run |
| G4 | the model was checked where it was fitted | model_ip (200 mV), model_ip_50mv (50 mV); the timer fitted at 100 and 300 mV | -0.101% and +0.145% | -0.113% and +0.304% | -0.094% and +0.155% |
| G5 | a cycle that the maximum on-time ends had never run | timeout_cycle (20 mV, code 63) | T_ON 13.54 us, off at +0.011 mA, +0.90 nC | the CI run stopped at the maximum on-time's trip ('timestep too small'); with the bench on SPARSE 1.3 since: 16.85 us, -0.777 mA, +1.82 nC (D) | 10.14 us, +0.79 mA, -0.07 nC |
| G6 | CI cannot finish on a 2-core machine | the run-time table of the README | see the README's "Run time" and signoff/pending (ci_time) | | |
| G7 | ff_hot is the thin corner | idle after a cycle (model bench); eta_100mv | idle 0.222 uA; eta_100mv 80.70% | idle 0.108 uA; 82.32% | idle 2.99 uA; eta_100mv 59.73% against 55% (62.83% before: the reset's 0.59 uA and the check); the next landing's work |

## Review of the revisions

| # | finding | test | result |
|---|---|---|---|
| H1 | held requests leave a high side with no exit | second_edge with edges 0.1 and 0.5 us into the low side; the maximum high-side time | second_edge met at tt (D); the maximum high-side time is 0.526, 0.681 and 0.395 us at tt, ss_cold and ff_hot in a run of the sequencer alone with the bias and the delay line (development deck, not in the repository); the power-up bench's state with the high side on at zero current does not yet hold (signoff/pending) |
| H2 | a short V_I check passes V_I = 0 | vi_check_zero, vi_check_10mv at every corner; vi_check_ready | pass never high at 0 or 10 mV; ready 339, 430 and 255 ns after the edge at tt, ss_cold and ff_hot (D) |
| H3 | a reset referenced to V_REF alone trips wherever V_REF is | reset_late_vref, reset_no_vref at every corner; slow_powerup_late_vref at tt | held until V_REF is valid at every corner; with V_REF at 0.95 ms the converter released at 957.7 us (V_O 1.137 V) and every period after it was whole (D) |
| H4 | strap resistance hidden by a capacitance-only extraction | none yet | the next landing's (the power stage drawn) |
| H5 | the new rows cost more than CI can carry | the README's run-time table | see the README's "Run time" |
| H6 | a fast V_O rise with V_REF absent lifts the reset briefly | none: reset_no_vref rises over 2 ms | no bench; the datasheet states the condition |

The long sag (`make sag`) and slow_powerup at ss_cold: see signoff/pending for what had run.

## Crossed corners

See the section of that name in the README.
