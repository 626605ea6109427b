# suislew

suislew is an on-die slew-rate and ground-bounce monitor for the output-buffer ring of a 1.8 V SKY130 chip. Two digital sensors steer a 15-stage current-starved ring VCO, and a 10-bit ripple counter counts the ring's cycles over one 500 ns window. A slow edge on the monitored buffer, or a ground bounce above the ground sensor's trip, freezes the ring for a moment and so lowers the count. Every result is read against an idle count taken with the buffers quiet, and a SystemVerilog sequencer judges the difference as a share of that idle count. The method follows "Verification of I/O Buffers Using a Modified Oscillation Technique" (Santillán-Quiñonez and Champac), sections II and III, re-centred for SKY130.

The datasheet, doc/datasheet.md, is the document for the monitor's users. This page is for its designers.

```
 stimulus ─► io_driver, monitored ──── pad, 5 pF ────────────┐
 stimulus ─► io_driver ×9, aggressors ─ pads, 5 pF           │
                 │ vddi, gndi: package 0.1 Ω, 0.2 or 1.0 nH   │
 ┌───────────────┴──────────── core ──────────────────────┐  │
 │ ground_sensor: ratioed NOR, restoring stage ─► vgn, vgp │  │
 │ slew_sensor: Schmitt, NAND, NOR, merge ─────► vsn, vsp ◄┼──┘
 │ vco: 15 starved stages, run gate, tap ─► clk            │
 └────────────────────────────────────────────┬───────────┘
 counter: 10 static master-slave flip-flops ◄──┘ clk, preset ─► count[9:0]
 sequencer: mode, window, preset, capture, compare ─► fail_slew, fail_ground, invalid
```

## Blocks

| Block | File | Contents |
|---|---|---|
| schmitt | circuits/schmitt.spice | inverting six-transistor Schmitt trigger, VT+ 0.73 VDD, VT− 0.26 VDD |
| slew_sensor | circuits/slew_sensor.spice | Schmitt with its input devices at twice the tap's (VT+ 0.60 VDD, VT− 0.38 VDD at tt, run sensor-vt) and a two-inverter buffer, rise-window NAND, fall-window NOR, merge gate, matched strap drivers (an inverter path for vsn, a transmission-gate path for vsp) |
| ground_sensor | circuits/ground_sensor.spice | ratioed NOR on gndi, restoring inverter, strap drivers |
| vco_stage | circuits/vco_stage.spice | starved inverter with a slew pair and a ground pair, each at the inverter's widths |
| vco | circuits/vco.spice | first stage with its run nMOS below the pairs and a keeper that acts only while the ring is parked, 14 stages, a dither load on n8 switched by bit 3 of the counter, clock tap (inverter and Schmitt) |
| core | circuits/core.spice, layout/core.tcl | sensors and VCO; drawn in Magic by layout/core.tcl (ring painted device by device in two rows on a shared vss rail, straps in their own bands and over the rails), checked by signoff/core.toml and simulated extracted in every sensitivity bench |
| dff, counter | circuits/dff.spice, circuits/counter.spice | ten-bit ripple down counter, preset to all ones |
| monitor | circuits/monitor.spice | the IP: core and counter |
| io_driver | circuits/io_driver.spice | 16 mA output driver for the test chip |
| sequencer | rtl/sequencer.sv | three-window test (or idle and slew windows only) and relative range checks |
| monitor_model | model/monitor_model.sv | real-number SystemVerilog model of the sensors, the ring and the counter |

## Monitor pins

| Pin | Direction | Function |
|---|---|---|
| pad | in | pad of the monitored buffer |
| gndi | in | internal ground of the buffer ring |
| slew_en | in | slew mode: the slew sensor steers the ring |
| ground_en | in | ground mode: the ground sensor steers the ring |
| run | in | the ring runs while high and parks with stage 1 high when it falls |
| preset | in | sets the counter to all ones |
| count[9:0] | out | counter state Q; the count is 1023 − Q |
| vddc, gndc | supply | the monitor's own supply pins, 1.62 to 1.98 V |

## Sequencer settings

The sequencer (rtl/sequencer.sv) runs from a 100 MHz clock. A rising start runs one test and done rises when its verdicts are ready. A start held high through reset runs no test until it has been low once.

| Input | Width | Meaning | Function bench |
|---|---|---|---|
| window_cycles | 7 | run length in 10 ns cycles, clamped to 1 to 73 | 50 |
| idle_min, idle_max | 10 each | valid idle counts; outside them invalid and both fails are raised | 120, 700 |
| slew_min, slew_max | 12, signed | range of (idle − slew − slew_offset) · 1024 / idle | 120, 640 (nominal part at tt: 336, 350, run slew-sensor-tt) |
| ground_min, ground_max | 12, signed | range of (idle − ground) · 1024 / idle | −16, 16 |
| slew_offset | 8 | counts taken off the slew difference for the sensor's fixed delay | 16 |
| slew_only | 1 | runs the idle and slew windows only and judges no ground range | 0 (1 in the slow-edge case) |

| Output | Width | Meaning |
|---|---|---|
| idle_count, slew_count, ground_count | 10 each | captured counts, 0 for a window not run |
| invalid | 1 | idle count outside [idle_min, idle_max] |
| fail_slew, fail_ground | 1 each | difference outside its range, or range given with min above max |
| done | 1 | verdicts valid until the next start |

## Results

