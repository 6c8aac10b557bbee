# Review status

Each finding of the design review, the bench or case that shows it, and what that run showed.
All figures are from the schematic (no block is drawn yet), from the `signoff sim` runs named in the
last column or from the CI run of `signoff run signoff/boost.toml`.

| # | finding | test | status at tt | other corners | run |
|---|---|---|---|---|---|
| R1 | CLK level read as a request | cycles: exactly one cycle a period with the 50% duty CLK; short_clk: 20 ns CLK pulses | met: one cycle in each of 4 periods at 30 and 50 mV; short_clk 0 bad periods | cycles met at ss_cold | `signoff sim signoff/boost.toml cycles`, `... short_clk` |
| R2 | lock-up from power-up latch states | powerup: act, lsend and seen in each of 8 states, power-on capacitor empty; upset_restart: the same states with no power-on clear | met: no inductor current before the edge (peak 1.9 uA), one whole cycle after it in all 8 states | tt only (a logic case) | `... powerup` |
| R3 | delay line never reset between cycles | cycles prints T_phi1 of every period | met: 1.645 us in every period | ss_cold 2.045 us, ff_hot 1.27 us | `... cycles` |
| R4 | runt LS pulse at the phi1 handover | T_ON of each cycle printed by cycles, boost and trim | met: 1.33 us at 200 mV, 5.3 us at 50 mV, 8.9 us at 30 mV; none under 0.5 us | ff_hot 1.09 us at 200 mV; ss_cold 1.61 us | `... boost`, `... cycles` |
| R5 | auto-zero reference undefined, LX sampled | zero_detect at 50, 100, 200, 300 mV; ls_offset with the same phase sequence | met: every cycle ends at ZD | met at ss_cold and ff_hot | `... zero_detect` |
| R6 | ZD auto-zero cancels its own threshold | zero_detect prints the inductor current at HS turn-off | see zd_error in the results table | see the results table | `... zero_detect` |
| R7 | ZD read while saturated | zero_detect prints the ZD recovery and the blanking, from the plate's move to LX | recovery 1.4 ns, blanking 48.5 ns before the sequencer's blanking was lengthened (see the results table for the current figure) | ss_cold 50 mV: every cycle ends at ZD | `... zero_detect` |
| R8 | ZD error budget | row zd_error at every corner and V_I | see the results table | see the results table | CI run |
| R9 | idle leakage at ff_hot | idle at every corner (only tt is bound); eta_100mv at ff_hot | met: 0.022 uA | ss_cold 0.031 uA; ff_hot 1.83 uA (budget 3 uA); eta_100mv at ff_hot 64.2% (limit 55%) | `... idle --corner C`, `... efficiency --corner ff_hot` |
| R10 | trimmed I_P droop; array short at bcs | trim prints the found code and each step's count | see the results table | see the results table | CI run |
| R11 | LX rings through idle | cycles prints LX settling after HS ends; bench run times in the README | met: LX within 10 mV of V_I 45 to 54 ns after the cycle | ss_cold 48 to 76 ns | `... cycles`, `... boost` |
| S1 | HS on at zero current from power-up | powerup states with lsend = 1; upset_restart | met at tt | tt only | `... powerup` |
| S2 | restart with act high skips phi1 | upset_restart states with act = 1 | see the results table | tt only | CI run |
| S3 | idle window missed the first 20 us | idle averages from act falling to the next edge; unit test with a 4 uA, 15 us tail | met: the unit test reads 0.88 uA for that case | | `make unit` |
