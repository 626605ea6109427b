# Run time

The tables are build/runtime.md of the sign-off run of commit 7e2ab0b (run sign-off-7e2ab0b in doc/runs.md: `.ci/run` in a clean clone beside the project with an empty HOME on this 8-core machine), written by `make test` with scripts/runtime.py, which samples the user and system time of every process of each run twice a second. Deck runs are known by their folder, and command benches (model, logic, flow) by the run folder that signoff gives them in SIGNOFF_DIR, so a post script's or a command's children count with their run. signoff ran eight runs at a time. For most of its first 80 minutes one to six other ngspice runs of the same change shared the machine, three of them niced.

### core

| Bench | Point | CPU time (min) |
|---|---|---|
| core | ff_hot | 2.2 |
| core | ss_cold | 2.0 |
| core | tt | 2.1 |
| trip | ff_hot | 1.0 |
| trip | ss_cold | 0.8 |
| trip | tt | 0.9 |
| trip | tt_high_0.625_low_0.575 | 0.9 |
| trip, fault ground_nor_pullup_wide | tt_high_0.625_low_0.575 | 1.2 |
| trip, fault ground_restore_wide | ff_hot | 1.1 |
| trip, fault ground_restore_wide | ss_cold | 0.9 |
| trip, fault ground_restore_wide | tt | 1.0 |
| trip, fault ground_sense_long | tt_high_0.625_low_0.575 | 1.1 |
| core, fault vco_inverter_long | ff_hot | 1.7 |
| core, fault vco_inverter_long | ss_cold | 1.9 |
| core, fault vco_inverter_long | tt | 1.8 |

Longest run: 2.2 CPU min. Other processes (Magic, Netgen): 0.2 CPU min. Sum: 21 CPU min over 15 runs.

### suislew

| Bench | Point | CPU time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 9.0 |
| bounce | ss_cold_lb_0.2n | 8.7 |
| bounce | tt_lb_0.2n | 8.3 |
| bounce | tt_lb_1n | 11.0 |
| counter | ff_hot | 2.7 |
| counter | ss_cold | 2.8 |
| counter | tt | 2.6 |
| current | tt | 7.3 |
| fine | tt | 5.2 |
| function | ff_hot_lb_0.2n | 31.2 |
| function | ss_cold_lb_0.2n | 32.5 |
| function | tt_lb_0.2n | 29.7 |
| function | tt_lb_0.2n_slew_only_1_slew_range_1_slew_scale_0.9 | 18.9 |
| function | tt_lb_1n | 36.4 |
| pulses | ff_hot | 9.7 |
| pulses | ss_cold | 10.2 |
| pulses | tt | 10.3 |
| pulses | tt_sample_1 | 9.2 |
| pulses | tt_sample_2 | 9.2 |
| pulses | tt_sample_3 | 9.2 |
| pulses | tt_sample_4 | 11.1 |
| pulses | tt_sample_5 | 11.4 |
| pulses_monitor | ff_hot | 17.7 |
| pulses_monitor | ss_cold | 18.9 |
| pulses_monitor | tt | 20.7 |
| readout | ff_hot | 9.2 |
| readout | ss_cold | 9.9 |
| readout | tt | 9.4 |
| slew | ff_hot | 14.4 |
| slew | ss_cold | 14.6 |
| slew | ss_cold_sample_1 | 12.4 |
| slew | ss_cold_sample_2 | 11.9 |
| slew | ss_cold_sample_3 | 11.8 |
| slew | ss_cold_sample_4 | 12.0 |
| slew | ss_cold_sample_5 | 11.8 |
| slew | tt | 14.0 |
| slew | tt_sample_1 | 10.6 |
| slew | tt_sample_2 | 10.5 |
| slew | tt_sample_3 | 10.5 |
| slew | tt_sample_4 | 10.7 |
| slew | tt_sample_5 | 12.0 |
| straps | ff_hot | 1.4 |
| straps | ss_cold | 1.5 |
| straps | tt | 1.4 |
| flow | tt | 12.9 |
| logic | tt | 1.6 |
| model | ff_hot | 7.1 |
| model | ss_cold | 8.4 |
| model | tt | 8.1 |
| logic, fault sequencer_idle_unsigned | tt | 1.6 |
| model, fault vco_inverter_long | ff_hot | 10.0 |
| model, fault vco_inverter_long | ss_cold | 11.1 |
| model, fault vco_inverter_long | tt | 10.1 |

Longest run: 36.4 CPU min. Other processes (Magic, Netgen): 0.0 CPU min. Sum: 605 CPU min over 53 runs.

## Against the budget

- The sum is 626 CPU minutes (605 for signoff/suislew.toml and 21 for signoff/core.toml) against the 200 of the budget, and `make test` took 6105 s of sign-off (102 minutes) against 30. Both are missed, by far more than in run sign-off-c268c51 (230 CPU minutes, 2236 s).
- Most of the growth is the machine. The flow and logic benches, which this change does not touch, took 12.9 and 1.6 CPU minutes against 5.1 and 0.8 in run sign-off-c268c51, so this run saw a machine about 2.5 times slower. At that factor the sum corresponds to about 250 CPU minutes on the earlier machine.
- The new whole-monitor pulse bench costs 57 CPU minutes over its three corners (17.7 to 20.7 a run). The other ground-mode and function runs grew by about 10 to 30 % beyond the machine's factor, because the monitor's ground now rings on its own package (pulses at ff_hot 9.7 against 3.3 minutes, the function run on 1.0 nH 36.4 against 12.1).
- The longest run is a function run of 36.4 CPU minutes. On two cores the sign-off would take about 313 minutes at this machine's speed and about 125 at the earlier one's, over the 120 that CI allows there.
