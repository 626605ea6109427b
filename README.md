# suislew

suislew is an on-die slew-rate and ground-bounce monitor for the output-buffer ring of a 1.8 V SKY130 chip. Two digital sensors steer a 15-stage current-starved ring VCO, and a 10-bit ripple counter counts the ring's cycles over one 500 ns window. A slow edge on the monitored buffer, or a ground bounce above the ground sensor's trip, freezes the ring for a moment and so lowers the count. Every result is read against an idle count taken with the buffers quiet, and a SystemVerilog sequencer judges the difference as a share of that idle count. The method follows "Verification of I/O Buffers Using a Modified Oscillation Technique" (Santillán-Quiñonez and Champac), sections II and III, re-centred for SKY130.

```
 stimulus ─► io_driver, monitored ──── pad, 5 pF ────────────┐
 stimulus ─► io_driver ×9, aggressors ─ pads, 5 pF           │
                 │ vddi, gndi: package 0.1 Ω, 0.2 or 1.0 nH   │
 ┌───────────────┴──────────── core ──────────────────────┐  │
 │ ground_sensor: ratioed NOR, restoring stage ─► vgn, vgp │  │
 │ slew_sensor: Schmitt, NAND, NOR, merge ─────► vsn, vsp ◄┼──┘
 │ vco: 15 starved stages, run gate, tap Schmitt ─► clk    │
 └────────────────────────────────────────────┬───────────┘
 counter: 10 static master-slave flip-flops ◄──┘ clk, preset ─► count[9:0]
 sequencer: mode, window, preset, capture, compare ─► fail_slew, fail_ground, invalid
```

## Blocks

| Block | File | Contents |
|---|---|---|
| schmitt | circuits/schmitt.spice | inverting six-transistor Schmitt trigger, VT+ 0.73 VDD, VT− 0.26 VDD |
| slew_sensor | circuits/slew_sensor.spice | Schmitt, rise-window NAND, fall-window NOR, merge gate, strap drivers |
| ground_sensor | circuits/ground_sensor.spice | ratioed NOR on gndi, restoring inverter, strap drivers |
| vco_stage | circuits/vco_stage.spice | starved inverter with a slew pair and a ground pair |
| vco | circuits/vco.spice | run-gated first stage with keeper, 14 stages, clock tap |
| core | circuits/core.spice, layout/core.tcl | sensors and VCO; drawn in Magic by layout/core.tcl (folded ring row, met2 control straps), checked by signoff/core.toml and simulated extracted in every sensitivity bench |
| dff, counter | circuits/dff.spice, circuits/counter.spice | ten-bit ripple down counter, preset to all ones |
| monitor | circuits/monitor.spice | the IP: core and counter |
| io_driver | circuits/io_driver.spice | 16 mA output driver for the test chip |
| sequencer | rtl/sequencer.sv | three-window test and relative range checks |

## Results

The table comes from spec/table.md of the sign-off run of commit f6f5edb (`make test` in a clean clone, doc/runtime.md). Every figure is from the schematic, with estimated wire loads, because the core is not drawn yet. The worst value is taken over tt, ss_cold and ff_hot, and over five mismatch seeds at tt for the mismatch rows. Rows that are not measured yet are listed with their reasons in signoff/pending. The 0.2 nH function row is not measured because its ss_cold and ff_hot runs stop early, although its tt run gives every verdict as expected.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| idle count in 500 ns, slew mode | at least 120, at most 700 | 218 | counts | ss_cold | 218 | 420 | met on the schematic |
| idle count in 500 ns, ground mode | at least 120, at most 700 | 218 | counts | ss_cold | 218 | 420 | met on the schematic |
| idle count less the count at nominal slew | at least 20 | 67 | counts | ss_cold | 67 | 107 | met on the schematic |
| count at 100 % slew less count at 90 %, and at 110 % less at 100 % | at least 1 | 6 | counts | ss_cold | 6 | 10 | met on the schematic |
| count at 110 % slew less count at 90 % | at least 3 | 13 | counts | ss_cold | 13 | 17 | met on the schematic |
| count moved by 200 ps ground pulses of 0.3 V, one per stimulus edge | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| idle count less the count under 200 ps ground pulses of 0.9 V | at least 3 | 130 | counts | ff_hot | 130 | 169 | met on the schematic |
| count moved by ten drivers switching on 0.2 nH | at most 1 | 0 | counts | tt lb=0.2n | 0 | 0 | met on the schematic |
| idle count less the count with ten drivers switching on 1.0 nH | at least 3 | 72 | counts | tt lb=1n | 72 | 72 | met on the schematic |
| average monitor supply current during a slew count, drivers excluded | at most 0.5 | 0.3853 | mA | tt | 0.3853 | 0.3853 | met on the schematic |
| model count less transistor count at nominal slew, over the larger of 3 % of the transistor count and 2 counts | at most 1 |  |  |  |  |  | not measured |
| count moved by a 5 % slew change in a 300 ns window | at least 1 | 1 | counts | tt | 1 | 3 | met on the schematic (stretch) |
| whole circuit with the sequencer: counts captured and verdicts as expected, 1.0 nH | at least 1 | 1 |  | tt lb=1n | 1 | 1 | met on the schematic |
| whole circuit with the sequencer: counts captured and verdicts as expected, 0.2 nH | at least 1 |  |  |  |  |  | not measured |
| slew_drop_mismatch | at least 20 | 78 | counts | tt sample 4 | 78 | 82 | met on the schematic |
| slew_order_mismatch | at least 1 | 3 | counts | tt sample 3 | 3 | 11 | met on the schematic |
| slew_spread_mismatch | at least 3 | 14 | counts | tt sample 2 | 14 | 16 | met on the schematic |
| pulses_low_mismatch | at most 1 | 0 | counts | tt sample 1 | 0 | 0 | met on the schematic |
| pulses_high_mismatch | at least 3 | 134 | counts | tt sample 2 | 134 | 141 | met on the schematic |
| failed checks of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |

## Use

The whole circuit with the sequencer at tt on 1.0 nH, printing the three counts and the verdicts:

    make function

The project's own tests and the whole sign-off, as CI runs them:

    make test

`make test` draws the core with Magic, builds the cosimulation object and the logic testbench from source, runs the unit tests of the count decoders, the sequencer's Icarus test, and then `signoff run` on every configuration in signoff/: signoff/suislew.toml for the monitor's rows and signoff/core.toml for the drawn core (DRC, LVS, extraction and its own ring row). It ends by printing the open items in signoff/pending, the CPU time of every ngspice run (also written to build/runtime.md) and the wall time.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (XSPICE, d_cosim and ivlng), Icarus Verilog, Magic (which draws the core), Netgen, KLayout's Python module (for the layout picture only), Python 3 and the SKY130 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that covers it
- doc/failures.md: design failures met, with cause and fix
- doc/runtime.md: run time of every bench
- doc/period.txt, doc/crossings.txt: recorded runs of the make targets `period` and `crossings`
- doc/sweep_slew.txt, doc/sweep_pulses.txt, doc/sweep_run_fall.txt: the review's sweeps, recorded by the make targets `sweep-slew`, `sweep-pulses` and `sweep-run-fall`
- doc/cosim_stop.txt: the cosimulation delays tried on the sequencer alone at every corner (make target `cosim-stop`)
- doc/core_layout.png: the drawn core, from build/layout/core.gds by layout/png.py (make target `layout-png`)
- doc/runs.md: every run that a figure in the documents names
