# Run time

The table gives the wall time of every bench run in the sign-off run of commit f6f5edb, made by `.ci/run` in a clean clone with an empty HOME on an 8-core machine. It was written by `python3 scripts/runtime.py build/signoff/suislew`. signoff runs one single-threaded ngspice per core, and every core was busy for most of the run, so each wall time is close to that run's CPU time.

| Bench | Point | Wall time (min) |
|---|---|---|
| bounce | ff_hot_lb_0.2n | 8.7 |
| bounce | ss_cold_lb_0.2n | 7.7 |
| bounce | tt_lb_0.2n | 8.7 |
| bounce | tt_lb_1n | 11.7 |
| current | tt | 1.5 |
| fine | tt | 8.5 |
| function | ff_hot_lb_0.2n | 10.4 |
| function | ss_cold_lb_0.2n | 8.3 |
| function | tt_lb_0.2n | 27.8 |
| function | tt_lb_1n | 26.2 |
| pulses | ff_hot | 9.6 |
| pulses | ss_cold | 8.5 |
| pulses | tt | 11.5 |
| pulses | tt_sample_1 | 11.9 |
| pulses | tt_sample_2 | 11.0 |
| pulses | tt_sample_3 | 10.5 |
| pulses | tt_sample_4 | 10.8 |
| pulses | tt_sample_5 | 10.9 |
| slew | ff_hot | 17.1 |
| slew | ss_cold | 16.4 |
| slew | tt | 16.2 |
| slew | tt_sample_1 | 17.0 |
| slew | tt_sample_2 | 16.2 |
| slew | tt_sample_3 | 16.2 |
| slew | tt_sample_4 | 16.1 |
| slew | tt_sample_5 | 16.4 |

Longest run: 27.8 min. Sum of all runs: 336 min.

The whole `make test` took 2832 s of sign-off (47 minutes) after less than a minute of build and own tests. It is over the 30-minute aim of the specification and inside CI's limit. The function runs at ss_cold and ff_hot are short only because ngspice stopped them at 655 ns (signoff/pending). Once they run to the end they will take about as long as at tt.

- The slew run at ff_hot took 17.1 minutes. That is under 20, so the slew bench was not trimmed.
- A 500 ns window of the monitor costs 3 to 4 CPU minutes at every corner, which is more than the plan estimated. Time goes into device evaluation of about 400 BSIM4 transistors at steps near 15 ps.
- The function bench sets `xtrtol=7` and uses KLU, because ngspice tightens trtol from 7 to 1 when an XSPICE device is present. That halved its run time.
- On a 2-core machine the same work would take about 170 minutes, which is over CI's limit of 120. The cost per window has to come down before the project runs on such a machine. No row is dropped to get there.
