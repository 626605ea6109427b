# Run time

The tables are build/runtime.md of the sign-off run of commit c268c51 (run sign-off-c268c51 in doc/runs.md: `.ci/run` in a clean clone beside the project with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time, and no other run shared the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 1.2 |
| core | ss_cold | 1.0 |
| core | tt | 1.1 |
| trip | ff_hot | 0.6 |
| trip | ss_cold | 0.5 |
| trip | tt | 0.5 |
| trip | tt_high_0.625_low_0.575 | 0.5 |
| trip, fault ground_nor_pullup_wide | tt_high_0.625_low_0.575 | 0.6 |
| trip, fault ground_restore_wide | ff_hot | 0.7 |
| trip, fault ground_restore_wide | ss_cold | 0.6 |
| trip, fault ground_restore_wide | tt | 0.5 |
| trip, fault ground_sense_long | tt_high_0.625_low_0.575 | 0.6 |
| core, fault vco_inverter_long | ff_hot | 1.1 |
| core, fault vco_inverter_long | ss_cold | 0.9 |
| core, fault vco_inverter_long | tt | 0.9 |

Longest run: 1.2 CPU min. Other processes (Magic, Netgen): 0.1 CPU min. Sum: 11 CPU min over 15 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 8.1 |
| bounce | ss_cold_lb_0.2n | 3.1 |
| bounce | tt_lb_0.2n | 5.2 |
| bounce | tt_lb_1n | 4.2 |
| counter | ff_hot | 1.2 |
| counter | ss_cold | 1.0 |
| counter | tt | 1.1 |
| current | tt | 2.5 |
| fine | tt | 2.5 |
| function | ff_hot_lb_0.2n | 9.8 |
| function | ss_cold_lb_0.2n | 11.2 |
| function | tt_lb_0.2n | 11.4 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 8.1 |
| function | tt_lb_1n | 12.1 |
| pulses | ff_hot | 3.3 |
| pulses | ss_cold | 2.8 |
| pulses | tt | 3.4 |
| pulses | tt_sample_1 | 3.2 |
| pulses | tt_sample_2 | 3.2 |
| pulses | tt_sample_3 | 3.3 |
| pulses | tt_sample_4 | 3.3 |
| pulses | tt_sample_5 | 3.2 |
| readout | ff_hot | 3.4 |
| readout | ss_cold | 3.1 |
| readout | tt | 3.1 |
| slew | ff_hot | 5.9 |
| slew | ss_cold | 5.6 |
| slew | ss_cold_sample_1 | 5.6 |
| slew | ss_cold_sample_2 | 5.5 |
| slew | ss_cold_sample_3 | 5.6 |
| slew | ss_cold_sample_4 | 5.6 |
| slew | ss_cold_sample_5 | 5.6 |
| slew | tt | 5.8 |
| slew | tt_sample_1 | 5.5 |
| slew | tt_sample_2 | 5.3 |
| slew | tt_sample_3 | 5.4 |
| slew | tt_sample_4 | 5.4 |
| slew | tt_sample_5 | 5.5 |
| straps | ff_hot | 0.6 |
| straps | ss_cold | 0.6 |
| straps | tt | 0.6 |
| flow | tt | 5.1 |
| logic | tt | 0.8 |
| model | ff_hot | 3.2 |
| model | ss_cold | 3.1 |
| model | tt | 3.5 |
| logic, fault sequencer_idle_unsigned | tt | 0.8 |
| model, fault vco_inverter_long | ff_hot | 3.8 |
| model, fault vco_inverter_long | ss_cold | 4.2 |
| model, fault vco_inverter_long | tt | 3.8 |

Longest run: 12.1 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 219 CPU min over 50 runs.

## Against the budget

- The sum is 230 CPU minutes (219 for signoff/suislew.toml and 11 for signoff/core.toml) against the 200 of the budget, and `make test` took 2236 s of sign-off (37 minutes) against 30. Both are missed. The landed design took 143 CPU minutes and 1525 s (run sign-off-c3e37b5).
- Of the 87 CPU minutes added, the rows new in this round cost 30: the slew bench's five seeds at ss_cold (28 minutes) and the straps bench (1.8 minutes). The rest is the cost per window. A slew run now takes 5.3 to 5.9 CPU minutes against 2.6 to 3.2: the compact ring runs 35 % faster, so every window holds 35 % more edges, and the counter's bits 1 to 3, which the dither needs wherever the lock is judged, add about 40 % (run core-cost). The ground-mode benches keep the first flip-flop alone and rose by the ring's speed only (pulses 3.2 against 2.1 minutes a run). The model bench doubled with its bursts of eight edges (3.1 to 4.2 minutes a run).
- The sign-off run of commit 26c7bba, which differs in signoff/pending alone, took 228 CPU minutes (217 and 11) and 2378 s, with two runs of another sweep sharing the machine for its first 20 minutes (run sign-off-26c7bba).
- The longest run is a function run of 12.1 CPU minutes, so on two cores the sign-off would take about 115 minutes, at the edge of the 120 that CI allows there.
