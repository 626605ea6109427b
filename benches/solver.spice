* Solver options of the counting benches (slew, pulses, fine, readout, current and the sweeps)
* KLU, and xmu=0.45, which damps the trapezoidal rule a little. Each supply pin's 0.2 nH and
* 0.1 pF form a tank near 35 GHz with a Q near 450; under the pure trapezoidal rule its numerical
* ringing never decays, and the step control then holds every step near 4 ps. Damped, the step
* follows the ring's edges (Design failures, Run time). The bounce bench, whose quantity is the
* package's own ringing, and the function bench, where it saves nothing, keep the pure rule.
.option klu xmu=0.45
