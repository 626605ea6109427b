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
| core | circuits/core.spice | sensors and VCO with estimated wire loads; the block to be drawn |
| dff, counter | circuits/dff.spice, circuits/counter.spice | ten-bit ripple down counter, preset to all ones |
| monitor | circuits/monitor.spice | the IP: core and counter |
| io_driver | circuits/io_driver.spice | 16 mA output driver for the test chip |
| sequencer | rtl/sequencer.sv | three-window test and relative range checks |

## Results

Schematic figures of the design runs listed in doc/runs.md (commit cdbb9c8 circuits). The figures of the sign-off run are in doc/runtime.md and in the run's spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| idle count, 500 ns | 120 to 700 | 327 | 218 | 420 |
| drop at nominal slew | at least 20 | 80 | 67 | 107 |
| steps 90 to 100 and 100 to 110 % | at least 1 | 7, 7 | 6, 7 | 10, 7 |
| spread 90 to 110 % | at least 3 | 14 | 13 | 17 |
| count moved by 0.3 V pulses | at most 1 | 0 | 0 | 0 |
| count moved by 0.9 V pulses | at least 3 | 138 | 169 | 130 |
| count moved by ten drivers on 0.2 nH | at most 1 | | | 0 |
| count moved by ten drivers on 1.0 nH | at least 3 | 72 | | |
| monitor current | at most 0.5 mA | 0.385 mA | | |
| 5 % slew step in 300 ns (stretch) | at least 1 | 1, 3 | | |

## Use

The whole circuit with the sequencer at tt on 1.0 nH, printing the three counts and the verdicts:

    make function

The project's own tests and the whole sign-off, as CI runs them:

    make test

`make test` builds the cosimulation object and the logic testbench from source, runs the unit tests of the count decoders, the sequencer's Icarus test, and then `signoff run` on every configuration in signoff/. It ends by printing the open items in signoff/pending and the wall time.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (XSPICE, d_cosim and ivlng), Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that covers it
- doc/failures.md: design failures met, with cause and fix
- doc/runtime.md: run time of every bench
- doc/period.txt, doc/crossings.txt: recorded runs of the make targets `period` and `crossings`