The datasheet (doc/datasheet.md) describes the monitor for its users: operation, pins, operating conditions, the model, how to choose the sequencer's settings, and the curves. The table below is spec/table.md of the sign-off run of commit 5be5b67 (run sign-off-5be5b67 in doc/runs.md: `.ci/run`, which runs `make test`, in a clean clone beside the project with an empty HOME), with a column that says where each figure comes from. signoff marks the transistor rows "met on the schematic", because signoff/suislew.toml names no layout of its own; the core in those decks is the extracted one, as each run's cells.spice says (`* core, extracted by Magic`), so the table reads "met" with the source beside it. "Extracted core" means the core as Magic extracts it from layout/core.tcl (capacitance only), with the counter, the drivers and the package as schematics. In every bench the monitor's ground, like its supply, is on its own package pin. The worst value is taken over tt, ss_cold and ff_hot, and over five mismatch seeds for the mismatch rows (at tt, and at ss_cold for the two rows named so). The run ended SIGNOFF PASS for both configurations. signoff/core.toml holds the ground trip between 0.45 and 0.75 V at every corner and within 0.025 V of 0.6 V at tt (rows trip_centre_low and trip_centre_high, 0.575 and 0.625 V pulses), which catches both planted size slips of the ground sensor. What is open is listed in signoff/pending: the sign-off's run time, 337 CPU minutes and 50 minutes on eight cores against 200 and 30 (run sign-off-5be5b67, doc/runtime.md).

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

## Model

The real-number SystemVerilog model (model/monitor_model.sv), its fit at each corner by the model bench (benches/model.py) and its agreement with the transistors are described in the datasheet (doc/datasheet.md, Model).

## Use

The whole circuit with the sequencer at tt on 1.0 nH, printing the three counts and the verdicts:

    make function

The logic bench alone: the sequencer with the real-number model (model/monitor_model.sv) in Icarus, through scripts/logic.sh, which sign-off runs as the bench `logic`:

    make logic

The project's own tests and the whole sign-off, as CI runs them:

    make test

`make test` draws the core with Magic, builds the cosimulation object from source, runs the unit tests of the count decoders and the logic bench (tests/sequencer_tb.sv, which must end with no failed check and no unknown output), and then `signoff run` on every configuration in signoff/: signoff/suislew.toml for the monitor's rows and signoff/core.toml for the drawn core (DRC, LVS, extraction, its ring row and four ground-trip rows in short windows). It ends by printing the open items in signoff/pending, the CPU time of every ngspice run (also written to build/runtime.md) and the wall time.

The model bench at one corner, which also prints the fitted parameters as lines to paste as the model's defaults:

    make layout
    signoff sim signoff/suislew.toml model --corner tt -j 1 --out build/modelsim

The core drawn by Magic into build/layout/core.gds, and its picture in doc/:

    make layout
    make layout-png

The review's sweeps, outside CI; each corner is its own target, so `make -j` runs corners at once, and each record in doc/ names its commit and CPU time:

    make -j2 sweep-slew
    make -j3 sweep-pulses
    make -j2 sweep-run-fall

The slew sweep judges the ring's lock to the stimulus. Every point is its own 400 ns run on the extracted core (four at a time for each corner, so `make -j2 sweep-slew` keeps eight ngspice runs busy), and benches/ratio.py fits the ring rate from the clock edges after the first 100 ns of the window and divides it by the stimulus rate. A tread is a run of neighbouring points whose ratio moves by less than a tenth of the unlocked change, which is the median of the neighbour changes of at least a tenth of their mean. The sweep prints every point's ratio and count, each tread and `widest_tread` in % of slew, and the design must keep it at 2 % or less. One corner alone, with its record:

    make sweep-slew-tt
    make sweep-slew-record SWEEP_SLEW_CORNERS=tt

The sequencer through the kit's OpenROAD-flow-scripts flow on sky130hd, from synthesis to the routed GDS in build/flow, printing the worst setup and hold slack over the slow and fast corners and the count of detailed-routing violations (the same script is the flow bench of signoff/suislew.toml):

    make flow

The freeze bench drives the ring's schematic alone with ideal complementary freeze pulses, two per stimulus period, over freeze lengths from 90 to 110 % of 383 ps (one third frozen), and writes doc/freeze.txt with the fitted ratios, the treads and the extracted capacitance of every pv and nv of the drawn core:

    make freeze

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (XSPICE, d_cosim and ivlng), Icarus Verilog, Magic (which draws the core), Netgen, KLayout's Python module (for the layout picture only), Python 3, the SKY130 PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Yosys and KLayout (for the flow bench). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that covers it
- doc/failures.md: design failures met, with cause and fix
- doc/runtime.md: run time of every bench
- doc/period.txt, doc/crossings.txt, doc/freeze.txt: recorded runs of the make targets `period`, `crossings` and `freeze`
- doc/sweep_slew.txt, doc/sweep_pulses.txt, doc/sweep_run_fall.txt: the review's sweeps, recorded by the make targets `sweep-slew`, `sweep-pulses` and `sweep-run-fall`
- doc/cosim_stop.txt: the cosimulation delays tried on the sequencer alone at every corner (make target `cosim-stop`)
- doc/core_layout.png: the drawn core, from build/layout/core.gds by layout/png.py (make target `layout-png`)
- doc/datasheet.md: the datasheet, with its curves doc/count_slew.png, doc/count_pulses.png and doc/idle_corners.png, drawn by scripts/datasheet_plots.py (make target `datasheet-plots`, which needs matplotlib) from the sweep records and doc/signoff_figures.txt (written by the same script through `make datasheet-record` from a sign-off run)
- doc/runs.md: every run that a figure in the documents names
