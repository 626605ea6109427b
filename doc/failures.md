# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

## Sensors and ring

- **Slew freeze far too long.** With a ramped pad at nominal slew the ring ran at 332 MHz against 656 MHz idle at tt, a drop of half the count (scratch run of the core with an ideal ramp). The Schmitt-side pMOS of the rise NAND and nMOS of the fall NOR had the same long, narrow sizes as the threshold-setting devices, so each window ended about 0.4 ns late. These devices are off while their window is open and set no threshold, so they were made strong (1.0/0.15). The drop fell to 18 % of idle, and the slew bench then gave steps of 6 to 10 counts at every corner.
- **Ground trip above 0.9 V.** The first ratioed NOR (pull-up 2/0.15 in series with 2/0.15, pull-down 1/0.15) did not freeze the ring for 0.9 V pulses at tt or ff_hot. The pull-up was made weak (1.0/0.15 and 1.0/0.3) and the gndi nMOS wide (10/0.15), which puts the trip of 200 ps pulses near 0.70 V at tt, 0.62 V at ff_hot and 0.76 V at ss_cold.
- **Ground sensor stuck at ss_cold.** With the gndi pMOS at 1.0/0.5 the sense node did not recover between pulses at ss_cold, so 0.9 V pulses froze the ring for the whole window and the count carried no information. The pMOS went back to 1.0/0.3.
- **Ring locks to the stimulus (open).** The 1 % slew sweep on the extracted core (run sweep-slew, doc/sweep_slew.txt) gives a flat count of 145 from 95 to 109 % slew at tt, and of 73 from 105 to 114 % and 63 from 89 to 93 % at ss_cold, against at most 3 % of slew for one count. 145 is two thirds and 73 one third of the 217.4 stimulus periods in the window, so the ring settles at a fixed ratio to the stimulus, the locking that R1's freeze of both devices of each pair was meant to prevent. The slew rows pass only because 90 and 110 % lie outside the tt lock, and the 5 % stretch row (fine_step) reads 0 for the same reason; so the state of some stage must move while the ring is frozen, or the sensor's freeze must depend on the ring's phase. At 86 % slew the count is 0: with 5.8 pF the pad no longer reaches the Schmitt thresholds within the 2.3 ns period, so the windows stay open and the ring stays frozen, which flags the buffer as it should. The cause was then narrowed down on the extracted core at tt (run lock-diagnostics): the count is still flat (84 in 300 ns from 95 to 108 % slew) with an ideal monitor supply and with 20 pF across it, so the package is not the cause; the ring alone, schematic or extracted, counts down steadily when its straps are driven by ideal freeze pulses of 0.34 to 0.44 ns twice a period (92 to 81 counts in 300 ns on the extracted core), so at those coarse steps of window length the ring's own freeze looked phase-free, which finer steps later showed to hold only for fast strap edges (run ideal-straps, below); but the freezes that the slew sensor makes are not of fixed length. With the package ideal, vsn stays low for 243 ps at each rising pad edge and for 541, 541 and 521 ps in turn at the falling ones at 100 % slew, and at 105 % the rising windows run 213, 213 and 222 ps: the window length changes by 10 to 20 ps with the ring's state, in the three-period pattern of the two-thirds lock. Read again at 0.3, 0.9 and 1.5 V with the sensor's inner nodes written out (run lock-waveforms), the widths at mid-rail repeat within 3 ps from period to period, so the strap's load is not the main path. The waveforms show what is: the drawn sensor's merge gate (0.84 um pMOS) takes 300 to 400 ps to swing freeze, so in each falling-edge window vsn falls only to 0.39 V while vsp rises to about 1.1 V, and in each rising-edge window vsp crosses mid-rail 100 ps after vsn on the way in and 70 ps after it on the way out, through its extra inverter and the 40 fF of each met2 strap. For those stretches the pMOS pair conducts while the nMOS pair is off, which is the one-sided stall of R1: the running edge completes and parks at a stage boundary, so every window pulls the ring's phase toward a fixed point.
  Attempt 1 (run sensor-candidate, not landed): the Schmitt output buffered, wider window gates, a merge gate of 2.0 and 3.0 um, a pass gate in the vsn path to match the inverter of the vsp path, strap drivers of 6/3 and 9/4.5 um, and starving pairs twice rather than three times the inverter devices to save strap current. Drawn and extracted, DRC and LVS clean, it turns the two pairs off within 9 ps of each other and back on within 1 ps, with widths that repeat within 1.2 ps. The flat stretch shrank from 14 % of slew to about 4 %, but it is still there: fitted over every clock edge, the ring runs at 5/9 of the stimulus rate from 99 to 102 % at tt and at 9/16 at 104 and 105 %, and the count moves by only 4 from 90 to 110 % in 300 ns, so a 3 % tread cannot be shown. The straps now switch hard twice a period, and the core with the counter's first flip-flop draws 0.66 mA against 0.50 mA for the committed core in the same deck, further over the 0.5 mA limit. The circuit was therefore left as it was. The coupling that remains is the ring's own: with ideal complementary strap pulses of 80 ps edges, the extracted ring of the committed core still runs at exactly 2/3 of the stimulus rate at 96 and 97 % of the nominal windows, while with 40 and 20 ps edges the rate moves at each of the few steps tried (run ideal-straps). A stage caught mid-transition by a slow strap edge is likely to lose a time that depends on where in its transition it is, so slow strap edges against the 77 ps stage delay widen the lock. Finer steps on the schematic ring then showed that fast edges are not enough either (run ring-freeze-schematic): with ideal complementary pulses the ring runs at a fixed ratio to the stimulus over 2 to 4 % of window length at ratios with small denominators, 4/3 with 100 ps edges, 7/5 with per-stage strap inverters and 3/2 with 20 ps edges. So freezing both pairs does not keep the ring's phase exactly, as R1 assumed, and the lock cannot be removed by the strap drivers alone. One suspected path is the charge that a frozen stage's output shares with the inner node of its stack (pv or nv), which depends on how far the stage is through its transition. With the junction capacitance of the ring's devices set to zero, 20 ps pulses left one flat stretch of about 1 % (at 5/3) where the full ring has stretches of 2 to 3 %, but the ring then runs at other ratios, so the comparison is not clean; and scaling the capacitance of pv and nv (junctions and wiring) to 30 % on the extracted cores left the committed core flat at 2/3 from 94 to 106 % and the candidate flat at 5/9 from 96 to 99 % (run pv-caps). The path is therefore not established. A ring with the pairs next to the output ran four times slower and was not pursued. The next attempt must reduce that phase-dependent loss or break the fixed ratio, and find a strap that costs less to drive: each strap's met2 track, beside the vgn or vgp track and a rail, adds about 40 fF (extracted) to the gates of its fifteen pairs. The sweep's miss stands in signoff/pending.
  Attempt 2 (commit 9d48270, not kept): stage 1's keeper in series with a pMOS gated by run, the clock tap behind a minimum inverter, starving pairs at twice the inverter devices, each strap spaced from its neighbours, and a new merge path (a NAND2 fed by the rise window and by the fall window gated with slew_en, vsn's driver behind an always-on transmission gate to match vsp's extra inverter). The schematic matched the turn-off of the two pairs within 7 to 8 ps at tt (run sensor-split), but the extracted sensor's wiring stretched the windows to 585 and 772 ps, and vsn recovered only to 1.68 V between them (run look-f1). Widest tread 6 % at tt (6/17 from 98 to 104 %, run tread-f1), 0.455 mA (run current_f1); at ss_cold the windows merged and the ring stopped at 95, 100 and 105 % slew (run tread-f1-ss).
  Attempt 3 (not committed): attempt 2 with a stronger gated fall inverter, transmission gate and vsn driver, sized on a scratch deck that carries the extracted sensor's node capacitances (run sensor-split). Widest tread 5 % at tt (7/15 from 95 to 100 %, run tread-h10), the same with an ideal monitor supply (run tread-h10-ideal), and 0.515 mA (run current_h10), over the limit.
  Attempt 4 (commit 3533b3c, kept): attempt 2's ring, pairs and strap spacing with the committed slew sensor. Widest tread 3 % at tt (4/7 from 102 to 105 %, with 5/9 from 96 to 98 % and 7/12 from 106 to 108 %, runs tread-b and tread-b-hi) and at least 6 % at ss_cold (4/15 from 95 to 101 %, run tread-b-ss), 0.456 mA (run current_b), idle 125 at ss_cold (run core-signoff-b); the slew rows hold at tt and ss_cold (runs slew_tt_b and slew_ss_b). With the tap's extra inversion clk follows n15 and rests high while the ring is parked, and the counter still reads the clock pin's count (readout_exact 0, run_fall 1 at ss_cold, run readout_ss_b). The sensor still turns the pMOS pair off about 105 ps after the nMOS pair at tt and leaves one window of each period partial (run sensor-split), so matched straps are still to be found at this current. The two attempts that matched them (2 and 3) had longer windows on the extracted core and wider treads. The 2 % target is not met.
  Attempt 5 (not committed): attempt 4 with a faster merge gate (pMOS 1.5, nMOS 2.0 um), a stronger fall inverter, freezeb inverter (2.0/1.5) and vsp driver (5.4/3.0) and a narrower vsn pull-down (1.2), which turns the pairs off within 11 to 14 ps and swings both straps fully in every window on the scratch deck (run sensor-split). Widest tread 2 % at tt (9/17 from 101 to 103 %, run tread-cc2) but at least 8 % at ss_cold (4/17 from 97 to 105 %, run tread-cc2-ss), 0.493 mA (run current_cc2), and at ss_cold the counts at 100 and 110 % slew were equal (run slew_cc2), so slew_order failed and it was not kept.
