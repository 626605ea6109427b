# Run time

The tables are build/runtime.md of the sign-off run of commit 354099e (run sign-off-354099e in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on the 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. signoff ran eight runs at a time; two short scratch runs (a few CPU minutes in all) shared the machine during its first hour.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 1.4 |
| core | ss_cold | 1.0 |
| core | tt | 1.4 |
| core, fault vco_inverter_long | ff_hot | 0.8 |
| core, fault vco_inverter_long | ss_cold | 1.0 |
| core, fault vco_inverter_long | tt | 0.9 |

Longest run: 1.4 CPU min. Other processes (Magic, Netgen, post scripts): 0.3 CPU min. Sum: 7 CPU min over 6 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 25.8 |
| bounce | ss_cold_lb_0.2n | 9.2 |
| bounce | tt_lb_0.2n | 16.6 |
| bounce | tt_lb_1n | 13.7 |
| counter | ff_hot | 4.2 |
| counter | ss_cold | 3.8 |
| counter | tt | 4.2 |
| current | tt | 8.0 |
| fine | tt | 4.4 |
| function | ff_hot_lb_0.2n | 32.1 |
| function | ss_cold_lb_0.2n | 32.0 |
| function | tt_lb_0.2n | 37.6 |
| function | tt_lb_0.2n_slew_range_1_slew_scale_0.9 | 33.6 |
| function | tt_lb_1n | 36.9 |
| pulses | ff_hot | 7.3 |
| pulses | ss_cold | 8.4 |
| pulses | tt | 9.8 |
| pulses | tt_sample_1 | 9.6 |
| pulses | tt_sample_2 | 8.8 |
| pulses | tt_sample_3 | 9.2 |
| pulses | tt_sample_4 | 9.1 |
| pulses | tt_sample_5 | 9.1 |
| readout | ff_hot | 10.5 |
| readout | ss_cold | 9.6 |
| readout | tt | 10.4 |
| slew | ff_hot | 10.6 |
| slew | ss_cold | 9.7 |
| slew | tt | 11.2 |
| slew | tt_sample_1 | 9.7 |
| slew | tt_sample_2 | 9.6 |
| slew | tt_sample_3 | 11.3 |
| slew | tt_sample_4 | 11.2 |
| slew | tt_sample_5 | 11.0 |
| pulses, fault ground_nor_pullup_wide | ff_hot | 6.0 |
| pulses, fault ground_nor_pullup_wide | ss_cold | 6.1 |
| pulses, fault ground_nor_pullup_wide | tt | 7.0 |

Longest run: 37.6 CPU min. Other processes (Magic, Netgen, post scripts): 0.0 CPU min. Sum: 468 CPU min over 36 runs.

## Against the budget

- The sum is 475 CPU minutes (468 for signoff/suislew.toml and 7 for signoff/core.toml), against the 240 of the budget, and `make test` took 5577 s of sign-off (93 minutes) against the aim of 30. The budget is not met; it stands in signoff/pending (cpu_budget). The sign-off before, of commit 1c28b91, took 576 CPU minutes and 7745 s.
- Since that run the slew, pulses, fine, readout and current benches use damped trapezoidal integration (Design failures, Run time): a slew run now takes 9.6 to 11.3 CPU minutes against 12.7 to 31.5, a pulses run 7.3 to 9.8 against 8.5 to 21.3. The readout and current benches, which simulate the whole monitor with its counter, gained little (9.6 to 10.5 and 8.0 minutes).
- The five function runs take 172 of the 468 minutes, 32.0 to 37.6 CPU minutes each against 15 (function_run_time in signoff/pending). Their cost is device evaluation in the whole monitor and test chip, which none of the four recorded attempts cut.
- The bounce bench keeps the pure trapezoidal rule, because its quantity is the package's own ringing; its four runs take 65 minutes.
- No row was dropped.
