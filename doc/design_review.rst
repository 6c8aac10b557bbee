Design review
=============

The plan was reviewed before design work by reading it against the requirements, one reviewer
hunting ordinary operation, one limits and mode changes, one budgets. A second reading of the plan
added three more cases (S1 to S3). Each case below held for the plan and was fixed in it; the last
column names the bench or run of the project that covers it. F1 to F7 come from the review of the
first landing, G1 to G7 from the review of the built specification and H1 to H6 from the review of
its revisions. What each run showed at each corner is in the project's Review status.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A latch set by the CLK level restarts the cycle about eleven times in a 50 us high time, and
       trim counts overflow.
     - high
     - Edge one-shot, re-armed while CLK is low.
     - cycles (one cycle a period), short_clk (20 ns CLK pulses)
   * - R2
     - From power-up states such as act = 1 with no phase running, nothing ends the cycle and LS may
       short the input.
     - high
     - Power-on clear of act, lsend and seen; every edge restarts the cycle and resets the delay line.
     - powerup (eight latch states, power-on capacitor empty), upset_restart (same states with no
       power-on clear)
   * - R3
     - A delay line starved by a bias that is off in idle keeps done high, so the second phi1 lasts
       nanoseconds.
     - high
     - Every delay stage precharged by an unstarved device while run is low.
     - cycles (T_phi1 printed for each period)
   * - R4
     - phi1 handing over to LS on one edge gives a 30 ns runt LS pulse.
     - medium
     - phi1a and phi1b from a delay tap; lsoff accepted only after it was seen low during LS.
     - cycles and boost (T_ON of each cycle)
   * - R5
     - Plates on CLS and LX during auto-zero store the wrong zero, so LS trips at once and ZD never.
     - high
     - Both plates on their reference in phi1 (VREF, VO); CLS joins at the tap, LX once the HS gate
       is on.
     - zero_detect at 50 to 300 mV, ls_offset
   * - R6
     - A threshold present during auto-zero is stored with the offset and cancelled.
     - medium
     - The threshold is a charge step applied after the ZD auto-zero opens.
     - zero_detect (trip current)
   * - R7
     - ZD read while still saturated from LS opens HS at 24 mA.
     - high
     - zd read only after about 60 ns of blanking (at least 40 ns at every corner), far above the
       comparator's recovery of 1 to 3 ns.
     - zero_detect at ss_cold and 50 mV
   * - R8
     - ZD error budget lacked the shared offset and hold droop.
     - medium
     - HS R_on near 3 ohm for 3 mV/mA; ZD holds only across HS.
     - zd_error row at every corner and V_I
   * - R9
     - A large HS switch and its drivers leak microamps at ff, 70 C.
     - medium
     - HS of 0.76 mm; driver last stages sized for leakage.
     - idle (every corner recorded), eta_100mv at ff_hot
   * - R10
     - Trimmed I_P budget lacked the i*R droop; the array was short at bcs.
     - medium
     - C_nom 8.3 pF, codes about 5 to 58 across corners.
     - trim (found code and count at each corner)
   * - R11
     - LX rings through idle with Q about 2e4, so CI cannot finish.
     - high
     - Damping switch LX to VI in idle.
     - cycles (LX settling after HS), bench run times in the README
   * - S1
     - HS on at zero current after power-up with act = hs = 1 never sees 'not zero' and drains the
       storage; the same trap at V_I = 0 with vi_conv offset.
     - high
     - Power-on clear until the first edge; after blanking the level of zd ends HS, without an
       earlier 'not zero'.
     - powerup (states with lsend = 1), upset_restart
   * - S2
     - A restart with act already high skips phi1, so done ends it at once and LS is locked on.
     - high
     - The restart pulse holds the delay line in reset even when act is high; phi1 starts as the
       pulse ends.
     - upset_restart (states with act = 1)
   * - S3
     - The idle current averaged from 20 us after the cycle misses a slow decay after act falls.
     - medium
     - The idle current is averaged from act falling to the next CLK edge.
     - idle; the unit test of the idle window
   * - F1
     - At V_I = 0 act stays high and the low side stays on: 60 uA from V_O without a break.
     - high
     - A maximum on-time ends the low side (the delay line's fourth stage), and the V_I check skips
       the cycle below about 17 mV.
     - idle_vi0 and net_10mv (tt), max_on_time (every corner)
   * - F2
     - vi_conv's offset of 7.3 mV sigma moves the trimmed I_P by tens of percent at 30 to 50 mV.
     - high
     - vi_conv auto-zeroes in phi1 onto its own hold capacitors.
     - vi_offset (30 samples at tt), vi_az_loop_pm (every corner), trim's found codes
   * - F3
     - The cycle check passed a period whose high side never turned on or turned off at 10 mA.
     - high
     - A bad period also lacks exactly one high-side pulse ending within 3 mA of zero.
     - boost_cycles, efficiency_cycles, cycles_50mv, short_clk; the unit test on a stuck high side
   * - F4
     - The power-on clear follows only a supply step, so latches come up at random on a slow ramp.
     - medium
     - A level reset of V_O holds act and both switches off below its trip.
     - slow_powerup
   * - F5
     - LX overshoots V_O by 0.67 V in the dead time, beyond the thin-oxide devices' class.
     - medium
     - LX itself pulls the high side's gate down as it rises (break-before-make sensed on LX).
     - lx_overshoot (every corner)
   * - F6
     - I_P moves with V_I (information).
     - low
     - None needed in the macro: the model reproduces it and the datasheet shows it.
     - model_ip; the datasheet's I_P curve
   * - F7
     - Two documentation folders.
     - low
     - One folder, doc/.
     - none (a layout of the repository)
   * - G6
     - CI cannot finish on a 2-core machine: 338 CPU-minutes in the review's clean-clone run, and
       that run pinned to two cores was stopped at 125 minutes with a third of the rows still to run.
     - high
     - KLU in the converter runs; the model-moving fault aimed at the power stage's own switch row
       instead of the efficiency bench; the trim's measuring run ends after one cycle; the cycles
       bench runs two periods; vi_conv's offset bench takes 10 ns steps.
     - the run-time table in the README, from a clean-clone CI run pinned to two cores
   * - G1
     - At zero input every CLK edge runs a whole phi1 (about 74 uA for 1.66 us) before the V_I
       check skips the cycle: 1.24 uA from V_O at tt, 2.5 times the specification's idle limit.
     - high
     - A request edge first runs the V_I check with only the bias core and its check output;
       phi1 (the other bias outputs, vi_conv, both comparators, the delay line) starts only when
       V_I passes.
     - idle_vi0 (tt, limit 0.5 uA; ss_cold and ff_hot recorded in the Review status)
   * - G2
     - The level reset trips anywhere from 0.52 to 1.0 V over the corners, and no bench lets V_O
       fall.
     - high
     - A reset referenced to V_REF: released only when a threshold detector has released, 3/7 of
       V_O exceeds V_REF and V_REF is above a minimum; hysteresis below the release.
     - vo_reset_ramp (trips, V_REF late or absent, every corner), slow_powerup (every corner, and a
       case with V_REF late), brownout (every corner), the sag target (tt, recorded)
   * - G3
     - A request edge during conduction cut the high side at 21.2 mA and the low side at 10.5 mA,
       dumping the inductor into the body diode.
     - high
     - No edge ends a low or a high side: an edge while act is high is held and starts a whole
       cycle when act falls; a maximum high-side time ends a high side that zero detection does
       not.
     - second_edge (edges in phi1, 0.1 and 0.5 us into the low side, in the high side: every
       high-side turn-off within 3 mA and LX - V_O <= 0.4 V), upset_restart
   * - G4
     - The model's agreement was checked at the point where it was fitted.
     - medium
     - The timer is fitted at 100 and 300 mV (and code 0 at 300 mV for C_LS's load); the model has
       the maximum on-time and the V_I check from their benches and the maximum high-side time at
       its design value (0.6 us; the row max_hs_time measures 0.53 to 0.68 us), and its idle
       current is the macro's after a cycle.
     - model_ip (200 mV), model_ip_50mv (50 mV), every corner
   * - G5
     - A cycle that the maximum on-time ends had never run in the converter; one such run stopped
       the simulator at ff_hot.
     - medium
     - The simulator, not the circuit: the bench holds the step to 0.2 us and runs the SPARSE
       solver (Design failures, "Safe in every state").
     - timeout_cycle (20 mV, code 63, every corner)
   * - G7
     - ff_hot is the thin corner: eta_100mv 62.8% against 55%, 2.3 uA of idle draw.
     - information
     - None in this landing: the power stage's redesign for ff_hot is the next landing's.
     - idle (recorded at ff_hot), eta_100mv, eta_300mv_model
   * - H1
     - A held request with no restart leaves a high side that started near zero current with no
       exit, draining the storage.
     - high
     - The maximum high-side time; every latch state ends by the timeouts.
     - second_edge (0.1 and 0.5 us into the low side); max_hs_time (the sequencer alone, zero
       detection never tripping, every corner); upset_restart, whose states now start as set and
       show a high side on at zero current ending at -6.4 mA, a race into a high side with no low
       side, and a low side that runs to the maximum on-time (signoff/pending)
   * - H2
     - A short V_I check passes V_I = 0, because the disabled check reads "pass".
     - high
     - vi_check reads "skip" while disabled and until a window timed by its own bias copy has
       passed; the bias enables its outputs one group at a time.
     - vi_check_zero and vi_check_10mv (every corner), vi_check_ready, vi_check_charge, idle_vi0
   * - H3
     - A reset referenced to V_REF alone trips wherever V_REF is, and a V_REF that falls with V_O
       never resets.
     - high
     - The V_REF-referenced trip is gated by a threshold detector and a V_REF minimum; any
       unpowered input holds the reset on a V_O rise of 2 ms (H6).
     - vo_reset_ramp (V_REF late, V_REF absent), slow_powerup with V_REF late, brownout
   * - H4
     - Strap resistance is as large as the switch, and a capacitance-only extraction hides it.
     - high
     - None in this landing: the power stage is drawn in the next one, with its metal resistance
       computed and placed in the netlist.
     - none yet (signoff/pending)
   * - H5
     - The rows of the next landings cost more than CI can carry without a budget for each bench.
     - high
     - A table of every bench's minutes from the clean-clone run; a new row comes with its cost.
     - the run-time table in the README
   * - H6
     - With V_REF absent, a V_O rise of tens of us releases the reset briefly, and a CLK edge
       starts a cycle.
     - low
     - No requirement binds it; the datasheet states it and LX's range.
     - none (reset_no_vref rises over 2 ms)
