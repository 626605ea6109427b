# Run time

The tables are build/runtime.md of the sign-off run of commit 60e381c (run sign-off-60e381c in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time, and no other run shared the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 0.5 |
| core | ss_cold | 0.5 |
| core | tt | 0.5 |
| trip | ff_hot | 0.4 |
| trip | ss_cold | 0.4 |
| trip | tt | 0.4 |
| trip, fault ground_nor_pullup_wide | ff_hot | 0.4 |
| trip, fault ground_nor_pullup_wide | ss_cold | 0.4 |
| trip, fault ground_nor_pullup_wide | tt | 0.3 |
| trip, fault ground_restore_wide | ff_hot | 0.4 |
| trip, fault ground_restore_wide | ss_cold | 0.3 |
| trip, fault ground_restore_wide | tt | 0.3 |
| trip, fault ground_sense_long | ff_hot | 0.4 |
| trip, fault ground_sense_long | ss_cold | 0.4 |
| trip, fault ground_sense_long | tt | 0.3 |
| core, fault vco_inverter_long | ff_hot | 0.4 |
| core, fault vco_inverter_long | ss_cold | 0.3 |
| core, fault vco_inverter_long | tt | 0.4 |

Longest run: 0.5 CPU min. Other processes (Magic, Netgen): 0.1 CPU min. Sum: 7 CPU min over 18 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 6.0 |
| bounce | ss_cold_lb_0.2n | 1.9 |
| bounce | tt_lb_0.2n | 3.9 |
| bounce | tt_lb_1n | 3.0 |
| counter | ff_hot | 0.9 |
| counter | ss_cold | 1.0 |
| counter | tt | 1.1 |
| current | tt | 1.8 |
| fine | tt | 1.2 |
| function | ff_hot_lb_0.2n | 8.6 |
| function | ss_cold_lb_0.2n | 8.2 |
| function | tt_lb_0.2n | 9.0 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 5.3 |
| function | tt_lb_1n | 9.0 |
| pulses | ff_hot | 2.4 |
| pulses | ss_cold | 2.0 |
| pulses | tt | 2.2 |
| pulses | tt_sample_1 | 2.0 |
| pulses | tt_sample_2 | 2.1 |
| pulses | tt_sample_3 | 2.1 |
| pulses | tt_sample_4 | 2.0 |
| pulses | tt_sample_5 | 2.0 |
| readout | ff_hot | 2.7 |
| readout | ss_cold | 2.5 |
| readout | tt | 2.6 |
| slew | ff_hot | 3.1 |
| slew | ss_cold | 2.5 |
| slew | tt | 2.7 |
| slew | tt_sample_1 | 2.6 |
| slew | tt_sample_2 | 2.5 |
| slew | tt_sample_3 | 2.5 |
| slew | tt_sample_4 | 2.5 |
| slew | tt_sample_5 | 2.5 |
| flow | tt | 4.5 |
| logic | tt | 0.5 |
| model | ff_hot | 1.7 |
| model | ss_cold | 1.4 |
| model | tt | 1.6 |
| logic, fault sequencer_idle_unsigned | tt | 0.6 |
| model, fault vco_inverter_long | ff_hot | 1.7 |
| model, fault vco_inverter_long | ss_cold | 1.9 |
| model, fault vco_inverter_long | tt | 1.8 |

Longest run: 9.0 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 122 CPU min over 42 runs.

## Against the budget

- The sum is 129 CPU minutes (122 for signoff/suislew.toml and 7 for signoff/core.toml) against the 240 of the budget, and `make test` took 1357 s of sign-off (23 minutes) against 30. The whole `.ci/run` took about 26 minutes.
- The rows added with the model, the logic and the flow cost 14.9 CPU minutes: the model bench 4.7 over the three corners, the ring slip on the model's idle count 5.4, the logic bench and its planted slip 1.1, and the flow 4.5.
- Each function run took 8.2 to 9.0 CPU minutes, and the slow-edge run, with the idle and slew windows only, 5.3 CPU minutes (59 % of the 9.0 of the tt run at 0.2 nH). It starts last among the rows and ran alone for its last minutes. The rows of signoff/suislew.toml took 1124 s and its faults 121 s after them.
- Machines differ. The sign-off of commit c37ff89 took 481 CPU minutes for signoff/suislew.toml on another machine (run sign-off-c37ff89), where a function run took 31 to 36 CPU minutes. On a machine 2.5 times slower than this one the sum would be about 320 CPU minutes, over the budget; that is not measured here.
- No row was dropped.
