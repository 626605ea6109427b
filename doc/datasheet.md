# suislew slew-rate and ground-bounce monitor

suislew watches one output buffer of a 1.8 V SKY130 I/O ring and the ring's internal ground while the chip runs. It turns the monitored buffer's edge rate, and ground bounce above a trip of 0.61 V at tt (run trip-fine; 0.50 to 0.70 V over the corners in 0.05 V steps, run sweep-pulses-4), into a 10-bit count taken over one 500 ns window. A SystemVerilog test sequencer runs an idle, a slew and a ground window, and flags a buffer whose edge has slowed or whose ground bounces. It tells a 10 % slew change from nominal on a buffer toggling at 435 MHz, and every figure is untrimmed.

The method follows "Verification of I/O Buffers Using a Modified Oscillation Technique" (Santillán-Quiñonez and Champac), sections II and III, re-centred for SKY130 at 1.8 V.

## How it works

Two digital sensors steer a 15-stage current-starved ring oscillator. Every stage is an inverter whose pull-up runs through two parallel pMOS and whose pull-down runs through two parallel nMOS. One pair of each stage is gated by the slew sensor and the other by the ground sensor, and only the pair of the selected mode conducts. A ten-bit ripple down counter, preset to all ones, counts the ring's cycles while run is high.

- Slew mode. A Schmitt trigger, a NAND and a NOR on the pad open a window while the pad travels between about 0.35 VDD and the Schmitt's VT+ on a rising edge, and between about 0.65 VDD and its VT− on a falling edge (VT+ 0.60 VDD and VT− 0.38 VDD at tt, static, run sensor-vt). For that time the slew pair is turned off and the ring freezes. A slower edge freezes the ring for longer, so it lowers the count.
- Ground mode. A ratioed NOR compares gndi with its trip and freezes the ring through the ground pair while gndi stays above it. Bounce below the trip leaves the count alone.
- Neither mode. Both pairs are off and the ring rests.

Stage 1 holds the run gate. When run falls the wavefront already under way finishes and the ring parks with stage 1 high, so every window starts from the same phase. The count is 1023 − Q, Q being the counter's state. Bit 3 of the counter switches a small gate capacitor onto the middle of the ring, which moves the ring's rate by a few per cent every eight cycles. A ring that runs at a simple fraction of the stimulus rate could otherwise hold its phase to the monitored edges over a range of slew and read one count for several slews.

Each test takes three windows: an idle count in slew mode with the buffers quiet, a slew count with the monitored buffer toggling, and a ground count in ground mode with every buffer toggling. The sequencer judges each difference against the idle count as a share of it, so process, supply and temperature cancel to first order.

