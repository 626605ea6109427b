# Run time

The tables are build/runtime.md of the sign-off run of commit c3e37b5 (run sign-off-c3e37b5 in doc/runs.md: `.ci/run` in a clean clone beside the project with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time, and no other run shared the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 0.5 |
| core | ss_cold | 0.5 |
| core | tt | 0.5 |
| trip | ff_hot | 0.4 |
| trip | ss_cold | 0.4 |
| trip | tt | 0.4 |
| trip | tt_high_0.625_low_0.575 | 0.4 |
| trip, fault ground_nor_pullup_wide | tt_high_0.625_low_0.575 | 0.4 |
| trip, fault ground_restore_wide | ff_hot | 0.4 |
| trip, fault ground_restore_wide | ss_cold | 0.4 |
| trip, fault ground_restore_wide | tt | 0.4 |
| trip, fault ground_sense_long | tt_high_0.625_low_0.575 | 0.4 |
| core, fault vco_inverter_long | ff_hot | 0.4 |
| core, fault vco_inverter_long | ss_cold | 0.4 |
| core, fault vco_inverter_long | tt | 0.4 |

Longest run: 0.5 CPU min. Other processes (Magic, Netgen): 0.1 CPU min. Sum: 6 CPU min over 15 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 6.6 |
| bounce | ss_cold_lb_0.2n | 2.0 |
| bounce | tt_lb_0.2n | 3.9 |
| bounce | tt_lb_1n | 3.3 |
| counter | ff_hot | 1.0 |
| counter | ss_cold | 0.9 |
| counter | tt | 1.1 |
| current | tt | 1.9 |
| fine | tt | 1.3 |
| function | ff_hot_lb_0.2n | 11.2 |
| function | ss_cold_lb_0.2n | 10.0 |
| function | tt_lb_0.2n | 10.6 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 5.8 |
| function | tt_lb_1n | 11.3 |
| pulses | ff_hot | 2.4 |
| pulses | ss_cold | 2.0 |
| pulses | tt | 2.2 |
| pulses | tt_sample_1 | 2.1 |
| pulses | tt_sample_2 | 2.1 |
| pulses | tt_sample_3 | 2.1 |
| pulses | tt_sample_4 | 2.1 |
| pulses | tt_sample_5 | 2.1 |
| readout | ff_hot | 3.1 |
| readout | ss_cold | 2.9 |
| readout | tt | 3.0 |
| slew | ff_hot | 3.2 |
| slew | ss_cold | 2.6 |
| slew | tt | 2.9 |
| slew | tt_sample_1 | 2.9 |
| slew | tt_sample_2 | 2.9 |
| slew | tt_sample_3 | 3.0 |
| slew | tt_sample_4 | 2.8 |
| slew | tt_sample_5 | 2.7 |
| flow | tt | 5.1 |
| logic | tt | 0.5 |
| model | ff_hot | 1.9 |
| model | ss_cold | 1.4 |
| model | tt | 1.7 |
| logic, fault sequencer_idle_unsigned | tt | 0.5 |
| model, fault vco_inverter_long | ff_hot | 1.7 |
| model, fault vco_inverter_long | ss_cold | 1.9 |
| model, fault vco_inverter_long | tt | 1.7 |

Longest run: 11.3 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 137 CPU min over 42 runs.

## Against the budget

- The sum is 143 CPU minutes (137 for signoff/suislew.toml and 6 for signoff/core.toml) against the 240 of the budget, and `make test` took 1525 s of sign-off (25 minutes) against 30. The whole `.ci/run` took 1573 s.
- The same design took 129 and 159 CPU minutes and 1357 and 1723 s of sign-off on the same machine at two other times of the day (runs sign-off-60e381c and sign-off-e2414e3), with function runs of 8.2 to 9.0 and 12.7 to 13.3 CPU minutes against 10.0 to 11.3 here. The function run at tt took 11.4 CPU minutes with the sequencer of commit e2414e3 and 11.6 with that of commit 254ffda, each alone on the machine (run function-speed-check), so the spread is the machine's.
- The model bench costs 5.0 CPU minutes over the three corners, the ring slip on the model's idle count 5.3, the logic bench and its planted slip 1.0, and the flow 5.1.
- The slow-edge run, with the idle and slew windows only, took 5.8 CPU minutes, 55 % of the 10.6 of the tt run at 0.2 nH. It starts last among the rows. The rows of signoff/suislew.toml took 1292 s and its faults 121 s after them.
- Machines differ, and so does one machine over a day. The sign-off of commit c37ff89 took 481 CPU minutes for signoff/suislew.toml on another machine (run sign-off-c37ff89), where a function run took 31 to 36 CPU minutes. A machine 2.5 times slower than this one at its faster time would need about 320 CPU minutes and about 57 minutes of sign-off, over the CPU budget but within the 120 minutes of CI; that is not measured here.
- No row was dropped.
