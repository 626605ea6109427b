# Runs

Every figure quoted in the documents names one of these runs. The design runs were made with `signoff sim` on the schematic, on the circuits of commit cdbb9c8 unless the row says otherwise, and their folders under build/ are not kept in the repository.

| Run | Command | Result |
|---|---|---|
| period | `make period` (period bench at ss_cold) | fastest square wave reaching within 5 % of each rail on 5 pF: 2.3 ns (doc/period.txt) |
| driver-corners | `signoff sim signoff/suislew.toml driver --corner C`, C = tt, ss_cold, ff_hot | saturated output current 16.0 mA (n) and 16.0 mA (p) at tt; pad travel across the rise window 0.248 ns at tt, 0.378 ns at ss_cold, 0.208 ns at ff_hot |
| gndi | `signoff sim signoff/suislew.toml gndi --corner ff_hot`, and `--corner tt --at lb=1n` | bounce 0.34 V on 0.2 nH at ff_hot, 1.05 V on 1.0 nH at tt |
| counter-corners | `signoff sim signoff/suislew.toml counter --corner C` at each corner | 512 pulses counted exactly at 450 MHz, 1.0 GHz and 1.6 GHz; settled 2.84, 4.99 and 1.88 ns after the last edge at tt, ss_cold, ff_hot |
| slew-corners | `signoff sim signoff/suislew.toml slew --corner ss_cold,ff_hot,tt --samples 0` | idle 327, 218, 420; drop 80, 67, 107; steps 7 and 7, 6 and 7, 10 and 7; spread 14, 13, 17 (tt, ss_cold, ff_hot) |
| pulses-corners | `signoff sim signoff/suislew.toml pulses --corner tt,ss_cold,ff_hot --samples 0` | idle 327, 218, 420; 0.3 V pulses move the count by 0; 0.9 V pulses by 138, 169, 130 |
| bounce-tt-1n | `signoff sim signoff/suislew.toml bounce --corner tt --at lb=1n` | ten drivers on 1.0 nH move the count by 72 |
| bounce-ff-0.2n | `signoff sim signoff/suislew.toml bounce --corner ff_hot --at lb=0.2n` | ten drivers on 0.2 nH move the count by 0 |
| current-tt | `signoff sim signoff/suislew.toml current --corner tt` | monitor current 0.385 mA |
| fine-tt | `signoff sim signoff/suislew.toml fine --corner tt` | 5 % slew steps of 1 and 3 counts in 300 ns |
| crossings | `make crossings` commands, recorded by `make crossings-record` | doc/crossings.txt: every slew and pulses figure holds at ss_cold with 1.98 V and at ff_hot with 1.62 V |
| function-corners | `signoff sim signoff/suislew.toml function` (benches of commit 91868a2) | tt: idle 328, slew 249, ground 328 on 0.2 nH and idle 328, slew 245, ground 264 on 1.0 nH, every verdict as expected; ss_cold and ff_hot: 'timestep too small' at 655 ns |
| sign-off | `.ci/run` (`make test`) in a clean clone of commit f6f5edb | SIGNOFF OPEN, 16 of 23 spec items met and the rest on signoff/pending; slew rows over five seeds at tt: drop at least 78, steps at least 3, spread at least 14; 0.9 V pulses over five seeds move the count by at least 134 (README, doc/runtime.md) |
