# Design failures

Each failure met in design and layout, with its cause and the fix. Block notes are given as they
were found on each block's own benches.

## Sequencer and power stage

| failure | cause | fix |
|---|---|---|
| The restart pulse stayed high for the whole CLK high time | The one-shot ANDed CLK with its delayed copy instead of its delayed inverse | The NAND takes the slow-stage output (CLK inverted and delayed), so rs lasts one starved delay |
| Delay line never started, comparators never auto-zeroed | The NAND outputs went through non-inverting buffers, so run, az_ls, sel_ls and az_zd had the wrong polarity | Inverting drivers (seq_drv) after those NANDs |
| Blanking of only 17 ns, then 48 ns at tt after a first fix | A 0.3/6 um pull-down discharged the 216 fF blanking capacitor faster than estimated | Pull-down lengthened to 20 um, so that ff_hot keeps 40 ns |
| Power-on clear lasted 0.77 us, close to the benches' first edge | 150 fF on the power-on node | 75 fF, about 0.43 us at tt |

## cmp_az

| failure | cause | fix |
|---|---|---|
| Tail transistor in triode at ss_cold | Short NMOS have a higher threshold at ss, 0 C | Wider mirrors, input pair and loads with L of 0.5 um or more |
| Residual offset sigma 0.85 mV | First-stage gain of only 14 to 18 | The second stage is auto-zeroed on its own coupling capacitor (sigma 0.05 mV) |
| Crowbar current in the output inverter during auto-zero | out2 rests mid-rail while auto-zeroing | Output NOR that takes az |
| 77 uA with the bias off and az high | Parking devices fought each other | out2's pull-down also gated by az low |
| 17 mV of hold droop at ff_hot | Second-stage auto-zero switch leakage | Split switch with its middle held at the common level |
| Offset followed the gap between out2's auto-zero level and the logic threshold | Low second-stage gain | Narrow second-stage PMOS and a long sink (8/4 um) |

## bias, vi_conv, dly

| failure | cause | fix |
|---|---|---|
| Beta multiplier stuck near zero current | The x8 device's drain was on the wrong node | The x8 branch is the PMOS diode side |
| Bias start-up of 206 ns | The kick node charged through a weak pull-up and the PMOS gate line was heavy | Kick node precharged while off, injection gated by en, smaller PMOS units (74 ns) |
| Bias off current at ff_hot | The x8 NMOS leaked with vo on its drain | A series NMOS gated by en |
| OTA could not reach the driver's gate level | A five-transistor PMOS-input OTA cannot swing near vo | Current-mirror OTA |
| 2 mV systematic offset, 9% g error at 30 mV | Mirror drain voltages differed | Wide-swing cascode mirrors throughout (under 0.2%) |
| Driver in triode at ss_cold, 300 mV | One cascode gate served both the OTA and the driver | A separate, lower driver cascode gate |
| Phase margin of 45 deg at 300 mV | Pole at R_G's node and the OTA mirror pole | Smaller mirror devices and a 30 kohm rppd zero with the compensation capacitor |

## Benches and simulation

| failure | cause | fix |
|---|---|---|
| About 20 Newton iterations per timepoint, a 60 us idle run over 9 minutes | The bare 1 mF storage made the VO node ill-conditioned | 10 mohm ESR on the storage and the input capacitor |
| "Timestep too small, trouble with node vi" at the delay line's stage edges, the low side's turn-on or the zero crossing | Steps over about 20 ns ahead of a fast edge; the Sparse solver fails there more rarely than KLU | A timestep guide: breakpoints every 20 ns for 14 us after each edge, 1 us steps between cycles; KLU is not used |
| Every step held at 1 ns | ngspice caps the step at TSTEP when TMAX is not given | TSTEP 1 ns with an explicit TMAX |
| The last period was never whole | The first CLK crossing is 1 ns after t_edge, so the run ended before the period did | Runs end 2 us after the last period |

## Converter at the corners

