# Run time

The tables are build/runtime.md of the sign-off run of commit e2414e3 (run sign-off-e2414e3 in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time, and no other run shared the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 0.5 |
| core | ss_cold | 0.5 |
| core | tt | 0.5 |
| trip | ff_hot | 0.4 |
| trip | ss_cold | 0.4 |
| trip | tt | 0.4 |
| trip | tt_high_0.65_low_0.55 | 0.4 |
| trip, fault ground_nor_pullup_wide | ff_hot | 0.4 |
| trip, fault ground_nor_pullup_wide | ss_cold | 0.3 |
| trip, fault ground_nor_pullup_wide | tt | 0.4 |
| trip, fault ground_restore_wide | ff_hot | 0.4 |
| trip, fault ground_restore_wide | ss_cold | 0.3 |
| trip, fault ground_restore_wide | tt | 0.3 |
| trip, fault ground_sense_long | tt_high_0.65_low_0.55 | 0.4 |
| core, fault vco_inverter_long | ff_hot | 0.4 |
| core, fault vco_inverter_long | ss_cold | 0.4 |
| core, fault vco_inverter_long | tt | 0.4 |

Longest run: 0.5 CPU min. Other processes (Magic, Netgen): 0.2 CPU min. Sum: 7 CPU min over 17 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 6.8 |
| bounce | ss_cold_lb_0.2n | 2.1 |
| bounce | tt_lb_0.2n | 4.1 |
| bounce | tt_lb_1n | 3.4 |
| counter | ff_hot | 0.9 |
| counter | ss_cold | 0.9 |
| counter | tt | 1.1 |
| current | tt | 2.2 |
| fine | tt | 1.3 |
| function | ff_hot_lb_0.2n | 13.3 |
| function | ss_cold_lb_0.2n | 12.7 |
| function | tt_lb_0.2n | 12.7 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 6.5 |
| function | tt_lb_1n | 13.2 |
| pulses | ff_hot | 2.4 |
| pulses | ss_cold | 2.0 |
| pulses | tt | 2.2 |
| pulses | tt_sample_1 | 2.5 |
| pulses | tt_sample_2 | 2.6 |
| pulses | tt_sample_3 | 2.5 |
| pulses | tt_sample_4 | 2.5 |
| pulses | tt_sample_5 | 2.5 |
| readout | ff_hot | 2.9 |
| readout | ss_cold | 2.7 |
| readout | tt | 3.0 |
| slew | ff_hot | 3.2 |
| slew | ss_cold | 2.6 |
| slew | tt | 2.9 |
| slew | tt_sample_1 | 3.0 |
| slew | tt_sample_2 | 2.9 |
| slew | tt_sample_3 | 3.0 |
| slew | tt_sample_4 | 3.3 |
| slew | tt_sample_5 | 3.1 |
| flow | tt | 4.9 |
| logic | tt | 0.7 |
| model | ff_hot | 1.9 |
| model | ss_cold | 1.6 |
| model | tt | 1.8 |
| logic, fault sequencer_idle_unsigned | tt | 0.7 |
| model, fault vco_inverter_long | ff_hot | 2.3 |
| model, fault vco_inverter_long | ss_cold | 2.4 |
| model, fault vco_inverter_long | tt | 2.3 |

Longest run: 13.3 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 152 CPU min over 42 runs.

## Against the budget

- The sum is 159 CPU minutes (152 for signoff/suislew.toml and 7 for signoff/core.toml) against the 240 of the budget, and `make test` took 1723 s of sign-off (29 minutes) against 30. The whole `.ci/run` took about 31 minutes.
- The same design, less the start synchroniser's reset value and two trip rows of the core, took 129 CPU minutes and 1357 s on the same machine four hours earlier (run sign-off-60e381c). Every run was slower in run sign-off-e2414e3, the function runs most (12.7 to 13.3 CPU minutes against 8.2 to 9.0). The function run at tt took 11.4 CPU minutes with the sequencer of commit e2414e3 and 11.6 with that of commit 254ffda, each alone on the machine (run function-speed-check), so the machine, not the change, was slower.
- The model bench costs 5.3 CPU minutes over the three corners, the ring slip on the model's idle count 7.0, the logic bench and its planted slip 1.4, and the flow 4.9.
- The slow-edge run, with the idle and slew windows only, took 6.5 CPU minutes, 51 % of the 12.7 of the tt run at 0.2 nH. It starts last among the rows. The rows of signoff/suislew.toml took 1443 s and its faults 164 s after them.
- Machines differ, and so does one machine over a day. The sign-off of commit c37ff89 took 481 CPU minutes for signoff/suislew.toml on another machine (run sign-off-c37ff89), where a function run took 31 to 36 CPU minutes. A machine 2.5 times slower than this one at its faster time would need about 320 CPU minutes and about 57 minutes of sign-off, over the CPU budget but within the 120 minutes of CI; that is not measured here.
- No row was dropped.
