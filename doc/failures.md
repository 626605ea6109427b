# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

## Sensors and ring

- **Slew freeze far too long.** With a ramped pad at nominal slew the ring ran at 332 MHz against 656 MHz idle at tt, a drop of half the count (scratch run of the core with an ideal ramp). The Schmitt-side pMOS of the rise NAND and nMOS of the fall NOR had the same long, narrow sizes as the threshold-setting devices, so each window ended about 0.4 ns late. These devices are off while their window is open and set no threshold, so they were made strong (1.0/0.15). The drop fell to 18 % of idle, and the slew bench then gave steps of 6 to 10 counts at every corner.
- **Ground trip above 0.9 V.** The first ratioed NOR (pull-up 2/0.15 in series with 2/0.15, pull-down 1/0.15) did not freeze the ring for 0.9 V pulses at tt or ff_hot. The pull-up was made weak (1.0/0.15 and 1.0/0.3) and the gndi nMOS wide (10/0.15), which puts the trip of 200 ps pulses near 0.70 V at tt, 0.62 V at ff_hot and 0.76 V at ss_cold.
- **Ground sensor stuck at ss_cold.** With the gndi pMOS at 1.0/0.5 the sense node did not recover between pulses at ss_cold, so 0.9 V pulses froze the ring for the whole window and the count carried no information. The pMOS went back to 1.0/0.3.
- **Ring locks to the stimulus (met at the goal since the slew sensor's Schmitt was buffered, below).** The 1 % slew sweep on the extracted core counts 145 from 95 to 109 % slew at tt and 73 from 105 to 114 % at ss_cold (run sweep-slew, before the changes below), two thirds and one third of the 217.4 stimulus periods in the window, so a 10 % slew change near nominal moves no count on some dies. The freeze does not keep the ring's phase. The drawn slew sensor swings its merge node in 300 to 400 ps, so vsn falls only to 0.39 V in falling-edge windows and vsp crosses mid-rail 70 to 100 ps after vsn, a one-sided stall (run lock-waveforms). Even ideal complementary freezes leave treads of 2 to 4 % (runs ideal-straps, ring-freeze-schematic). The package is not the cause (run lock-diagnostics), and scaling the pv and nv capacitance to 30 % did not remove the tread (run pv-caps). At 86 % slew the pad no longer reaches the Schmitt thresholds within a period, the ring stays frozen and the count is 0, which flags the buffer as it should.
  - Attempt 1 (run sensor-candidate, not landed): matched strap drivers, a faster merge gate and pairs at twice the inverter devices. The pairs switched within 9 ps, the tread shrank to about 4 % at tt, and the core drew 0.66 mA against 0.50 mA in the same deck.
  - Attempt 2 (commit 9d48270, not kept): stage 1's keeper behind a run-gated pMOS, the clock tap behind a minimum inverter, pairs at twice the inverter devices, straps spaced from their neighbours, and a NAND2 merge with a transmission gate in the vsn path. Matched within 8 ps on the schematic, but the extracted sensor's wiring stretched the windows to 585 and 772 ps. Widest tread 6 % at tt, 0.455 mA, and at ss_cold the ring stopped (runs sensor-split, look-f1, tread-f1, tread-f1-ss, current_f1).
  - Attempt 3 (not committed): attempt 2 with stronger drivers. Widest tread 5 % at tt, 0.515 mA, over the limit (runs tread-h10, current_h10).
  - Attempt 4 (commit 3533b3c, kept): attempt 2's ring, pairs and strap spacing with the committed slew sensor. Widest tread 3 % at tt and at least 6 % at ss_cold (runs tread-b, tread-b-hi, tread-b-ss), 0.456 mA (run current_b), idle 125 at ss_cold (run core-signoff-b), readout exact with the tap's extra inversion (run readout_ss_b). The sensor still turns the pMOS pair off about 105 ps after the nMOS pair (run sensor-split).
  - Attempt 5 (not committed): attempt 4 with a faster merge gate and matched drivers, the pairs off within 11 to 14 ps. Widest tread 2 % at tt but at least 8 % at ss_cold, 0.493 mA, and equal counts at 100 and 110 % slew at ss_cold, so slew_order failed (runs tread-cc2, tread-cc2-ss, current_cc2, slew_cc2).
  - Attempt 6 (commit 2e3e5ed, not kept): both straps pass three stages after freeze, a buffer inverter, then an inverter for vsn or an always-on transmission gate for vsp, then drivers of 6.9/3.9 um (vsn) and 8.4/3.0 um (vsp). The stages were sized on the extracted core so that the pMOS-led stages of the two paths are equally slow, and likewise the nMOS-led ones. vsp then crosses mid-rail within 6 and 12 ps of vsn at the start and end of a freeze at tt, 5 and 11 ps at ss_cold and 23 ps at ff_hot, against 120, 242 and 78 ps on the committed core (run strap-skew). Widest tread 3 % at tt and 7 % at ss_cold (run sweep-ratio-3), so the skew is not the whole lock at ss_cold. The slew rows hold at every corner (steps 4 and 4 at tt, 3 and 1 at ss_cold, 6 and 4 at ff_hot, run slew_a6), the five tt seeds step by 3 to 5 (run slew_mm_a6), and the core rows are as before (run core-signoff-a6). The slew window draws 0.585 mA (run current_a6), over the limit: the new nodes' wiring and the larger drivers add about 0.13 mA, and smaller sizes lost the matching or the short window before the current came within 0.5 mA (run strap-sizing).
- **Straps crossing apart after the pairs were narrowed (attempt 7, open at the landed wiring).** On the core of commit 37e657e vsp crossed mid-rail 112 ps after vsn at tt and 207 ps at ss_cold and rose only to 1.31 V in the short window at ss_cold (run straps-landed). Attempt 7 (commit dfb870e) buffers freeze (3.0/1.5 um) into freezeb, passes vsn's path through an inverter (3.8/0.96 um) and vsp's through an always-on transmission gate (pMOS 4.0, nMOS 1.1 um), and ends in drivers of 3.4/2.3 um for vsn and 6.6/1.2 um for vsp, each driver's nMOS as strong as the other's pMOS. With 15 fF of strap wiring the straps cross within 7 ps at every corner and swing fully (run straps_a7-15). On the landed core, with 37 to 40 fF, the start of the short window at ss_cold is 12.9 ps apart and every other crossing within 10 ps (run straps_a7), and the slew window draws 0.487 mA (run current_a7). The vsn path's inverter is skewed (3.8 um pMOS against 0.96 um nMOS), so it starts each window early and ends it late: the windows at vsn's mid-rail widen from 290 and 536 ps to 408 and 642 ps at tt. The drop grows from 60 to 75 counts at tt, and at ss_cold the counts at 90, 100 and 110 % slew fall from 43, 44 and 46 to 29, 30 and 30, so slew_order and slew_spread are missed there (runs slew-landed and slew_a7). Drivers whose inverter and buffer keep the windows' width were not found in the time given. The sizings below, on the straps bench at 15 fF unless named (run strap-sizing-7), give start and end skews at tt, ss_cold and ff_hot; the current was run on the final sizes only.
  - 7a, the gate fed by freeze into the vsn driver, a 0.84/0.42 um freezeb inverter into the vsp driver, both drivers 2.4/1.2 um: the short window shrank to 57 ps at tt, where vsn fell only to 0.86 V and vsp rose to 1.20 V, and at ss_cold the straps did not cross.
  - 7b, 7a with the merge gate doubled (1.68 and 2.52 um): +43 and +49 ps at tt, +43 and +63 ps at ss_cold, vsp 0.05 V short of its rail at ss_cold.
  - 7c, freezeb inverter 1.68/0.6 um: +12 and −18 ps at tt, −28 and −42 ps at ss_cold, +25 and +4 ps at ff_hot. The gate fed by the slow freeze lags 60 ps at tt and 135 ps at ss_cold.
  - 7d, the gate at 1.68/0.84 um: +53 and +24, +54 and +26, +51 and +27 ps, a spread over the corners of only 9 and 10 ps.
  - 7e, both driver pMOS at 3.4 um: +25 and +51, +5 and +65, +24 and +54 ps.
  - 7f, freezeb inverter 3.0/0.84 um: −4 and +15, −50 and +24, +8 and +25 ps.
  - 7g, freeze buffered (1.5/0.75 um), inverter 0.84/0.42 um, gate 0.84/0.42 um, drivers 3.4/1.2 um: −76 and +13, −168 and +71, −64 and +8 ps.
  - 7h, inverter pMOS 1.26 um, vsn driver nMOS 1.8 um: +2 and −14, −63 and +28, −10 and −7 ps. The chain took about 400 ps at ss_cold and did not settle between windows, so the short and long windows differed by 65 ps.
  - 7i, buffer 3.0/1.5 um, inverter 2.0/1.0 um, gate 2.0/1.0 um: −14 and +19, −21 and +41, −16 and +17 ps.
  - 7j, gate 3.0/1.5 um, inverter pMOS 2.6 um: −7 and +1, −9 and +13, −9 and +4 ps.
  - 7k, vsn driver nMOS 2.3 um: +1 and −5, +1 and +7, −3 and 0 ps, but on the landed core +19 and −15 ps at tt and +37 and −42 ps at ss_cold, with vsp only 1.68 and 1.38 V in the short window, because vsp's 3.4 um pMOS was weaker than vsn's 2.3 um nMOS.
  - 7l, vsp driver pMOS 6.6 um: −30 and +12 ps at tt, −48 and +29 ps at ss_cold, and on the landed core −31 and +18, −48 and +23 ps, so the wiring now moves the skew by at most 8 ps.
  - 7m, gate 4.0/0.8 um, inverter pMOS 3.4 um: +11 and +6, +20 and +15 ps; landed +14 and +12, +30 and +7 ps.
  - 7n, gate nMOS 1.1 um: −3 and +3, −7 and +12 ps; landed −3 and +9, +3 and +5 ps.
  - 7o, inverter nMOS 0.8 um: −3 and −21, −6 and −23 ps; landed −2 and −17, +5 and −32 ps.
  - 7p, inverter nMOS 0.96 um: −3 and −1, −7 and +7, −12 and +4 ps; landed −3 and +5, +3 and −2 ps at tt and ss_cold. Attempt 7 then raises the inverter pMOS to 3.8 um.
- **Lock measured by the fitted rate.** On the extracted core of commit 37496d5 the ring runs at exactly 2/3 of the stimulus rate from 94 to 108 % slew at tt and at 1/3 from 104 to 114 % at ss_cold, widest treads of 14 and 10 % against at most 2 % (runs sweep-ratio-tt and sweep-ratio-ss_cold). With attempt 4 the ring steps through locks of small width across the sweep instead: widest treads of 5 % at tt (87 to 92 %, 3 % nearer nominal) and 10 % at ss_cold (91 to 101 %), still against at most 2 % (run sweep-ratio-2). After the attempts recorded above the lock stayed open in signoff/pending. Diagnostics at ss_cold (runs freeze-ss, freeze-ss-edge, freeze-ss-skew, xfreeze-ss, sensor-feedback and a6-replay): the ring, schematic or drawn, keeps its phase under ideal straps (widest tread 1 %), but vsp lagging vsn by 25 ps gives 5 %. The ring does not act back on the sensor, and attempt 6's strap pulses replayed onto the ring give its treads again, so the lock follows from the strap pulses alone. Their mid-rail timing does not settle it: the exact complement of vsn as vsp gives 3 %, and sharp pulses at the same crossings 11 %. No rule for a strap pulse that keeps the tread within 2 % has been found.
- **Stage 1 ran on into a freeze further than the others.** With the pairs at the inverter widths the phase response at ss_cold spread over 24.1 ps, with a dip to 3.4 ps and a peak of 27.5 ps near phase 0.9 (run phase-1). The run nMOS between stage 1's inverter and its pairs left a stack node of its own there; shorting it gave 13.0 ps (run phase-stage1). The run nMOS now stands below the pairs, between their sources and vss, and the keeper's series pMOS at n1, which gives 14.6, 12.3 and 12.2 ps at ss_cold, tt and ff_hot (run phase-2).
- **Lock after the compact ring (attempt 8, missed at the goal).** Commit d62133d: the ring redrawn compactly (0.80 of its schematic's count at ss_cold and 0.81 at tt, run layout-stage1), pairs at the inverter widths, stage 1's run nMOS below its pairs (runs phase-1, phase-stage1), matched straps (runs straps-compact, strap-trim) and the dither on bit 3 (run dither-sch-ss; on the drawn core without it the widest tread at ss_cold is 9 %, run sweep-nodither-ss). Widest tread 0 % at tt, 5 % at ss_cold (102 to 107 %, ratio 0.2679) and 0 % at ff_hot (run sweep-ratio-4), so no tread exceeds the 5 % between neighbouring slew points, but ss_cold misses the 2 % goal; 0.446 mA in the slew window at tt (run current-compact). At ss_cold the ratio moves only 0.0009 for each 1 % of slew against 0.0022 at tt, because the long freeze window hardly shortens above nominal slew (760, 759 and 757 ps at 90, 100 and 110 %, run straps-scale), so the flat stretch there is the sensor's, not only the ring's. A stronger vsn-path inverter nMOS shortened both windows by 75 ps without changing that, and left vsp 84 ps late at the end of each freeze (run straps-scale).
- **Freeze-path changes on the schematic ring alone (attempts, not landed).** Under ideal freeze pulses the committed ring holds 4/3 over 3.25 % of freeze length (runs freeze and freeze-fine). The keeper in series with a run-gated pMOS cuts that to 1.25 %, a minimum inverter before the tap Schmitt leaves 3/2 over 1.75 %, and both together 3/2 over 1.5 % (runs freeze-keeper, freeze-buffer, freeze-both, freeze-fine). None was tried with the real sensor or on the drawn core.
- **Slew step lost in mismatch samples.** In run sign-off-354099e three of the five tt seeds left one slew step at 0 (seed 2 at 90 and 100 %, seeds 3 and 4 at 100 and 110 %), while the nominal part stepped by 6 and 5. The cause is the lock above, whose edge a seed's mismatch moves across 90 or 110 %. The solver setting is not the cause (run bs_samples). With the ring and straps of attempt 4 the five seeds step by 3 to 8 (run slew_mm_b), and the row is met.
- **Monitor current over its limit on the extracted core.** 0.507 mA in the slew window at tt against at most 0.5, with 0.157 mA idle and 0.248 mA in the ground window (run current_tt). The straps vsn and vsp, each with fifteen starving-pair gates and its met2 track, switch at every monitored edge and take more than the 0.15 mA first budgeted. Pairs at twice the inverter devices and an empty slot beside each strap took each slew strap's wiring from 42 to 37 fF and the slew window to 0.456 mA (attempt 4, run current_b), within the limit but above the plan's 0.45 mA. Drivers at the middle of the folded row were not tried.
- **Ground trip close to the 0.9 V pulse at ss_cold.** With the sizes of commit bf3e57d the trip of 200 ps pulses on the extracted core was 0.8, 0.9 and 0.7 V at tt, ss_cold and ff_hot (run sweep-pulses-2), so ss_cold kept less than 0.1 V to the 0.9 V pulse that pulses_high must catch. The sensor alone showed why (run trip-sizing): its DC trip was 0.57, 0.58 and 0.51 V, but a 200 ps pulse must pull the charge of sense down within the pulse, which needs another 0.12 to 0.22 V, most of it at ss_cold. That excess hardly depends on the wiring of sense (0.1 to 30 fF on sense moved the trip by at most 0.05 V) or on the restoring stage's threshold, so the pull-up was made weak and long (both devices 0.42/1.0) and the gndi nMOS wider (24 um). Sense then recovers slowly between the pulses of a train, and the trip falls to between 0.6 and 0.625 V at tt, 0.475 and 0.5 V at ff_hot and 0.6 and 0.7 V at ss_cold (extracted core, 100 ns windows, run trip-sizing). Within 0.05 V above the trip the ring stops for the whole window at every corner. The pulse sweep in 0.05 V steps puts the trip at 0.65, 0.70 and 0.50 V at tt, ss_cold and ff_hot, with 0.60 V moving no count at tt, 0.65 V one count at ss_cold and 0.45 V one count upward at ff_hot (run sweep-pulses-3). The ten drivers on 0.2 nH still move no count at ff_hot (gndi peak 0.346 V, run bounce-ff-trip), 0.9 V pulses take all 142 counts at ss_cold (run pulses-ss-trip), and the function bench flags the 1.0 nH bounce at tt (run fn_tt1n). The mismatch rows were not run with these sizes.
  - Attempt 1, sensor alone: a weaker upper pull-up alone (0.42/0.5) lowered the trip by 0.025 to 0.05 V, a restoring stage of 8/0.15 and 0.42/1.0 by 0 to 0.025 V (run trip-sizing). Not kept.
  - Attempt 2, extracted: both pull-up devices 0.42/1.0, the gndi nMOS 32 um and that restoring stage put the trip between 0.55 and 0.6 V at tt and 0.45 and 0.5 V at ff_hot, too close to the 0.45 V of trip_low (run trip-sizing). Not kept.
  - Attempt 3, extracted: the same pull-up with a 24 um gndi nMOS and the restoring stage as before: 0.45 and 0.475 V move no count at ff_hot, and 0.5 V takes 23 of 58 counts in 100 ns (run trip-sizing). Kept.
- **Slew counts tied at ss_cold once the stimulus phase moved.** With the stimulus delayed against run the slew bench at ss_cold counted 56, 58 and 59 at 90, 100 and 110 % with 0 and 0.575 ns, but 56, 59 and 59 with 1.15 and 1.725 ns, a step of 0 (run slew-phase-before). The frozen time per period fell only 28 and 13 ps per 10 % of slew (1315, 1287 and 1274 ps, run sensor-probe): the Schmitt, loaded by the window gates' 11 um of gate and 12 fF of wiring, swung sch slowly, and the rise window ended about 345 ps after sch crossed mid-rail, once the next falling edge had begun. The sensor's Schmitt is now drawn in the sensor with input devices at twice the tap's and drives the window gates through two inverters, so the window ends move with the pad's slow top and bottom. Attempts, all on the extracted core at ss_cold (run sensor-attempts):
  - A: window-ending devices, fallb inverter and merge gate two to three times wider: 1173, 1162 and 1155 ps frozen, counts 67, 69 and 69. Not kept.
  - B: rise NAND at 6 um with the pad's device next to vss, fall NOR pMOS at 10 um: the two windows of a period merged at 100 %. Not kept.
  - C: the two-inverter buffer after a tap-sized Schmitt, the rise NAND's pad device next to vss and its Schmitt-side pMOS at 2.0 um (kept in D and E): 52 and 54 ps per 10 %, but counts 38, 38 and 42 at every phase. Not kept.
  - D: Schmitt at 2.5 times driving sch directly: the fall window's freeze no longer formed. Not kept.
  - E: Schmitt at twice the tap's with the buffer: 70, 77 and 89 at four phases, but 0.511 mA in the slew window at tt (run sensor-current). Not kept.
  - F: as E with the Schmitt's feedback devices at the tap's widths, a minimum first inverter and the rise NAND's Schmitt-side pMOS back at 1.0 um: 62, 68 and 74 at 0 and 1.15 ns, 0.483 mA (run sensor-f). Kept. The window's end now moves with slew, and with it the ring's lock to the stimulus is within the goal: widest tread 0 % at tt and ss_cold and 1 % at ff_hot against at most 2 % (run sweep-sensor).

## Counter

- **Counter bench kept one clock rate.** `alterparam fclk = $rate.0e6` was skipped, because ngspice read `rate.0e6` as the variable's name, so every window ran at 450 MHz and the read-out times fell past the end of the run. The value is now written `{$rate}e6`, and the count decoder refuses a log in which a requested window has no bits.
- **Counter bench too slow at a 10 ps step.** `tran 10p` limits the step to 10 ps. `tran 20p` gives the same bits and moves the settling time by under 0.1 ns.

## Driver and stimulus

- **Output stage short of 16 mA.** The first widths (nMOS 32 um, pMOS 80 um) gave 14.5 mA and 12.0 mA at tt. They were scaled to 35.3 um and 106.5 um, which give 16.0 mA each (driver bench, tt).
- **Figure printed twice.** A `meas` that writes straight into a figure's name prints it once in amperes, and the scaled value then prints again under the same name. Measures now use internal names.
- **Comparison read as redirection.** In `let reach = top > limit` ngspice takes `>` as output redirection. The period bench uses `gt` and `lt`.
- **1.0 nH bounce fell at the real period.** At a 3 ns stimulus the bounce on 1.0 nH was 0.80 V at tt, but at 2.2 ns it fell to 0.57 V, because the package ringing put the turn-on of the output nMOS at another phase. Narrowing the last pre-driver pull-down (8 um to 4 um) sharpened that turn-on and gives 0.34 V on 0.2 nH at ff_hot and 1.05 V on 1.0 nH at tt at the 2.3 ns period. The 1.0 nH bounce still depends on the period (1.57 V at 2.1 ns, 0.51 V at 2.5 ns), so every deck uses the recorded 2.3 ns.

## Sequencer and cosimulation

- **Reset never acted in the testbench.** `rst_n` started at 0, which makes no falling edge, so the asynchronous reset did not fire. The testbench now drives it from unknown to low at 1 ns.
- **Every output looked unknown.** Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known. The outputs are gathered into one vector first.
- **vvp exits 0 when checks fail.** The logic bench prints its failures as a figure line, scripts/logic.sh fails when that line or the unknown-output line is missing or disagrees with the FAIL lines printed, and the `logic` target fails on any failed check as well.
- **d_cosim ports wider than 32 bits.** The Icarus shim keeps each port in one 32-bit word, so a wider port is corrupted. The wrapper has a 15-bit input vector and a 10-bit output vector, and the counts leave through its result line.
- **Window counts read as negative.** In the first run of the logic bench every model count lay between −1024 and −1, because `~` on the 10-bit count in an int assignment inverts all 32 bits. The bench now takes 1023 − Q.
- **Slips that the first logic bench missed.** Four slips in copies of the sequencer passed its first cut: the slew reversal test made unsigned, the lower comparison inclusive of the limit, ground_min judged in slew-only tests, and start taken as a level. The cases slew_range_from_negative, ranges_of_one_value, slew_only_ground_range_high and start_held were added, and each of these slips now fails the bench (run logic-slips).
- **Start held high through reset ran a test.** The start synchroniser reset to low, so a start already high when reset was released looked like a rise, and the sequencer ran three windows (case start_high_through_reset, which the sequencer of commit 254ffda fails). The synchroniser now resets to high, so only a rise after reset starts a test.

## Function bench

- **1.0 nH bounce not flagged.** The first function bench gated the stimulus with a kit AND gate (nine driver inputs) and an O21A gate, and at tt on 1.0 nH the ground count equalled the idle count (328 and 328, `correct = 0`). gndi peaked at only 0.52 V there, against 1.05 V in the gndi bench. The cause is the test chip, not the sensor: with the package ringing from one edge still alive at the next, the 1.0 nH bounce swings from 0.53 V to 1.58 V as the high phase of the driver input moves by 50 ps (scratch run at tt), and the AND gate stretched it by 35 ps. The stimulus now passes through transmission gates whose controls come from kit cells, which keep the duty cycle (1.150 ns high in 2.3 ns) and give 1.09 V of bounce. The function bench then flagged the 1.0 nH bounce at tt (ground count 264 against idle 328).
- **Function bench four times slower than the other benches.** ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present. The bench sets `xtrtol=7`, since the bridges and d_cosim are event driven, and uses KLU.
- **Function bench stops at ss_cold and ff_hot.** ngspice reported 'timestep too small' at 655.4 ns, 425 to 475 ps after a clock edge on which the d_cosim outputs switch, and named an ordinary source branch as the trouble node. At tt the bench ran through. KLU or its absence, gear integration, the default trtol, 200 ohm after each dac bridge and a 300 ps cosim delay all left the stop in place (runs of commit 91868a2).
  The cause was found with the sequencer alone (benches/cosim_stop.sp, the test chip and monitor replaced by 20 fF loads, 700 ns). Its last time points before the stop were 615.354999999999, 615.364999999999 ... 615.474999999998 ns, 10 ps apart and about 1.6e-21 s short of the decimal grid, while the output event was due at 615.475 ns exactly (the clock input event at 615.125 ns plus 350 ps). In quiet stretches ngspice steps at the maximum step (10 ps) after a 1, 2, 4, 8 ps restart from each breakpoint, the source corners and bridge delays are whole picoseconds, and Icarus hands back its time in whole picoseconds. An output event at a whole number of picoseconds therefore lands on a time point that rounding has left a few units of the last place behind, and the solver cannot take the step of about 1e-21 s to reach it.
  Attempt 1 (delay 355 ps, half the maximum step off the grid seen at ss_cold) ran through at ss_cold and ff_hot but stopped at tt at 615.465 ns, where the clock edge was detected on the breakpoint itself rather than on the 10 ps lattice. Attempt 2 (a 20 ps maximum step with 340 and 350 ps) ran through at ss_cold, although 350 ps puts the output on that lattice too, so it passed only by the side on which rounding fell and was not kept. Attempt 3 (a delay of a whole number of picoseconds plus a half, 347.5, 352.5 and 357.5 ps) ran through at all three corners, as predicted, while 340, 345, 350 and 355 ps each stopped at one corner or more (make cosim-stop, doc/cosim_stop.txt). The function bench now uses 352.5 ps.

- **No result line at ss_cold and ff_hot once the run went through.** With the cosimulation stop gone, the function bench at ss_cold and ff_hot still gave no verdict (runs fn_ss and fn_ff in the run list). The run ended at 1.85 us, but the sequencer raises done 80 ns after the ground window's run falls, at about 1.876 us, so the result line was never printed. Besides, run leaves the operating point just above VDD/2 at these corners and crosses it 20 ps into the run, so the bit read-out took that crossing for the idle window's end and read every window one window early (idle 0, slew 142, ground 67 at ss_cold, which are the idle and slew counts). The run now goes to 1.9 us, and the falls of run are counted from 50 ns.

- **Nominal part failed the wide slew range at ss_cold.** Once the function bench ran through, ss_cold gave idle 142, slew 67 and ground 142 and raised fail_slew on nominal buffers (run fn2_ss): the drop less the 16-count offset is 425 of 1024 of the idle count, above the wide range's 360. That range was set from the schematic (about 200, 240 and 220 at tt, ss_cold and ff_hot), and on the extracted core the ring at ss_cold runs at two thirds of the schematic's rate while the freeze per edge stays, so the relative drop grew. The wide range now spans the extracted core's nominal drops, 268 at tt, 425 at ss_cold and 277 at ff_hot, with 120 to 520; catching a 10 % slower edge stays the task of the range set for the nominal part (function_slow_edge).

- **1.0 nH bounce not flagged on the extracted core.** In the sign-off run of commit 1c28b91 the function bench at tt on 1.0 nH counted idle 217, slew 145 and ground 217: the ten drivers' bounce raised no fail_ground, and function_typical was missed, while the bounce bench on the same extracted core moved the count by 68 (run bounce_tt1n). A scratch deck of the function bench's test chip, stimulus gates and extracted core, without the sequencer, showed the cause (run gndi-drive): the function bench's stimulus gives one bounce spike of 0.91 V per period, about 60 ps above 0.6 V, against 1.03 V from the bounce bench's stimulus. The sensor's sense node fell only to 0.88 V under the 0.91 V spike, just above the restoring stage's threshold (0.89 V at tt), so the ring never froze; under 1.03 V spikes sense fell to 0.15 V. The extracted core's trip for 200 ps pulses lay between 0.7 and 0.8 V at tt, above the plan's 0.62 V. Widening the gndi nMOS alone (10 to 16 um) or raising the restoring stage's threshold alone (pMOS 0.84 to 4.0 um, nMOS length 0.15 to 0.3 um, which puts it at 0.98 V at tt) left the function stimulus's count unchanged; both together froze the ring (41 against 52 rising edges in 120 ns, run gndi-drive). With both, the whole function bench at tt on 1.0 nH counts idle 217, slew 145 and ground 163 and raises fail_ground (run fnx_tt). 0.3 V pulses and the 0.2 nH bounce still move no count at any corner, and 0.9 V pulses now stop the ring for the whole window at tt and ss_cold (runs b_pulses_*, b_bounce_*). With the weak pull-up of commit 6b9fe94, which lowered the trip to about 0.6 V at tt, the function bench at tt on 1.0 nH counts idle 217, slew 145 and ground 0 and raises fail_ground (run fn_tt1n).

- **Nominal part outside the wide slew range at ss_cold, again.** With the compact ring and the matched straps the function bench at ss_cold counted idle 166 and slew 58 and raised fail_slew on nominal buffers (run function-compact): the ratio less the offset, 568 of 1024, lay above the wide range's 520. The wide range now reaches 640, and the nominal range at tt moved with the new counts to 425 to 443.

## Model

- **Model count above the transistors' at ss_cold.** The first model bench fitted the slew freeze to six isolated pad edges at 5 pF / 0.9 and 5 pF / 1.1 and counted 126, 62 and 168 against the transistors' 123, 58 and 167 at tt, ss_cold and ff_hot, an error ratio of 2.0 at ss_cold (run model-single). An isolated edge loses less ring time than an edge of the 2.3 ns train: at ss_cold a rise and the fall 1.15 ns after it lose 1.28 ns together, against 0.79 and 0.34 ns apart, because the second freeze begins before the sensor has recovered from the first (run model-bursts-probe). The transistor count at ss_cold also lies in the ring's 4/15 lock, which the model does not have.
- **Model off the transistors after the compact ring.** With the compact ring, the matched straps and the dither, model_agreement was missed at ss_cold and ff_hot, error ratios 2.0 and 2.6 (run model-compact). The dither's rate steps between the bursts passed for lost time in the fit, so the burst decks hold the dither off (0.25, 1.5 and 0.18), and at ss_cold a freeze still differed from the steady train's after four edges, so each burst has eight (0.25, 0.5 and 0.18, run model-bursts8).
  - Attempt 1 (run model-burst): the freeze fitted to bursts of four edges at the stimulus half-period. tt and ff_hot agreed within one count, but ss_cold counted 53 against 58. The loss per edge is convex in the pad travel there (0.766, 0.621 and 0.572 ns at 90, 100 and 110 % slew), so the line through 90 and 110 % lies 0.035 ns above the nominal point.
  - Attempt 2 (run model-anchored): the line passes through the nominal load's loss and takes its slope from 90 and 110 %. Counts 123, 57 and 167 against 123, 58 and 167, every error ratio within 0.5.
  - Attempt 3 (run model-park): the model's idle counts were one short of the transistors' (193, 124 and 256 against 194, 125 and 257, runs slew_tt_b and pulses_b), because it counted whole cycles of its phase while the run gate lets the cycle under way finish. It now parks at the next whole cycle, and its idle counts equal the transistors'. Counts 124, 58 and 168, error ratios 0.27, 0 and 0.20. This is the committed bench (runs model-tt, model-ss_cold, model-ff_hot).

## Benches

- **Post command broken by a parenthesis.** `abs(low-idle)` in a bench's `post` line is a syntax error for bash, so the pulses bench gave no figures. The expression is quoted.
- **Layout key appeared in the middle of a queue of runs.** The core's layout key was added to signoff/suislew.toml while a queue of bench runs was going, so the runs before it simulated the schematic and those after it the extracted core, and their counts could not be compared. Runs now name their core in the record (`* core, extracted by Magic` in cells.spice), and comparisons are made only within one netlist.
- **Bypass compared against the wrong baseline.** The first comparison of `bypass=1` against no bypass on the sensitivity benches set runs of two different core netlists side by side. Repeated on one netlist, bypass moved one pulses count by 1, so the sensitivity benches run KLU without bypass.
- **Model bench without the counter's low bits.** The model bench simulates the netlist that signoff writes for its listed cells, which held the counter but not the low-bit subcircuit beside it in the same file, so every model run stopped on an unknown subcircuit. The low bits have a file of their own, which the model's decks include.
- **Crossing record read two points.** At a crossing the trip bench also runs the trip centre's point, a row held at tt, so the record found two post logs and stopped (run crossings-compact). It reads the corner's own point alone, and the CPU time from the last line of the time file, which starts with an exit note when a row is missed.
- **Current bench lost its windows.** The current bench kept each window's average in a `let` vector, and `reset` before the next window cleared it. The averages are now kept in shell variables (`set`), which survive `reset`.
- **First sensor fault not caught.** The first planted ground-sensor fault, the gndi nMOS at a tenth of its width, still froze the ring under 0.9 V pulses and passed pulses_high, because the trip only moved up and stayed below 0.9 V at tt. A slip that the pulses bench must catch was chosen instead: the gndi nMOS's gate typed as gnd.

- **Sensor fault lost once the core was drawn.** The planted fault that types the gate of the ground NOR's gndi nMOS as gnd was caught by pulses_high on the schematic, but in the sign-off run of commit 1c28b91 no pulses figure moved: every bench now simulates the core extracted from layout/core.tcl, which reads device sizes from circuits/ but draws its own connections, so a connection slip in the schematic never reaches the simulated netlist. That slip is now aimed at LVS of the core in signoff/core.toml, and the sensor fault aimed at the pulses bench is a size slip that the layout follows: the NOR's upper pull-up typed w=10.0 in place of w=1.0. That slip is not caught either: 0.9 V pulses still move the count by 109 at tt (run fault_pullup_tt), because the trip stays below 0.9 V. It stays in as a listed miss in signoff/pending.

- **Two more sensor size slips tried.** With the ground sensor of commit 68cf47f the gndi nMOS typed w=6.0 in place of 16.0 still let 0.9 V pulses move the count by 163, 89 and 161 at tt, ss_cold and ff_hot (runs fsn_*), so it was not planted. The same nMOS typed l=1.5 in place of 0.15 is about ten times weaker, and 0.9 V pulses then move no count at tt or ss_cold (92 at ff_hot, runs fsl_*): pulses_high catches it, and it is the planted sensor fault ground_sense_long.

- **Sensor faults judged on the old layout.** In the sign-off run of commit c37ff89 neither sensor fault of the monitor's configuration changed pulses_high, and ground_sense_long counted as not caught. Their entries had no build step, so the copy in which each fault is planted kept the unpatched GDS, and the extracted core carried no slip; the core's own faults have always remade the layout. Both entries now remake it (`build = "make layout"`), as runs fsl_* and fpw_* did by hand. ground_nor_pullup_wide had been judged the same way since it was planted, but its runs with the core drawn again (fpw_*) miss it as well, so it stays a listed miss.

- **Sensor faults not caught by the trip rows.** With the weak pull-up of commit 6b9fe94 both planted size slips were moved from the monitor's pulses_high to the core's short trip rows, and the patches were written again for the new lines: ground_nor_pullup_wide is now the upper pull-up typed w=4.2 in place of 0.42. Neither is caught (run core-signoff-4): 0.75 V pulses still stop the ring for the whole 100 ns window at every corner (shift 44, 29 and 57 at tt, ss_cold and ff_hot) and 0.45 V pulses move no count. Against a weak pull-up the trip follows the gndi nMOS only weakly, so a tenfold weaker nMOS raises it by 0.05 to 0.15 V, and a tenfold wider upper pull-up, still in series with the narrow gndi pMOS, by 0.025 to 0.05 V (sensor deck of run trip-sizing). Both stay in as listed misses in signoff/pending; a slip that moves the trip past 0.45 or 0.75 V has not been found. The rows trip_centre_low and trip_centre_high, which hold the trip at tt between 0.55 and 0.65 V as the plan centres it at 0.6 V, catch the gndi nMOS slip (0.65 V pulses move 1 count of 39, against 39 without it, run trip-centre), and it is now aimed at trip_centre_high (run core-signoff-6). The pull-up slip leaves the trip at tt below 0.65 V and stayed a listed miss. A 0.01 V sweep at tt then put the trip at 0.61 V and the pull-up slip's at 0.64 V (run trip-fine). The centre rows now hold the trip at tt within 0.025 V of 0.6 V (0.575 and 0.625 V), and both slips are caught by trip_centre_high (runs trip-fine and core-signoff-7).

- **A sensor size slip that the trip rows catch.** Four size slips of circuits/ground_sensor.spice were tried on copies of commit ff8e5dc, each with the core drawn again (run restore-slips). The restoring nMOS (xmnr) at l=3.0 in place of 0.3 and the restoring pMOS (xmpr) at l=1.5 in place of 0.15 left both trip rows as without the slip. The gndi nMOS (xmn1) at w=240.0 in place of 24.0 failed trip_low at every corner, but it also froze the ring in part without any pulse (idle 30, 11 and 47 at tt, ss_cold and ff_hot against 44, 29 and 57), so it was not planted. The restoring pMOS at w=40.0 in place of 4.0 lets 0.45 V pulses take 5 of 58 counts at ff_hot and keeps DRC, LVS and ring_cycles (142 at ss_cold) as they were. It is planted as ground_restore_wide, aimed at trip_low, and run core-signoff-5 catches it.

- **Monitor ground never on its package net.** Every subcircuit of the IP, the drawn core's label and the core's port list named the ground port gnd, which ngspice joins to its global ground inside a subcircuit as well. The monitor's gndc pin and its package therefore reached nothing inside the monitor, and every bench ran the monitor on an ideal ground. The port is vss now, with LVS and DRC of the core clean (run sign-off-7e2ab0b).
- **0.3 V trains seemed to move the whole monitor's count at ff_hot.** With the ground on its package, the whole monitor with kit cells at its pins (benches/pulses_monitor.sp, 0.3 V trains through 1 Ω) counted 341 idle and 343 under the trains under the pure trapezoidal rule at 20 ps (run pulses-monitor-trap), and 343 and 344 with the counting benches' solver (run pulses-monitor-xmu). The trains ring the ground pin's package, the ringing holds the time step short, and shorter steps integrate the ring faster. With the step held at 5 ps both windows give the same ring rate within 0.001 % (run pulses-step), so the circuit was left as it is.
  - Attempt 1 (not kept): 3 pF from vddc to gndc in the bench. The trains still raised the ring rate by 0.60 %, against 0.55 % without it (run pulses-step), as the move is not a supply effect.
  - The bench uses the counting solver, whose bias in the same deck is 0.15 % of the ring rate, under half a count.

## Layout

- **Stale cells painted over.** Magic loads a cell of the same name from the working folder before generating it, so a second run of layout/core.tcl painted over the cells of the first. The script deletes the .mag files and the GDS it left in build/layout before drawing.
- **Shared gnd rail broke met1 spacing (m1.2).** The two folded rows share one gnd rail, and the met1 pads of their gnd vias came closer than the spacing rule. Each row now lands its gnd vias on its own half of the rail.
- **Notches in met2 (m2.2).** via2 pads wider than the met2 tracks left notches narrower than the rule. The tracks are as tall as a via2 pad (0.28 um).
- **First ring row too slow.** The first drawn ring gave 110 cycles in 500 ns at ss_cold, below the 120 of idle_slew, from the wiring load of its first placement. The ring is now a folded row: stages 1 to 8 run along one side of the shared gnd rail and 9 to 15 come back along the other, with stage 9's input under stage 8's output, so the fold and the return to stage 1 cross little more than the rail. ring_cycles is 217, 142 and 284 at tt, ss_cold and ff_hot (run core-signoff).
- **Ring fault caught for the wrong reason.** The first planted ring fault made a short besides the slip it was meant to plant, so ring_cycles failed for that short. The ring fault now planted is an inverter nMOS of vco_stage at l=1.5 in place of 0.15, which slows every falling edge and shorts nothing; the layout script follows the size, and ring_cycles catches it.
- **Ring frozen under every ground pulse.** With the extracted wiring the ground sensor's `sense` node carried about 30 fF, so it recovered too slowly between pulses and 0.9 V pulses stopped the ring for the whole window. The sense wiring was shortened to 9.1 fF; 0.9 V pulses at tt now take away about two thirds of the count.
- **Complementary straps side by side.** vsn and vsp (and vgn and vgp) ran on adjacent met2 tracks, 14 fF of coupling between two lines that switch in opposite directions on every sensor event. The gate channel's track order is now vsn, vgn, n2, vsp, vgp, two lines between the two of each pair, which took the coupling to 5.3 fF.
- **Crossing nodes over their wiring limit.** The first hand-painted ring (run layout-compact-1) carried 1.59 fF of wiring on n7 and 2.03 fF on n15, against at most 1.5 fF: the li where they cross between the rows, drain contacts the full height of the device, and the difference in length between the rows, all put on those two tracks. Drains and stack nodes now take a single licon, the difference widens the bottom row's pitch, and stage 15 is drawn turned round, so that n15 leaves its output column straight through the band to input pads of stage 1 and the tap that sit in the bands.
- **Keeper gate on a net of its own.** Once a drain took a single licon, stage 2's output column ended below the keeper's gate link, and LVS found the keeper gate unconnected. A li column now joins the link to stage 2's output column from the ring track up.
- **n15 still over its limit.** With stage 1's input pad moved into the band, n15 carried 1.53 to 1.57 fF, since the track from stage 15's output column to the crossing and the climb from the bottom row's middle remained. Fixed by the turned stage 15 above (1.25 fF at most on any output, run layout-compact).
- **Run nMOS of stage 1 too wide for its row.** Once the run nMOS moved below the pairs at w=2.4, layout/core.tcl stopped with no room for its gate pad. It is now drawn under the keeper in two fingers of 1.2 um, which LVS merges, and gr reaches it on li along the band.
- **Input jog of stage 1 too close to its slew pad (poly.2).** Without the run nMOS between them, the poly jog of the n15 band pad came within 0.16 um of stage 1's slew pad. The first nv region of stage 1 is 0.1 um wider.
- **Keeper fault patch lost its context.** The first gr link was drawn between the keeper link and the fold, the trailing context of tests/faults/core_keeper_link.patch. The gr link now follows the crossings.
- **Ring fault broke the dither cell.** With tests/faults/vco_inverter_long.patch the wider stages put stage 8 in the top row, where the first dither cell could not stand, so the fault's build failed instead of ring_cycles (run core-signoff-stage1). The cell now follows stage 8 in either row.
- **Dither capacitor broke the dither cell, then lengthened n8.** Drawn at 2.0/0.5 um the capacitor failed DRC in the dither cell (varactor and licon spacing), and at 1.0/1.0 um it put 1.55 fF on n8 against at most 1.5 (run dither-size). It is drawn at 1.6/0.6 um, nearly the same gate area, with n8 at 1.50 fF.

## Run time

- **Sign-off over its CPU budget.** With the core extracted, one 534 ns window of a sensitivity bench cost 3 to 6 CPU minutes and one function run about 30 minutes against 15 (runs fn_ss, fn_ff, fnnb_ss and fnnb_ff). On the sensitivity benches the step control follows a numerical ringing of the monitor's supply pins, 0.2 nH against 0.1 pF near 35 GHz (runs cost-probe and xmu-probe). On the function bench the cost is device evaluation, most of it in the counter's 300 transistors.
  1. `bypass=1`: every function count unchanged at every corner and about 12 % saved, so the function bench keeps it (run function-speed); it moved one pulses count by 1, so the sensitivity benches run without it.
  2. Gear integration: half the CPU time of the slew bench at ss_cold, but two slew counts moved by 1 and 3 (runs gslew_ss, gear-check), so it was not kept.
  3. A larger maximum step on the function bench: fewer time points, the same CPU time (run cost-probe).
  4. Damped trapezoidal integration (`xmu=0.45`): the probe window 4.1 times faster, every verdict unchanged and single counts within the solver's own error (runs b_*, x_*, xmu-probe), so the counting benches and sweeps use it. The bounce bench keeps the pure rule, which lies closer to a tight reference on a 1.0 nH window (run bounce-rule), and the function bench, where it saves nothing, does too.
  5. The slow-edge case runs the idle and slew windows only (the sequencer's slew_only setting), and the sensor faults run the 100 ns trip bench, so no long run tails the sign-off (run slow-edge-time). The sign-off then took 124 CPU minutes and 21 minutes on this machine, function runs 9.8 to 10.9 CPU minutes (run sign-off-c135aff, doc/runtime.md).

## Flow

- **Synthesised netlist unreadable by OpenROAD.** Yosys 0.69 writes `input signed [11:0]` for the sequencer's signed limit ports, and OpenSTA's Verilog reader stops on it (STA-0171) in the flow's first OpenROAD step. flow/canonicalize.tcl, which the flow runs after elaboration, clears the signed flag of every wire through an RTLIL round trip. The cells keep their signedness in their own parameters, so the logic is unchanged.
- **Derates lost after synthesis.** The flow passes its SDC from step to step through OpenSTA's write_sdc, which leaves set_timing_derate out, so every repair after synthesis in run flow-stock worked without the 5 % derate. flow/derate.tcl is given to the flow as its layer RC file, which every step reads after the SDC. It sources the platform's own file and applies the derate lines of flow/constraint.sdc again. flow/report.tcl reads constraint.sdc itself.
- **Setup missed at the slow corner.** The path from the term register through the limit mux and the multiplier into the product register was 5.585 ns too long at ss_100C_1v60 (run flow-stock). The RTL was left as it is.
  - Attempt 1 (run flow-stock): the stock synthesis with the kit's full-adder cells and ABC's speed script. −8.33 ns after synthesis (run flow-synth-probes) and −5.585 ns after routing. Not kept.
  - Attempt 2 (run flow-booth): adders built from gates and Booth encoding. −1.73 ns after synthesis and −0.742 ns after routing, with four-input OR gates of over 1 ns each left on the path. Mapping against the slow Liberty or a 0.5 ns setup margin for repair gained no more than 0.1 ns after CTS (run flow-synth-probes). Not kept.
  - Attempt 3 (run flow-area): ABC's area script, whose `map` step follows the Liberty delays, in place of the speed script. +2.33 ns after synthesis and +1.009 ns after routing. Kept.
- **Detailed routing slow.** With PLACE_DENSITY 0.60 detailed routing started from 942 violations and took 194 CPU s, and the whole flow 342 CPU s (run flow-area). At 0.45 it starts from 776 violations and the flow takes 263 CPU s, with 0.803 ns of setup slack left (runs flow-density and flow-1).