| failure | cause | fix |
|---|---|---|
| ZD error of +1.3 to +1.5 mA at tt and +2.4 mA at ff_hot, close to the 3 mA limit | A 6.5 mV threshold ends HS about 1 mA early once the comparator's 10 ns delay is counted | Threshold capacitor from 1.75 to 1.35 um square, V_th near 4 mV |
| The stretch 30 mV cycles runs at ss_cold and ff_hot stopped with "timestep too small" exactly at a CLK edge | The timestep guide repeated every 100 us from t_edge, so one of its breakpoints fell a rounding error away from each CLK edge | The guide starts 110 ns before each edge |
| Runs stopped with "timestep too small" at the delay line's stage edges, at tt, ss_cold and both V_I ranges, whatever the tolerances | The latch NMOS of each delay stage made a regenerative snap that Newton could not follow from the step sizes of the slow ramp | Latch devices removed; the sense gain alone gives an edge of a few tens of ns and T_phi1 moved by 3 ns at ss_cold |

## Zero input, power-up and dead time

| failure | cause | fix |
|---|---|---|
| The macro never idled at V_I = 0 (60 uA from V_O without a break) | No maximum on-time and no lockout | A V_I check skips the cycle below about 17 mV; a fourth delay stage ends the low side after 10 to 17 us |
| Timed-out cycles at 10 mV would lose charge | The controller draws about 60 uA through the low side, more than a 10 mV cycle brings | V_I is judged in phi1, so the macro stays idle below the check's threshold |
| The first maximum on-time ran 4.4 us at ff_hot and 15.4 us at ss_cold | A ramp rising from vss to the NMOS threshold: the trip level and the bias current both fall at ff_hot | The ramp falls from vo through a 1/8 stacked copy, as the phi1 stages do: 10.1 to 16.7 us |
| LX still passed V_O by 0.6 V at ss_cold with a 96 um LX-sensed pull-down | The released high-side gate floated and LX kicked it up through Cgd | A 192 um stack and a 4/8 um hs_en driver: 0.22 V |
| The first level-sensing resets released again at low V_O and spread by 0.35 V over corners | Sums of PMOS and NMOS thresholds, whose slopes in weak inversion cross | A divider-fed comparison that holds the reset at low V_O |
| The reset's hysteresis stack oscillated and turned the hysteresis round | Floating stack nodes, and gate leakage loading the nA tap | A PMOS in the divider, switched by the output |
| The power-up bench read a 0.15 ns low-side pulse at V_O of 0.6 V | Logic levels were read at half of the corner's supply, above V_O during the ramp | Logic is read against half of V_O as it is |

## vi_conv auto-zero and layout

| failure | cause | fix |
|---|---|---|
| 0.64 to 1.3 mV of systematic offset left after the auto-zero | The input select moved fb before the hold switches had opened | A local inverter chain opens the hold switches first, then changes the select |
| Extracted offset of +1.07 mV where the schematic gave 0.02 mV | The az_p wiring coupled unequally into the two hold nodes and into sense | Hold tracks between the quiet rails, gate contacts away from drains, hold capacitors from 0.18 to 0.39 pF (+0.38 mV) |
| The loop bench's hold chokes resonated near 250 Hz | 1e6 H against the hold capacitance | 1e9 H, resonance near 8 Hz |
| Auto-zero loop margin of 43 to 45.5 deg at V_I 300 mV (vi_loop, extracted) | The 0.39 pF hold capacitor on fb through the hold switch made a pole near 4 MHz with R_G, next to the 2.9 MHz crossover | 156 kohm of rppd between each hold switch and its capacitor: 60.5 to 63.5 deg |
| First DRC of vi_conv: rppd segment lengths off the 5 nm grid, 1 um n-taps closer than 1.5 um, a Metal4 notch | Lengths computed, taps packed | Lengths on the grid, taps at least 2 um apart, one Metal4 path |

## cmp_az layout

