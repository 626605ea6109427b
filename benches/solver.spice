* Solver options of the counting benches (slew, pulses, pulses_monitor, fine, readout, current and the sweeps)
* KLU, and xmu=0.45, which damps the trapezoidal rule a little. Each supply pin's 0.2 nH and
* 0.1 pF form a tank near 35 GHz with a Q near 450; under the pure trapezoidal rule its numerical
* ringing never decays, and the step control then holds every step near 4 ps. Damped, the step
* follows the ring's edges (Design failures, Run time). The bounce bench, whose quantity is the
* package's own ringing, and the function bench, where it saves nothing, keep the pure rule.
* The ring's rate still follows the step: a window whose ringing holds the steps short runs up to
* 0.15 % faster than a quiet one, against 0.5 % under the pure rule (run pulses-step). Counts
* compared within one bench therefore carry up to half a count of that bias at 340 counts.
.option klu xmu=0.45