- **Slew step lost in mismatch samples.** In the sign-off run of commit 354099e, slew_order_mismatch was missed: at tt three of the five mismatch seeds left one slew step at 0 (seed 2 counted 145 at both 90 and 100 % slew; seeds 3 and 4 counted the same at 100 and 110 %), while the nominal part stepped by 6 and 5. The same seeds give the same misses without damped integration (run bs_samples), so the solver setting is not the cause. In the sign-off run of commit 1c28b91 the seeds gave steps of 4 to 9; between the two runs only the ground sensor changed. That sensor holds the ground pair off in slew mode and plays no part in the slew counts, and the nominal counts did not move (139, 145 and 150 against 139, 145 and 149), so the seeds now differ. They are drawn per device of the extracted netlist, whose devices changed with the sensor, and that is the likely reason. The cause of the miss is the lock to the stimulus above: the count is flat over a band of slew around nominal, and a seed's mismatch moves the band's edge across 90 or 110 %. Nothing was changed for this row. It stands in signoff/pending until the lock is fixed. With the ring and straps of commit 3533b3c the five seeds give steps of 3 to 8 (run slew_mm_b), where the widest tread at tt is 3 % (attempt 4 above).
- **Monitor current over its limit on the extracted core.** The current bench, taking the largest of an idle, a slew and a ground window, gave 0.507 mA in the slew window at tt against at most 0.5 (run current_tt), with 0.157 mA idle and 0.248 mA in the ground window. The straps vsn and vsp, each with fifteen starving-pair gates and its met2 track, switch at every monitored edge. The starving pairs were narrowed to twice the inverter devices and each strap was given an empty slot beside it, which took each slew strap's wiring from 42 to 37 fF and the slew window to 0.456 mA (run current_b). That is within the limit but above the plan's 0.45 mA, and the narrower pairs leave 125 idle counts at ss_cold (run core-signoff-b) against the plan's 145. Drivers at the middle of the folded row were not tried.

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
- **vvp exits 0 when checks fail.** The `logic` target judges the run by its last line (`N passed, 0 failed`) as well as by the exit status.
- **d_cosim ports wider than 32 bits.** The Icarus shim keeps each port in one 32-bit word, so a wider port is corrupted. The wrapper has a 13-bit input vector and a 10-bit output vector, and the counts leave through its result line.