| failure | cause | fix |
|---|---|---|
| DRC LU.a on the 0.15/30 um bias-off load | Its middle lay 25 um from the nearest n-tap | Placed between devices, with a tap at each end |
| LVS refused the schematic | The wire-load capacitors are ideal elements | Removed from the drawn cell |
| Extracted delay of 52 to 63 ns against 6 to 10 ns on the schematic | Long Metal3 tracks side by side (gate2 beside bias_off and mid2, 19 and 13 fF; out2 along the whole row) | Stages 1 and 2 at the PMOS and NMOS boundary, critical nets on the lowest tracks with free slots beside them, coupling MIM below the row: 18.3 to 27.7 ns |
| Coupling MIM over the channel made the delay worse | Its plate coupled to the tracks under it | Moved below the device row |

## cls_array layout

| failure | cause | fix |
|---|---|---|
| Extracted steps of 51 to 134 fF, 13 to 14 of 63 bad | Metal4 tracks ran under other bits' plates, so each bit's capacitance to ground did not follow its weight | Bits on the top plates, CLS on the bottom plates, no wire of one bit under another's plates |
| A step of about 104 fF from code 7 to 8 | Two bits' TopMetal2 lines 2 um apart, and metal stripes beside the top plates | Wider pitch, lines at least 5 um apart, one switch per line |
| Steps of 95 to 113 fF at the major carries | Horizontal buses under the array added ground capacitance out of proportion to the weight | Buses removed |
| Large bits' steps too big even with matched units | Every wire over the gaps adds to either CLS or ground, and the two move the steps in opposite directions | A striped CLS and vss floor between the units, its share per line set from extracted runs |
| Steps over the limit at ss_cold while tt passed | The floor's capacitance does not follow the MIM corner | Unit size made equal across bits until ss_cold passed |
| Gate pins open in LVS | A Metal2 stub stopped short of Via1 | Stub extended |
| Via4 off grid and a Metal5 notch in DRC | Via positions computed, stripes 0.2 um from the plates | Snapped to 5 nm; gaps under 0.3 um closed |

The striped floor puts about 3 pF from CLS to vss that the schematic cannot hold, so C(0) is
5.81 pF extracted and 2.78 pF from the schematic (both at tt, the cls_steps bench). Every row
simulates cls_array from its layout; a schematic run of the converter has the wrong C_LS.

## Benches

| failure | cause | fix |
|---|---|---|
| efficiency at ss_cold stopped with "timestep too small, trouble with node vi" at the second CLK edge | A trial timestep guide whose window followed V_I left the steps free to grow between windows in a way the 14 us guide did not; not analysed further | The 14 us guide restored; the trial is not used |
| Runs stopped with "timestep too small" about 1 ns into a CLK edge (efficiency at ss_cold and cycles at tt at the second edge, the trim search at tt at the fourth), with guides that ended each cycle's dense window earlier than the 14 us guide | The CLK pin node held only two minimum gates behind the bench's 100 ohm; the state a 14 us window left happened to pass, others did not (two runs differed by 0.2 mV at most on any node 10 ns before the edge, and one of them stopped) | The CLK route's wire load, 20 fF, in boost_ctl: with 10 fF on the pin the efficiency and cycles runs ran through, and so did a zero_detect run (trtol=7) that had stopped 0.6 ns into its first edge; the trim search, stopped with a trial 7.5 us guide, was not rerun with that guide, and ran through in CI with the present one |
| ngspice's default trtol=7 (against 1) cut a zero_detect run's CPU by 21% with the same figures, but runs stopped with "timestep too small, trouble with node vi" at the comparators' trips and at CLK edges: 14 of 29 trial runs (zero_detect at 50 and 300 mV over tt, ss_cold and ff_hot, with several guides and options) | Not found: the node named is the last to fail as the step shrinks to 1e-18 s, where the 100 uF input capacitor's conductance swamps the matrix; a larger abstol or rshunt did not stop it, and the CLK wire load mended only the CLK-edge cases | trtol stays 1 |
| reltol=1e-3 (against 1e-4) cut a zero_detect run's CPU by 44%, but the high side never turned off at tt and 50 mV | Not analysed; the looser tolerance was the only change | reltol stays 1e-4 |
| With trtol=7 and no timestep guide, or a guide with 100 ns spacing at ss_cold, zero_detect ran to its end but the high side never turned off | Not analysed: the runs differ from the passing ones only in the larger steps the missing or sparser guide allows | The guide's breakpoints stay through phi1 and the high side |
| The restart bench read a negative T_ON when the second edge fell in the low side | It paired the first LS start after the edge with the first LS end after it, which was the end of the cut pulse | Each pulse is counted from its start after the edge to its own end |

