# Review status

Each finding of the design review, the bench or case that shows it, and what that run showed.
Every figure is from the schematic netlists, in the CI run of `signoff run signoff/boost.toml` on
2026-12-20 (`.ci/run` in a clean clone, the run the README's results table comes from), unless the
row names another run.

| # | finding | test | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| R1 | CLK level read as a request | cycles: one whole cycle in each of four periods with the 50% duty CLK; short_clk: 20 ns CLK pulses | met at 50 and 30 mV; short_clk 0 bad periods | cycles met | cycles met |
| R2 | lock-up from power-up latch states | powerup_clear: act, lsend and seen in each of 8 states with the power-on capacitor empty | met in all 8 states: inductor current before the edge at most 1.9 uA, one whole cycle after it | not run (a logic case) | not run |
| R3 | delay line never reset between cycles | cycles prints T_phi1 of every period | 1.649 us in period 1, 1.648 us in period 4 | 2.048 / 2.048 us | 1.271 / 1.271 us |
| R4 | runt LS pulse at the phi1 handover | T_ON of each cycle (cycles, boost, trim) | 5.32 us at 50 mV, 8.91 us at 30 mV, 1.33 us at 200 mV; none under 0.5 us | 6.42 / 10.78 us | 4.37 / 7.33 us |
| R5 | auto-zero reference undefined, LX sampled | zero_detect at 50, 100, 200 and 300 mV; ls_offset runs the same phase sequence | every cycle ends at ZD | every cycle ends at ZD | every cycle ends at ZD |
| R6 | ZD auto-zero cancels its own threshold | zero_detect prints i_L at HS turn-off (row zd_error) | +0.40 to +0.67 mA | -0.23 to +0.13 mA | +0.99 to +1.22 mA |
| R7 | ZD read while saturated | zero_detect prints the ZD recovery and the blanking, both from the plate's move to LX | recovery 1.3 ns, blanking 62 ns | 1.5 ns, 78 ns (50 mV included) | 1.2 ns, 57 ns |
| R8 | ZD error budget | row zd_error at every corner and V_I, limit +/-3 mA | met, worst +0.67 mA | met, worst -0.23 mA | met, worst +1.22 mA |
| R9 | idle leakage at ff_hot | idle at every corner (only tt is bound); eta_100mv at ff_hot | 0.085 uA | 0.031 uA (`signoff sim ... idle --corner ss_cold`, run before the last circuit changes) | 1.83 uA against a 3 uA budget (the same kind of run); eta_100mv 64.4% against 55% |
| R10 | trimmed I_P droop; array short at bcs | trim prints each step's count and the found code | code 26, last count 127, I_P 24.63 mA | code 8, last count 127, I_P 24.44 mA | code 49, last count 125, I_P 24.71 mA |
| R11 | LX rings through idle | cycles prints LX's settling to within 10 mV of V_I after the cycle; bench run times in the README | 38 ns | 45 ns | 46 ns |
| S1 | HS on at zero current from power-up or at V_I = 0 | powerup_clear states with lsend = 1; upset_restart | met | not run | not run |
| S2 | restart with act high skips phi1 | upset_restart: the 8 states with the power-on capacitor full, so the latches survive to the first edge | met in all 8 states | not run | not run |
| S3 | idle window missed the first 20 us after the cycle | idle averages from act falling to the next edge; a unit test with a 4 uA tail of 15 us over 0.3 uA | the unit test reads the tail (0.88 uA expected and read) | | |

Not run: the V_I = 0 case of S1 with a vi_conv offset has no bench of its own. The restart by an
edge in the middle of a cycle is covered only through upset_restart's states, not by a bench that
puts a second edge into a running cycle.