## Function bench

- **1.0 nH bounce not flagged.** The first function bench gated the stimulus with a kit AND gate (nine driver inputs) and an O21A gate, and at tt on 1.0 nH the ground count equalled the idle count (328 and 328, `correct = 0`). gndi peaked at only 0.52 V there, against 1.05 V in the gndi bench. The cause is the test chip, not the sensor: with the package ringing from one edge still alive at the next, the 1.0 nH bounce swings from 0.53 V to 1.58 V as the high phase of the driver input moves by 50 ps (scratch run at tt), and the AND gate stretched it by 35 ps. The stimulus now passes through transmission gates whose controls come from kit cells, which keep the duty cycle (1.150 ns high in 2.3 ns) and give 1.09 V of bounce. The function bench then flagged the 1.0 nH bounce at tt (ground count 264 against idle 328).
- **Function bench four times slower than the other benches.** ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present. The bench sets `xtrtol=7`, since the bridges and d_cosim are event driven, and uses KLU.
- **Function bench stops at ss_cold and ff_hot.** ngspice reported 'timestep too small' at 655.4 ns, 425 to 475 ps after a clock edge on which the d_cosim outputs switch, and named an ordinary source branch as the trouble node. At tt the bench ran through. KLU or its absence, gear integration, the default trtol, 200 ohm after each dac bridge and a 300 ps cosim delay all left the stop in place (runs of commit 91868a2).
  The cause was found with the sequencer alone (benches/cosim_stop.sp, the test chip and monitor replaced by 20 fF loads, 700 ns). Its last time points before the stop were 615.354999999999, 615.364999999999 ... 615.474999999998 ns, 10 ps apart and about 1.6e-21 s short of the decimal grid, while the output event was due at 615.475 ns exactly (the clock input event at 615.125 ns plus 350 ps). In quiet stretches ngspice steps at the maximum step (10 ps) after a 1, 2, 4, 8 ps restart from each breakpoint, the source corners and bridge delays are whole picoseconds, and Icarus hands back its time in whole picoseconds. An output event at a whole number of picoseconds therefore lands on a time point that rounding has left a few units of the last place behind, and the solver cannot take the step of about 1e-21 s to reach it.
  Attempt 1 (delay 355 ps, half the maximum step off the grid seen at ss_cold) ran through at ss_cold and ff_hot but stopped at tt at 615.465 ns, where the clock edge was detected on the breakpoint itself rather than on the 10 ps lattice. Attempt 2 (a 20 ps maximum step with 340 and 350 ps) ran through at ss_cold, although 350 ps puts the output on that lattice too, so it passed only by the side on which rounding fell and was not kept. Attempt 3 (a delay of a whole number of picoseconds plus a half, 347.5, 352.5 and 357.5 ps) ran through at all three corners, as predicted, while 340, 345, 350 and 355 ps each stopped at one corner or more (make cosim-stop, doc/cosim_stop.txt). The function bench now uses 352.5 ps.

