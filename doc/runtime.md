# Run time

The tables are build/runtime.md of the sign-off run of commit 1c28b91 (run sign-off-1c28b91 in doc/runs.md: `.ci/run` in a clean clone with an empty HOME on the 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. signoff ran eight runs at a time; for the first 90 minutes two to five design runs outside the sign-off (the sweeps) shared the machine too, which makes the runs of that time somewhat slower than they would be alone.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 1.6 |
| core | ss_cold | 1.3 |
| core | tt | 1.4 |
| core, fault vco_inverter_long | ff_hot | 1.5 |
| core, fault vco_inverter_long | ss_cold | 1.4 |
| core, fault vco_inverter_long | tt | 1.2 |

Longest run: 1.6 CPU min. Other processes (Magic, Netgen, post scripts): 0.3 CPU min. Sum: 9 CPU min over 6 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 25.1 |
| bounce | ss_cold_lb_0.2n | 7.9 |
| bounce | tt_lb_0.2n | 14.7 |
| bounce | tt_lb_1n | 14.3 |
| counter | ff_hot | 2.5 |
| counter | ss_cold | 2.5 |
| counter | tt | 2.9 |
| current | tt | 8.6 |
| fine | tt | 8.3 |
| function | ff_hot_lb_0.2n | 30.1 |
| function | ss_cold_lb_0.2n | 31.2 |
| function | tt_lb_0.2n | 34.9 |
| function | tt_lb_0.2n_slew_range_1_slew_scale_0.9 | 27.0 |
| function | tt_lb_1n | 35.6 |
| pulses | ff_hot | 21.3 |
| pulses | ss_cold | 8.5 |
| pulses | tt | 13.4 |
| pulses | tt_sample_1 | 12.6 |
| pulses | tt_sample_2 | 11.5 |
| pulses | tt_sample_3 | 11.6 |
| pulses | tt_sample_4 | 11.4 |
| pulses | tt_sample_5 | 10.7 |
| readout | ff_hot | 11.3 |
| readout | ss_cold | 10.5 |
| readout | tt | 10.7 |
| slew | ff_hot | 31.5 |
| slew | ss_cold | 12.7 |
| slew | tt | 18.5 |
| slew | tt_sample_1 | 18.1 |
| slew | tt_sample_2 | 16.8 |
| slew | tt_sample_3 | 17.3 |
| slew | tt_sample_4 | 17.9 |
| slew | tt_sample_5 | 18.6 |
| pulses, fault ground_nor_gate_on_gnd | ff_hot | 18.0 |
| pulses, fault ground_nor_gate_on_gnd | ss_cold | 7.3 |
| pulses, fault ground_nor_gate_on_gnd | tt | 11.5 |

Longest run: 35.6 CPU min. Other processes (Magic, Netgen, post scripts): 0.1 CPU min. Sum: 567 CPU min over 36 runs.

## Against the budget

- The sum is 576 CPU minutes (567 for signoff/suislew.toml and 9 for signoff/core.toml), against the 240 of the budget, and `make test` took 7745 s of sign-off (129 minutes) against the aim of 30. The budget is not met; it stands in signoff/pending (cpu_budget).
- Each function run takes 27 to 36 CPU minutes against 15 (function_run_time in signoff/pending). The slow-edge run, which ran alone at the end, took 27.0 minutes, so the load is not what makes it long.
- One 534 ns window of the sensitivity benches costs 3 to 8 CPU minutes, most at ff_hot, where the ring runs fastest: slew at ff_hot (four windows) took 31.5 minutes against 12.7 at ss_cold.
- The cause and the three attempts to cut the cost per window without changing the circuit are in doc/failures.md, Run time. No row was dropped.