## CI run time

Trials on one zero_detect run (tt, V_I 200 mV, code 32, extracted core, six to nine runs sharing the
machine; CPU seconds from `/usr/bin/time`), against 108 s and 3,627 timepoints with KLU and the
present options:

| trial | what it gave | kept |
|---|---|---|
| The earlier trials of trtol 2 and 3 with the guide in place gave exactly the timepoints of trtol=1 | Any XSPICE device (the guide's square source; the trim's bridges and d_cosim) makes ngspice reset trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices") unless `set xtrtol` overrides it, so those trials ran at trtol=1 | Nothing was learnt about trtol from them |
| trtol=7 through `set xtrtol=7`, with the guide | 61 s and 1,920 timepoints, but T_ON 1.182 us against 1.334 us and I_P 23.19 mA against 26.14 mA | trtol stays 1 |
| trtol=3 through `set xtrtol=3`, with the guide | "Timestep too small" 3.80 us into the run | trtol stays 1 |
| No guide: trtol=1, 3 and 7 | 97, 74 and 54 s; the high side's turn-off current 0.2852, 0.2859 and 1.775 mA against 0.2847 mA, max(LX - V_O) 0.184, 0.184 and 0.390 V against 0.184 V | The guide stays |
| abstol=1e-9 or reltol=3e-4 | 62 and 60 s, and in both runs the high side never turned off | abstol and reltol stay |
| chgtol=1e-13 | 78 s and 2,275 timepoints; the turn-off current 0.2889 mA and max(LX - V_O) 0.1859 V, against 0.2847 mA and 0.1837 V | chgtol stays at its default |
| 2 fF on each of the sequencer's 44 nets without a wire load, to slow its gate edges | 3,615 timepoints: its edges do not set the step | Not used |
| method=trap in place of gear | 102 s and 2,847 timepoints; I_P 26.1343 mA and the turn-off current 0.2842 mA, against 26.1351 and 0.2847 mA | gear stays |
| `.save` of the 14 vectors that the bench writes | The same timepoints and no faster | Not used |
| KLU in place of SPARSE 1.3 | 108 against 114 s (the review measured 115 against 134 s alone; a pair pinned to a core each, 99.6 against 106.5 s), 3,627 against 3,620 timepoints, and every figure that the bench prints within 0.006% (min(LX) -0.209661 against -0.209673 V the widest) | KLU for the converter runs |
| KLU in every configuration (trial CI run of 3eba8e2) | The block decks that solve an operating point first failed at ss_cold: on_time and the model's timer deck found no V_REF crossing, because KLU's gmin and source stepping failed on a floating layout net of vi_conv where SPARSE's dynamic gmin stepping completes. The max_on_time_stack fault then failed without its patch | KLU only in the off-chip network that the converter runs include, which start from uic |
| reltol 5e-4 in the converter runs, with the present design (2026-12-22, runs sharing the machine) | At tt, 200 mV: 3,662 timepoints against 5,932 and about half the time; T_ON +0.004%, I_P +0.007%, the turn-off current +2.6 uA, LX - V_O +1.5 mV. reltol 1e-3 gave 2,993 timepoints and three times those shifts; 2e-4 and 3e-4 gave 4,834 and 4,267. The earlier trial's 'high side never turned off' at 3e-4 did not recur. But with KLU, and then with SPARSE too, runs stopped ('timestep too small', 1.25e-18 s, cause unrecorded): at ss_cold and 50 mV after a step of 0.98 us in the quiet low side, over the LS comparator's trip (8.84 us); and at the maximum on-time's trip at ss_cold (20.37 us) with 2e-4 and 5e-4, with or without a guide there. trtol 7 through xtrtol stopped at 1.43 and 4.69 us | Breakpoints every 100 ns while LSMON is high held the ss_cold run at 50 mV (whole, 4,300 timepoints, T_ON and I_P within 0.002% and the turn-off current within 5.5 uA of the CI run of e82df37), but with them and SPARSE 1.3 a second_edge case stopped at tt (5.80 us, as the held request's idle gap closed) and a cycle at ss_cold and code 63 stopped at 1.44 us with 5e-4 and at 3.54 us with 2e-4. reltol stays 1e-4 and trtol 1 |
| reltol 5e-4 again, after the LS plate's wait was withdrawn (cbe2262, `.option reltol=5e-4` after `.option klu` in the off-chip network, a worktree; runs of signoff sim on 2026-12-22) | Every case tried stopped ('timestep too small', 1.25e-18 s, cause unrecorded): cycles and zero_detect at ss_cold and 50 mV at 0.547 us, before the first edge, about where the level reset releases after the uic start (its reset_step is 0.449 us at ss_cold); timeout at ss_cold at 1.434 us, about phi1's end; three of the four second_edge cases at tt at 5.15 to 5.23 us and the trim search at tt at 5.23 us, near the end of the first cycle, where the bias cell's gates go off (the node off3 of the pending row bias_off3 is one held only by switches and 30 fF). With reltol 1e-4 the same cases are whole. So the earlier trial's stops were not the withdrawn slow stage's; high-impedance nodes that the off switches leave are the likelier cause, not found node by node | reltol stays 1e-4; the nodes are for the redesign before the blocks are drawn |