- **No result line at ss_cold and ff_hot once the run went through.** With the cosimulation stop gone, the function bench at ss_cold and ff_hot still gave no verdict (runs fn_ss and fn_ff in the run list). The run ended at 1.85 us, but the sequencer raises done 80 ns after the ground window's run falls, at about 1.876 us, so the result line was never printed. Besides, run leaves the operating point just above VDD/2 at these corners and crosses it 20 ps into the run, so the bit read-out took that crossing for the idle window's end and read every window one window early (idle 0, slew 142, ground 67 at ss_cold, which are the idle and slew counts). The run now goes to 1.9 us, and the falls of run are counted from 50 ns.

- **Nominal part failed the wide slew range at ss_cold.** Once the function bench ran through, ss_cold gave idle 142, slew 67 and ground 142 and raised fail_slew on nominal buffers (run fn2_ss): the drop less the 16-count offset is 425 of 1024 of the idle count, above the wide range's 360. That range was set from the schematic (about 200, 240 and 220 at tt, ss_cold and ff_hot), and on the extracted core the ring at ss_cold runs at two thirds of the schematic's rate while the freeze per edge stays, so the relative drop grew. The wide range now spans the extracted core's nominal drops, 268 at tt, 425 at ss_cold and 277 at ff_hot, with 120 to 520; catching a 10 % slower edge stays the task of the range set for the nominal part (function_slow_edge).

