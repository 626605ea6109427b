# Run time

The tables are build/runtime.md of the sign-off run of commit 5be5b67 (run sign-off-5be5b67 in doc/runs.md: `.ci/run` in a clean clone beside the project with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time, and nothing else ran on the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 1.3 |
| core | ss_cold | 1.1 |
| core | tt | 1.2 |
| trip | ff_hot | 0.6 |
| trip | ss_cold | 0.5 |
| trip | tt | 0.6 |
| trip | tt_high_0.625_low_0.575 | 0.5 |
| trip, fault ground_nor_pullup_wide | tt_high_0.625_low_0.575 | 0.6 |
| trip, fault ground_restore_wide | ff_hot | 0.6 |
| trip, fault ground_restore_wide | ss_cold | 0.5 |
| trip, fault ground_restore_wide | tt | 0.5 |
| trip, fault ground_sense_long | tt_high_0.625_low_0.575 | 0.6 |
| core, fault vco_inverter_long | ff_hot | 0.8 |
| core, fault vco_inverter_long | ss_cold | 0.9 |
| core, fault vco_inverter_long | tt | 1.0 |

Longest run: 1.3 CPU min. Other processes (Magic, Netgen): 0.1 CPU min. Sum: 11 CPU min over 15 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 4.2 |
| bounce | ss_cold_lb_0.2n | 4.0 |
| bounce | tt_lb_0.2n | 3.9 |
| bounce | tt_lb_1n | 5.5 |
| counter | ff_hot | 1.3 |
| counter | ss_cold | 1.1 |
| counter | tt | 1.4 |
| current | tt | 4.1 |
| fine | tt | 3.2 |
| function | ff_hot_lb_0.2n | 20.3 |
| function | ss_cold_lb_0.2n | 18.6 |
| function | tt_lb_0.2n | 19.7 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 9.9 |
| function | tt_lb_1n | 23.0 |
| pulses | ff_hot | 4.5 |
| pulses | ss_cold | 4.7 |
| pulses | tt | 4.6 |
| pulses | tt_sample_1 | 4.6 |
| pulses | tt_sample_2 | 4.6 |
| pulses | tt_sample_3 | 4.5 |
| pulses | tt_sample_4 | 4.9 |
| pulses | tt_sample_5 | 4.9 |
| pulses_monitor | ff_hot | 9.7 |
| pulses_monitor | ss_cold | 9.3 |
| pulses_monitor | tt | 9.3 |
| readout | ff_hot | 4.6 |
| readout | ss_cold | 4.3 |
| readout | tt | 4.4 |
| slew | ff_hot | 6.8 |
| slew | ss_cold | 6.3 |
| slew | ss_cold_sample_1 | 5.8 |
| slew | ss_cold_sample_2 | 6.4 |
| slew | ss_cold_sample_3 | 5.9 |
| slew | ss_cold_sample_4 | 5.9 |
| slew | ss_cold_sample_5 | 6.2 |
| slew | tt | 6.1 |
| slew | tt_sample_1 | 6.5 |
| slew | tt_sample_2 | 6.4 |
| slew | tt_sample_3 | 6.5 |
| slew | tt_sample_4 | 6.2 |
| slew | tt_sample_5 | 5.7 |
| slew_phase | ss_cold_delay_0.575n | 4.3 |
| slew_phase | ss_cold_delay_1.15n | 4.4 |
| slew_phase | ss_cold_delay_1.725n | 4.4 |
| straps | ff_hot | 0.8 |
| straps | ss_cold | 0.7 |
| straps | tt | 0.7 |
| flow | tt | 5.8 |
| logic | tt | 0.7 |
| model | ff_hot | 4.4 |
| model | ss_cold | 3.9 |
| model | tt | 3.9 |
| logic, fault sequencer_idle_unsigned | tt | 0.6 |
| model, fault vco_inverter_long | ff_hot | 3.6 |
| model, fault vco_inverter_long | ss_cold | 3.8 |
| model, fault vco_inverter_long | tt | 3.5 |

Longest run: 23.0 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 326 CPU min over 56 runs.

## Against the budget

- The sum is 337 CPU minutes (326 for signoff/suislew.toml and 11 for signoff/core.toml) against the 200 of the budget, and `make test` took 2993 s of sign-off (50 minutes) against 30. Both are missed. The row stands in signoff/pending.
- The machine was about 2.2 times faster than in run sign-off-7e2ab0b (626 CPU minutes, 6105 s): the flow and logic benches, unchanged since, took 5.8 and 0.7 CPU minutes against 12.9 and 1.6. The slew runs, on the changed sensor, took 5.7 to 6.8 against 10.5 to 14.6, and the function runs 1.5 to 1.9 times less than there.
- The stimulus phase bench adds 13.1 CPU minutes, three runs of 4.3 to 4.4 at ss_cold.
- The five function runs take 91.5 CPU minutes, 28 % of the sum, and the longest of them, 23.0 CPU minutes on 1.0 nH, is the tail of the run. On two cores the sign-off would take about 170 minutes at this machine's speed, over the 120 that CI allows there.