Earlier cuts, kept: the timestep guide holds its 20 ns breakpoints only before each CLK edge and
through phi1 and the high side (a zero_detect run at 200 mV went from 5,596 to 3,625 timepoints);
CLK's route carries its 20 fF wire load, without which shorter guides stopped runs a nanosecond
into a CLK edge; the single-cycle runs end a few microseconds after their cycle; the offset benches
take 5 to 10 ns steps. Earlier CI runs in a clean clone on 8 cores took 34.1 minutes and 257
CPU-minutes (9179998), 54.8 and 344 (3ba2d66, with the model, logic and flow benches) and 75.1 and
485 (2048602, with the wire loads of the macro's pins and phase lines); the review measured 65.0
minutes and 338 CPU-minutes for the landing after them.

A profile of the same run (`perf record`, 2 us of it) puts 54% of the time in the PSP model's
evaluation and 16% in the maths library that it calls; the timepoints gather in five clusters a
cycle (the start, phi1's start and end, the low side's end and the zero crossing) of 200 to 560
points each, at steps of 3 to 40 ps, set by the truncation error at trtol=1. What remains to cut is
therefore the number of transistor cycles that CI simulates, not the cost of one.

## Trim logic

| failure | cause | fix |
|---|---|---|
| A reset released while req was high started the trim search on a request edge that never happened: the first decision closed an empty count, bit 5 was always kept and done rose one real edge early (logic bench case reset_high_phase: code 32 found where the plant needed 1, last count 175 against 125) | req_sync reset to 000, so a high req read as a rising edge two clocks after release; the trim bench never met it because it releases reset before its first request edge | req_sync resets to 111; the logic bench then gives 0 fails in 190 checks |
| The logic bench could not give a fixed expected code for a plant near the array's top | Adjacent codes near 62 differ by about 0.9 count, so the found code depends on where ls_mon falls against the count clock | The bench raises ls_mon 1 ns after a count clock edge and stops if that phase moves any code across the target |
| The flow took 5 minutes on 2 cores for 250 cells (pin access 65 s, detailed route 139 s) | The platform's routing tracks miss the cells' 0.48 and 0.42 um grid | Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and 30% of each layer kept free: 3 minutes |

## Cycle model

| failure | cause | fix |
|---|---|---|
| The controller deck's CLS never reached V_REF, so no comparator delay was measured | Its operating point failed (vi_conv's nodes singular with the enable low) and the .ic of the 100 uF input capacitor was lost, so V_I started at 37 mV and rose with 300 us of time constant | V_I comes through the generator's 3 ohm without the input capacitor, as only gates load it there |
| The model's I_P was 2.1% under the transistors' at tt | The timer was taken from the vi_offset bench, whose C_LS node lacks the LS comparator's plate and the wire load (about 0.17 pF) | The model adds c_load, found from the charge time of the controller deck, where both are on the node: then 0.07% under |
| The model bench stopped at ss_cold with the vi_offset bench's measure out of its run | That bench's runs stop for tt, and T_ON at 50 mV is 30% longer at ss_cold | The model bench runs the same deck 1.6 times longer |