- **1.0 nH bounce not flagged on the extracted core.** In the sign-off run of commit 1c28b91 the function bench at tt on 1.0 nH counted idle 217, slew 145 and ground 217: the ten drivers' bounce raised no fail_ground, and function_typical was missed, while the bounce bench on the same extracted core moved the count by 68 (run bounce_tt1n). A scratch deck of the function bench's test chip, stimulus gates and extracted core, without the sequencer, showed the cause (run gndi-drive): the function bench's stimulus gives one bounce spike of 0.91 V per period, about 60 ps above 0.6 V, against 1.03 V from the bounce bench's stimulus. The sensor's sense node fell only to 0.88 V under the 0.91 V spike, just above the restoring stage's threshold (0.89 V at tt), so the ring never froze; under 1.03 V spikes sense fell to 0.15 V. The extracted core's trip for 200 ps pulses lay between 0.7 and 0.8 V at tt, above the plan's 0.62 V. Widening the gndi nMOS alone (10 to 16 um) or raising the restoring stage's threshold alone (pMOS 0.84 to 4.0 um, nMOS length 0.15 to 0.3 um, which puts it at 0.98 V at tt) left the function stimulus's count unchanged; both together froze the ring (41 against 52 rising edges in 120 ns, run gndi-drive). With both, the whole function bench at tt on 1.0 nH counts idle 217, slew 145 and ground 163 and raises fail_ground (run fnx_tt). 0.3 V pulses and the 0.2 nH bounce still move no count at any corner, and 0.9 V pulses now stop the ring for the whole window at tt and ss_cold (runs b_pulses_*, b_bounce_*).

## Benches

- **Post command broken by a parenthesis.** `abs(low-idle)` in a bench's `post` line is a syntax error for bash, so the pulses bench gave no figures. The expression is quoted.
- **Layout key appeared in the middle of a queue of runs.** The core's layout key was added to signoff/suislew.toml while a queue of bench runs was going, so the runs before it simulated the schematic and those after it the extracted core, and their counts could not be compared. Runs now name their core in the record (`* core, extracted by Magic` in cells.spice), and comparisons are made only within one netlist.
- **Bypass compared against the wrong baseline.** The first comparison of `bypass=1` against no bypass on the sensitivity benches set runs of two different core netlists side by side. Repeated on one netlist, bypass moved one pulses count by 1, so the sensitivity benches run KLU without bypass.
- **Current bench lost its windows.** The current bench kept each window's average in a `let` vector, and `reset` before the next window cleared it. The averages are now kept in shell variables (`set`), which survive `reset`.
- **First sensor fault not caught.** The first planted ground-sensor fault, the gndi nMOS at a tenth of its width, still froze the ring under 0.9 V pulses and passed pulses_high, because the trip only moved up and stayed below 0.9 V at tt. A slip that the pulses bench must catch was chosen instead: the gndi nMOS's gate typed as gnd.

