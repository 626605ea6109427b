# Run time

The tables are build/runtime.md of the sign-off run of commit c37ff89 (run sign-off-c37ff89 in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on the 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. signoff ran eight runs at a time, and no other run shared the machine. In that run the two sensor faults were simulated without the core drawn again (Design failures, Benches); drawing it adds a Magic run of a few seconds to each fault.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 2.1 |
| core | ss_cold | 1.8 |
| core | tt | 1.9 |
| core, fault vco_inverter_long | ff_hot | 1.4 |
| core, fault vco_inverter_long | ss_cold | 1.5 |
| core, fault vco_inverter_long | tt | 1.5 |

Longest run: 2.1 CPU min. Other processes (Magic, Netgen, post scripts): 0.3 CPU min. Sum: 11 CPU min over 6 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 27.2 |
| bounce | ss_cold_lb_0.2n | 10.2 |
| bounce | tt_lb_0.2n | 18.0 |
| bounce | tt_lb_1n | 17.1 |
| counter | ff_hot | 3.5 |
| counter | ss_cold | 3.8 |
| counter | tt | 4.0 |
| current | tt | 8.9 |
| fine | tt | 5.3 |
| function | ff_hot_lb_0.2n | 31.2 |
| function | ss_cold_lb_0.2n | 31.9 |
| function | tt_lb_0.2n | 36.2 |
| function | tt_lb_0.2n_slew_range_1_slew_scale_0.9 | 31.1 |
| function | tt_lb_1n | 35.0 |
| pulses | ff_hot | 8.2 |
| pulses | ss_cold | 7.7 |
| pulses | tt | 10.0 |
| pulses | tt_sample_1 | 6.9 |
| pulses | tt_sample_2 | 5.9 |
| pulses | tt_sample_3 | 6.0 |
| pulses | tt_sample_4 | 5.8 |
| pulses | tt_sample_5 | 6.9 |
| readout | ff_hot | 10.4 |
| readout | ss_cold | 8.2 |
| readout | tt | 9.2 |
| slew | ff_hot | 12.8 |
| slew | ss_cold | 10.6 |
| slew | tt | 12.6 |
| slew | tt_sample_1 | 12.5 |
| slew | tt_sample_2 | 11.4 |
| slew | tt_sample_3 | 10.8 |
| slew | tt_sample_4 | 7.8 |
| slew | tt_sample_5 | 8.2 |
| pulses, fault ground_nor_pullup_wide | ff_hot | 7.3 |
| pulses, fault ground_nor_pullup_wide | ss_cold | 7.0 |
| pulses, fault ground_nor_pullup_wide | tt | 8.0 |
| pulses, fault ground_sense_long | ff_hot | 7.2 |
| pulses, fault ground_sense_long | ss_cold | 7.5 |
| pulses, fault ground_sense_long | tt | 8.4 |

Longest run: 36.2 CPU min. Other processes (Magic, Netgen, post scripts): 0.1 CPU min. Sum: 481 CPU min over 39 runs.

## Against the budget

- The sum is 492 CPU minutes (481 for signoff/suislew.toml and 11 for signoff/core.toml), against the 240 of the budget, and `make test` took 5641 s of sign-off (94 minutes) against the aim of 30. The budget is not met; it stands in signoff/pending (cpu_budget). The sign-off before, of commit 354099e, took 475 CPU minutes; the planted sensor fault ground_sense_long adds its three pulses runs (23 minutes).
- The five function runs take 165 of the 481 minutes, 31.1 to 36.2 CPU minutes each against 15 (function_run_time in signoff/pending). Their cost is device evaluation in the whole monitor and test chip, which none of the four recorded attempts cut.
- The bounce bench keeps the pure trapezoidal rule, because its quantity is the package's own ringing; its four runs take 73 minutes.
- No row was dropped.