```
 stimulus ─► io_driver, monitored ──── pad ──────────────────┐
 stimulus ─► io_driver ×9, aggressors                         │
                 │ gndi                                       │
 ┌───────────────┴──────────── core ──────────────────────┐  │
 │ ground_sensor: ratioed NOR, restoring stage ─► vgn, vgp │  │
 │ slew_sensor: Schmitt, NAND, NOR, merge ─────► vsn, vsp ◄┼──┘
 │ vco: 15 starved stages, run gate, tap ─► clk            │
 └────────────────────────────────────────────┬───────────┘
 counter: 10 static master-slave flip-flops ◄──┘ clk, preset ─► count[9:0]
 sequencer: mode, window, preset, capture, compare ─► fail_slew, fail_ground, invalid
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| pad | in | pad of the monitored buffer |
| gndi | in | internal ground of the buffer ring |
| slew_en | in | slew mode: the slew sensor steers the ring |
| ground_en | in | ground mode: the ground sensor steers the ring |
| run | in | the ring runs while high and parks with stage 1 high when it falls |
| preset | in | sets the counter to all ones |
| count[9:0] | out | counter state Q; the count is 1023 − Q |
| vddc, gndc | supply | the monitor's own supply pins |

## Sequencer

The sequencer runs from a 100 MHz clock. A rising start runs one test, and done rises when its verdicts are ready. A start held high through reset runs no test until it has been low once. In each window the mode is selected 50 ns ahead, the stimulus starts 30 ns ahead, preset is held for 20 ns, run is high for window_cycles clock cycles, and the count is captured 20 ns after run falls.

| Input | Width | Meaning |
|---|---|---|
| window_cycles | 7 | run length in 10 ns cycles, clamped to 1 to 73 |
| idle_min, idle_max | 10 each | valid idle counts; outside them invalid and both fails are raised |
| slew_min, slew_max | 12, signed | range of (idle − slew − slew_offset) · 1024 / idle |
| ground_min, ground_max | 12, signed | range of (idle − ground) · 1024 / idle |
| slew_offset | 8 | counts taken off the slew difference for the sensor's fixed delay |
| slew_only | 1 | runs the idle and slew windows only and judges no ground range |

| Output | Width | Meaning |
|---|---|---|
| slew_en, ground_en, run, preset | 1 each | monitor controls |
| toggle_monitored, toggle_all | 1 each | stimulus requests for the slew and ground windows |
| idle_count, slew_count, ground_count | 10 each | captured counts, 0 for a window not run |
| invalid | 1 | idle count outside [idle_min, idle_max] |
| fail_slew, fail_ground | 1 each | difference outside its range, or a range given with min above max |
| done | 1 | verdicts valid until the next start |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vddc | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Monitored buffer toggle period | | 2.3 | | ns |
| Pad load of the monitored buffer | | 5 | | pF |
| Package of the monitor's supply pins | | 0.1 Ω, 0.2 nH, 0.1 pF | | |
| Sequencer clock | | 100 | | MHz |
| Window | | 500 | 730 | ns |

The stimulus is the fastest square wave that still swings the 5 pF pad rail to rail at the slow corner. Every figure below was taken at that one period, because the ring's count under a periodic stimulus depends on it.

Every driver input is driven by one square-wave source through 50 Ω, with 50 ps edges and 1.150 ns high in each 2.3 ns period. In the ground window the ten driver inputs switch together. The whole-circuit bench gives its source 100 ps edges and gates it with transmission gates, which keep the 1.150 ns high half. The slow corner's slew counts, the model's agreement, the slew settings below and the 1.0 nH bounce hold for that drive only. A stretched high half, or skew between the driver inputs, moves them, and the model does not follow the duty cycle.

## Results

The table is spec/table.md of the sign-off run of commit 5be5b67 (run sign-off-5be5b67 in doc/runs.md: `.ci/run`, which runs `make test`, in a clean clone beside the project with an empty HOME), with a column that says where each figure comes from. signoff marks the transistor rows "met on the schematic", because signoff/suislew.toml names no layout of its own; the core in those decks is the extracted one, as each run's cells.spice says (`* core, extracted by Magic`), so the table reads "met" with the source beside it. "Extracted core" means the core as Magic extracts it from layout/core.tcl (capacitance only), with the counter, the drivers and the package as schematics. The monitor's ground, like its supply, is on its own package pin. The worst value is taken over tt, ss_cold and ff_hot, and over five mismatch seeds for the mismatch rows (at tt, and at ss_cold for the two rows named so). The run ended SIGNOFF PASS. signoff/core.toml checks the drawn core alone: DRC, LVS, ring cycles, the ground trip between 0.45 and 0.75 V at every corner, and the trip within 0.025 V of 0.6 V at tt (0.575 V pulses move no count and 0.625 V pulses stop the ring). It ended SIGNOFF PASS as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| idle count in 500 ns, slew mode | at least 120, at most 700 | 167 | counts | ss_cold | 167 | 343 | met | extracted core |
| idle count in 500 ns, ground mode | at least 120, at most 700 | 170 | counts | ss_cold | 170 | 350 | met | extracted core |
| idle count less the count at nominal slew | at least 20 | 99 | counts | ss_cold | 99 | 118 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 % | at least 1 | 3 | counts | tt | 3 | 6 | met | extracted core |
| count at 110 % slew less count at 90 % | at least 3 | 7 | counts | tt | 7 | 12 | met | extracted core |
| count moved by 200 ps ground pulses of 0.3 V, one per stimulus edge | at most 1 | 1 | counts | ff_hot | 0 | 1 | met | extracted core |
| idle count less the count under 200 ps ground pulses of 0.9 V | at least 3 | 170 | counts | ss_cold | 170 | 350 | met | extracted core |
| count moved by ten drivers switching on 0.2 nH | at most 1 | 1 | counts | ff_hot lb=0.2n | 0 | 1 | met | extracted core |
| idle count less the count with ten drivers switching on 1.0 nH | at least 3 | 265 | counts | tt lb=1n | 265 | 265 | met | extracted core |
| average monitor supply current during a slew count, drivers excluded | at most 0.5 | 0.48305 | mA | tt | 0.48305 | 0.48305 | met | extracted core |
| model count less transistor count at nominal slew, over the larger of 3 % of the transistor count and 2 counts | at most 1 | 0.4902 |  | ss_cold | 0 | 0.4902 | met | model against extracted core |
| count moved by a 5 % slew change in a 300 ns window | at least 1 | 1 | counts | tt | 1 | 1 | met (stretch) | extracted core |
| whole circuit with the sequencer: counts captured and verdicts as expected, 1.0 nH | at least 1 | 1 |  | tt lb=1n | 1 | 1 | met | extracted core |
| whole circuit with the sequencer: counts captured and verdicts as expected, 0.2 nH | at least 1 | 1 |  | tt lb=0.2n | 1 | 1 | met | extracted core |
| slew_drop_mismatch | at least 20 | 98 | counts | tt sample 4 | 98 | 107 | met | extracted core |
| slew_order_mismatch | at least 1 | 3 | counts | tt sample 1 | 3 | 5 | met | extracted core |
| slew_spread_mismatch | at least 3 | 7 | counts | tt sample 1 | 7 | 10 | met | extracted core |
| pulses_low_mismatch | at most 1 | 0 | counts | tt sample 1 | 0 | 0 | met | extracted core |
| pulses_high_mismatch | at least 3 | 264 | counts | tt sample 2 | 264 | 268 | met | extracted core |
| failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL with the model |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL with the model |
| worst setup slack, slow and fast corners | at least 0 | 0.93 | ns | tt | 0.93 | 0.93 | met | routed sequencer, sky130hd |
| worst hold slack, slow and fast corners | at least 0 | 0.136 | ns | tt | 0.136 | 0.136 | met | routed sequencer, sky130hd |
| routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer, sky130hd |
| count moved by 200 ps ground pulses of 0.3 V, whole monitor with kit cells at its pins and its ground on its package pin | at most 1 | 1 | counts | ff_hot | 0 | 1 | met | extracted core |
| counter read less the clock pin count, whole monitor, one nominal slew window and six run-fall windows | at most 0 | 0 | counts | tt | 0 | 0 | met | extracted core |
| largest read less the smallest, run falling at six moments across stage 1's falling edge | at most 1 | 1 | counts | tt | 1 | 1 | met | extracted core |
| 512 pulses at 1.5 times the fastest idle ring rate counted exactly | at least 1 | 1 |  | tt | 1 | 1 | met | schematic (counter) |
| the model's idle count in 500 ns | at least 120, at most 700 | 167 | counts | ss_cold | 167 | 343 | met | model |
| whole circuit with the sequencer: a 10 % slower monitored edge raises fail_slew with the slew range set for the nominal part | at least 1 | 1 |  | tt lb=0.2n slew_only=1 slew_range=1 slew_scale=0.9 | 1 | 1 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 %, five seeds at ss_cold | at least 1 | 5 | counts | ss_cold sample 2 | 5 | 30 | met | extracted core |
| count at 110 % slew less count at 90 %, five seeds at ss_cold | at least 3 | 10 | counts | ss_cold sample 2 | 10 | 35 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 %, stimulus undelayed against run | at least 1 | 6 | counts | ss_cold | 6 | 6 | met | extracted core |
| count at 110 % slew less count at 90 %, stimulus undelayed against run | at least 3 | 12 | counts | ss_cold | 12 | 12 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 %, stimulus delayed by 0.575 ns against run | at least 1 | 6 | counts | ss_cold delay=0.575n | 6 | 6 | met | extracted core |
| count at 110 % slew less count at 90 %, stimulus delayed by 0.575 ns against run | at least 3 | 12 | counts | ss_cold delay=0.575n | 12 | 12 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 %, stimulus delayed by 1.15 ns against run | at least 1 | 6 | counts | ss_cold delay=1.15n | 6 | 6 | met | extracted core |
| count at 110 % slew less count at 90 %, stimulus delayed by 1.15 ns against run | at least 3 | 12 | counts | ss_cold delay=1.15n | 12 | 12 | met | extracted core |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 %, stimulus delayed by 1.725 ns against run | at least 1 | 6 | counts | ss_cold delay=1.725n | 6 | 6 | met | extracted core |
| count at 110 % slew less count at 90 %, stimulus delayed by 1.725 ns against run | at least 3 | 12 | counts | ss_cold delay=1.725n | 12 | 12 | met | extracted core |
| highest level above the local ground that vsn reaches in any freeze window, nominal slew | at most 0.1 | 0 | V | tt | 0 | 0 | met | extracted core |
| largest shortfall of vsp below the local supply in any freeze window, nominal slew | at most 0.1 | 0.004 | V | ss_cold | 0 | 0.004 | met | extracted core |
| vsp's mid-rail crossing less vsn's at the start and end of every freeze window, worst magnitude, nominal slew | at most 10 | 7.7 | ps | ff_hot | 2.4 | 7.7 | met | extracted core |

## Limits at every corner

These limits hold at tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C) and ff_hot (1.98 V, 125 °C) on the extracted core, untrimmed, in the sign-off run of the Results table. The ground trip comes from the pulse sweep (run sweep-pulses-4) and the core's own rows.

| Quantity | Limit | Worst corner |
|---|---|---|
| Idle count in 500 ns | 120 to 700 | ss_cold, 167 |
| Drop of the count at nominal slew | at least 20 | ss_cold, 99 |
| Count step from 90 to 100 % and from 100 to 110 % slew | at least 1 | tt, 3 |
| Count spread from 90 to 110 % slew | at least 3 | tt, 7 |
| Count moved by 0.3 V ground pulses | at most 1 | ff_hot, 1 |
| Count moved by 0.9 V ground pulses | at least 3 | ss_cold, 170 |
| Trip of 200 ps ground pulse trains | 0.45 to 0.75 V | 0.70 V at ss_cold, 0.50 V at ff_hot |
| Count moved by ten drivers on 0.2 nH | at most 1 | ff_hot, 1 |
| Model count against transistors at nominal slew | within 3 % or 2 counts | ss_cold, 0.49 of the allowance |

The monitor's current (0.483 mA against at most 0.5 mA, run sign-off-5be5b67), the 1.0 nH bounce, the trip's centre (between 0.575 and 0.625 V) and the 5 % step in 300 ns are specified at tt only.

## Model

The real-number model runs its ring at F0_MHZ and stops it for every freeze. Each monitored pad edge freezes it for T_FIXED_NS plus K_TRAVEL times the pad's 10 to 90 % time, and each ground pulse above V_TRIP for its time above the trip plus T_GROUND_NS. When run falls, the cycle under way finishes and is counted, because the run gate parks the ring only with stage 1 high.

The model bench (benches/model.py, bench `model`) fits the parameters at each corner, then runs one nominal slew window of the model in Icarus and of the transistors, timed as in the slew bench, and judges the two counts by model_agreement:

- F0_MHZ from the clock edges of the quiet ring between 30 and 150 ns.
- T_FIXED_NS and K_TRAVEL from six bursts of eight pad edges at the stimulus half-period, at 5 pF / 0.9, 5 pF and 5 pF / 1.1, each burst's ring time lost against the free ring, with the dither held off so that its rate steps do not pass for lost time. The line passes through the nominal load's loss per edge and takes its slope from the other two loads.
- V_TRIP by bisection, to 5 mV, of the amplitude at which one 200 ps pulse first drives vgn below VDD/2 on the ground sensor alone, loaded by the fifteen ground-pair gates and by the drawn wiring of vgn, vgp and sense.
- T_GROUND_NS from four isolated 0.9 V pulses on the core in ground mode, each pulse's lost time less its time above V_TRIP.

The figures are those of the model bench in the sign-off run of the Results table (run sign-off-5be5b67), with the monitor's ground on its package pin. The transistor figures are from the extracted core, with the driver, the first counter flip-flop and the package as schematics. V_TRIP is from the ground sensor's schematic with the extracted wiring as load.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| F0_MHZ | 519.50 | 332.83 | 685.18 | MHz |
| T_FIXED_NS | 0.295 | 0.263 | 0.245 | ns |
| K_TRAVEL | 0.300 | 0.600 | 0.301 | |
| V_TRIP | 0.701 | 0.796 | 0.570 | V |
| T_GROUND_NS | 9.12 | 16.03 | 6.83 | ns |
| pad 10 to 90 % time, nominal slew window | 0.530 | 0.693 | 0.501 | ns |
| idle count, model | 260 | 167 | 343 | counts |
| count at nominal slew, model | 158 | 69 | 225 | counts |
| count at nominal slew, transistors | 157 | 68 | 225 | counts |
| model_agreement (error ratio, at most 1) | 0.21 | 0.49 | 0 | |

The loss per edge is close to a line in the pad travel: at ss_cold 0.721, 0.678 and 0.637 ns at 0.772, 0.693 and 0.631 ns of travel, and the model counts 69 against the transistors' 68. The model's defaults in model/monitor_model.sv are its fit at tt (run model-sensor-tt), and the logic bench drives the sequencer against instances of it at several ring rates. With the ring slip of tests/faults/vco_inverter_long.patch the fitted F0_MHZ falls to 100.7, 76.8 and 115.7 MHz and the model's idle count to 51, 39 and 58, below the idle range, so the own row model_idle catches the slip at every corner (runs model-fault-tt, model-fault-ss_cold and model-fault-ff_hot).

## Choosing the settings

The counts scale with the window and with the ring's speed, so the settings follow from a characterisation of the product's nominal part. The figures below are those of the extracted core at tt, idle 260 and counts 153, 157 and 160 at 90, 100 and 110 % slew (run slew-sensor-tt).

- window_cycles. The count moves by about a third of a count for each 1 % of slew in 500 ns at tt (steps of 4 and 3 counts for 10 %), and by about 0.6 at ss_cold, where the ring is slowest but each window is longest (idle 167, counts 62, 68 and 74, run slew-sensor-ss). A longer window adds counts in proportion. 50 cycles (500 ns) is the characterised window. The sequencer clamps the setting to 73 cycles, so that 700 counts in 500 ns, the top of the idle range, cannot wrap the ten-bit counter.
- slew_offset. Every monitored edge costs the sensor's fixed delay, which lowers the slew count even for an ideal edge. Taking counts off before the ratio makes the ratio follow the pad's travel time more closely. The fixed part of the freeze at tt is worth about 67 counts in 500 ns (T_FIXED_NS of 0.295 ns on each of 435 edges at 519.5 MHz, run model-sensor-tt). The benches use 16 counts, and the slew range must be computed with the same offset that the test programs.
- slew_min and slew_max. Compute (idle − slew − slew_offset) · 1024 / idle for the nominal part at 90, 100 and 110 % slew: 358, 342 and 330 at tt. Setting each limit midway between the nominal value and its neighbour, 336 and 350, flags a 10 % slower or faster edge on that part (run function-slow-sensor). The ratio still changes with the corner (508 for the nominal edge at ss_cold and 304 at ff_hot, run sign-off-5be5b67), so a product that is tested over temperature or supply takes its range at the test condition, or uses a wide range (120 to 640) that holds the nominal edge at tt, ss_cold and ff_hot with the drive of the operating conditions and catches gross slips only.
- ground_min and ground_max. Ground bounce below the trip moves no count, so the range is set by quantisation: −16 to 16 admits two counts at an idle count of 167.
- idle_min and idle_max. 120 to 700, the range in which the idle count lies at every corner. A dead ring, an empty window or a stuck counter falls outside it and raises invalid.

## Curves

The curves are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the sweep records doc/sweep_slew.txt and doc/sweep_pulses.txt and from doc/signoff_figures.txt, which `make datasheet-record` copies from the sign-off run. Each plot names its run.

![Count against slew](count_slew.png)

The count in a 400 ns window of the slew sweep rises with the slew rate at tt and ss_cold by one count for every two to four percent of slew, from 86 to 114 %. The ring's rate, fitted as a ratio to the stimulus rate, holds still over no more than one percent of slew at any corner, so the ring does not lock to the stimulus over a band of slew (run sweep-sensor).

![Count against ground pulse amplitude](count_pulses.png)

Pulse trains below the trip leave the count at its idle value. Above the trip the sense node cannot recover between pulses and the ring stops for the whole window. The model's trip is the single-pulse trip of the ground sensor alone, which lies 0.05 to 0.1 V above the trip of a pulse train on the core, because the weak pull-up lets the sense node recover only partly between the pulses of a train.

![Idle count at each corner](idle_corners.png)

![Layout of the core](core_layout.png)

The core is drawn in Magic by layout/core.tcl (`make layout`, picture by `make layout-png`): the two sensors on the left, and the ring in two rows on a shared vss rail, its devices painted without guard rings and its control straps in bands of their own beside and over the rails, with the clock tap at the right end.