- **Sensor fault lost once the core was drawn.** The planted fault that types the gate of the ground NOR's gndi nMOS as gnd was caught by pulses_high on the schematic, but in the sign-off run of commit 1c28b91 no pulses figure moved: every bench now simulates the core extracted from layout/core.tcl, which reads device sizes from circuits/ but draws its own connections, so a connection slip in the schematic never reaches the simulated netlist. That slip is now aimed at LVS of the core in signoff/core.toml, and the sensor fault aimed at the pulses bench is a size slip that the layout follows: the NOR's upper pull-up typed w=10.0 in place of w=1.0. That slip is not caught either: 0.9 V pulses still move the count by 109 at tt (run fault_pullup_tt), because the trip stays below 0.9 V. It stays in as a listed miss in signoff/pending.

- **Two more sensor size slips tried.** With the present ground sensor the gndi nMOS typed w=6.0 in place of 16.0 still let 0.9 V pulses move the count by 163, 89 and 161 at tt, ss_cold and ff_hot (runs fsn_*), so it was not planted. The same nMOS typed l=1.5 in place of 0.15 is about ten times weaker, and 0.9 V pulses then move no count at tt or ss_cold (92 at ff_hot, runs fsl_*): pulses_high catches it, and it is the planted sensor fault ground_sense_long.

- **Sensor faults judged on the old layout.** In the sign-off run of commit c37ff89 neither sensor fault of the monitor's configuration changed pulses_high, and ground_sense_long counted as not caught. Their entries had no build step, so the copy in which each fault is planted kept the unpatched GDS, and the extracted core carried no slip; the core's own faults have always remade the layout. Both entries now remake it (`build = "make layout"`), as runs fsl_* and fpw_* did by hand. ground_nor_pullup_wide had been judged the same way since it was planted, but its runs with the core drawn again (fpw_*) miss it as well, so it stays a listed miss.

## Layout

- **Stale cells painted over.** Magic loads a cell of the same name from the working folder before generating it, so a second run of layout/core.tcl painted over the cells of the first. The script deletes the .mag files and the GDS it left in build/layout before drawing.
- **Shared gnd rail broke met1 spacing (m1.2).** The two folded rows share one gnd rail, and the met1 pads of their gnd vias came closer than the spacing rule. Each row now lands its gnd vias on its own half of the rail.
- **Notches in met2 (m2.2).** via2 pads wider than the met2 tracks left notches narrower than the rule. The tracks are as tall as a via2 pad (0.28 um).
- **First ring row too slow.** The first drawn ring gave 110 cycles in 500 ns at ss_cold, below the 120 of idle_slew, from the wiring load of its first placement. The ring is now a folded row: stages 1 to 8 run along one side of the shared gnd rail and 9 to 15 come back along the other, with stage 9's input under stage 8's output, so the fold and the return to stage 1 cross little more than the rail. ring_cycles is 217, 142 and 284 at tt, ss_cold and ff_hot (run core-signoff).
- **Ring fault caught for the wrong reason.** The first planted ring fault made a short besides the slip it was meant to plant, so ring_cycles failed for that short. The ring fault now planted is an inverter nMOS of vco_stage at l=1.5 in place of 0.15, which slows every falling edge and shorts nothing; the layout script follows the size, and ring_cycles catches it.
- **Ring frozen under every ground pulse.** With the extracted wiring the ground sensor's `sense` node carried about 30 fF, so it recovered too slowly between pulses and 0.9 V pulses stopped the ring for the whole window. The sense wiring was shortened to 9.1 fF; 0.9 V pulses at tt now take away about two thirds of the count.
- **Complementary straps side by side.** vsn and vsp (and vgn and vgp) ran on adjacent met2 tracks, 14 fF of coupling between two lines that switch in opposite directions on every sensor event. The gate channel's track order is now vsn, vgn, n2, vsp, vgp, two lines between the two of each pair, which took the coupling to 5.3 fF.

## Run time

