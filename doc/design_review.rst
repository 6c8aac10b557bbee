Design review
=============

The plan was reviewed before design work by reading it against the requirements, one reviewer
hunting ordinary operation, one limits and mode changes, one budgets. A second reading of the plan
added three more cases (S1 to S3). Each case below held for the plan and was fixed in it; the last
column names the bench or run of the project that covers it. G6 and H5 come from the review of the
built specification and of its revisions, and concern CI's run time; that review's other findings
are not in this table yet. What each run showed at each corner is in the project's Review status.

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
   * - G6
     - CI cannot finish on a 2-core machine: 338 CPU-minutes in the review's clean-clone run, and
       that run pinned to two cores was stopped at 125 minutes with a third of the rows still to run.
     - high
     - KLU in the converter runs; the model-moving fault aimed at the power stage's own switch row
       instead of the efficiency bench; the trim's measuring run ends after one cycle; the cycles
       bench runs two periods; vi_conv's offset bench takes 10 ns steps.
     - the run-time table in the README, from a clean-clone CI run pinned to two cores
   * - H5
     - The rows of the next landings cost more than CI can carry without a budget for each bench.
     - high
     - A table of every bench's minutes from the clean-clone run; a new row comes with its cost.
     - the run-time table in the README
