"""Writes the phase_* cases of tests/test_ratio.py: a ring clock and its freeze strap, as wrdata."""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
PERIOD = 1.2e-9
FREEZE = 400e-12
RAMP = 20e-12
STRAP_RAMP = 60e-12
STOP = 330e-9


def run_on(phase, scale):
    return scale * (10e-12 + 5e-12 * math.sin(2 * math.pi * phase))


def freeze_starts(spacing, count):
    return [20e-9 + index * spacing for index in range(count)]


def edges_and_freezes(starts, scale):
    """Rising clock edges of a ring that stops for the freeze plus its run-on at each start."""
    edges, freezes = [], []
    lost_before = 0.0
    ring_zero = 1.0e-9
    time = ring_zero
    for start in starts + [STOP + PERIOD]:
        while time < start:
            edges.append(time)
            time += PERIOD
        if start > STOP:
            break
        phase = ((start - ring_zero - lost_before) / PERIOD) % 1.0
        lost = FREEZE + run_on(phase, scale)
        lost_before += lost
        time += lost
        freezes.append((start, start + FREEZE))
    return [edge for edge in edges if edge < STOP], freezes


def clock_samples(edges):
    rows = [(0.0, 0.0)]
    for edge in edges:
        rows += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD),
                 (edge + PERIOD / 2 - RAMP / 2, VDD), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
    rows.append((STOP + 5e-9, 0.0))
    return rows


def strap_samples(freezes):
    rows = [(0.0, VDD)]
    for start, end in freezes:
        rows += [(start - STRAP_RAMP / 2, VDD), (start + STRAP_RAMP / 2, 0.0),
                 (end - STRAP_RAMP / 2, 0.0), (end + STRAP_RAMP / 2, VDD)]
    rows.append((STOP + 5e-9, VDD))
    return rows


def write(folder, name, rows):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, f"{name}.txt"), "w") as handle:
        handle.write(f" time              v({name})\n")
        for time, value in rows:
            handle.write(f" {time:.10e}  {value:.10e} \n")


def case(folder, spacing, count, scale=1.0):
    edges, freezes = edges_and_freezes(freeze_starts(spacing, count), scale)
    write(folder, "clk", clock_samples(edges))
    write(folder, "vsn", strap_samples(freezes))


# KNOWN ANSWER, spacing 4.618 periods so the phases step by the golden section
case("phase_known", PERIOD * 4.618, 50)
case("phase_double", PERIOD * 4.618, 50, scale=2.0)
# each spacing five periods and a freeze with its mean run-on, so every freeze starts near one phase
case("phase_one_phase", PERIOD * 5.0 + FREEZE + 10e-12, 50)
case("phase_few", PERIOD * 4.618, 12)
