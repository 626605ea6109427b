Design review
=============

The plan of suislew was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show, each with its failing case. The plan was fixed as the table says. A second reading of the plan and the specification, also by hand, added the cases S1 to S3. After the first landing the revised bench plan, layout, model and CPU budget were read the same way, which gave R11 to R14. Once the core was drawn, the landed project was read again as a design review, and the lock was probed on the schematic ring with ideal freeze pulses, which gave R15 to R24. A later reading of the landed benches gave R25. Nothing in these reviews was simulated. The last column names the run or test that covers each finding. Runs are listed by name in doc/runs.md; the sign-off run is the one that the README's results table comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A stall that cuts only the pull-downs parks the running edge at a stage boundary, so the ring restarts from a fixed phase and locks to the stimulus. At tt, 400 MHz against a 600 MHz ring gives the same count at 100 % and 110 % slew.
     - high
     - Each sensor event turns off both devices of its pair at once (vsn with vsp, vgn with vgp), so every stage freezes where it is and keeps its phase.
     - slew rows at every corner and five seeds on the extracted core (the sign-off run); the 1 % sweep from 86 to 114 % at tt and ss_cold (run sweep-slew): missed: the count is flat at 145 from 95 to 109 % at tt and at 73 from 105 to 114 % at ss_cold, two thirds and one third of the stimulus periods in the window, so on the extracted core the ring still locks to the stimulus (doc/failures.md, Sensors and ring; signoff/pending). Even with ideal complementary freeze pulses on its straps the ring holds a fixed ratio to the stimulus over 2 to 4 % of window length at ratios with small denominators (3/2 with 20 ps edges, 4/3 with 100 ps edges, runs ideal-straps and ring-freeze-schematic), so the fix does not keep the phase exactly; the lock comes from the slew sensor, which turns the pMOS pair off 70 to 100 ps after the nMOS pair and in falling-edge windows leaves vsn at 0.39 V, so the drawn sensor itself makes the one-sided stall of this finding (runs lock-diagnostics and lock-waveforms). Matched strap drivers shrank the flat stretch to about 4 % at tt but raised the current, and were not landed (run sensor-candidate, Design failures, Sensors and ring). In the sign-off run of commit 354099e three of the five mismatch seeds leave one slew step at 0, for the same reason (slew_order_mismatch, listed in signoff/pending).
   * - R2
     - A long-L pull-up on the ground NOR restores vgn more slowly than the 1.25 ns between pulses, so 0.3 V pulses leave a standing droop on the MNG gates and move the count by 1.5 to 7 at ff_hot.
     - high
     - The ratioed NOR drives only a small restoring inverter, and full-swing drivers give vgn and vgp, so a droop that stays above the restoring threshold never reaches the ring.
     - pulses_low at every corner on the extracted core (the sign-off run) and at both crossings on the schematic (run crossings); the pulse-amplitude sweep from 0.2 to 1.0 V at every corner (run sweep-pulses, doc/sweep_pulses.txt): no shift from 0.2 to 0.7 V at any corner, the 0.4 V case included; the trip lies between 0.7 and 0.8 V at tt and ff_hot and between 0.8 and 0.9 V at ss_cold, where 0.9 and 1.0 V pulses hold the ring for the whole window (count 0). With the ground sensor of commit bf3e57d the sweep was run again (run sweep-pulses-2): trip 0.8, 0.9 and 0.7 V at tt, ss_cold and ff_hot, and 0.4 V pulses move no count at any corner. The ground sensor of commit 6b9fe94 has the long, weak pull-up again, and its droop still stays above the restoring threshold: in 0.05 V steps (run sweep-pulses-3) the trip is 0.65, 0.70 and 0.50 V, 0.3 and 0.4 V pulses move no count at any corner, and the core's trip rows keep 0.45 V pulses within one count and 0.75 V pulses tripped at every corner (run core-signoff-4).
   * - R3
     - With equal-width pairs the stacked ring gives 95 to 115 idle counts at ss_cold, below 120.
     - high
     - The ring is budgeted from its slow end, with starving pairs three times the inverter devices.
     - idle_slew and idle_ground at every corner on the extracted core (the sign-off run); the core alone gives 142 ring cycles in 500 ns at ss_cold, 217 at tt and 284 at ff_hot (ring_cycles, run core-signoff).
   * - R4
     - The drop scales with the idle count, so one range of differences cannot pass nominal buffers at every corner and still fail a 10 % slew change.
     - high
     - The sequencer judges (idle − count) · 1024 against ranges given in 1/1024 of the idle count.
     - sequencer testbench (one relative drop at idle counts 150, 300 and 450 gives one verdict); function rows.
   * - R5
     - A parallel pMOS that forces stage 1 high when run falls starts a second wavefront, so stage 15 can carry a runt shorter than the flip-flop's minimum pulse and the count can be off by 2.
     - medium
     - Run opens a series nMOS in stage 1 only, the running wavefront completes, and a keeper of 0.42/1.0 holds the parked node.
     - run_fall at every corner (the sign-off run); the run-fall sweep of 30 moments across one ring period at ss_cold and ff_hot (run sweep-run-fall, doc/sweep_run_fall.txt): every read N or N + 1 and equal to its clock pin count, 15 reads of 3 and 15 of 4 at ss_cold, 15 of 6 and 15 of 7 at ff_hot.
   * - R6
     - A dead ring, an empty window or a stuck counter gives idle = ground = 0, which passes the ground check, and a window over 73 cycles can wrap the counter.
     - low
     - invalid (and both fails) outside [idle_min, idle_max], window_cycles clamped to 1..73, signed differences.
     - sequencer testbench: window 0 and 100, idle 0, idle 119 and 701, reversed ranges.
   * - R7
     - Both straps of the active pair switch on every edge, which the first current budget left out.
     - low
     - Straps budgeted at 0.15 mA, starving pairs no wider than three times the inverter devices.
     - monitor_current: 0.385 mA at tt on the schematic, idle window only (run current-tt); on the extracted core the largest of the idle, slew and ground windows is the slew window's 0.507 mA (run current_tt), over the 0.5 mA limit, because the straps take more than the 0.15 mA budgeted. The row stands in signoff/pending.
   * - R8
     - The CPU budget left out the planted faults, the 1.0 nH and fine runs and the ff_hot weighting.
     - medium
     - CPU time of every run sampled by make test and kept in doc/runtime.md; minutes = 90 on the slew, pulses, bounce and function benches.
     - doc/runtime.md, and the wall time printed by make test.
   * - R9
     - Ten clock-to-Q delays and the ring running down after run falls exceed a 5 ns settle budget at ss_cold.
     - low
     - Settle budget 8 ns, with the sequencer's 20 ns wait kept.
     - counter bench: settles in 4.99 ns at ss_cold (run counter-corners); function row at ss_cold.
   * - R10
     - The step and spread budgets assumed that the whole freeze scales with the edge time.
     - low
     - Freeze written as pad travel plus a fixed delay; step budgets from the travel part alone.
     - slew_order and slew_spread at every corner (run slew-corners).
   * - S1
     - The fixed gate delay of the slew sensor is a larger share of the freeze on a slow die, so one relative slew range cannot pass nominal buffers over process and catch a 10 % slower edge. No row shows it, because the slew rows compare counts within one corner.
     - high
     - The sequencer subtracts a programmable count (slew_offset) from idle − slew before comparing. The transistor runs also show that the driver's own edge moves by far more than 10 % between corners (travel 0.25 ns at tt, 0.38 ns at ss_cold), so a range that catches a 10 % slip must be set for the part's nominal.
     - sequencer testbench (a difference that passes only after slew_offset is subtracted); function_slow_edge at tt, where the whole circuit with a 10 % slower monitored edge raises fail_slew against the slew range set for the nominal part (258 to 282 of 1024, midway between the extracted slew bench's 90, 100 and 110 % drops at tt), in the sign-off run.
   * - S2
     - The plan ran no corner crossings. At ss, −40 C and 1.98 V the ratioed NOR's trip rises with the supply and may reach the 0.9 V pulse.
     - high
     - Pulses and slew benches run at ss_cold with 1.98 V and at ff_hot with 1.62 V by the make target crossings.
     - run crossings, on the schematic before the core was drawn: 0.9 V pulses move the count by 132 at both crossings and 0.3 V pulses by 0; every slew row holds there. The trip margin was not the limit at these crossings. The crossings have not been run on the extracted core.
   * - S3
     - Limits read as unsigned make the lowest ground setting 0, so a ground count one above idle raises fail_ground on a good part, and one unsigned operand makes a SystemVerilog comparison unsigned.
     - medium
     - slew_min, slew_max, ground_min and ground_max are signed 12-bit inputs, and the whole comparison is signed.
     - sequencer testbench: a difference of −1 passes with ground_min = −4 and fails with ground_min = 0.
   * - R11
     - With the counter out of the sensitivity benches, no CI run at ss_cold or ff_hot lets the real clock tap drive the real counter across a window boundary. A run that falls during stage 1's fall can leave a clock pulse as short as one transition, which the pin count takes and bit 0 may miss.
     - high
     - A readout bench on the whole monitor at every corner, and the function rows met at every corner.
     - readout_exact and run_fall (own rows, every corner; 0 and 1 at tt in run readout_tt): one nominal slew window and six run-fall moments across stage 1's falling edge; function at every corner (the sign-off run); the run-fall sweep of 30 phases at ss_cold and ff_hot (run sweep-run-fall, doc/sweep_run_fall.txt): difference 0 and spread 1 at both.
   * - R12
     - A layout that places vco_stage fifteen times leaves out stage 1's run nMOS and keeper, so LVS fails, and a schematic matched to it never parks.
     - medium
     - A stage-1 cell at the same pitch as the fourteen vco_stage instances.
     - LVS of the core in signoff/core.toml (unique match); ring_cycles 217, 142 and 284 at tt, ss_cold and ff_hot on the extracted core (run core-signoff).
   * - R13
     - Fitting the ground sensor's trip from two pulse amplitudes is ill-conditioned, because one count moves the fitted trip by about 0.5 V.
     - medium
     - The trip is found by bisecting the amplitude at which the ground sensor alone drives vgn across VDD/2.
     - The model bench bisects V_TRIP to 5 mV on the ground sensor alone with the drawn wiring as load: 0.701, 0.796 and 0.574 V at tt, ss_cold and ff_hot, and model_agreement is met at every corner (error ratio 0.27, 0 and 0.20, runs sign-off-60e381c, sign-off-e2414e3 and sign-off-c3e37b5).
   * - R14
     - The CPU budget did not follow from the listed runs: 260 to 318 CPU minutes before the counter, flow and layout checks.
     - medium
     - The budget is a CPU sum of at most 240 minutes, itemised per run, with the sensitivity benches on the core and one flip-flop, and faults aimed at short benches.
     - doc/runtime.md, from the CPU time of every run of the sign-off: 143 CPU minutes with the model, logic and flow benches and 1525 s of sign-off (run sign-off-c3e37b5), and 129 to 159 CPU minutes and 1357 to 1723 s for the same design at other times of one day on this machine (runs sign-off-60e381c and sign-off-e2414e3); doc/failures.md (Run time) keeps the attempts and the cause. A machine 2.5 times slower would exceed the budget; that is not measured.
   * - R15
     - The freeze does not keep the ring's phase: the switching stage runs on into every freeze on the charge of its pv or nv, the stage-1 keeper pulls n1 back, and the drawn slew sensor turns the pMOS pair off 70 to 100 ps after the nMOS pair. The extracted core counted 145 from 95 to 109 % slew at tt, and three of five seeds left a slew step at 0.
     - high
     - Keeper acting only while the ring is parked, the tap behind a minimum inverter, pairs at twice the inverter devices and straps spaced from their neighbours (kept); matched strap drivers were tried twice and not kept, because the drawn sensor's wiring stretched the windows or broke slew_order at ss_cold. Locks are judged by the fitted ring-to-stimulus ratio.
     - the ratio slew sweep (run sweep-sensor, doc/sweep_slew.txt): widest tread 0 % at tt and ss_cold and 1 % at ff_hot against at most 2 %, met once the slew sensor's Schmitt was buffered (R26); slew_order_mismatch met over five seeds (run slew_mm_b); the freeze bench (runs freeze and freeze-2, doc/freeze.txt); attempts in doc/failures.md, Sensors and ring.
   * - R16
     - The ground trip for 200 ps pulses lay between 0.8 and 0.9 V at ss_cold, less than 0.1 V below the 0.9 V pulse that must be caught.
     - medium
     - Both pull-up devices of the ratioed NOR at 0.42/1.0 and the gndi nMOS at 24 um.
     - the pulse sweep in 0.05 V steps (runs sweep-pulses-3 and sweep-pulses-4, doc/sweep_pulses.txt): trip 0.65, 0.70 and 0.50 V at tt, ss_cold and ff_hot; trip_low and trip_high on the drawn core at every corner (run core-signoff-5), and trip_centre_low and trip_centre_high at tt, which hold the trip within 0.025 V of 0.6 V (trip 0.61 V, runs trip-fine and core-signoff-7); the 1.0 nH bounce still flagged by the function bench at tt (run fn_tt1n). At ff_hot 0.45 V pulses move the count by 1, the limit of trip_low.
   * - R17
     - The sign-off of the drawn core ended in a tail: function_slow_edge started last and ran alone, and six 534 ns fault runs of the pulses bench followed it.
     - medium
     - The sensor faults run the 100 ns trip bench on the drawn core; the slow-edge case runs the idle and slew windows only (slew_only).
     - run sign-off-c135aff: 124 CPU minutes and 1271 s of sign-off, the slow-edge run 5.9 CPU minutes against 9.9 for the three-window run at tt (doc/runtime.md); runs slow-edge-time and core-signoff-5.
   * - R18
     - The monitor drew 0.506 mA in the slew window at tt on the extracted core against at most 0.5.
     - medium
     - Pairs at twice the inverter devices and an empty slot beside each strap.
     - monitor_current: 0.456 mA (run current_b and the sign-off run), within the limit and above the plan's 0.45 mA aim; the slew window split between sensor, straps and ring (run sensor-split).
   * - R19
     - The records repeated figures and disagreed, and single design-failure entries ran to over a thousand words.
     - low
     - doc/failures.md holds short notes, one line an attempt, with the details under their run names in doc/runs.md.
     - doc/failures.md and doc/runs.md.
   * - R20
     - The straps could not fit the current budget as drawn: the two met2 tracks alone took 80 fF of the 128 fF that a 0.20 mA strap share allows.
     - high
     - Narrower pairs and wider strap spacing (kept); drivers at the middle of the folded row were not tried.
     - run current_b (0.456 mA); run sensor-split (straps and drivers 0.200 mA of the slew window on the schematic); each slew strap's wiring 37 fF against 42 fF before.
   * - R21
     - The wall-time plan still ended in the slow-edge run.
     - medium
     - The slow-edge case runs two windows (slew_only).
     - run sign-off-c135aff: 5.9 against 9.9 CPU minutes, 60 % of the three-window run at tt (65 % in run slow-edge-time, where other runs shared the machine); doc/runtime.md.
   * - R22
     - A lock test of 1e-4 about p/q misses locks that a short window fits 1e-3 off.
     - medium
     - A tread is a run of neighbouring points whose fitted ratio changes by less than a tenth of the median change between unlocked neighbours; p/q is a label only.
     - the fit's own tests (tests/test_ratio.py); the ratio slew sweep (run sweep-ratio-2).
   * - R23
     - The keeper's source on pv barely starves it, so it pulls n1 back during freezes that catch stage 1 falling.
     - low
     - The keeper in series with a 0.42/0.15 pMOS gated by run.
     - the freeze bench on the schematic ring: widest tread 3.25 % as before and 1.25 % with the gated keeper (runs freeze, freeze-keeper, freeze-fine), 1 % on the 1 % grid for the committed ring (run freeze-2, doc/freeze.txt); run_fall and readout_exact at every corner in the sign-off run.
   * - R24
     - Contactless pv and nv cannot come from Magic's device generators, which contact every source and drain.
     - low
     - The ring cells' devices painted directly, pv and nv one branched diffusion each.
     - not done: the ring cells still use the generated devices; the extracted stack-node wiring is 3.0 to 3.2 fF on pv and 2.8 to 3.4 fF on nv (run freeze-2, doc/freeze.txt).
   * - R25
     - The ground port was named gnd, which ngspice makes global, so no bench put the monitor's ground on its package.
     - high
     - Port renamed vss in every subcircuit and the drawn label.
     - run sign-off-7e2ab0b; pulses_low_monitor; run pulses-step.
   * - R26
     - At ss_cold a 10 % slew step moved the count by one or two, so the stimulus phase tied two counts.
     - high
     - Schmitt inputs widened, buffered into the window gates.
     - phase rows at ss_cold (run sign-off-5be5b67); runs sensor-f and sweep-sensor.
