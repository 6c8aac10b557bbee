* Timestep guide of the converter benches. It is part of the bench, not of the macro: it drives
* only its own resistors, and reads the macro's act and LSMON as voltages, which loads neither.
* needs .param t_edge (first CLK edge); second_delay is offchip.inc's (the restart bench's second edge)
*
* Breakpoints every 20 ns hold the step near 8 ns: from larger steps ngspice stopped at the
* delay line's stage edges, the low side's turn-on and the zero crossing. They run
* - from 110 ns before each CLK edge (and before the restart bench's second edge) to 50 ns after it;
* - while act is high and LSMON low: through the V_I check, phi1, the high side and the end of
*   the cycle. The check (bias start-up and the check's own edges, under 1 us) keeps the guide:
*   reading go instead would save about a hundred timepoints a cycle, untried against stops.
* In the low side's on-time, where nothing switches until the comparator trips, and between
* cycles the step grows by the circuit's own truncation error. The 110 ns head start keeps the
* breakpoints off the CLK edges: one a rounding error away from an edge stopped a run.
aguide %vd(xdut.act lsmon) guide guide_clock
.model guide_clock square(cntl_array=[-2 0.3 0.5 2] freq_array=[1k 1k 25meg 25meg] out_low=0
+ out_high=1m duty_cycle=0.5 rise_time=1n fall_time=1n)
rguide guide 0 1meg
vguide_edge guide_edge 0 pwl(0n 0m 20n 1m 40n 0m 60n 1m 80n 0m 100n 1m 120n 0m 140n 1m 160n 0m 100u 0m)
+ r=0 td={t_edge-110n}
rguide_edge guide_edge 0 1meg
vguide_second guide_second 0 pwl(0n 0m 20n 1m 40n 0m 60n 1m 80n 0m 100n 1m 120n 0m 140n 1m 160n 0m 100u 0m)
+ r=0 td={t_edge+second_delay-110n}
rguide_second guide_second 0 1meg