## Safe in every state

| failure | cause | fix |
|---|---|---|
| A cycle at V_I 20 mV and code 32, where the maximum on-time ends the low side, stopped ngspice at ff_hot ('timestep too small', time 11.549 us, step 1.25e-18 s), 9.3 us into the low side with i_L at 16 mA; at tt and ss_cold the same cycle was whole | The simulator, not the circuit: in the quiet low side the steps grew to 0.58 us, and the step over the maximum on-time stage's trip (its ramp at 0.36 V, its sense output just leaving 0 V) was refused at every size down to 1.25e-18 s. With the timestep guide's idle square at 1 Hz in place of 1 kHz the run stopped at the same instant, so the guide's edges were not the cause; without the guide (another step history) it passed, as it did with the step held to 0.2 us. Runs of the landed design (e76f3e8), signoff sim, ff_hot | The timeout bench holds the step to 0.2 us (about 50 more timepoints in a 10 us low side): the same cycle is whole at ff_hot (T_ON 10.13 us, high side off at +0.77 mA) and, at code 63, at ss_cold (16.71 us, -0.84 mA). The circuit is unchanged: the stage's trip takes about 1 us by design, since a regenerative snap stopped the runs before (Converter at the corners) |
| The V_I check read "pass" while disabled and in its first few hundred ns after enable (review finding H2) | out2 was parked low while off, which the output read as V_I above the threshold | out2 is parked high ("skip"); pass = NOR(out2, not ready, not en), with ready from a 0.38 pF ramp discharged by a copy of the check's own bias: ready 0.34, 0.43 and 0.26 us after the edge at tt, ss_cold and ff_hot, and pass never high at V_I = 0 or 10 mV at any corner (vi_check bench) |
| After each cycle the macro drew up to 4 uA from V_O for some 20 us (idle 0.72 uA from act falling at tt, against 0.5) | With the park high, vi_check's stage-2 NMOS stayed on against it while its gate, right, decayed through leakage once the tail was cut: each supply traced through its own 0 V source showed the current in vi_check alone | right is held at VSS while the check is off: idle 0.222 uA at tt (idle bench) |
| The check signal stayed high between cycles, so go came at the request edge with no check | A non-inverting buffer after the check NAND | An inverting driver |
| LX overshot V_O by 0.465 V at ss_cold (zero_detect, 200 mV) | The new blanking, timer and zero-detect gates loaded the inverter that also drives the high-side command, delaying the high side's turn-on | A separate inverter for the command: 0.099 V |
| No cycle in the converter benches in the first trials | The new level reset, started from zero under uic, held the reset past the first edge, and the power-on clear drops a request made then | MIM dividers on the reset's tap and on its pair's source: it releases 0.12 to 0.25 us after a V_O step |
| The ratio reset released at 0.53 V at ff_hot | With the output on the tap side, a comparator without headroom left its output to leakage, which read "released" | The output is taken on the VREF side, where without headroom the mirror's leakage holds it in reset |
| "Timestep too small" at the level reset's trips | The hysteresis loop snapped in one regenerative step that Newton could not follow from a slow ramp's step sizes | The hysteresis switches are driven through a slow inverter into 60 fF, and the reset's ramp bench holds the step to 0.2 us |
| The reset released 10 us after a V_O step | The pair's source carried about 100 fF of gate, charged by a few nA of tail, and the tap lagged its ratio | A smaller pair, MIM from VO to the pair's source and on the tap, and a low NAND threshold for the ratio's output |
| The reset's pull-ups and mirror currents grew about 400 times from ss_cold to ff_hot | Currents copied from the diode divider grow exponentially with V_O and the corner | Gate-on-VSS long PMOS for its bias; only the threshold detector copies the divider. Its draw at ff_hot was still 0.58 uA, until the gain stage below: 0.165 uA |
| The power-up bench's upset states did not hold (act at 0.36 to 0.41 V after 10 ps under uic) | The kit's cap_cmim is 55 mohm into an inner node and then the capacitor: a .ic on the outer node leaves the capacitor empty, so under uic the power-on node, the blanking node and the high-side timer's ramp started near 0 V, the power-on clear ran for some 0.26 us in every upset case and the maximum high-side time was asserted: every earlier upset case was in fact a power-up | Each MIM node is set on both names; the delay line, the check's ramp and the driver chains start where a cycle leaves them; the ten latch nodes are held from bench levels through kit transmission gates released at 5 ns. The eight states then start as described, and the design's own faults in them show (signoff/pending, upset_restart) |
| The brown-out cycle at V_O 0.98 V stopped ngspice at tt in phi1 ('timestep too small', 2.795 us, step 1.25e-18 s), in the CI run of d177a90 and a development run alike | KLU met a singular matrix at the bias cell's off3 node (the i_zd group's gate line), six warnings before the stop; at 0.99 V, or with SPARSE 1.3 at 0.98 V, the same cycle was whole | The brown-out bench runs SPARSE 1.3 (its cycle then whole at every corner: -0.53 to +0.89 mA, LX at most 0.27 V over V_O); the node itself is on the pending list |
| The trim search failed at tt and ss_cold in the CI run of e82df37 ('time reversal in Icarus Shim VPI'), though it went on to the same codes as before (24 at tt, last count 126) | Just after each request edge (26.7 ns, at the count clock's next event) ngspice refused a step and went back about 0.6 ns after Icarus had advanced: 'XSPICE time is behind vtime'. The new sequencer's request latch and check phase change the steps there; the landing before never refused a step at that instant | Every reversal of that run (22 at tt, 25 at ss_cold, 15 at ff_hot) lay at an edge + 26.73 ns and went back 0.07 to 1.41 ns: the refused steps of a step-halving sequence, where the runner accepts up to 1 ns. The search deck now puts breakpoints every 0.5 ns from 5 to 85 ns after each request edge (160 timepoints an edge), so no step there exceeds 0.5 ns: the searches at tt and ss_cold then logged no reversal and found codes 24 and 9 (development runs of 2026-12-22); the 1 ns bound is unchanged |
| timeout_cycle stopped ngspice at ss_cold in that CI run ('timestep too small', 20.294 us) at the maximum on-time's trip, where a development run before vi_check's last change had a whole cycle | KLU at the delay line's fourth stage trip, with this step history; the 0.2 us step that cured G5's run at ff_hot does not hold it at ss_cold, and the same deck stopped again alone at the same instant | The timeout bench runs SPARSE 1.3, as the brown-out bench does: whole at every corner (T_ON 13.54, 16.85 and 10.14 us, off at +0.011, -0.777 and +0.793 mA; development runs after the CI run) |

| The LS comparator's plate moved 0.07 to 0.14 ns after its auto-zero line fell, within that line's own edge (open item phase_gap; the ZD threshold step came 0.47 to 0.92 ns after its line) | Both lines followed the delay line's tap through about the same number of gates, and az_ls drives 40 fF of wire | Tried: sel_ls waiting for az_ls itself, read back through an inverter, a slow stage and an inverter (0.33, 0.50 and 0.26 ns at tt, ss_cold and ff_hot). In the CI run of 86e6883 every converter run at tt whose tap fell at 2.92485 us then stopped ngspice there ('timestep too small'), and without the read-back the same zero_detect and timeout runs were whole: withdrawn, the row phase_gap_ls stays as a listed miss (signoff/pending) |
| The level reset's rising trip at ss_cold, 1.067 V, lay 13 mV under that corner's V_O: on a 1 ms ramp the converter released only after the ramp had ended (slow_powerup) | Mostly not the hysteresis: a_up's 4.5 um2 gate hung on the tap, which the diode divider feeds with some 4 pA at ss_cold, so on a ramp its gate charge pulled the MIM ratio to 0.39 to 0.42 against 3/7 (25 mV low at the tap), and at rest its gate leakage pushed the tap 30 mV high | a_up moves to d4, which gets its own two 30 fF MIMs; the tap's bottom MIM goes from 10 to 8 units with a 3 fF trim; the hysteresis device is one tap device, not two: rising trips 1.008, 1.003 and 1.016 V, falling 0.944, 0.951 and 0.961 V (vo_reset_ramp, development runs of 2026-12-22) |
| The reset drew up to 15 uA through its trips at ff_hot on a slow ramp, and 0.47 of its 0.58 uA idle there | The ratio comparator's output swings only up to its pair's source, and full gates read it directly: they sat mid-rail for some 10 us on a ramp, and once released left a NAND PMOS half on | A starved gain stage (an NMOS against two 80 um PMOS, a feedback PMOS so that it snaps, a 30 fF MIM) and an inverter before the NAND: the cell's largest 1 us average through its trips 0.71 uA at ff_hot, idle 0.165 uA; slow_powerup at ff_hot drew 2.07 uA before the release (5.13 uA before) |
| The hysteresis shrank to 46 mV at ff_hot | The NMOS hysteresis switch sat at 0 V and leaked nA at 70 C, as much as the hysteresis current; the mirror diode's gate at 0.03 V did not saturate | Complementary switches on one gate (NMOS on in reset, PMOS once released), the mirror at W/L 0.3/6: 55 mV at ff_hot |
| In a first cut of that fix the falling trip was 0.84 V | Both hysteresis switches conducted through the transition and shorted the mirror node: negative feedback | As above: one gate, complementary switches |
| The gain stage's NMOS at W/L 0.15 gave a 0.85 V falling trip at ff_hot | It out-sank its load at the comparator's low level (about 0.1 V) | L = 6 um |
| After a V_O step to 0.9 V the reset released for 1.5 us at ff_hot | ratio_n, with 6 fF, started at 0.3 V, the next inverter's threshold at ff_hot | 30 fF on ratio_n (the release after a step at ss_cold went from 0.14 to 0.36 us) |
| The release after a V_O step took 2.5 us at ss_cold | d4 without capacitors of its own held vo_good back | The two MIMs on d4 |
| The falling trip at tt, 0.937 V, lay under 0.94 V, the lowest V_O at which one cycle was whole at ss_cold (0.93 V: LX 0.41 V over V_O) | The pair matched its currents with the tap on V_REF | The V_REF device 20% narrower than the tap's: 0.944 V at tt; 30% narrower slowed the release after a step at ss_cold to 0.74 us |
| Upset states 1, 3 and 7 of the power-up bench stopped ngspice ('timestep too small') some 190 ns after a cycle ended, as a held request's cycle started | The idle gap's capacitor was precharged straight from the cycle latch: when gapn's slow fall set act, act's own set pulled gapn back within about a nanosecond and removed the set while the latch was still flipping, a snap that a slow ramp drives | gapn is precharged from act delayed by about 6 ns (a slow stage into 24 fF), so the request is cleared before idle falls: no stop in the upset states at tt, and the gap after a cycle 200.8 ns against 201.1 ns (development runs of 2026-12-22) |
| In upset state 6 a held request set act while go was still set, and the sequencer entered a high side with no low side (-6.4 mA at its end) | A cycle could start before go had cleared | The cycle's set needs go clear (a NAND3 of req, idle and not go); seen and lsend clear with go |
| A high side on at zero inductor current after an upset ran its whole blanking (about 60 ns) at -0.1 mA/ns and ended at -6.4 to -6.5 mA, against 3 mA | Nothing told the high side that no low side had run in this cycle | lsmem, a 60 fF MIM charged during the low side and emptied while go is low (a charge, not a latch, so an upset of the latches does not set it), joins the maximum high-side time: a high side with no low side before it in this phi1 ends at once (-0.65 mA in states 5 and 7 at tt). Its gate load on the low-side phase moved the normal turn-off from +0.316 to +0.296 mA and LX - V_O from 0.222 to 0.191 V at 200 mV, tt |
