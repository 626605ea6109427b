# Run time

The tables are build/runtime.md of the sign-off run of commit c135aff (run sign-off-c135aff in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. signoff ran eight runs at a time, and no other run shared the machine.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 0.5 |
| core | ss_cold | 0.4 |
| core | tt | 0.5 |
| trip | ff_hot | 0.4 |
| trip | ss_cold | 0.4 |
| trip | tt | 0.4 |
| trip, fault ground_nor_pullup_wide | ff_hot | 0.4 |
| trip, fault ground_nor_pullup_wide | ss_cold | 0.3 |
| trip, fault ground_nor_pullup_wide | tt | 0.4 |
| trip, fault ground_restore_wide | ff_hot | 0.3 |
| trip, fault ground_restore_wide | ss_cold | 0.4 |
| trip, fault ground_restore_wide | tt | 0.3 |
| trip, fault ground_sense_long | ff_hot | 0.3 |
| trip, fault ground_sense_long | ss_cold | 0.4 |
| trip, fault ground_sense_long | tt | 0.4 |
| core, fault vco_inverter_long | ff_hot | 0.3 |
| core, fault vco_inverter_long | ss_cold | 0.4 |
| core, fault vco_inverter_long | tt | 0.4 |

Longest run: 0.5 CPU min. Other processes (Magic, Netgen, post scripts): 0.1 CPU min. Sum: 7 CPU min over 18 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 6.5 |
| bounce | ss_cold_lb_0.2n | 1.9 |
| bounce | tt_lb_0.2n | 4.0 |
| bounce | tt_lb_1n | 3.6 |
| counter | ff_hot | 1.1 |
| counter | ss_cold | 1.0 |
| counter | tt | 1.0 |
| current | tt | 2.6 |
| fine | tt | 1.4 |
| function | ff_hot_lb_0.2n | 10.9 |
| function | ss_cold_lb_0.2n | 9.8 |
| function | tt_lb_0.2n | 9.9 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 5.9 |
| function | tt_lb_1n | 10.6 |
| pulses | ff_hot | 2.4 |
| pulses | ss_cold | 1.9 |
| pulses | tt | 2.1 |
| pulses | tt_sample_1 | 2.1 |
| pulses | tt_sample_2 | 2.2 |
| pulses | tt_sample_3 | 2.3 |
| pulses | tt_sample_4 | 2.2 |
| pulses | tt_sample_5 | 2.3 |
| readout | ff_hot | 2.7 |
| readout | ss_cold | 2.6 |
| readout | tt | 2.8 |
| slew | ff_hot | 3.1 |
| slew | ss_cold | 2.5 |
| slew | tt | 2.9 |
| slew | tt_sample_1 | 2.8 |
| slew | tt_sample_2 | 2.6 |
| slew | tt_sample_3 | 2.7 |
| slew | tt_sample_4 | 2.6 |
| slew | tt_sample_5 | 2.6 |

Longest run: 10.9 CPU min. Other processes (Magic, Netgen, post scripts): 0.0 CPU min. Sum: 117 CPU min over 33 runs.

## Against the budget

- The sum is 124 CPU minutes (117 for signoff/suislew.toml and 7 for signoff/core.toml) against the 240 of the budget, and `make test` took 1271 s of sign-off (21 minutes) against 30. The whole `.ci/run` took about 24 minutes.
- Each function run took 9.8 to 10.9 CPU minutes against 15, and the slow-edge run, with the idle and slew windows only, 5.9 CPU minutes (60 % of the 9.9 of the tt run at 0.2 nH).
- The sensor faults now run the 100 ns trip bench on the drawn core, 0.3 to 0.4 CPU minutes each, where the pulses bench took about 7.5.
- Machines differ. The sign-off of commit c37ff89 took 481 CPU minutes for signoff/suislew.toml on another machine (run sign-off-c37ff89), where a function run took 31 to 36 CPU minutes. On a machine 2.5 times slower than this one the sum would be about 310 CPU minutes and the function runs about 26 minutes, over the budget; that is not measured here.
- No row was dropped.
