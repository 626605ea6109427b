# Runs

Every figure quoted in the documents names one of these runs. Their folders under build/ are not kept in the repository. The runs in the first table were made on the schematic, before the core was drawn, on the circuits of commit cdbb9c8 unless the row says otherwise, and counted with the whole counter. The runs in the second table simulate the core as Magic extracts it from layout/core.tcl (capacitance only), and the sensitivity benches among them count ring cycles at the counter's first flip-flop. CPU times were measured with `/usr/bin/time` while six to ten other ngspice runs shared the 8-core machine, which makes each run slower than it is alone.

## On the schematic

| Run | Command | Result |
|---|---|---|
| period | `make period` (period bench at ss_cold) | fastest square wave reaching within 5 % of each rail on 5 pF: 2.3 ns (doc/period.txt); repeated with KLU at commit e5e1e95, the same record |
| driver-corners | `signoff sim signoff/suislew.toml driver --corner C`, C = tt, ss_cold, ff_hot | saturated output current 16.0 mA (n) and 16.0 mA (p) at tt; pad travel across the rise window 0.248 ns at tt, 0.378 ns at ss_cold, 0.208 ns at ff_hot; repeated at tt with KLU at commit ff1e565 (run driver_tt): the same figures |
| gndi | `signoff sim signoff/suislew.toml gndi --corner ff_hot`, and `--corner tt --at lb=1n` | bounce 0.34 V on 0.2 nH at ff_hot, 1.05 V on 1.0 nH at tt; repeated with KLU at commit e5e1e95 (runs gndi_ff_trap and gndi_tt1n_trap): 0.340 V and 1.045 V |
| counter-corners | `signoff sim signoff/suislew.toml counter --corner C` at each corner | 512 pulses counted exactly at 450 MHz, 1.0 GHz and 1.6 GHz; settled 2.84, 4.99 and 1.88 ns after the last edge at tt, ss_cold, ff_hot |
| slew-corners | `signoff sim signoff/suislew.toml slew --corner ss_cold,ff_hot,tt --samples 0` | idle 327, 218, 420; drop 80, 67, 107; steps 7 and 7, 6 and 7, 10 and 7; spread 14, 13, 17 (tt, ss_cold, ff_hot) |
| pulses-corners | `signoff sim signoff/suislew.toml pulses --corner tt,ss_cold,ff_hot --samples 0` | idle 327, 218, 420; 0.3 V pulses move the count by 0; 0.9 V pulses by 138, 169, 130 |
| bounce-tt-1n | `signoff sim signoff/suislew.toml bounce --corner tt --at lb=1n` | ten drivers on 1.0 nH move the count by 72 |
| bounce-ff-0.2n | `signoff sim signoff/suislew.toml bounce --corner ff_hot --at lb=0.2n` | ten drivers on 0.2 nH move the count by 0 |
| current-tt | `signoff sim signoff/suislew.toml current --corner tt` | monitor current 0.385 mA |
| fine-tt | `signoff sim signoff/suislew.toml fine --corner tt` | 5 % slew steps of 1 and 3 counts in 300 ns |
| crossings | `make crossings` commands, recorded by `make crossings-record` | doc/crossings.txt: every slew and pulses figure holds at ss_cold with 1.98 V and at ff_hot with 1.62 V |
| function-corners | `signoff sim signoff/suislew.toml function` (benches of commit 91868a2) | tt: idle 328, slew 249, ground 328 on 0.2 nH and idle 328, slew 245, ground 264 on 1.0 nH, every verdict as expected; ss_cold and ff_hot: 'timestep too small' at 655 ns |
| sign-off-f6f5edb | `.ci/run` (`make test`) in a clean clone of commit f6f5edb | SIGNOFF OPEN, 16 of 23 spec items met and the rest on signoff/pending; 336 minutes of runs in all |
| cosim-stop | `make cosim-stop` at commit bfbd447 (the sequencer alone, 700 ns) | doc/cosim_stop.txt: delays of a whole number of picoseconds plus a half (347.5, 352.5, 357.5 ps) run through at every corner; 340, 345, 350 and 355 ps each stop at one corner or more |
| gear-check | `signoff sim signoff/suislew.toml gndi` at tt with `--at lb=1n` and at ff_hot, once as committed and once with `method=gear` added (commit e5e1e95, runs gndi_tt1n_trap, gndi_tt1n_gear, gndi_ff_trap, gndi_ff_gear) | bounce 1.045 and 1.036 V on 1.0 nH at tt; 0.340 and 0.347 V on 0.2 nH at ff_hot |
| freeze | `make freeze` at commit 8a5e9a3: the freeze bench on the ring's schematic (`signoff sim signoff/suislew.toml freeze --corner tt --schematic -j 2 --at scale=0.9,0.91,...,1.1`), then `signoff run signoff/core.toml --only drc,lvs,pex` for the drawn core's stack nodes | doc/freeze.txt: fitted ratio 1.459971 at 90 % of 383 ps down to 1.329345 at 110 %, unlocked change 6.4e-3 for each 1 %; one tread, 4/3 from 107 to 109 %, widest 2 %; wire capacitance of the drawn core's pv 3.88 to 4.06 fF and of its nv 3.18 to 3.94 fF; 443 CPU s. The same figures at commit cad728d (462 CPU s) |
| freeze-keeper | the 21 runs of run freeze and `benches/ratio.py sweep` with its fit, in a copy of commit cad728d under build/ whose stage-1 keeper is in series with a 0.42/0.15 pMOS gated by run (`xmk n1 n2 kx vdd`, `xmkr kx run vdd vdd`) | no tread on the 1 % grid; 1.337824 at 109 % and 1.333347 (4/3) at 110 %, the end of the grid; unlocked change 7.0e-3; 456 CPU s |
| freeze-buffer | the same in a copy with a minimum inverter (pMOS 0.84/0.15, nMOS 0.42/0.15) between n15 and the tap Schmitt | widest tread 1 %, 3/2 from 96 to 97 %; ratio 1.470629 at 100 % against 1.391328 in run freeze, a ring 5.7 % faster; 457 CPU s |
| freeze-both | the same in a copy with both changes | widest tread 1 %, 3/2 from 97 to 98 %; ratio 1.481490 at 100 %; 471 CPU s |
| freeze-fine | the freeze bench at 0.25 % steps of freeze length around each widest tread (`--at scale=` 1.06 to 1.1, and in the copies of runs freeze-keeper, freeze-buffer and freeze-both 1.09 to 1.12, 0.95 to 0.98 and 0.96 to 0.99), fitted with `benches/ratio.py sweep` over each 0.25 % grid | committed ring 4/3 from 106.5 to 109.75 %, widest tread 3.25 %; keeper gated by run 4/3 from 109.25 to 110.5 %, 1.25 %; tap buffer 3/2 from 95.25 to 97 %, 1.75 %; both 3/2 from 96.75 to 98.25 %, 1.5 %; 374, 303, 296 and 322 CPU s |
| phase-base | `make phase PHASE_NAME=phase-base` in a copy of commit 8b8742d (pairs at twice the inverter devices, run nMOS between the stage-1 inverter and its pairs) | spread of the time lost per freeze over the ring's phase 22.0 ps at ss_cold, 12.3 ps at tt and 10.6 ps at ff_hot; ring periods 1739, 1159 and 903 ps; about 45 CPU s a corner |
| phase-1 | `make phase PHASE_NAME=phase-1` at commit 824ca7a (pairs at the inverter widths) | doc/phase.txt of that commit: spread 24.1, 9.3 and 11.4 ps at ss_cold, tt and ff_hot; ring periods 2333, 1515 and 1161 ps; 41 to 47 CPU s a corner. At ss_cold the responses lie between 13 and 23 ps except near phase 0.9 of the clock, where they dip to 3.4 ps and peak at 27.5 ps |
| stack-caps | a scratch deck at tt: one vco_stage driving a second, pairs off (vsn low, vsp high), 1 A AC into pv (input high), nv (input low) or the output (input high, so less nv) at 1 MHz, each node biased through 1 Gohm | pairs at twice the inverter: pv 4.02 fF, nv 2.85 fF, output 2.46 fF, so pv/output 1.64 and nv/output 1.16; pairs at the inverter widths: pv 2.50, nv 1.72, output 2.65 fF, ratios 0.94 and 0.65. No wiring |
| phase-stage1 | the phase bench (`signoff sim signoff/suislew.toml phase --corner C --schematic -j 1`) in scratch copies of commit 824ca7a with stage 1 changed; spreads at ss_cold, tt and ff_hot | run nMOS shorted: 13.0 ps at ss_cold. Keeper removed: 23.0 ps at ss_cold. Run nMOS (2.4 um) below the pairs, between their sources and gnd: 13.1, 12.9 and 15.5 ps; the same without keeper 11.1 ps at ff_hot; with the run nMOS at 4.8 um 12.2, 9.3 and 15.3 ps; 4.8 um and the keeper's series pMOS moved to n1: 16.9, 12.8 and 11.8 ps; 2.4 um and the series pMOS at n1 (kept): 14.6, 12.3 and 12.2 ps. Other probes: a pMOS of 0.6 um on pv gated by vsn and an nMOS of 0.42 um on nv gated by vsp, each with source and drain on the stack node, to cancel the gate kick: 21.3 ps at ss_cold and 12.0 ps at tt; strap edges of 300 ps in place of 60 ps: 47.6 ps at ss_cold (150 ps left too few phases covered) |
| phase-2 | `make phase PHASE_NAME=phase-2` at commit c29646c (stage 1 with its run nMOS below the pairs and the keeper's series pMOS at n1, the variant kept from run phase-stage1) | doc/phase.txt: spread 14.6, 12.3 and 12.2 ps at ss_cold, tt and ff_hot; ring periods 2314, 1500 and 1149 ps; about 45 CPU s a corner |
| sweep-sch-ss | `signoff sim signoff/suislew.toml sweep_slew --corner ss_cold --schematic -j 3 --at scale=0.86,...,1.14` at commit 0049327 (the core's schematic, with the stage 1 of run phase-2 and the landed sensor), fitted as `make sweep-slew-record` does | widest tread 9 %, 2/3 from 99 to 108 %; treads of 1 and 2 % at 7/11, 9/14 and 8/13 and 4 % at 9/13; ratio 0.6667 at 100 %, unlocked change 0.0040 for each 1 %; count 115 at 100 % in the 400 ns window |
| dither-sch-ss | the slew sweep at ss_cold on the core's schematic as in run sweep-sch-ss, in a scratch copy of commit 0049327 whose ring has an nMOS switch (0.42/0.15) from n8 to a plate and a pMOS gate capacitor (W/0.5) from the plate to vdd, the switch's gate on bit 3 of the counter (bits 0 to 4 in the deck), W = 1.0 um from 90 to 112 % and W = 2.0 um from 96 to 112 % | W = 1.0 um: widest tread 3 %, 2/3 from 107 to 110 %, ratio 0.6371 at 100 %; W = 2.0 um: widest tread 2 %, 15/23 from 107 to 109 %, 2/3 only from 110 to 111 %, ratio 0.6367 at 100 %; against 9 % without the dither (run sweep-sch-ss) |
| counter-wires | `signoff sim signoff/suislew.toml counter --corner ss_cold -j 1` at commit 41458cb, the counter with its estimated wire loads | counter_exact met: 512 pulses counted exactly, settled 5.97 ns after the last edge (4.99 ns without the wire loads, run counter-corners); 65 CPU s |
| sweep-sch-ff | the slew sweep at ff_hot on the core's schematic (`--schematic -j 2 --at scale=0.86,...,1.14`) at commit 04e43f6 (stage 1 of run phase-2, the dither on bit 3 with its 2.0/0.5 capacitor, the landed strap drivers) | widest tread 1 % (4/3 at 90 and 91 %, 15/11 at 97 and 98 %, 24/17 at 110 and 111 %); ratio 1.36 near 100 % |

## On the extracted core

| Run | Command | Result |
|---|---|---|
| core-signoff | `signoff run -j 2 signoff/core.toml` at commit ff1e565 | SIGNOFF PASS: DRC clean, LVS unique match, ring_cycles 217, 142 and 284 at tt, ss_cold and ff_hot, area 4674.9 um2 (119.44 by 39.14 um), both faults caught; 632 CPU s |
| slew_ss | `signoff sim signoff/suislew.toml slew --corner ss_cold --samples 0 -j 1` at commit 9b0054a | idle 142; counts 63, 67 and 73 at 90, 100 and 110 % slew: drop 75, steps 4 and 6, spread 10; 777 CPU s |
| cost-probe | the deck of run slew_ss, at ff_hot, cut to 100 ns with `rusage`: as it is, with 20 pF across the monitor's die supply, with an ideal monitor supply, and with `method=gear`, `reltol=2e-3`, `bypass=1`; the function deck of run fn_ff cut to 150 and 400 ns, with 20, 50 and 100 ps maximum steps and with gear | slew probe: 21,971, 12,227 and 5,506 time points (69,723, 42,148 and 20,117 iterations); gear 26,310 iterations, reltol 48,270, bypass 80,426. Function, 400 ns: 24,314, 18,861 and 17,157 time points in 250, 251 and 234 CPU s; gear 25,081 points in 250 s |
| gslew_ss | run slew_ss with `method=gear` on the slew and pulses decks | idle 141; counts 60, 67 and 73; 400 CPU s |
| function-speed | `signoff sim signoff/suislew.toml function --corner C --at lb=0.2n --at slew_scale=1 --at slew_range=0 -j 1`, once as committed (`bypass=1`) and once without bypass, at tt (commit dd5be31), ss_cold and ff_hot (commit 9b0054a; runs fn_ss, fn_ff, fnnb_ss, fnnb_ff) | tt: idle 217, slew 145, ground 217 both ways, 15.0 against 17.7 CPU min; ss_cold: idle 142, slew 67 both ways, 29.5 against 33.0 CPU min; ff_hot: idle 285, slew 192 both ways, 29.1 against 32.0 CPU min. The runs at ss_cold and ff_hot ended at 1.85 us, before the sequencer's result line (doc/failures.md, Function bench); the ground counts without bypass, 142 and 285, equal those of runs fn3_ss and fn2_ff, which use bypass |
| readout_tt | `signoff sim signoff/suislew.toml readout --corner tt --samples 0 -j 1` at commit e5e1e95 | readout_exact 0, run_fall 1; 799 CPU s |
| fn2_ss, fn2_ff, fn2_tt | `signoff sim signoff/suislew.toml function --corner C --at lb=0.2n --at slew_scale=1 --at slew_range=0 -j 1` at commit e5e1e95 (the run to 1.9 us) | ss_cold: idle 142, slew 67, ground 142, fail_slew raised on nominal buffers against the wide range's 360 (doc/failures.md, Function bench), 1969 CPU s; ff_hot: idle 285, slew 192, ground 285, every verdict as expected, 1977 CPU s; tt: stopped by its 40-minute time-out after 2107 CPU s |
| fn3_ss | as fn2_ss, at commit b13954f (wide slew range 120 to 520) | idle 142, slew 67, ground 142, every verdict as expected; 1658 CPU s |
| current_tt | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit e5e1e95 | monitor supply current 0.157 mA idle, 0.507 mA in the slew window, 0.248 mA in the ground window; 556 CPU s |
| fine_tt | `signoff sim signoff/suislew.toml fine --corner tt -j 1` at commit e5e1e95 | 87 counts in 300 ns at 95, 100 and 105 % slew: steps 0 and 0; 507 CPU s |
| bounce_tt1n | `signoff sim signoff/suislew.toml bounce --corner tt --at lb=1n -j 1` at commit e5e1e95 | gndi peak 1.086 V; idle 218, 150 with ten drivers: shift 68; 847 CPU s |
| bounce_ff | `signoff sim signoff/suislew.toml bounce --corner ff_hot --at lb=0.2n -j 1` at commit e5e1e95 | gndi peak 0.345 V; idle 287, 287 with ten drivers: deviation 0; 1382 CPU s |
| sweep-run-fall | `make sweep-run-fall` (both corners at once) at commit e5e1e95 | doc/sweep_run_fall.txt: every read N or N + 1 and equal to its pin count, difference 0 and spread 1 at ss_cold and ff_hot; 872 and 1155 CPU s |
| sweep-pulses | `make -j3 sweep-pulses-tt sweep-pulses-ss_cold` at commit e5e1e95 and `make sweep-pulses-ff_hot` at commit 203d88e, recorded by `make sweep-pulses-record` | doc/sweep_pulses.txt: no shift from 0.2 to 0.7 V at any corner; trip 0.8 V at tt and ff_hot, 0.9 V at ss_cold; 0.9 V pulses move the count by 145, 142 and 124 at tt, ss_cold and ff_hot; 2505, 1598 and 4363 CPU s |
| sweep-slew | `make -j2 sweep-slew-tt sweep-slew-ss_cold` at commit e5e1e95, recorded by `make sweep-slew-record` (500 ns windows, all 29 points in one deck, counts only; its table was replaced in doc/sweep_slew.txt by run sweep-ratio-tt) | tt flat at 145 from 95 to 109 %, ss_cold flat at 73 from 105 to 114 % and 0 at 86 %; 7546 and 5879 CPU s |
| sign-off-1c28b91 | `.ci/run` (`make test`) in a clean clone of commit 1c28b91 with an empty HOME | signoff/core.toml: SIGNOFF PASS. signoff/suislew.toml: SIGNOFF FAIL, because function_typical was missed (tt, 1.0 nH: idle 217, slew 145, ground 217, no fail_ground) and was not on signoff/pending, and the planted fault ground_nor_gate_on_gnd was not caught (the layout script does not draw a connection slip of the schematic); every other row as in the README's table, monitor_current missed with 0.507 mA as listed. Function at ss_cold, ff_hot and tt: idle 142, 285 and 217, slew 67, 192 and 145, ground equal to idle, every verdict as expected; slow edge at tt: slew 139, fail_slew raised. 576 CPU minutes, 7745 s of sign-off (doc/runtime.md) |
| fault_pullup_tt | `signoff sim signoff/suislew.toml pulses --corner tt --samples 0 -j 1` in a copy of commit fdcb6af with tests/faults/ground_nor_pullup_wide.patch applied and the core drawn again | idle 218; 0.3 V pulses move the count by 0 and 0.9 V pulses by 109: pulses_high still met, so the fault is not caught; 714 CPU s |
| core-signoff-2 | `signoff run signoff/core.toml` with the connection slip ground_nor_gate_on_gnd added as a fault aimed at LVS | SIGNOFF PASS, ring_cycles as in core-signoff, three of three faults caught |
| gndi-drive | a scratch deck at tt on 1.0 nH: the function bench's test chip, stimulus gates and the extracted core of run fn2_tt's netlist, with the sequencer replaced by the controls held in the ground window, 160 ns with `xmu=0.45`; then the same with the bounce bench's stimulus, and with the ground sensor's sizes edited in the extracted netlist | function stimulus: gndi spikes of 0.91 V once a period, sense falls to 0.88 V, 52 ring edges from 40 to 160 ns, as with no bounce; bounce bench stimulus: 1.03 V, sense 0.15 V, 40 edges. Sensing nMOS at 16 um: 53 and 33 edges; restoring stage raised alone (4.0/0.15 pMOS, 0.42/0.3 nMOS): 52; both: 41 edges with the function stimulus |
| threshold-dc | a DC sweep of the restoring stage alone at tt, ss_cold and ff_hot | switching threshold 0.98, 0.77 and 1.28 V with 4.0/0.15 pMOS and 0.42/0.3 nMOS, against 0.89, 0.77 and 1.00 V with 0.84/0.15 and 0.42/0.15 |
| core-signoff-3 | `signoff run signoff/core.toml` with the ground sensor of commit bf3e57d | DRC clean and LVS matched with the wider sensing nMOS and restoring stage; the fault patch ground_nor_gate_on_gnd no longer applied to the changed file and was written again |
| b_* | `signoff sim signoff/suislew.toml BENCH --corner C --samples 0 -j 1` for slew, pulses and readout at tt, ss_cold and ff_hot, bounce at tt, ss_cold and ff_hot (0.2 and 1.0 nH each), fine and current at tt, in a copy of commit bf3e57d with the slew, pulses, fine, readout and current benches of commit 305e214 (no `xmu`), eight runs at a time | slew: idle 218, 142, 287; counts at 90, 100, 110 %: 139, 145, 149 at tt, 63, 67, 73 at ss_cold, 189, 194, 201 at ff_hot. pulses: idle 218, 142, 287; 0.3 V pulses move no count; 0.9 V pulses leave 0, 0 and 29. bounce on 0.2 nH moves no count at any corner; on 1.0 nH at tt 218 to 109, gndi peak 1.083 V. readout difference 0 and spread 1 at every corner. current 0.507 mA. fine_step 0. 477 to 2727 CPU s a run |
| x_* | the same runs at commit bf3e57d as committed (`xmu=0.45`), the bounce bench with `xmu=0.45` added for the comparison only | window counts as in b_* but for: ff_hot idle, 0.3 V and 0.9 V pulse windows 286, 286, 28; ff_hot slew idle 286 and 110 % 202; tt 110 % 150; ff_hot readout window 194 (difference 0); bounce at ff_hot 286 in all four windows, on 1.0 nH 116 at tt (gndi peak 1.047 V) and 15 at ss_cold against 13. current 0.506 mA. 212 to 766 CPU s a run |
| xmu-probe | the 100 ns idle window of run cost-probe's slew deck at ff_hot (commit 305e214's core), with `rusage` and the clock written out: 20 pF, 100 pF and 1 nF across the die supply, 20 pF with 2 ohm in series, 20 pF with 5 pF from each die rail to board ground, 20 pF with the controls, pad, gndi and the clock load moved onto the monitor's ground, 20 pF with an ideal buffer supply; `xmu` of 0.40, 0.45, 0.48 and 0.49; a reference with `reltol=1e-4` and a 5 ps maximum step; and the function deck's 400 ns stretch with `xmu=0.45` | time points and iterations: as it is 21,971 and 69,723; 20 pF 12,227 and 42,148; 100 pF 12,694 and 43,289; 1 nF 13,314 and 45,228; 20 pF with 2 ohm 12,801 and 43,537; with 5 pF to ground 5,506 and 20,387; moved excitation 12,331 to 12,773; ideal buffer supply 12,555; `xmu=0.45` 6,574 and 23,645 (14.8 against 61 CPU s); `xmu=0.40` 6,036 and 22,012. Ring period over 60 edges: reference 1.7476 ns, default 1.7492, `xmu` 0.45, 0.48 and 0.49: 1.7510, 1.7553, 1.7555. Function stretch 233 against 250 CPU s |
| fnx_tt | `signoff sim signoff/suislew.toml function --corner tt --at lb=1n -j 1` at commit bf3e57d | function_typical met: idle 217, slew 145, ground 163, fail_ground raised; 3532 CPU s while eight other runs shared the machine |
| sweep-pulses-2 | `make -j3 sweep-pulses-tt sweep-pulses-ss_cold sweep-pulses-ff_hot` at commit bf3e57d, recorded by `make sweep-pulses-record` | doc/sweep_pulses.txt: trip 0.8, 0.9 and 0.7 V at tt, ss_cold and ff_hot; 0.4 V pulses move no count at any corner; 1079, 962 and 925 CPU s |
| fpw_tt, fpw_ss_cold, fpw_ff_hot | `signoff sim signoff/suislew.toml pulses --corner C --samples 0 -j 1` in a copy of commit bf3e57d with tests/faults/ground_nor_pullup_wide.patch applied and the core drawn again | 0.9 V pulses still move the count by 218, 142 and 177 at tt, ss_cold and ff_hot (258 at ff_hot without the slip): pulses_high met, the fault not caught |
| lock-diagnostics | scratch decks at tt: run b_slew_tt's deck cut to 300 ns windows with `xmu=0.45` at 95, 98, 100, 102, 105 and 108 % slew, with the package, with an ideal monitor supply and with 20 pF across it; the schematic ring with an ideal supply and ideal strap pulses (30 ps edges) of 0.30 to 0.46 ns every 1.15 ns and of 0.15 to 0.25 ns every 0.65 ns; the extracted core with the slew sensor's strap drivers cut off and ideal strap pulses (100 ps edges) of 0.34 to 0.44 ns every 1.15 ns; and the ideal-supply deck at 95, 100 and 105 % with vsn written out | the sensor-driven count is 84 at every slew point in all three supply cases; ideal strap pulses give steadily falling counts in 290 ns (schematic ring 213 to 173 and 224 to 178) and in 300 ns (extracted, 92 to 81); vsn low for 258 and 540 ps at 95 %, 243 ps and 541, 541, 521 ps at 100 %, 213, 213, 222 ps and 526 ps at 105 % |
| lock-waveforms | the ideal-supply deck of run lock-diagnostics at 100 % slew with the slew sensor's inner nodes written out (pad, rise, fall, fallb, freeze, sch, vsn, vsp), and its vsn widths of 95, 100 and 105 % read again at 0.3, 0.9 and 1.5 V (commit 92e7df3) | freeze takes 300 to 400 ps to swing; in each falling-edge window vsn falls only to 0.39 V while vsp reaches about 1.1 V; in each rising-edge window vsp crosses mid-rail 100 ps after vsn on the way in and 70 ps after it on the way out; vsn widths at 0.9 V 532 to 534 ps and 236 to 240 ps at 100 %, within 3 ps from period to period |
| sensor-candidate | scratch decks at tt, ss_cold and ff_hot on the test chip of run lock-diagnostics (ideal monitor supply, 300 ns windows, `xmu=0.45`) with a changed slew sensor and ring (the Schmitt output buffered, wider window gates, a merge gate of 2.0 and 3.0 um, a pass gate in the vsn path, strap drivers of 6/3 and 9/4.5 um, starving pairs twice the inverter devices): first the schematic sensor on the extracted ring, then the core drawn with it, DRC and LVS clean in `signoff run signoff/core.toml --only drc,lvs,pex`, and extracted; the same deck with the core of commit 92e7df3 for the current | on the extracted candidate at tt: vsn's low and vsp's high time differ by 7 to 9 ps, vsp turns off 7 to 9 ps after vsn and back on within 1 ps, and both widths repeat within 1.2 ps from period to period; counts in 300 ns 70, 71, 72, 72, 72, 72, 72, 72, 73, 73, 73 and 74 at 90, 93, 96, 98, 99, 100, 101, 102, 103, 104, 105 and 110 % slew, the 40th clock edge at 164.1 to 164.0 ns from 99 to 102 % against 0.5 to 1.1 ns earlier per 1 % elsewhere; the mean rate of clock edges from 30 to 315 ns, fitted over every edge and scaled to 500 ns, is 120.771 from 99 to 102 % (5/9 of the 217.4 stimulus periods) and 122.283 at 104 and 105 % (9/16), and moves by 0.46 to 1.32 between the other neighbouring points up to 105 %; supply current of the core and the counter's first flip-flop 0.66 mA against 0.50 mA for the core of commit 92e7df3 in the same deck (87 counts at 100 %); ring cycles of the drawn ring alone 128 at ss_cold (its first drawn version, `signoff run signoff/core.toml`) |
| ideal-straps | the ring of commit 92e7df3 as extracted, its straps cut from the slew sensor and driven by ideal complementary pulses twice per 2.3 ns period (0.26 and 0.36 ns flat tops divided by the slew scale s), the test chip and 300 ns window of run sensor-candidate at tt; edges of 80 ps at s = 0.96 to 1.03 in steps of 0.01, of 40 ps at 0.96 and 0.97, of 20 ps at 0.95 to 0.98 in steps of 0.005 | mean rate of clock edges scaled to 500 ns, fitted as in run sensor-candidate: with 80 ps edges 144.985 and 144.961 at 0.96 and 0.97 (2/3 of the stimulus periods), then 146.126 to 149.465 in steps of 0.5 to 1.2; with 40 ps edges 155.198 and 155.472; with 20 ps edges 159.421, 159.745, 160.203, 160.659, 160.993 and 161.304 |
| ring-freeze-schematic | scratch decks at tt on the schematic ring of commit 92e7df3 with an ideal supply and a 3 fF clock load, its straps driven by ideal complementary pulses twice per 2.3 ns period (0.26 and 0.36 ns flat tops divided by s), 300 ns, s from 0.85 to 1.15 in steps of 0.01: with 100 ps edges straight onto the straps, with 100 ps edges through one local inverter pair per stage (1.0/0.5 and 2.0/1.0 um), and with 20 ps edges straight onto the straps; also a ring with each pair between its inverter device and the output, and the ring with no junction capacitance (ad, as, pd and ps set to 0 on every ring device) under 20 ps edges | mean rate of clock edges scaled to 500 ns, fitted as in run sensor-candidate; flat stretches: 100 ps edges, 271.71 and 271.76 at 0.90 and 0.91, 289.85 to 290.11 from 1.04 to 1.07 (4/3 of the 217.4 stimulus periods); local inverters, 298.93 and 298.88 at 1.07 and 1.08, 304.35 from 1.12 to 1.14 (7/5); 20 ps edges, 326.09 to 326.11 from 1.03 to 1.05 (3/2), 335.97 at 1.13 and 1.14; elsewhere the rate moves by 0.6 to 2.4 a step; the ring with the pairs next to the output ran four times slower (63 to 81) and also had flat stretches; with no junction capacitance the only flat stretch is 362.317 and 362.318 at 1.00 and 1.01 (5/3), and elsewhere the rate moves by 0.7 to 2.3 a step |
| pv-caps | the decks of run sensor-candidate at tt with the extracted core of commit 92e7df3 and with the extracted candidate core, each once as extracted and once with the area and perimeter of every device terminal on a stack's inner node (pv or nv) and every extracted capacitance to such a node scaled to 30 % | mean rate of clock edges scaled to 500 ns, fitted as in run sensor-candidate: core of commit 92e7df3, 144.930 from 94 to 106 % both ways (2/3 of the stimulus periods), 149.462 at 108 % scaled, 150.505 at 110 % as extracted; candidate scaled, 120.771 from 96 to 99 % (5/9), then 121.965, 122.282, 122.373, 123.439 and 124.147 at 100, 101, 102, 104 and 105 % |
| fsn_tt, fsn_ss_cold, fsn_ff_hot | `signoff sim signoff/suislew.toml pulses --corner C --samples 0 -j 1` in a copy of commit 68cf47f with the gndi nMOS of the ground sensor at w=6.0 in place of 16.0 and the core drawn again | 0.9 V pulses move the count by 163, 89 and 161 at tt, ss_cold and ff_hot; 0.3 V pulses by 0; 7.2, 5.8 and 7.0 CPU minutes |
| fsl_tt, fsl_ss_cold, fsl_ff_hot | the same in a copy of commit 68cf47f with tests/faults/ground_sense_long.patch applied | 0.9 V pulses move the count by 0, 0 and 92 at tt, ss_cold and ff_hot (pulses_high missed at tt and ss_cold); 0.3 V pulses by 0; 7.5, 6.3 and 6.7 CPU minutes |
| sign-off-c37ff89 | `.ci/run` (`make test`) in a clean clone of commit c37ff89 with an empty HOME | signoff/core.toml: SIGNOFF PASS. signoff/suislew.toml: SIGNOFF FAIL, only because the fault ground_sense_long was not caught, its copy keeping the unpatched layout; spec OPEN with 19 of 27 items met and every miss on signoff/pending; 481 CPU minutes over 39 runs for suislew and 11 for core, 5641 s of sign-off |
| faults-9b9568b | `signoff run signoff/suislew.toml --only faults` in a clean clone of commit 9b9568b, which gives both sensor faults `build = "make layout"`; stopped during its fault-free reference run, which repeats the whole spec | the fault runs ended: with ground_sense_long planted and the core drawn again, pulses_high gives 0 counts at tt, 3 values from 0 to 92 with 2 below 3 (caught); with ground_nor_pullup_wide, pulses_high stays met (not caught, a listed miss) |
| sign-off-354099e | `.ci/run` (`make test`) in a clean clone of commit 354099e with an empty HOME | signoff/core.toml: SIGNOFF PASS. signoff/suislew.toml: SIGNOFF FAIL for slew_order_mismatch (tt seeds 2, 3 and 4 each leave one step at 0), which was not on signoff/pending; every other failure listed there: monitor_current 0.506 mA, the model, logic and flow rows not measured, the fault ground_nor_pullup_wide not caught. function and function_typical met: idle, slew and ground 142, 67, 142 at ss_cold, 285, 192, 285 at ff_hot, 217, 145, 217 at tt on 0.2 nH and 217, 145, 163 on 1.0 nH, every verdict as expected (fail_ground on 1.0 nH); the slow edge (slew 139) raises fail_slew. 475 CPU minutes, 5577 s of sign-off (doc/runtime.md) |
| bs_samples | `signoff sim signoff/suislew.toml slew --corner tt --samples 4 -j 5` in the copy of runs b_* (no `xmu`) | slew_order_mismatch 0 at seed 2 (3 of the 8 steps of seeds 1 to 4 are 0), as in run sign-off-354099e |
| bounce-rule | a scratch copy of the bounce bench with one 150 ns window of ten drivers switching on 1.0 nH at tt (extracted core of commit 25bbf63), run three ways with `signoff sim ... --corner tt --at lb=1n -j 1`: as committed (pure trapezoidal rule), with `xmu=0.45`, and a reference with `reltol=1e-4` and a 5 ps maximum step | gndi peak 1.0810 V, 33 ring cycles, 30.7 CPU s as committed; 1.0559 V, 35 cycles, 17.8 CPU s with `xmu=0.45`; reference 1.0812 V, 33 cycles, 63.2 CPU s. The pure rule lies closer, so the bounce bench keeps it |
| slow-edge-time | `signoff sim signoff/suislew.toml function --corner tt --at lb=0.2n -j 1` with `--at slew_scale=1 --at slew_range=0 --at slew_only=0` (three windows) and with `--at slew_scale=0.9 --at slew_range=1 --at slew_only=1` (idle and slew windows), side by side while up to six other runs shared the machine, on the sequencer with the slew_only setting (commit 25bbf63 and the sequencer change) | three windows: idle 217, slew 145, ground 217, every verdict as expected, 558 CPU s; idle and slew only, 10 % slower edge: idle 217, slew 139, fail_slew raised, ground window skipped, 361 CPU s, 65 % of the three-window run |
| make-function | `make function` at commit 266126f (one point: tt, 1.0 nH, nominal edge, three windows) | idle 217, slew 145, ground 163, invalid 0, fail_slew 0, fail_ground 1, correct 1 as its last lines; exit 0 |
| sweep-ratio-tt | `make sweep-slew-tt` at commit 37496d5 (29 runs of one 400 ns window, four at a time), recorded by `make sweep-slew-record` | doc/sweep_slew.txt: widest tread 14 % of slew, the ring at 2/3 of the stimulus rate (0.666666) from 94 to 108 % with 116 counts in 400 ns; treads of 2 % at 5/8 (86 to 88 %) and at 9/14 (91 to 93 %); unlocked change 7.1e-3; 950 CPU s, 262 s wall |
| sweep-ratio-ss_cold | `make sweep-slew-ss_cold` at commit 37496d5, recorded likewise | widest tread 10 %, 1/3 (0.333333) from 104 to 114 %, the end of the sweep, with 58 counts; treads of 4 % at 2/7, 3 % at 4/13, 2 % at 3/10 and 1 % at 5/16 below it; the ring frozen at 86 %; unlocked change 1.3e-2; 852 CPU s, 233 s wall |
| trip-sizing | scratch decks in build/ on the tree of commit 25bbf63 with the ground sensor's sizes edited: the sensor alone at tt, ss_cold and ff_hot with its strap loads (15 pair gates and 40 fF on each strap, 9 fF on sense), 12 ns of 200 ps pulses every 1.15 ns through 50 ohm from 0.3 to 1.0 V in 0.025 V steps, the trip taken as the lowest amplitude that drives vgn below VDD/2, and a DC sweep of gndi; then the core drawn and extracted with each candidate, in the pulses bench's circuit cut to 100 ns windows, with the ring's rising edges counted by benches/cycles.py | sensor alone, committed sizes: pulse trip 0.725, 0.8 and 0.625 V at tt, ss_cold and ff_hot, DC trip 0.57, 0.58 and 0.51 V; sense at 1 fF or 20 fF in place of 9 fF: 0.7 and 0.75 V at tt, upper pull-up 0.42/0.5: 0.7, 0.75, 0.6; restoring stage 8/0.15 and 0.42/1.0: 0.725, 0.8, 0.6; both pull-up devices 0.42/1.0, a 32 um nMOS and that restoring stage: 0.6, 0.7, 0.475, and with 0.1 fF or 30 fF on sense 0.6 and 0.625 V at tt; both pull-up devices 0.42/1.0 with a 24 um gndi nMOS: 0.625, 0.7, 0.5; that sensor with the upper pull-up at w=4.2: 0.65, 0.725, 0.55; with the gndi nMOS at l=1.5: 0.7, 0.75, 0.65. Extracted, counts in 100 ns: committed sizes at tt 44 idle, 44 at 0.75 V, 0 at 0.8 V; pull-up 0.42/1.0 twice, 32 um nMOS and the 8/0.15 restoring stage: tt 44 up to 0.55 V, 0 from 0.6 V; ss_cold 28 idle, 26 at 0.6 V, 22 at 0.65 V, 0 from 0.7 V; ff_hot 59 up to 0.45 V, 0 from 0.5 V; the sizes of commit 6b9fe94 (24 um, restoring stage as before): tt 44 up to 0.6 V, 0 from 0.625 V; ss_cold 29 up to 0.6 V, 27 at 0.65 V, 0 from 0.7 V; ff_hot 58 idle, 59 at 0.45 and 0.475 V, 35 at 0.5 V, 0 from 0.525 V; 46 to 66 CPU s a corner |
| fn_tt1n | `signoff sim signoff/suislew.toml function --corner tt --at lb=1n --at slew_scale=1 --at slew_range=0 -j 1 --out build/fn_tt1n` at commit 6b9fe94 | function_typical met: idle 217, slew 145, ground 0, fail_ground raised, every verdict as expected; 530 CPU s |
| bounce-ff-trip | `signoff sim signoff/suislew.toml bounce --corner ff_hot --at lb=0.2n --samples 0 -j 1 --out build/bounce_ff` at commit fc1117e (the sizes of commit 6b9fe94) | bounce_short met: gndi peak 0.346 V, idle 287, 287 with ten drivers, deviation 0; 386 CPU s |
| pulses-ss-trip | `signoff sim signoff/suislew.toml pulses --corner ss_cold --samples 0 -j 1 --out build/pulses_ss` at commit fc1117e | idle 142; 0.3 V pulses move no count, 0.9 V pulses leave 0 (shift 142); 131 CPU s |
| core-signoff-4 | `signoff run -j 1 signoff/core.toml` at commit e4af0a1 | SIGNOFF OPEN: DRC clean, LVS matched, area 4740.5 um2, ring_cycles 217, 142 and 284 at tt, ss_cold and ff_hot; trip bench (100 ns windows) idle 44, 29 and 57, 0.45 V pulses 44, 29 and 58 (trip_low 0, 0 and 1), 0.75 V pulses 0 at every corner (trip_high 44, 29 and 57); core_keeper_link, vco_inverter_long and ground_nor_gate_on_gnd caught, ground_nor_pullup_wide and ground_sense_long not caught (trip rows as without the slip at every corner), both on signoff/pending; 369 CPU s |
| sweep-pulses-3 | `make -j3 sweep-pulses` (the three corners at once, then `make sweep-pulses-record`) at commit 10dc9c4 | doc/sweep_pulses.txt: trip 0.65, 0.70 and 0.50 V at tt, ss_cold and ff_hot; no shift up to 0.60 V at tt, 1 at 0.65 V at ss_cold, −1 at 0.45 V at ff_hot (287 against 286); from 0.70, 0.70 and 0.55 V the ring stops for the whole window; 957, 831 and 912 CPU s |
| restore-slips | in copies of the tree at commit ff8e5dc, each with one size of circuits/ground_sensor.spice changed: `make layout`, then `signoff sim signoff/core.toml trip --corner C -j 1` at each corner (two corners in one call with `-j 2` for some); in the copy with xmpr at w=40.0 also `signoff sim signoff/core.toml core --corner ss_cold -j 1` and `signoff run signoff/core.toml --only drc,lvs -j 1`; the unchanged tree likewise for its trip and core figures | idle, shift_low and shift_high at tt, ss_cold and ff_hot: unchanged 44/0/44, 29/0/29, 57/1/57; xmnr l=3.0: 44/0/44, 28/0/28, 58/0/58; xmpr l=1.5: 44/0/44, 27/1/27, 58/0/58; xmn1 w=240.0: 30/5/30, 11/4/11, 47/47/47; xmpr w=40.0: 43/1/43, 25/1/25, 58/5/58, ring_cycles 142 at ss_cold as unchanged, DRC clean, LVS matched, area 9045.8 um2; 401 CPU s in all |
| core-signoff-5 | `signoff run signoff/core.toml -j 2` at commit fc40910, which adds the fault ground_restore_wide | SIGNOFF OPEN: DRC clean, LVS matched, area 4740.5 um2, ring_cycles 217, 142 and 284 at tt, ss_cold and ff_hot; trip idle 44, 29 and 57, trip_low 0, 0 and 1, trip_high 44, 29 and 57; core_keeper_link and ground_nor_gate_on_gnd caught by LVS, vco_inverter_long by ring_cycles (54, 41 and 61), ground_restore_wide by trip_low (1, 1 and 5, counts under 0.45 V pulses 42, 24 and 53); ground_nor_pullup_wide and ground_sense_long not caught (trip rows as without the slip), both listed on signoff/pending; 474 CPU s, 249 s wall |
| sensor-split | a scratch deck at tt (ss_cold and ff_hot where named): the schematic slew sensor, ground sensor and ring of the worktree, each on its own ideal supply, with the strap drivers of the slew sensor on a supply of their own, 30 or 37 fF on each slew strap for its wiring, the monitored driver on 0.2 nH pins and 5 pF, 80 ns at a 2 ps step; currents averaged over 30 to 76 ns; turn-off skew is the time vsp crosses 0.75 VDD less the time vsn crosses 0.25 VDD, turn-on skew likewise the other way; some 30 sizings of the attempt 2 and 3 sensors, the later ones with the extracted sensor's node capacitances (12 fF on sch, 11 on rise, 10 on fall, 14 on freeze and 3 to 7.5 on the others) added | attempt 2 sizes of commit 9d48270, 30 fF: turn-off skew −8 to −7 ps at tt, 17 to 29 ps at ss_cold, −10 to −9 ps at ff_hot, turn-on 6 to 7 ps at tt; sensor 0.079, straps and drivers 0.225, ring 0.083, first flip-flop 0.013 mA at tt. The same with the sensor's node capacitances: windows 516 and 694 ps at mid-rail, vsn recovers only to 1.42 V. Attempt 3 sizes, 37 fF and node capacitances: turn-off 2.9 to 5.4 ps and turn-on 3.0 to 3.5 ps at tt, vsn recovers to 1.80 V at tt and 0.94 V at ss_cold, turn-off up to 50 ps at ss_cold; a Schmitt of 1.5 or 2 times its size lost the rising-edge window at ss_cold. Committed sensor of commit 3533b3c, 37 fF: vsp turns off 105 ps after vsn and one window of each period stays partial; sensor 0.072, straps and drivers 0.200, ring 0.104, first flip-flop 0.017 mA. The same with its extracted node capacitances (6 to 12 fF): windows 242 and 518 ps, vsp 119 ps after vsn at mid-rail; sensor 0.127, straps and drivers 0.221, ring 0.087 mA; attempt 5 sizes there: turn-off −14 to −11 ps, turn-on 49 to 55 ps, windows 296 and 535 ps, vsn down to 0.06 V in every window; about 30 CPU s a deck |
| current_f1 | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 9d48270 | 0.151 mA idle, 0.455 mA in the slew window, 0.237 mA in the ground window; 127 CPU s |
| core_f1, core_f1s | `signoff sim signoff/core.toml core --corner C -j 1` at commit 9d48270, C = tt and ss_cold | ring_cycles 194 at tt and 125 at ss_cold; 34 and 30 CPU s |
| slew_tt_f1 | `signoff sim signoff/suislew.toml slew --corner tt --samples 0 -j 1` at commit 9d48270 | idle 194; counts 73, 77 and 81 at 90, 100 and 110 %: drop 117, steps 4 and 4, spread 8 |
| tread-f1 | build/scratch/tread.py (not committed) at tt on the core extracted at commit 9d48270: the slew bench's test chip (monitor and driver pins on 0.2 nH, pad 5 pF / s), run high from 20 ns, 420 ns, `xmu=0.45`, one deck for each s from 0.95 to 1.05 in steps of 0.01; the ring rate is fitted from every clk rising edge after 100 ns (least squares of edge number against time) and divided by the stimulus rate; a tread is a run of neighbouring points whose ratio changes by less than 1e-4, against 1.6e-3 to 1.2e-2 between unlocked neighbours | ratio 0.34271 at 0.95; 0.35007 and 0.35009 at 0.96 and 0.97 (7/20); 0.35290 from 0.98 to 1.04 (6/17), a 6 % tread; 0.35719 at 1.05; 31 to 41 CPU s a point |
| tread-f1-ss | run tread-f1 at ss_cold for s = 0.95, 1.00 and 1.05 | 1, 2 and 3 clock edges in 420 ns: the ring stopped, nothing to fit |
| look-f1 | the deck of run tread-f1 at s = 1.00 cut to 80 ns at a 5 ps step, with vsn, vsp, pad, freeze and n1 written out | vsn low for 772 and 585 ps at mid-rail in turn and vsp high for 669 and 536 ps; vsn recovers only to 1.68 V between windows; freeze rises 250 ps after the pad crosses 0.35 VDD and falls 600 ps after it crosses VT+ |
| tread-h10, tread-h10-ideal | run tread-f1 with the attempt 3 sensor, extracted (not committed), s from 0.92 to 1.05; then with the monitor's supply pins replaced by an ideal supply, s from 0.96 to 1.01 | ratio 0.45788, 0.46037 and 0.46375 at 0.92 to 0.94; 0.46665 from 0.95 to 1.00 (7/15), a 5 % tread; 0.46891 to 0.47827 from 1.01 to 1.05. Ideal supply: 0.46665 from 0.96 to 1.00, 0.46941 at 1.01. 32 to 45 CPU s a point |
| current_h10 | `signoff sim signoff/suislew.toml current --corner tt -j 1` with the attempt 3 sensor drawn (not committed) | 0.151 mA idle, 0.515 mA in the slew window, 0.238 mA in the ground window |
| tread-b, tread-b-hi | run tread-f1 on the core extracted at commit 3533b3c, s from 0.95 to 1.08 | ratio 0.54546 at 0.95; 0.55553 from 0.96 to 0.98 (5/9); 0.56251 at 0.99 and 1.00 (9/16); 0.56671 at 1.01; 0.57140 from 1.02 to 1.05 (4/7), the widest tread, 3 %; 0.58331 to 0.58334 from 1.06 to 1.08 (7/12); 31 to 48 CPU s a point |
| current_b | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 3533b3c | 0.151 mA idle, 0.456 mA in the slew window, 0.242 mA in the ground window |
| slew_tt_b, slew_ss_b | `signoff sim signoff/suislew.toml slew --corner C --samples 0 -j 1` at commit 3533b3c, C = tt and ss_cold | tt: idle 194; counts 117, 123 and 128 at 90, 100 and 110 %: drop 71, steps 6 and 5, spread 11; 162 CPU s. ss_cold: idle 125; counts 55, 58 and 64: drop 67, steps 3 and 6, spread 9; 155 CPU s |
| tread-b-ss | run tread-b at ss_cold, s from 0.95 to 1.05 | ratio 0.26666 from 0.95 to 1.01 (4/15), a tread of at least 6 %; 0.27274 from 1.02 to 1.04 (3/11); 0.28000 at 1.05; 29 to 31 CPU s a point |
| core-signoff-b | `signoff run -j 1 signoff/core.toml` at commit 3533b3c | SIGNOFF PASS: DRC clean, LVS unique match, ring_cycles 194, 125 and 256 at tt, ss_cold and ff_hot, area 4724.9 um2, three of three faults caught; 174 CPU s |
| readout_ss_b | `signoff sim signoff/suislew.toml readout --corner ss_cold --samples 0 -j 1` at commit 3533b3c | readout_exact 0, run_fall 1 (reads 3 to 4, each equal to its pin count); 134 CPU s |
| tread-cc2, tread-cc2-ss | run tread-b with the attempt 5 sensor drawn (not committed), at tt and ss_cold, s from 0.95 to 1.05 | tt: ratio 0.51787 to 0.52666 from 0.95 to 1.00 in steps of 1.5e-3 to 1.9e-3; 0.52941 from 1.01 to 1.03 (9/17), a 2 % tread; 0.53092 and 0.53333 at 1.04 and 1.05. ss_cold: 0.23073 and 0.23076 at 0.95 and 0.96; 0.23527 from 0.97 to 1.05 (4/17), a tread of at least 8 %; 28 to 39 CPU s a point |
| current_cc2 | `signoff sim signoff/suislew.toml current --corner tt -j 1` with the attempt 5 sensor drawn | 0.151 mA idle, 0.493 mA in the slew window, 0.245 mA in the ground window; 122 CPU s |
| slew_cc2 | `signoff sim signoff/suislew.toml slew --corner C --samples 0 -j 1` with the attempt 5 sensor drawn, C = tt and ss_cold | tt: idle 194; counts 111, 115 and 118: drop 79, steps 4 and 3, spread 7. ss_cold: idle 125; counts 48, 52 and 52: drop 73, steps 4 and 0 (slew_order missed), spread 4; 142 and 157 CPU s |
| pulses_b, slew_ff_b | `signoff sim signoff/suislew.toml pulses --corner C --samples 0 -j 1` at C = tt, ss_cold and ff_hot, and the slew bench at ff_hot, at commit 3533b3c | pulses: idle 194, 125 and 257 in ground mode, equal to the slew-mode idle; 0.3 V pulses move no count; 0.9 V pulses leave 0, 0 and 29. Slew at ff_hot: idle 257; counts 160, 167 and 173: drop 90, steps 7 and 6, spread 13. 115 to 193 CPU s a run |
| fine_tt_b, bounce_tt1n_b | `signoff sim signoff/suislew.toml fine --corner tt -j 1` and `signoff sim signoff/suislew.toml bounce --corner tt --at lb=1n -j 1` at commit 3533b3c | fine: 72, 74 and 75 counts in 300 ns at 95, 100 and 105 % slew, steps 2 and 1; 85 CPU s. Bounce: gndi peak 1.089 V, idle 194, 97 with ten drivers, shift 97; 213 CPU s |
| slew_mm_b | `signoff sim signoff/suislew.toml slew --corner tt --samples 5 -j 2` at commit 3533b3c | nominal as in run slew_tt_b; five mismatch seeds: idle 194 to 196, drop 67 to 75, the ten steps 3 to 8, spread 9 to 12; 1031 CPU s |
| sweep-ratio-2-tt, sweep-ratio-2-ss_cold | `make -j2 sweep-slew` at commit 14453cc (the freeze path of attempt 4, the centred ground trip), both corners at once with four runs each, recorded by `make sweep-slew-record SWEEP_SLEW_NAME=sweep-ratio-2` | doc/sweep_slew.txt: the fitted ratio steps through locks over the whole sweep. tt: widest tread 5 % (7/13 from 87 to 92 %), 3 % from 102 to 105 % (4/7) and 2 % or less elsewhere from 93 to 108 %; ss_cold: widest 10 % (4/15 from 91 to 101 %), 4 % from 110 to 114 %, frozen at 86 %. 1039 and 965 CPU s, 283 and 261 s wall |
| mm-check, current-check | `signoff sim signoff/suislew.toml slew --corner tt --samples 5 -j 5` and `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 14453cc (the merged core) | slew at tt: steps 5 and 6, spread 11; over the five seeds drop 70 to 76, steps 1 to 6 (seed 3 steps by 1), spread 7 to 10: slew_order_mismatch met at its limit. Monitor current 0.151 mA idle, 0.456 mA in the slew window, 0.242 mA in the ground window |
| sign-off-c135aff | `.ci/run` (`make test`) in a clean clone of commit c135aff with an empty HOME | exit 0. signoff/core.toml: SIGNOFF OPEN, DRC clean, LVS matched, ring_cycles, trip_low and trip_high met at every corner, 4 of 6 faults caught (ground_nor_pullup_wide and ground_sense_long listed). signoff/suislew.toml: SIGNOFF OPEN, 21 of 27 spec items met, the model, logic and flow rows listed. Function: idle, slew and ground 194, 123, 194 at tt, 125, 58, 125 at ss_cold, 256, 167, 256 at ff_hot on 0.2 nH, 194, 123, 0 on 1.0 nH with fail_ground, and the slow edge 194, 118 with fail_slew; every verdict as expected. 124 CPU minutes, 1271 s of sign-off (doc/runtime.md) |
| freeze-2 | `make freeze FREEZE_JOBS=8` and `make freeze-record FREEZE_NAME=freeze-2` in the clean clone of run sign-off-c135aff (the ring with the run-gated keeper, the tap inverter and pairs at twice the inverter devices) | doc/freeze.txt: widest tread 1 % on the 1 % grid (4/3 at 101 and 102 %); extracted stack-node wiring 3.04 to 3.23 fF on pv and 2.76 to 3.40 fF on nv; 519 CPU s |
| sign-off-081421d | `.ci/run` in a clean clone of commit 081421d (records after run sign-off-c135aff) with an empty HOME | exit 0; both configurations SIGNOFF OPEN with the same verdicts as run sign-off-c135aff; 121 CPU minutes for signoff/suislew.toml and 8 for signoff/core.toml, 1334 s of sign-off |
| sweep-pulses-4 | `make -j3 sweep-pulses` at commit 31e141f (the core of run sign-off-c135aff), the three corners at once, recorded by `make sweep-pulses-record` | doc/sweep_pulses.txt: trip 0.65, 0.70 and 0.50 V at tt, ss_cold and ff_hot, as in run sweep-pulses-3; idle 194, 125 and 257; 0.65 V moves one count at ss_cold, 0.45 V one count upward and 0.50 V 111 counts at ff_hot; 773, 698 and 801 CPU s |
| sign-off-60e381c | `.ci/run` (`make test`) in a clean clone of commit 60e381c with an empty HOME | exit 0. signoff/suislew.toml: SIGNOFF PASS, 28 of 28 spec items met (model_agreement 0.27, 0 and 0.20 at tt, ss_cold and ff_hot; logic_bench 0 failures, logic_reset 0 unknown outputs; flow setup 0.803 ns, hold 0.131 ns, 0 violations), both faults caught (sequencer_idle_unsigned by logic_bench, vco_inverter_long by model_idle). signoff/core.toml: SIGNOFF OPEN, DRC clean, LVS matched, 4 of 6 faults caught (ground_nor_pullup_wide and ground_sense_long listed). Function counts as in run sign-off-c135aff. 129 CPU minutes, 1357 s of sign-off (doc/runtime.md); the datasheet's figures and curves (doc/signoff_figures.txt) |
| trip-centre | in copies of commit 254ffda with benches/trip.sp set to 0.55 and 0.65 V: `make layout`, then `signoff sim signoff/core.toml trip --corner tt -j 1`, unchanged and with tests/faults/ground_sense_long.patch or tests/faults/ground_nor_pullup_wide.patch applied | idle 39 in 100 ns each; 0.55 V pulses move no count in any; 0.65 V pulses take 39, 1 and 39 counts: the gndi nMOS slip lifts the trip at tt above 0.65 V, the pull-up slip leaves it below |
| core-signoff-6 | `signoff run signoff/core.toml -j 5` with trip.sp's amplitudes as parameters and the rows trip_centre_low and trip_centre_high (0.55 and 0.65 V at tt) | DRC clean, LVS matched, area 4785.7 um2; ring_cycles 194, 125 and 256 at tt, ss_cold and ff_hot; trip idle 39, 25 and 51, trip_low 0, 0 and 1, trip_high 39, 25 and 51; trip_centre_low 0 and trip_centre_high 39 at tt. ground_sense_long caught by trip_centre_high (39 idle, 38 under 0.65 V pulses, shift 1); 5 of 7 faults caught, ground_nor_pullup_wide not; SIGNOFF FAIL only because the pending row of the slip now caught was still listed, removed after the run |
| flow-2 | `make flow` with the start synchroniser reset to high | setup_slack_ns = 0.930, hold_slack_ns = 0.136, violations = 0 |
| freeze-ss, freeze-ss-edge, freeze-ss-skew | `signoff sim signoff/suislew.toml freeze --corner ss_cold --schematic -j 8 --at third=620p --at scale=0.9,...,1.1` (the freeze of a nominal edge at ss_cold, run model-anchored), then with `--at edge=80p`, and with `--at skew=25p`, `50p` and `100p` (vsp's pulse later than vsn's), at commit 428ab62 with freeze.sp's skew parameter | the ring's schematic alone at ss_cold under ideal complementary freezes: one tread of 1 % (2/3 at 94 and 95 %) with 20 ps edges, none with 80 ps edges. With vsp lagging vsn: 2/3 over 5 % (93 to 98 %) at 25 ps, over 10 % (91 to 101 %) at 50 ps, and treads of 7 %, 2 %, 4 % and 5 % at 100 ps. About 440 CPU s a sweep |
| sign-off-e2414e3 | `.ci/run` (`make test`) in a clean clone of commit e2414e3 with an empty HOME | exit 0. signoff/suislew.toml: SIGNOFF PASS, 28 of 28 spec items met with the figures of run sign-off-60e381c except the flow (setup 0.930 ns, hold 0.136 ns, 0 violations), both faults caught. signoff/core.toml: SIGNOFF OPEN, DRC clean, LVS matched, 6 of 6 spec items met (trip_centre_low 0, trip_centre_high 39), 5 of 6 faults caught (ground_nor_pullup_wide listed). Function counts and verdicts as in run sign-off-60e381c. 159 CPU minutes, 1723 s of sign-off (doc/runtime.md); the datasheet's figures and curves (doc/signoff_figures.txt) |
| function-speed-check | `signoff sim signoff/suislew.toml function --corner tt --at lb=0.2n --at slew_scale=1 --at slew_range=0 --at slew_only=0 -j 1` at commit e2414e3 and in a copy with the sequencer of commit 254ffda, both at once and alone on the machine | counts and verdicts as in the sign-off; 683 and 697 CPU s (11.4 and 11.6 CPU minutes) |
| strap-skew | a scratch deck with the stimulus, monitor supply and controls of benches/slew.sp at 100 % slew, 50 ns at a 4 ps step, writing vsn, vsp, pad and the monitor's supply pins; each strap's crossing of mid-rail (half-way between the local vdd and gnd) from 24 to 50 ns, vsp's crossing less vsn's at the start of each freeze (vsn falling, vsp rising) and at its end, averaged over the 11 or 12 windows of each kind; `signoff sim` at tt, ss_cold and ff_hot on the extracted core of commit a28b19f (ff_hot on its extracted netlist read as the schematic) and of commit 2e3e5ed | commit a28b19f: start 120 ps in both windows, end 56 ps in the short window and 77 ps in the long one at tt; start 230 and 242 ps, end 31 and 86 ps at ss_cold; start 77 and 78 ps, end 65 and 68 ps at ff_hot. vsn is below mid-rail for 275 and 532 ps at tt and 401 and 681 ps at ss_cold, and vsp rises only to 1.05 V in the short window at ss_cold. Commit 2e3e5ed: start −6 ps, end −12 ps in both windows at tt; start −5 and −4 ps, end +1 and +11 ps at ss_cold; start −23 and −22 ps, end −10 ps at ff_hot; vsn windows 318 and 570 ps at tt, 389 and 661 ps at ss_cold; vsp reaches 1.41 V in the short window at ss_cold; about 30 CPU s a corner |
| strap-sizing | the deck of run strap-skew on the extracted core netlist of a trial layout, read as the core's schematic (`--schematic`), with the widths of the strap drivers edited in place, at tt and ss_cold (ff_hot where named); the supply current averaged over 11 stimulus periods of the same run stands in for the current bench (0.451 mA against the bench's 0.456 mA on commit a28b19f, 0.576 against 0.569 mA on one trial) | about 60 sizings. The old two drivers with a transmission gate between freeze and the vsn driver lost the short window at tt (vsn low for 98 ps) and vsn's crossing at ss_cold, because freeze then carries the gate and the driver behind it; a buffer inverter after freeze keeps both windows. In the three-stage paths each path holds one pMOS-led and one nMOS-led stage on each edge, and the straps track over the corners only when the pMOS-led stages of the two paths are equally slow, and likewise the nMOS-led ones. Weak cross-coupled inverters between vsn and vsp (1.0/0.5 and 2.0/1.0 um) pulled the end crossings together but moved the start by 20 to 45 ps, more at ss_cold. Every size of commit 2e3e5ed halved gave 0.488 mA, a short window in which vsp rose only to 1.1 V at tt and skews beyond 70 ps; the final drivers at three quarters saved 0.018 mA, the buffer, inverter and gate at their smallest 0.020 mA |
| current_a6 | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 2e3e5ed | 0.151 mA idle, 0.585 mA in the slew window (over the 0.5 mA limit), 0.245 mA in the ground window |
| sweep-ratio-3-tt, sweep-ratio-3-ss_cold | `make -j2 sweep-slew SWEEP_SLEW_NAME=sweep-ratio-3 SWEEP_SLEW_JOBS=2` at commit 2e3e5ed, both corners at once with two runs each (doc/sweep_slew.txt of commit 4518e56) | tt: the ratio climbs by about 0.0023 a point from 86 to 95 % with no tread; widest tread 3 % (9/17 from 96 to 99 %), 2 % at 7/13 (102 to 104 %), 1 % at 6/11 and 5/9. ss_cold: widest 7 % (3/11 from 100 to 107 %), 6 % at 4/15 (92 to 98 %), 1 % at 6/23 and 5/18, frozen at 86 %; 1063 and 1011 CPU s, 550 and 522 s wall |
| slew_a6 | `signoff sim signoff/suislew.toml slew --corner C --samples 0 -j 1` at commit 2e3e5ed, C = tt, ss_cold and ff_hot | tt: idle 194; counts 112, 116 and 120: drop 78, steps 4 and 4, spread 8. ss_cold: idle 125; counts 57, 60 and 61: drop 65, steps 3 and 1, spread 4. ff_hot: idle 257; counts 154, 160 and 164: drop 97, steps 6 and 4, spread 10; 150 to 200 CPU s a corner |
| slew_mm_a6 | `signoff sim signoff/suislew.toml slew --corner tt --samples 5 -j 5` at commit 2e3e5ed | nominal part as in run slew_a6; the five seeds: idle 194 to 197, drop 77 to 82, every step 3 to 5, spread 7 to 8; every mismatch row met |
| core-signoff-a6 | `signoff run signoff/core.toml -j 3` at commit 2e3e5ed | DRC clean, LVS matched, area 5520.8 um2; ring_cycles 194, 125 and 256 at tt, ss_cold and ff_hot; trip_low 0 to 1, trip_high 25 to 51, trip_centre_low 0 and trip_centre_high 39 at tt; SIGNOFF OPEN on the listed miss ground_nor_pullup_wide alone |
| mm-ss-base | `signoff sim signoff/suislew.toml slew --corner ss_cold --samples 5 -j 5` at commit 00b0801 with the rows slew_order_mismatch_ss and slew_spread_mismatch_ss added, before any change to the core | nominal part: idle 125, counts 55, 58 and 64, steps 3 and 6, spread 9. Seeds 1 to 5: counts 55, 58, 58 (steps 3 and 0, spread 3); 52, 55, 58 (3, 3, 6); 52, 55, 58 (3, 3, 6); 58, 60, 63 (2, 3, 5); 37, 58, 60 (21, 2, 23), where the 90 % edge left the ring frozen for most of the window. slew_order_mismatch_ss missed by seed 1, slew_spread_mismatch_ss met at 3; 921 CPU s for the six runs |
| layout-old | `make layout`, `signoff run signoff/core.toml --only drc,lvs,pex -j 1`, `python3 benches/wiring.py build/signoff/core/netlists/core.spice`, and `signoff sim signoff/core.toml core --corner C -j 1` at C = ss_cold and tt, also with `--schematic`, at commit 37e657e (benches/wiring.py of commit e17c1ad), before the ring was drawn again | DRC clean, LVS matched. Wiring in the table below. Core bench: 94 cycles at ss_cold (ring_cycles missed) and 149 at tt extracted, 214 and 328 on the schematic; 37, 39, 42 and 43 CPU s |
| layout-compact-1 | `make layout`, `signoff run signoff/core.toml --only drc,lvs,pex -j 1`, `python3 benches/wiring.py build/signoff/core/netlists/core.spice`, and `signoff sim signoff/core.toml core --corner C -j 1` at C = ss_cold and tt at commit 32d0076, the first hand-painted ring | DRC clean, LVS matched. Wiring on stage outputs 0.96 fF on a plain stage, 1.38 on n1 and n2, 1.59 on n7 and 2.03 on n15 (over the 1.5 fF limit, doc/failures.md, Layout), 0.57 to 0.61 fF on pv, 0.41 to 0.45 on nv; straps 17.6 (vsn), 20.0 (vsp), 17.7 (vgn) and 22.2 fF (vgp). 161 cycles at ss_cold and 251 at tt, 0.75 and 0.77 of the schematic's count (run layout-old); 39 and 41 CPU s |
| layout-compact-2 | as layout-compact-1 at commit ec1c62c (a single licon on drains and stack nodes, stage 15 turned round) | DRC clean, LVS matched. Stage outputs 0.80 to 1.39 fF, pv 0.34 to 0.36, nv 0.34 to 0.39; straps 17.6, 19.7, 17.8 and 22.1 fF. 167 and 259 cycles; 45 and 42 CPU s |
| layout-compact-3 | as layout-compact-1 at commit bad2ffb (ground straps over the rails) | straps 16.6, 18.3, 16.6 and 21.8 fF, ring nodes as in layout-compact-2. 167 and 260 cycles; 37 and 38 CPU s |
| layout-compact | as layout-compact-1 at commit b1d5b21 (stack-node and rail licons at the outer edge, middle of each row 0.6 um) | DRC clean, LVS matched. Wiring in the table below. 171 cycles at ss_cold and 265 at tt, 0.80 and 0.81 of the schematic's 214 and 328 (run layout-old); 42 and 47 CPU s |
| layout-compact-rows | layout/core.tcl of commit b1d5b21 with the two sensor cells left out and labels on the straps' feeds, extracted by Magic (`extract all`, `ext2spice` with `cthresh 0`) | wiring in the rows, feeds and risers alone: vsn 10.1, vsp 11.2, vgn 10.0, vgp 13.8 fF |
| core-signoff-compact | `signoff run signoff/core.toml -j 2` at commit b1d5b21 | SIGNOFF PASS: DRC clean, LVS matched, area 3080.5 um2; ring_cycles 265, 171 and 347 at tt, ss_cold and ff_hot; trip idle 53, 35 and 70, trip_low 0, trip_high 53, 35 and 70 (the ring stops for the whole window); trip_centre_low 0 and trip_centre_high 53 at tt; 6 of 6 faults caught, ground_nor_pullup_wide among them (by trip_centre_high); 544 CPU s, 312 s wall |
| layout-stage1 | `make layout`, `signoff run signoff/core.toml --only drc,lvs,pex -j 1`, `python3 benches/wiring.py build/signoff/core/netlists/core.spice`, and `signoff sim signoff/core.toml core --corner C -j 1` at C = ss_cold and tt, also with `--schematic`, at commit 5a73cc3 (stage 1 with its run nMOS under the pairs, the dither cell after stage 8) | DRC clean, LVS matched with the run nMOS in two fingers of 1.2 um. Wiring: stage outputs 0.69 to 1.26 fF (mean 0.86), n1 1.00, n7 and n15 1.26; pv 0.33 to 0.35 and nv 0.32 to 0.35 fF, stage 1 as the others; n8 0.97 fF with the dither cell, 0.28 over a plain stage, of which 0.051 to dither; gr 0.67, plate 0.68, dither 0.97 fF. Straps 16.80 (vsn), 18.53 (vsp), 16.57 (vgn) and 21.61 fF (vgp); vsn and vsp 2.98 and 3.79 fF to the ground straps; to the ring 1.532, 1.448, 0.739 and 0.793 fF, at most 0.068 to one node. Core bench 168 cycles at ss_cold and 262 at tt extracted, 211 and 324 on the schematic (0.80 and 0.81); 60 and 62 CPU s for the extracted runs |
| core-signoff-stage1 | `signoff run signoff/core.toml -j 2` at commit 2dddcc7 | SIGNOFF PASS: DRC clean, LVS matched, area 3040.8 um2; ring_cycles 262, 168 and 344 at tt, ss_cold and ff_hot; trip_low 0, 0 and 1, trip_high 53, 34 and 69; trip_centre_low 0 and trip_centre_high 53 at tt; 6 of 6 faults caught, core_keeper_link by LVS (keeper gate on n1) and vco_inverter_long by ring_cycles (45 to 68); 751 CPU s, 436 s wall. The same run at commit 332ca0f caught 5 of 6, because the ring fault's build failed (doc/failures.md, Layout) |
| sweep-ratio-4 | `make -j3 sweep-slew SWEEP_SLEW_JOBS=2 SWEEP_SLEW_NAME=sweep-ratio-4` at commit d62133d (compact ring, stage 1 below its pairs, the dither on bit 3, trimmed matched straps) | doc/sweep_slew.txt: widest tread 0 % at tt (ratio 0.5821 at 86 % to 0.6413 at 114 %, 0.0022 for each 1 %), 5 % at ss_cold (0.2679 from 102 to 107 %; 0.0009 for each 1 %; frozen at 86 %, counts 44 to 47 from 90 to 114 %) and 0 % at ff_hot (0.8204 to 0.9113, 0.0034 for each 1 %); 1926, 1976 and 2068 CPU s |
| core-cost | `signoff sim signoff/core.toml core --corner tt -j 1` at commit d62133d, and in a scratch copy whose core bench has the first flip-flop alone and the dither held off | 258 cycles in 60 CPU s with bits 0 to 3 and the dither, 264 in 42 CPU s without; the ground-mode benches (pulses, bounce, trip, the model's ground deck) therefore run with the first flip-flop alone |
| core-rc-compact | `make core-rc` at commit d62133d | ring cycles at ss_cold on the core extracted with resistance and capacitance: 149, against 168 with capacitance alone (run layout-stage1); 167 CPU s |
| fine-corners | `signoff sim signoff/suislew.toml fine --corner C -j 1` at ss_cold, ff_hot and tt at commit d62133d | fine_step 0 at ss_cold (35, 35 and 35 at 95, 100 and 105 % slew), 2 at ff_hot (112, 114, 116) and 1 to 2 at tt (79, 81, 82); 452 CPU s for the three |
| slew-ss-mm | `signoff sim signoff/suislew.toml slew --corner ss_cold -j 1` at commit d62133d, the nominal part and the five fixed seeds | nominal: idle 167, counts 56, 58 and 59 at 90, 100 and 110 %, steps 2 and 1, spread 3. Seeds 1 to 5: (50, 48, 47), (0, 55, 57), (49, 48, 47), (0, 53, 53), (50, 52, 53), idle 164 to 167; seeds 2 and 4 stay frozen at 90 % (the pad no longer crosses VT+ within its half period); 1861 CPU s for the six runs |
| slew-tt-mm | `signoff sim signoff/suislew.toml slew --corner tt -j 3` at commit d62133d | nominal: idle 260, counts 129, 134 and 138, steps 5 and 4, spread 9. Seeds 1 to 5: steps 3 to 6, spreads 8 and 9; 1937 CPU s for the six runs |
| slew-ff | `signoff sim signoff/suislew.toml slew --corner ff_hot -j 1` at commit d62133d, the nominal part (the seeds, which no row reads at ff_hot, were stopped after the first) | idle 343, counts 183, 190 and 196, steps 7 and 6, spread 13; seed 1 steps 8 and 6 |
| dither-size | `make layout`, `signoff run signoff/core.toml --only drc,lvs,pex -j 2` and `python3 benches/wiring.py` on the extracted core with the dither capacitor at 1.0/1.0 (commit d62133d), 1.4/0.7, 1.6/0.6 and 2.0/0.5 um | n8 wiring 1.55, 1.52 and 1.50 fF; 2.0/0.5 fails DRC in the dither cell; 1.6/0.6 kept (commit after d62133d), every other stage output at most 1.26 fF, straps 20.6 (vsn) and 21.8 fF (vsp) with the matched drivers' larger sensor |
| crossings-compact | `make -j6 crossings CROSSINGS_NAME=crossings-compact` at commit 5511896, the slew run at ff_hot again at commit 876b96f after it was stopped by mistake | doc/crossings.txt: every row met at ss_cold with 1.98 V and ff_hot with 1.62 V; slew idle 264 and 260, drop 113 and 149, steps 5 and 4, 6 and 5; pulses shift the count by 0 below the trip and stop the ring above it; the trip's own idle 54 at both |
| function-compact | `signoff sim signoff/suislew.toml function --corner C` at one point each at commit 5511896: ss_cold on 0.2 nH, tt on 1.0 nH, and tt's slow-edge case (`--at slew_scale=0.9 --at slew_range=1 --at slew_only=1`) | ss_cold: idle 166, slew 58, ground 166, fail_slew raised on the nominal part, because its ratio, 568 of 1024, lay above the wide range's 520 (now 640); tt on 1.0 nH: idle 259, slew 134, ground 0, fail_ground raised, correct; slow edge: idle 259, slew 129, fail_slew raised, correct (with the nominal range of 277 to 306 then set, which the nominal part would also have left; now 425 to 443) |
| sweep-nodither-ss | the slew sweep at ss_cold on the extracted core (`signoff sim signoff/suislew.toml sweep_slew --corner ss_cold -j 2 --at scale=0.86,...,1.14`) in a scratch copy of commit 26c7bba whose sweep deck ties the core's dither pin to gndc, the counter's low bits still in place; fitted as `make sweep-slew-record` does | widest tread 9 %, 3/11 from 97 to 106 %, and 7 % at 4/15 from 88 to 95 %; counts 46 to 48 from 88 to 114 %; against 5 % with the dither running (run sweep-ratio-4), so the dither is kept; 2057 CPU s |
| pulses-monitor-trap | `signoff sim signoff/suislew.toml pulses_monitor --corner ff_hot -j 1` with the monitor's ground port renamed (commit 7e2ab0b), in a copy whose deck ran the pure trapezoidal rule (`.option klu` in place of benches/solver.spice) and a third window of 0.9 V trains | idle 341, 343 under 0.3 V trains, a move of 2 against at most 1; gndc peaks 1.8 and 8.5 mV; the idle window took 6 and the 0.3 V window 15 minutes of wall time while five other runs shared the machine; stopped in its 0.9 V window |
| pulses-monitor-xmu | the same deck with benches/solver.spice | idle 343, 344 under 0.3 V trains; gndc peaks 1.7 and 6.8 mV |
| pulses-step | the deck of run pulses-monitor-trap cut to one 240 ns window at ff_hot (run high from 20 ns), idle and under 0.3 V trains, plain ngspice on copies of its run folder; the ring's rate fitted from 40 to 239 ns by `ratio.py point`, in stimulus periods | idle and under the trains: pure trapezoidal rule at 20 ps 1.56604 and 1.57472 (+0.55 %); benches/solver.spice at 20 ps 1.57657 and 1.57889 (+0.15 %); pure rule at 5 ps 1.58280 and 1.58281 (+0.001 %), with reltol 1e-4 1.58282 and 1.58311 (+0.02 %); gear 2 at 5 ps 1.57946 and 1.57956 (+0.007 %), at 20 ps 1.54652 and 1.55398 (+0.48 %); solver.spice at 5 ps 1.58563 both. Pure rule at 20 ps, under the trains: 1.57404 with 3 pF from vddc to gndc (idle 1.56455, +0.60 %), 1.57920 with the control buffers on the monitor's supply, 1.57585 with the pad's 50 Ω to gndc, and 1.56613 with the monitor's ground pin at 1 pH (+0.006 %). vddc less gndc carries 0.01 to 0.08 mV at the trains' first five harmonics |
| pulses-monitor-ffcold | `signoff sim signoff/suislew.toml pulses_monitor --corner ff_hot --at temp=-40 --samples 0 -j 1` at commit 7e2ab0b: ff, 1.98 V, −40 °C | idle 370, 370 under 0.3 V trains, pulses_low_monitor met; gndc peaks 2.4 and 7.0 mV; 1230 CPU s, part of it niced beside a sign-off run |

### Wiring by net class

Wiring capacitance of the extracted core in fF, by benches/wiring.py: every capacitor that touches a net counts in full for it. "To ring" is a strap's coupling to all stage outputs, pv and nv together, and "largest" its largest coupling to one of them.

| Class | layout-old: min | max | mean | layout-compact: min | max | mean |
|---|---|---|---|---|---|---|
| stage outputs n1 to n15 | 3.87 | 8.57 | 4.48 | 0.69 | 1.25 | 0.85 |
| pv | 2.40 | 2.60 | 2.58 | 0.32 | 0.33 | 0.33 |
| nv | 2.60 | 3.24 | 2.66 | 0.32 | 0.38 | 0.33 |
| slew sensor nets | 2.50 | 11.21 | 5.60 | 2.45 | 11.18 | 5.57 |
| ground sensor nets | 1.57 | 12.85 | 5.61 | 1.57 | 12.85 | 5.61 |

| Strap | layout-old: total | to ground straps | to ring | largest | layout-compact: total | to ground straps | to ring | largest |
|---|---|---|---|---|---|---|---|---|
| vsn | 36.67 | 9.22 | 8.459 | 0.853 | 16.77 | 3.05 | 1.504 | 0.068 |
| vsp | 33.86 | 10.50 | 3.997 | 0.226 | 18.57 | 3.86 | 1.448 | 0.058 |
| vgn | 40.88 | | 4.672 | 0.869 | 16.64 | | 0.744 | 0.043 |
| vgp | 40.68 | | 3.376 | 0.507 | 21.75 | | 0.787 | 0.041 |

Of each strap's wiring in run layout-compact, 10 to 14 fF lie in the rows, the feeds and the risers (run layout-compact-rows) and the rest, 6.6 to 8.0 fF, inside the sensor blocks. Most of a strap's coupling to the ring is between the inverter gate and the starving gates beside it in the same diffusion, 0.02 to 0.04 fF for each pair.

The core as it is signed off (run dither-size, commit d717931: stage 1 below its pairs, the dither cell after stage 8, the matched strap drivers) carries 0.69 to 1.50 fF on its stage outputs (mean 0.89; n8 with the dither 1.50, n1 1.00, n15 1.26), 0.31 to 0.35 fF on pv and 0.31 to 0.34 fF on nv, and 20.6, 21.8, 17.1 and 22.1 fF on vsn, vsp, vgn and vgp, of which 1.53, 1.46, 0.70 and 0.77 fF reach the ring nodes (at most 0.068 fF to one). Its ring counts 168 and 262 cycles at ss_cold and tt against 211 and 324 on its schematic, 0.80 and 0.81 (run layout-stage1), and 149 at ss_cold with resistance extracted as well (run core-rc-compact). The phase response of its ring's schematic, without the dither, spreads over 14.6, 12.3 and 12.2 ps at ss_cold, tt and ff_hot (run phase-2), against 22.0, 12.3 and 10.6 ps for the landed ring (run phase-base); its pv holds 0.94 and its nv 0.65 times the output's device capacitance, against 1.64 and 1.16 (run stack-caps).

## Slew sensor against the stimulus phase

These runs find why the slew counts at ss_cold tie when the stimulus moves against run, and size the sensor's Schmitt and its buffer on the extracted core. Times are wall seconds of runs of one thread each, at most eight at once on eight cores. The phase bench (benches/slew_phase.sp) runs the slew bench's circuit (benches/slew_circuit.spice) at 90, 100 and 110 % slew without the idle window, with the stimulus delayed by `delay`. The probe is a scratch copy of the straps bench at a 5 ps step that writes pad, sch, rise, fall, freeze, freezeb, vsn and vsp from 24 to 50 ns; frozen time is vsn below mid-rail in one 2.3 ns period. Each attempt was drawn, checked for DRC and LVS and run in a scratch copy of the project.

| Run | Command | Result |
|---|---|---|
| slew-phase-before | `signoff sim signoff/suislew.toml slew_phase --corner ss_cold --at delay=0.575n,1.15n,1.725n -j 3` on commit f8c2eec with the phase bench added; the undelayed phase is run sign-off-7e2ab0b | counts at 90, 100 and 110 %: 56, 58 and 59 at 0 and 0.575 ns; 56, 59 and 59 at 1.15 and 1.725 ns, so slew_order_phase_1150 and slew_order_phase_1725 miss with a step of 0 |
| sensor-probe | the probe at ss_cold with `--at scale=0.9,1.0,1.1` on commit f8c2eec and on each attempt | commit f8c2eec: frozen 1315, 1287 and 1274 ps a period; sch crosses mid-rail with the pad at 1.50 V of its 1.54 V top at 100 %, and rise recovers about 345 ps later, 33 ps after the next falling edge has passed 0.75 VDD. Attempt F (kept): 1236, 1169 and 1105 ps; the Schmitt's output crosses mid-rail with the pad at 0.84 VDD rising and 0.04 VDD falling at 100 %; with the tap-sized Schmitt and the buffer (attempt C) at 0.93 and 0.01 VDD |
| sensor-attempts | the phase bench at ss_cold (`--at delay=...`) and at tt and ff_hot on attempts A to F of doc/failures.md (Sensors and ring) | counts at 90, 100 and 110 % at ss_cold: A 67, 69 and 69; C 38, 38 and 42 at 0, 0.575, 1.15 and 1.725 ns; E 70, 77 and 89 at all four phases, tt 154, 159 and 163, ff_hot 214, 220 and 225. Probe only: B merges the two windows of a period at 100 % (vsn low 1659 ps); D leaves the fall window's freeze under 175 ps |
| sensor-current | `signoff sim signoff/suislew.toml current --corner tt -j 1` on attempt E; a scratch deck at tt with the slew sensor's schematic alone, driven by the io_driver into 5 pF at 2.3 ns, its straps loaded by 35 and 42 fF, average supply current from 27.6 to 50.6 ns | attempt E: 0.511 mA in the slew window (0.139 idle, 0.280 ground window), monitor_current missed. Sensor alone: 270.9 uA on commit f8c2eec, 309.9 uA for E; E with the feedback devices at the tap's 291.9, with the Schmitt at 1.5 times 298.7, with a minimum first inverter 307.8, with the tap-sized Schmitt 287.7; F 288.7 uA |
| sensor-f | on attempt F: the phase bench at ss_cold with delays 0 and 1.15 ns, at tt and at ff_hot; `signoff sim signoff/suislew.toml current --corner tt -j 1`; the straps bench at tt, ss_cold and ff_hot | ss_cold 62, 68 and 74 at both phases; tt 153, 157 and 160; ff_hot 220, 225 and 229. 0.483 mA in the slew window (0.139 idle, 0.256 ground window). Straps: skew 2.4, 6.2 and 7.7 ps, vsp short by 0, 0.004 and 0 V, vsn above ground by 0 V; windows at vsn's mid-rail 341 and 481 ps at tt, 440 and 729 ps at ss_cold, 346 and 399 ps at ff_hot |
| sensor-phase | `signoff sim signoff/suislew.toml slew_phase --corner ss_cold --at delay=1.15n -j 1` on attempt F as committed | 62, 68 and 74: steps 6 and 6, spread 12; 329 s |
| sensor-buf8 | the same at `--at delay=0,0.575n,1.15n,1.725n -j 3` in a scratch copy whose stimulus drives the io_driver through a kit sky130_fd_sc_hd__buf_8 on the driver's supply in place of the 50 Ω source | 63, 70 and 77 at all four delays (the clock edges differ between delays, the counts do not): steps 7 and 7, spread 14; 348 to 389 s a run |
| sensor-vt | a scratch deck of the slew sensor alone, pad swept up and down by a DC source, slew_en low, VT+ and VT− where sco crosses mid-rail | VT+ and VT− 0.60 and 0.38 VDD at tt, 0.61 and 0.35 VDD at ss (−40 °C, 1.62 V), 0.59 and 0.43 VDD at ff (125 °C, 1.98 V) |
| slew-sensor-tt | `signoff sim signoff/suislew.toml slew --corner tt --samples 5 -j 2` on attempt F as committed, the nominal part and the five fixed seeds | nominal: idle 260, counts 153, 157 and 160, steps 4 and 3, spread 7, drop 103. Seeds 1 to 5: idle 259 to 264; (152, 155, 159), (153, 157, 160), (152, 156, 159), (159, 164, 169), (157, 162, 167); steps 3 to 5, spreads 7 to 10; 357 to 390 s a run |
| slew-sensor-ss | the same at ss_cold | nominal: idle 167, counts 62, 68 and 74, steps 6 and 6, spread 12, drop 99. Seeds 1 to 5: idle 166 to 170; (61, 68, 77), (60, 65, 70), (59, 66, 72), (74, 103, 109), (73, 103, 108); steps 5 to 30, spreads 10 to 35, drops 65 to 105. Seeds 4 and 5 count 103 at 100 %, about 35 above the others, so the freeze of a window in every period is shorter on those draws; every row is met on them; 372 to 406 s a run |
| function-slow-sensor | `signoff sim signoff/suislew.toml function --corner tt --at lb=0.2n --at slew_scale=0.9 --at slew_range=1 --at slew_only=1 -j 1` on attempt F as committed, with the slew range 336 to 350 | idle 259, slew 152, fail_slew 1, invalid 0, correct 1: function_slow_edge met; 807 s |
| model-sensor-tt | `signoff sim signoff/suislew.toml model --corner tt -j 1` on attempt F | f0 519.5 MHz, t_fixed 0.295 ns, k 0.2995, v_trip 0.7014 V, t_ground 9.1206 ns; model 158 against transistors 157, idle 260, error ratio 0.21; 493 CPU s. The model's defaults are these figures |
| model-sensor-corners | `signoff sim signoff/suislew.toml model --corner ss_cold,ff_hot -j 2` on attempt F as committed | ss_cold: f0 332.83 MHz, t_fixed 0.263 ns, k 0.600, t_ground 16.03 ns; loss per edge 0.721, 0.678 and 0.637 ns at travel 0.772, 0.693 and 0.631 ns; model 69 against transistors 68, idle 167, error ratio 0.49. ff_hot: f0 685.18 MHz, t_fixed 0.245 ns, k 0.301, t_ground 6.83 ns; model and transistors 225, idle 343, error ratio 0; 267 and 280 CPU s |
| logic-sensor | `make logic` with the model's defaults of run model-sensor-tt | 1517 checks: failures 0, unknown_outputs 0 |
| sweep-sensor | `make -j3 sweep-slew SWEEP_SLEW_JOBS=3 SWEEP_SLEW_NAME=sweep-sensor` at commit 2ed8bbb (record doc/sweep_slew.txt, runs sweep-sensor-tt, sweep-sensor-ss_cold and sweep-sensor-ff_hot) | widest tread 0 % at tt and ss_cold and 1 % at ff_hot (25/24 from 100 to 101 %, 23/22 from 107 to 108 %, 21/20 from 110 to 111 %), within the 2 % goal; counts in 400 ns 120 to 128 at tt, 47 to 61 at ss_cold and 173 to 183 at ff_hot from 86 to 114 %; ratio 0.696 to 0.741, 0.272 to 0.353 and 1.000 to 1.056; 2783, 2915 and 3090 CPU s |

## Model bench

These runs fit the real-number model at each corner from short runs of the extracted core, the driver, the first flip-flop and the package, and compare it with the transistors over one window at nominal slew.

| Run | Command | Result |
|---|---|---|
| model-single | first cut of the model bench, not committed: `signoff sim signoff/suislew.toml model --corner C -j 1` at tt, ss_cold and ff_hot, with the slew freeze fitted to six isolated pad edges 15 ns apart at 5 pF / 0.9 and 5 pF / 1.1 (a line through the two loads) and the model counting whole cycles of its phase | model and transistor counts at nominal slew 126 and 123 at tt, 62 and 58 at ss_cold, 168 and 167 at ff_hot: error ratio 0.81, 2.0 and 0.20, model_agreement missed at ss_cold. At ss_cold the rising edges lose 0.81 and 0.79 ns and the falling ones 0.40 and 0.31 ns at the two loads; 64 to 81 CPU s |
| model-bursts-probe | scratch decks at tt, ss_cold and ff_hot from run model-single's decks at nominal load, the stimulus replaced by five bursts of 1, 2 or 4 edges 1.15 ns apart, every 25 ns | ring time lost per edge in bursts of 1, 2 and 4 edges: 0.610, 0.638 and 0.624 ns at ss_cold; in bursts of 2 and 4, 0.429 and 0.417 ns at tt, 0.397 and 0.398 ns at ff_hot. The nominal slew windows of run model-single lose 0.62, 0.42 and 0.40 ns an edge |
| model-burst | attempt 1 on run model-single: the slew freeze fitted to six bursts of four edges at the stimulus half-period, every 25 ns, at 5 pF / 0.9 and 5 pF / 1.1 | counts 122 and 123 at tt, 53 and 58 at ss_cold, 167 and 167 at ff_hot: error ratio 0.27, 2.5 and 0. At ss_cold 0.766 ns an edge at 90 % and 0.572 ns at 110 %, t_fixed −0.30 ns, k 1.39; 87 to 105 CPU s |
| model-anchored | attempt 2: the bursts also at 5 pF, the line through the nominal load's loss with the slope of 90 and 110 % | counts 123 and 123, 57 and 58, 167 and 167: error ratio 0, 0.5 and 0; 0.621 ns an edge at nominal load at ss_cold; 93 to 112 CPU s |
| model-park | attempt 3: run model-anchored with the model finishing the cycle under way when run falls | counts 124 and 123, 58 and 58, 168 and 167: error ratio 0.27, 0 and 0.20; model idle 194, 125 and 257; 95 to 117 CPU s |
| model-tt, model-ss_cold, model-ff_hot | `signoff sim signoff/suislew.toml model --corner C -j 1 --out build/model-C` at commit d46c276, one corner or two at a time | model_agreement met: error ratio 0.27, 0 and 0.20 at tt, ss_cold and ff_hot, model and transistor counts 124 and 123, 58 and 58, 168 and 167; model_idle 194, 125 and 257. Fitted: f0 387.76, 249.26 and 513.01 MHz; t_fixed 0.1804, −0.3385 and 0.1024 ns; k 0.4509, 1.3892 and 0.5986; v_trip 0.7014, 0.7958 and 0.5743 V (ground sensor's schematic with the extracted wiring as load); t_ground 9.105, 16.10 and 6.795 ns; pad 10 to 90 % time in the window 0.528, 0.691 and 0.499 ns. 102, 91 and 108 CPU s |
| model-fault-tt, model-fault-ss_cold, model-fault-ff_hot | the same in a copy of commit d46c276 with tests/faults/vco_inverter_long.patch applied and `make layout` run again | f0 100.68, 76.77 and 115.66 MHz at tt, ss_cold and ff_hot against 387.76, 249.26 and 513.01 without the fault; model_idle missed with 51, 39 and 58 counts, so the fault is caught at every corner. The model still agrees with the slowed ring: model and transistor counts 36 and 36, 21 and 21, 43 and 43. 112, 121 and 117 CPU s |
| model-compact | `signoff sim signoff/suislew.toml model --corner C -j 1` at tt, ss_cold and ff_hot, at commit 014d2a1 and again with the dither held off in the burst decks (next commit) | with the dither running in every deck: error ratio 0.995, 2.0 and 2.63 (model 130, 54 and 205 against 134, 58 and 190 transistor counts), so model_agreement missed at ss_cold and ff_hot; with it held off in the burst decks: 0.25, 1.5 and 0.18 (135, 55 and 191 against 134, 58 and 190), t_fixed 0.349, 0.170 and 0.268 ns, k 0.390, 0.873 and 0.486, f0 519.8, 332.8 and 685.2 MHz |
| model-bursts8 | the model bench at tt, ss_cold and ff_hot (`signoff sim signoff/suislew.toml model --corner C -j 1`) in a scratch copy of commit 94314ff (dither held off in the burst decks) with eight pad edges in each burst in place of four (kept) | model_agreement met at every corner: error ratio 0.25, 0.5 and 0.18 (model 135, 57 and 191 against 134, 58 and 190); t_fixed 0.339, 0.339 and 0.267 ns, k 0.410, 0.612 and 0.489 |

## Logic bench

These runs simulate the sequencer's RTL around model/monitor_model.sv, with the model's committed parameters, in Icarus. No transistor netlist is involved, and each run takes one core.

| Run | Command | Result |
|---|---|---|
| logicsim | `signoff sim signoff/suislew.toml logic -j 1 --out build/logicsim` at commit 65ee0e2 | 1478 checks in 41 cases, the reset test among them: failures 0, unknown_outputs 0, so logic_bench and logic_reset are met; 34 s |
| logic-fault | `git apply --check tests/faults/sequencer_idle_unsigned.patch`, then run logicsim's command in a copy of commit 65ee0e2 with the patch applied | the patch applies; failures 21, each a case with ground_min at −16 in which fail_ground was raised, unknown_outputs 0: logic_bench missed, so the fault is caught; 30 s |
| logic-slips | `scripts/logic.sh` at commit 65ee0e2 on copies of rtl/sequencer.sv, each with one slip that is not planted | failures (unknown outputs in brackets): capture one cycle early 256 (0), window end on the capture cycle 111, preset released a cycle late 224, slew_only ignored 15, window_cycles 0 left unclamped 3, start taken as a level 8, fail_slew reset high 2, done left out of the reset 1 (1), the slew reversal test unsigned 1, the ground reversal test judged in slew-only tests 1, ground_min judged in slew-only tests 1, the lower and the upper comparison inclusive of the limit 1 each |
| logic-fit | `make logic` at commit 8bcaa9c, with the model's defaults from run model-tt and the model finishing the cycle under way when run falls (rates moved to 299, 599, 601, 899 and 1399 MHz so that the idle counts stay 150, 300, 301, 450 and 700) | 1477 checks: failures 0, unknown_outputs 0; with tests/faults/sequencer_idle_unsigned.patch applied in a copy, failures 21 |
| logic-start | `make logic` at commit 285b4f7, with the case start_high_through_reset; the same bench on the sequencer of commit 254ffda | 1517 checks: failures 0, unknown_outputs 0; the older sequencer fails start_high_through_reset (three windows run after reset with start held high), 1 failure |

## Through the OpenROAD flow

These runs take rtl/sequencer.sv through OpenROAD-flow-scripts on sky130hd with the inputs in flow/. Slack is the worst over the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners on the routed design, with the flow's extracted SPEF and the 5 % derate of flow/constraint.sdc. CPU and wall times are those of the whole flow with `NUM_CORES = 2`, from bash's `time`. Runs before flow-1 were made on commit f8e3be0 with earlier versions of flow/ that were not committed. Cells are counted without taps and fillers.

| Run | Command | Result |
|---|---|---|
| flow-stock | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` with the stock synthesis (the kit's full-adder cells, ABC's speed script), CORE_UTILIZATION 40 and PLACE_DENSITY 0.60, before flow/derate.tcl, timed afterwards with the derate | setup slack −5.585 ns at slow and 3.838 ns at fast, hold slack 0.200 and 0.106 ns, 0 routing violations, 1555 cells; 305 s user, 23 s system, 199 s wall |
| flow-booth | `flow/run.sh` with adders built from gates (ADDER_MAP_FILE empty) and Booth encoding (SYNTH_ARGS = -booth), ABC's speed script, CORE_UTILIZATION 40, PLACE_DENSITY 0.60 | setup −0.742 ns at slow and 5.109 ns at fast, hold 0.205 and 0.111 ns, 0 violations, 2514 cells; 578 s user, 41 s system, 379 s wall |
| flow-synth-probes | synthesis alone, and the flow up to clock tree synthesis, in copies of flow/config.mk under build/, timed with the derate (ideal wires after synthesis, placement parasitics after CTS) | slow setup slack after synthesis: stock −8.33 ns, gate adders −2.10, gate adders and Booth −1.73, full adders and Booth −3.69, gate adders and Booth mapped against the slow Liberty −0.92, the area script with gate adders and Booth +2.33 (+1.31 without Booth, −2.22 with full adders). After CTS: gate adders and Booth −0.66 ns, the same with a 0.5 ns setup margin −0.79, mapped against the slow Liberty −0.56, with the area script +0.75 |
| flow-area | `flow/run.sh` with gate adders, Booth and ABC's area script (ABC_AREA = 1), CORE_UTILIZATION 30, PLACE_DENSITY 0.60 | setup 1.009 ns at slow and 5.657 ns at fast, hold 0.196 and 0.146 ns, 0 violations, 2322 cells; detailed routing started from 942 violations and took 194 CPU s; 329 s user, 13 s system, 219 s wall |
| flow-density | as flow-area with PLACE_DENSITY 0.45 | setup 0.803 ns at slow and 5.663 ns at fast, hold 0.185 and 0.131 ns, 0 violations, 2379 cells; detailed routing started from 776 violations and took 123 CPU s; 270 s user, 13 s system, 179 s wall |
| flow-drc-check | a copy of run flow-density with detailed routing stopped after its second iteration (`DETAILED_ROUTE_END_ITERATION=1`), then flow/report.tcl | violations = 502, equal to the flow's own metric `detailedroute__route__drc_errors` |
| flow-1 | `make flow` at commit 2a18f74 | setup_slack_ns = 0.803, hold_slack_ns = 0.131, violations = 0. Setup 0.803 ns at slow and 5.663 ns at fast, hold 0.185 and 0.131 ns. 2379 cells (88 flip-flops, 255 timing-repair buffers, 10 clock buffers), 2153 after synthesis. 252 s user, 11 s system (4.4 CPU minutes), 165 s wall |
| flowsim-1 | `signoff sim signoff/suislew.toml flow -j 1 --out build/flowsim` at commit 2a18f74 | flow_setup met with 0.803 ns, flow_hold with 0.131 ns, flow_route with 0 violations; 240 s user, 13 s system, 162 s wall |
| trip-fine | `signoff sim signoff/core.toml trip --corner tt --at low=L --at high=H -j 1` at commit a01d93f after `make layout`, L and H from 0.60 to 0.65 V in 0.01 V steps and at 0.575 and 0.625 V, unchanged and in copies with tests/faults/ground_nor_pullup_wide.patch or tests/faults/ground_sense_long.patch applied and the core drawn again | idle 39 in 100 ns. Unchanged: 0.575 and 0.60 V pulses move no count, 0.61 V takes 6 counts, 0.62 V and above all 39, so the trip at tt is 0.61 V. Pull-up slip: no count up to 0.63 V, 1 at 0.64 V, 39 at 0.65 V, and none at 0.625 V. gndi nMOS slip: none at 0.625 V. Both slips miss trip_centre_high at 0.625 V, the unchanged core meets it with 39 |
| core-signoff-7 | `signoff run signoff/core.toml -j 3` at commit a01d93f with trip_centre_low and trip_centre_high at 0.575 and 0.625 V and ground_nor_pullup_wide aimed at trip_centre_high | SIGNOFF PASS: DRC clean, LVS matched, area 4785.7 um2; worst figures ring_cycles 125, trip_low 1, trip_high 25, trip_centre_low 0 and trip_centre_high 39; 6 of 6 faults caught, both ground sensor size slips by trip_centre_high (0 counts at 0.625 V) |
| xfreeze-ss | scratch decks outside the repository at ss_cold on the extracted core netlist of run core-signoff-7 (commit 7451a67), 402 ns at a 10 ps step, freeze of 620 ps times s for s from 0.90 to 1.10 in steps of 0.01, two freezes per 2.3 ns period, 20 ps edges, the ring's rate fitted by `benches/ratio.py sweep` from 100 to 400 ns: (a) the straps cut from their drivers and driven by ideal complementary pulses, as extracted, with vsp 12 ps late, with every wiring capacitance on pv and nv removed, and with their junctions removed as well; (b) the merge gate cut off and an ideal freeze pulse into the strap drivers as drawn, then freeze and freezeb both ideal, at 0 and with freezeb 30 ps early; (c) deck (b) at s = 1 for 40 ns at a 2 ps step, writing vsn and vsp | (a) widest tread 1 % (7/23 at 93 and 94 %) as extracted and with vsp 12 ps late, none without the stack nodes' wiring, none without wiring and junctions; the ratio at 100 % is 0.283. (b) widest tread 3 % (2/9 from 95 to 98 %), with treads at 1/4, 4/17, 1/5 and 2/11, ratio 0.207 at 100 %; freeze and freezeb both ideal 3 %, freezeb 30 ps early 2 %. (c) vsn crosses mid-rail 104 ps after freeze at the start of a freeze and 183 ps after it at the end, vsp 194 and 79 ps, so the pMOS-led edge of each strap is 90 to 100 ps slower than its nMOS-led edge; vsn falls to −0.04 V and vsp rises to 1.66 V. (d) deck (b) with both straps' driver nMOS narrowed (vsn 1.5 to 0.95 um, vsp 2.0 to 0.9 um), which brings vsp within 6 ps of vsn at the start and 10 ps at the end: widest tread 2 % (2/11 from 99 to 101 %). (e) deck (a) with edges of 80, 160 and 300 ps: widest tread 1 % each. (f) deck (a) with the two freezes of a period unequal, as the sensor makes them at ss_cold (400 and 680 ps times s, starting 969 ps apart): widest tread 2 % (1/3 from 95 to 97 %) |
| sensor-feedback | the deck of run sweep-ratio-2-ss_cold at 100 % slew (commit 7451a67) for 120 ns at a 5 ps step, once as it is and once with run held low so that the ring stays parked, writing freeze, vsn and vsp; each crossing of mid-rail from 30 ns on, taken modulo the 2.3 ns period | with the ring parked every crossing repeats exactly. With the ring running, freeze's crossings move by at most 0.4 ps from period to period and vsn's by at most 2.6 ps, and the monitor's local supply swings between 1.6187 and 1.6215 V against 1.6188 and 1.6214 V parked, so the ring hardly acts back on the sensor. vsn is low from 1031 to 1430 ps and from 2000 to 2680 ps of the period, vsp high from about 1262 to 1460 ps and 2242 to 2766 ps: the pMOS pair is off for 198 ps in the short window against 399 ps for the nMOS pair |
| sign-off-c3e37b5 | `.ci/run` (`make test`) in a clean clone of commit c3e37b5 beside the project (so that signoff compares the locked limits) with an empty HOME | exit 0. signoff/core.toml: SIGNOFF PASS, DRC clean, LVS matched, ring_cycles, trip_low, trip_high, trip_centre_low and trip_centre_high met, 6 of 6 faults caught (both ground sensor size slips by trip_centre_high). signoff/suislew.toml: SIGNOFF PASS, lock compared, 28 of 28 spec items met with the figures of run sign-off-e2414e3, both faults caught. 143 CPU minutes (137 and 6), 1525 s of sign-off, 1573 s for the whole `.ci/run` (doc/runtime.md) |
| sign-off-c268c51 | `.ci/run` (`make test`) in a clean clone of commit c268c51 beside the project with an empty HOME | exit 2. signoff/core.toml: SIGNOFF PASS, DRC clean, LVS matched, ring_cycles, trip and trip-centre rows met, every fault caught. signoff/suislew.toml: lock compared, 33 of 35 spec items passed; every row met, and the two items that failed were the pending rows slew_order_mismatch_ss and slew_spread_mismatch_ss, under which nothing failed (seeds 1 to 5 at ss_cold counted 65, 67 and 70; 0, 57 and 58; 60, 62 and 63; 58, 63 and 65; 61, 64 and 66 at 90, 100 and 110 %, against the other counts of run slew-ss-mm on the core of commit d62133d); both faults caught. 230 CPU minutes (219 and 11), 2236 s of sign-off (doc/runtime.md) |
| sign-off-26c7bba | `.ci/run` (`make test`) in a clean clone of commit 26c7bba beside the project with an empty HOME, with the 2-job sweep of run sweep-nodither-ss sharing the machine for its first 20 minutes | exit 0. signoff/core.toml: SIGNOFF PASS, 6 of 6 spec items, 6 of 6 faults. signoff/suislew.toml: SIGNOFF PASS, lock compared, 33 of 33 spec items, both faults caught; signoff/pending holds the item sweep_slew alone. 228 CPU minutes (217 and 11), 2378 s of sign-off |
| sign-off-7e2ab0b | `.ci/run` (`make test`) in a clean clone of commit 7e2ab0b beside the project with an empty HOME, the monitor's ground port renamed vss | exit 0. signoff/core.toml: SIGNOFF PASS, DRC clean, LVS matched, every row met, every fault caught. signoff/suislew.toml: SIGNOFF PASS, 34 of 34 rows met, both faults caught, signoff/pending holding the lock goal alone. With the ground on its package, pulses_low moves by 1 at ff_hot (350 to 351) and bounce_short by 1 at ff_hot (348 to 349); pulses_low_monitor moves by 0, 0 and 1 at tt, ss_cold and ff_hot (260, 167 and 343 idle); the slew counts are those of run sign-off-c268c51; monitor_current 0.44707 mA. 626 CPU minutes and 6105 s of sign-off, with up to six other runs sharing the machine for most of its first 80 minutes (doc/runtime.md) |
| sign-off-5be5b67 | `.ci/run` (`make test`) in a clean clone of commit 5be5b67 beside the project with an empty HOME, the slew sensor's Schmitt widened and buffered, with the stimulus phase rows | exit 0. signoff/core.toml: SIGNOFF PASS, DRC clean, LVS matched, every row met, 6 of 6 fault items caught. signoff/suislew.toml: SIGNOFF PASS, 42 of 42 rows met, both faults caught, signoff/pending empty during the run. Slew counts at 90, 100 and 110 %: tt 153, 157 and 160 (idle 260); ss_cold 62, 68 and 74 (idle 167) at all four stimulus phases; ff_hot 220, 225 and 229 (idle 343). Worst step 3 and spread 7 at tt; five ss_cold seeds steps 5 to 30, spreads 10 to 35. Model error ratio 0.21, 0.49 and 0. monitor_current 0.48305 mA; strap skew 7.7 ps at ff_hot, vsp short 0.004 V at ss_cold. 337 CPU minutes and 2993 s of sign-off, nothing else running (doc/runtime.md) |
| a6-replay | scratch decks outside the repository at ss_cold. First the deck of run sweep-ratio-2-ss_cold with the extracted core of commit 2e3e5ed (attempt 6) and run held low, 30 ns at a 2 ps step, at s from 0.90 to 1.10 in steps of 0.01, writing vsn and vsp; then one period of those straps (from 20.7 ns, every 4 ps) repeated as voltage sources onto the straps of the extracted ring of run xfreeze-ss (deck (a)), fitted by `benches/ratio.py sweep` from 100 to 400 ns: as recorded, with vsp replaced by VDD less vsn, with both replaced by 20 ps complementary pulses at vsn's mid-rail crossings, and with vsn averaged over 100 ps and vsp its complement | as recorded: 4/15 from 92 to 97 % and 3/11 from 99 to 107 %, widest tread 8 %, the treads of run sweep-ratio-3-ss_cold (4/15 from 92 to 98 %, 3/11 from 100 to 107 %), so the lock of attempt 6 follows from its strap pulses alone. vsp as VDD less vsn: widest 3 % (3/11 from 92 to 95 %). Sharp pulses at vsn's crossings: 1/3 from 99 to 110 %, 11 %. vsn averaged over 100 ps: widest 7 % (3/11 from 95 to 102 %), the ratio moving 0.0012 per point between treads against 0.0023 as recorded. About 10 CPU s for each sensor run and 30 to 60 for each replay |

## Strap drivers

These runs size the slew sensor's strap drivers on the extracted core. The straps bench (benches/straps.sp, benches/straps.py) runs benches/slew.sp's stimulus, monitor supply and controls at 100 % slew for 50 ns at a 2.5 ps step and judges the freeze windows from 24 to 50 ns. A skew is vsp's mid-rail crossing less vsn's, mid-rail being half-way between the local vdd and gnd. The ring is being redrawn with much shorter straps, so the drivers are sized with each strap's wiring scaled to 15 fF and checked on the landed core, whose straps carry 37 to 40 fF. The 15 fF netlist is the extracted core with every capacitor on vsn or vsp scaled by one factor per strap (a capacitor between the two takes the smaller), given to a scratch copy of signoff/suislew.toml as the core's `extracted` netlist.

### Charge budget

Each strap and each driver node makes one full swing per freeze window, and the bench's stimulus opens 870 million windows a second (two per 2.3 ns period). The window gates' nodes swing once per period. Device capacitance is the charge of a full 1.8 V swing at tt (run strap-budget): 1.26 fF/um of nMOS gate and 1.05 fF/um of pMOS gate at L = 0.15 um, junctions of 0.98 and 0.56 fF/um² and 0.035 and 0.076 fF/um of perimeter, and 0.40 and 0.23 fF/um of drain overlap. Wiring is every extracted capacitor on the node. Current is C × 1.8 V × swings per second.

| Node | Devices (fF) | Wiring, landed (fF) | Swings per window | Charge per window, landed (fC) | Current, landed (uA) | Current at 15 fF straps (uA) |
|---|---|---|---|---|---|---|
| Schmitt, window gates and merge inputs (sch, x, y, rise, na, fall, no, fallb, m1, m2) | 52 | 60 | 0.5 | 101 | 88 | 88 |
| freeze | 7.6 | 7.2 | 1 | 27 | 23 | 23 |
| freezeb | 11.1 | 11.2 | 1 | 40 | 35 | 34 |
| vsn_in | 9.3 | 7.7 | 1 | 31 | 27 | 26 |
| vsp_in | 11.6 | 7.5 | 1 | 34 | 30 | 28 |
| vsn (15 nMOS pair gates 11.4, driver drains 3.7) | 15.1 | 39.9 | 1 | 99 | 86 | 47 |
| vsp (15 pMOS pair gates 19.0, driver drains 4.6) | 23.6 | 37.0 | 1 | 109 | 95 | 60 |
| Sum, switched capacitance | | | | 440 | 383 | 306 |
| Ring and counter's first flip-flop, running about half the window | | | | | 60 | 60 |
| Total against 0.5 mA | | | | | 443 | 366 |

The landed drivers of commit 37e657e switch 297 uA by the same count (freeze 26, freezeb 18, vsn 80, vsp 89), and the current bench gives 0.394 mA in the slew window against 0.120 mA idle (run current-landed). The matched drivers add 86 uA of switched charge, 57 uA of it in the two new nodes vsn_in and vsp_in, and the bench gives 0.487 mA (run current_a7). The 44 uA above the budget's total is shoot-through in the driver chain and the ring's share, which the budget takes from the idle current scaled by the count in the window. At 15 fF the straps save 74 uA.

### Runs

| Run | Command | Result |
|---|---|---|
| strap-budget | a scratch deck at tt (10 um devices, each terminal swung 0 to 1.8 V by a ramp source, the charge integrated) for the unit capacitances above; a scratch script that sums gates, junctions and wiring per node from the extracted netlist of commit 37e657e and of the final sizes, as extracted and at 15 fF | the table above |
| straps-landed | `signoff sim signoff/suislew.toml straps --corner C -j 1` at tt, ss_cold and ff_hot on the landed core of commit 37e657e (with the bench of commit 009aaf0) | start and end skew 112 and 81 ps at tt, 207 and 102 ps at ss_cold, 78 and 69 ps at ff_hot, vsp late at every crossing. vsp rises to 1.70 V at tt and only 1.31 V at ss_cold in the short window; vsn reaches 0.04 and 0.03 V. Windows at vsn's mid-rail 290 and 536 ps at tt, 398 and 665 ps at ss_cold. 33 to 34 CPU s a corner |
| straps-landed-15 | the same at tt and ss_cold with the straps' wiring at 15 fF | start and end skew 122 and 100 ps at tt, 197 and 138 ps at ss_cold; both straps swing fully |
| current-landed | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 37e657e | 0.120 mA idle, 0.394 mA in the slew window, 0.212 mA in the ground window; 127 CPU s |
| strap-sizing-7 | the straps bench at 15 fF on about 20 sizings, each drawn, checked for DRC and LVS and extracted (`make layout`, `signoff run signoff/core.toml --only drc,lvs,pex`), two corners at a time, and from the eighth sizing on also on the landed core; a scratch copy of the bench writing freeze, freezeb, vsn_in and vsp_in for the stage delays | the sizings that missed are in doc/failures.md (Sensors and ring, attempt 7). A transmission gate fed straight from freeze passes its slow swing with a lag that grows from 60 ps at tt to 135 ps at ss_cold, so the gate must follow a buffer. With the stages too small the chain takes about 400 ps at ss_cold, the nodes do not settle between windows, and the short and long windows differ by up to 65 ps in skew. Drivers sized for 15 fF alone (vsp's pMOS 3.4 um against vsn's nMOS 2.3 um) moved the start skew by 20 to 35 ps at the landed wiring; drivers of equal strength moved it by at most 6 ps. 25 to 31 CPU s a corner |
| straps_a7-15 | the straps bench at 15 fF at tt, ss_cold and ff_hot on the sizes of commit dfb870e | start and end skew +3.4 and −3.1 ps at tt, +2.4 and +4.9 ps at ss_cold, −6.6 and +2.0 ps at ff_hot (worst of the windows of each kind); both straps reach their rails in every window (vsn_short and vsp_short 0) |
| straps_a7 | `signoff sim signoff/suislew.toml straps --corner C -j 1` at tt, ss_cold and ff_hot at commit dfb870e | start and end skew +5.4 and +2.9 ps at tt, +12.9 (short window, 8.5 in the long one) and −5.0 ps at ss_cold, −7.0 and +9.8 ps at ff_hot. Lowest vsp in a window 1.82, 1.64 and 2.00 V, highest vsn −0.012, −0.021 and −0.004 V, so strap_low and strap_high are met with shortfalls of 0. Windows at vsn's mid-rail 408 and 642 ps at tt, 558 and 794 ps at ss_cold, 443 and 551 ps at ff_hot. 26 CPU s a corner |
| current_a7 | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit dfb870e | 0.120 mA idle, 0.487 mA in the slew window, 0.215 mA in the ground window: monitor_current met by 13 uA; 120 CPU s |
| slew-landed | `signoff sim signoff/suislew.toml slew --corner C --samples 0 -j 1` at tt and ss_cold in an export of commit 37e657e, drawn again; `signoff sim signoff/core.toml core --corner ss_cold -j 1` there and at commit dfb870e | tt: idle 150, counts 87, 90 and 94 at 90, 100 and 110 %: drop 60, steps 3 and 4, spread 7. ss_cold: idle 94, below idle_slew's 120, counts 43, 44 and 46: drop 50, steps 1 and 2, spread 3. The core bench counts 94 ring cycles at ss_cold on both commits, so ring_cycles and idle_slew were already missed at ss_cold before the drivers changed. 188 and 197 CPU s |
| slew_a7 | `signoff sim signoff/suislew.toml slew --corner C --samples 0 -j 1` at tt and ss_cold at commit dfb870e | tt: idle 150, counts 72, 75 and 77: drop 75, steps 3 and 2, spread 5. ss_cold: idle 94, counts 29, 30 and 30: drop 64, steps 1 and 0, spread 1, so slew_order and slew_spread are missed there. 197 and 188 CPU s |
| straps-compact | `signoff sim signoff/suislew.toml straps --corner C -j 1` at tt, ss_cold and ff_hot at commit 871657a (the compact ring with the new stage 1 and the dither, straps of 16.8 and 18.5 fF) | start and end skew +7.7 and +5.6 ps at tt, +10.4 and +13.9 ps at ss_cold (short window), −3.7 and +9.8 ps at ff_hot; vsn down to −0.017, −0.030 and −0.007 V and vsp up to 1.828, 1.660 and 2.006 V; windows at vsn's mid-rail 395 and 628 ps at tt, 529 and 760 ps at ss_cold, 434 and 542 ps at ff_hot |
| current-compact | `signoff sim signoff/suislew.toml current --corner tt -j 1` at commit 871657a | 0.139 mA idle, 0.446 mA in the slew window, 0.233 mA in the ground window: monitor_current met; 131 CPU s |
| strap-trim | the straps bench at the three corners in scratch copies of commit 871657a, each drawn again: (1) vsp driver pMOS 7.2 and nMOS 1.5 um; (2) driver nMOS 1.35 um and transmission-gate nMOS 1.4 um; (3) driver nMOS 1.25 um and transmission-gate nMOS 1.4 um (kept, commit d62133d) | (1) start +6.2 and end −13.1 ps at tt, +8.5 and −7.7 ps at ss_cold, ff_hot stopped with 'timestep too small' in the operating point; (2) −1.6 and −9.0 ps at tt, −5.1 and −4.8 ps at ss_cold, −7.1 and −2.9 ps at ff_hot; (3) −2.0 and −1.3 ps at tt, −6.1 and +6.7 ps at ss_cold, −7.6 and +4.4 ps at ff_hot; both straps swing fully in each; about 30 CPU s a corner |
| straps-scale | the straps bench at ss_cold with `--at scale=0.9,1.1` at commit d62133d, and at 0.9, 1.0 and 1.1 in two scratch copies with the vsn-path inverter nMOS at 1.9 um, one of them with the transmission-gate pMOS at 6.0 um and the vsp driver nMOS at 1.5 um | commit d62133d: windows at vsn's mid-rail 539 and 776 ps at 90 %, 528 and 759 ps at 100 % (run straps-final), 517 and 757 ps at 110 %. Inverter nMOS 1.9 um: 464, 453 and 441 ps and 702, 684 and 681 ps, vsp 83 to 88 ps late at every freeze's end; with the vsp path strengthened as well, 55 to 60 ps late |
| straps-final | `signoff sim signoff/suislew.toml straps --corner C -j 1` at tt, ss_cold and ff_hot at commit d62133d | strap_skew met: start and end skew −2.0 and −1.3 ps at tt, −6.1 and +6.7 ps at ss_cold, −7.6 and +4.4 ps at ff_hot; strap_low and strap_high met, vsn down to −0.018, −0.032 and −0.007 V, vsp up to 1.828, 1.661 and 2.007 V; windows 394 and 627 ps at tt, 528 and 759 ps at ss_cold, 434 and 542 ps at ff_hot; 117 CPU s for the three |