- **Sign-off over its CPU budget.** With the core extracted, one 534 ns window of a sensitivity bench costs 3 to 6 CPU minutes while eight runs share the machine, against 1.5 minutes planned from the schematic, and one function run about 30 minutes against 15 (runs fn_ss, fn_ff, fnnb_ss and fnnb_ff). The cause, found on one 100 ns window of the slew bench at ff_hot (run cost-probe): the monitor's own supply pins, 0.2 nH with 0.1 pF on the die side, ring at every ring edge, and the step control follows that ringing. The window took 22,000 time points with the package pins, 12,200 with 20 pF across the die supply and 5,500 with an ideal supply. Three attempts to cut the cost per window without changing the circuit, none kept for the counting benches:
  1. `bypass=1`. On the function bench it left every count unchanged at tt, ss_cold and ff_hot (run function-speed) and saves about 12 %, so the function bench keeps it. On the sensitivity benches it moved one pulses count by 1, so they run without it.
  2. Gear integration. It took 2.7 times fewer iterations on the probe window and halved the slew bench at ss_cold (400 against 777 CPU s), and it moved the 1.0 nH bounce on gndi by under 1 % (1.036 against 1.045 V at tt; 0.347 against 0.340 V on 0.2 nH at ff_hot, run gear-check). But it moved the slew counts at ss_cold (idle 141 against 142, 90 % slew 60 against 63), so it was not kept. On the function bench it saved nothing.
  3. A larger maximum step on the function bench (50 and 100 ps against 20 ps). It cut the time points of a 400 ns stretch from 24,300 to 18,900 and 17,200, but not the CPU time (251 and 234 against 250 s): the cost there is device evaluation, with the counter's 300 transistors taking most of it.
  4. Damped trapezoidal integration, `xmu=0.45`. The decoupling that was to be the next step was tried first on the probe window (run xmu-probe): 20 pF across the die supply, with or without 2 to 5 ohm in series, left 42,000 to 45,000 iterations, and so did 1 nF, while 5 pF from each die rail to board ground brought the window down to the ideal supply's 5,500 time points. The cost therefore comes from the pins' common mode, 0.2 nH against 0.1 pF (35 GHz, Q near 450), which no capacitor between the monitor's own rails reaches, and which moving its excitation paths (controls, pad, gndi and the clock load) onto the monitor's ground did not quiet either: under the pure trapezoidal rule a mode that stiff keeps a numerical oscillation that never decays, and the step control follows it. With `xmu=0.45` the probe window took 6,574 time points and 14.8 CPU s against 21,971 and 61 s, and the function bench's 400 ns stretch 233 against 250 CPU s (its cost is device evaluation). On the extracted core with the present ground sensor, every window of the slew, pulses, bounce, fine and readout benches was run both ways at every corner (runs b_* without and x_* with `xmu`, compared by counting each window's clock edges). Of the 27 windows of the slew, pulses, fine and readout benches 21 are equal. At ff_hot the ring runs 0.13 % slower with `xmu`, which takes one count from the idle, 0.3 V and 0.9 V pulse windows and the idle slew window (287 to 286, 29 to 28), moves the 110 % slew window from 201 to 202 and the nominal readout window from 192 to 194 (the counter's read equals the pin count either way); at tt the 110 % slew window goes from 149 to 150. Against a reference with `reltol=1e-4` and a 5 ps maximum step on the probe window, the ring period at ff_hot is 0.09 % long with the default settings and 0.20 % long with `xmu=0.45`, so one count at ff_hot is within the numerical resolution of either setting. The 1.0 nH bounce is not (the bounce bench's 12 windows: the four at ff_hot move by one, the 1.0 nH windows by 7 at tt and 2 at ss_cold): `xmu` damps the package's own ringing and lowered the gndi peak at tt from 1.083 to 1.047 V and the bounce count shift from 109 to 102. So the slew, pulses, fine, readout and current benches and the slew, pulse and run-fall sweeps use `xmu=0.45`, and the bounce bench, whose quantity is that ringing, and the function bench, where it saves nothing, do not. Every row's verdict is the same both ways.
  The sign-off stays over 240 CPU minutes and is listed in signoff/pending with its figure: the five function runs alone took 172 of the 475 CPU minutes of run sign-off-354099e.
