import argparse
import math
import os
import re
import sys

from counts import ReadoutError, evaluate, parse_figure, read_text, supply

LOW = 0.2
MIDDLE = 0.5
HIGH = 0.8

NUMBER = re.compile(r"^[-+]?[0-9]+(\.[0-9]+)?[eE][-+][0-9]+$")
TIME = re.compile(r"^\s*([0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)\s*([fpnum]?)s?\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_time(text):
    match = TIME.match(text)
    if not match:
        raise ReadoutError(f"time '{text}' is not a number with an optional f, p, n, u or m")
    return float(match.group(1)) * SCALE[match.group(4)]


def read_waveform(path):
    text = read_text(path)
    if not text.strip():
        raise ReadoutError(f"{path} is empty")
    if not text.endswith("\n"):
        raise ReadoutError(f"{path} is truncated, its last line is not complete")

    samples = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not samples and number == 1 and fields[0] == "time":
            if len(fields) != 2:
                raise ReadoutError(f"{path} line 1: expected a time and one voltage column, "
                                   f"found {len(fields)} columns")
            continue
        if len(fields) != 2 or not all(NUMBER.match(field) for field in fields):
            raise ReadoutError(f"{path} line {number}: '{line.strip()}' is not a time and a voltage")
        time, volts = float(fields[0]), float(fields[1])
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise ReadoutError(f"{path} line {number}: '{line.strip()}' is not finite")
        if samples and time < samples[-1][0]:
            raise ReadoutError(f"{path} line {number}: time runs backwards")
        samples.append((time, volts))
    if not samples:
        raise ReadoutError(f"{path} holds no samples")
    return samples


def crossing(first, second, level):
    (time0, volts0), (time1, volts1) = first, second
    if volts1 == volts0:
        return time1
    return time0 + (time1 - time0) * (level - volts0) / (volts1 - volts0)


def rising_edges(samples, start, stop, vdd, name="waveform"):
    if samples[0][0] > start or samples[-1][0] < stop:
        raise ReadoutError(f"{name} covers {samples[0][0]:.4g} s to {samples[-1][0]:.4g} s, "
                           f"not the window {start:.4g} s to {stop:.4g} s")
    low, middle, high = LOW * vdd, MIDDLE * vdd, HIGH * vdd

    # Hysteresis: an edge is taken when the far threshold is reached, and dated by its first
    # VDD/2 crossing. A return to the near threshold after that crossing is a runt.
    state_high = samples[0][1] >= middle
    pending = None
    edges = []
    for previous, sample in zip(samples, samples[1:]):
        volts = sample[1]
        if not state_high:
            if pending is None and previous[1] < middle <= volts:
                pending = crossing(previous, sample, middle)
            if volts >= high:
                if pending is None:
                    pending = crossing(previous, sample, middle)
                if start < pending <= stop:
                    edges.append(pending)
                state_high, pending = True, None
            elif volts <= low and pending is not None:
                if start < pending <= stop:
                    raise ReadoutError(f"{name}: runt pulse at {pending:.6g} s crosses VDD/2 "
                                       f"but not {HIGH:.0%} of VDD")
                pending = None
        else:
            if pending is None and previous[1] > middle >= volts:
                pending = crossing(previous, sample, middle)
            if volts <= low:
                state_high, pending = False, None
            elif volts >= high and pending is not None:
                if start < pending <= stop:
                    raise ReadoutError(f"{name}: runt pulse at {pending:.6g} s crosses VDD/2 "
                                       f"but not {LOW:.0%} of VDD")
                pending = None

    if pending is not None and start < pending <= stop:
        raise ReadoutError(f"{name}: the edge at {pending:.6g} s is still between thresholds "
                           f"at the end of the waveform")
    return edges


def edge_travels(samples, start, stop, vdd, name="waveform"):
    """Every full swing between 10 and 90 % of vdd: (time of its VDD/2 crossing, +1 or -1, 10 to 90 % time)."""
    if samples[0][0] > start or samples[-1][0] < stop:
        raise ReadoutError(f"{name} covers {samples[0][0]:.4g} s to {samples[-1][0]:.4g} s, "
                           f"not the window {start:.4g} s to {stop:.4g} s")
    low, middle, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd

    # An edge starts at its last crossing of the near level and ends at its first crossing of the
    # far one, so ringing on the rail before the edge does not stretch it.
    edges = []
    level = "high" if samples[0][1] >= high else "low" if samples[0][1] <= low else None
    left = middle_time = None
    for previous, sample in zip(samples, samples[1:]):
        volts0, volts1 = previous[1], sample[1]
        if volts0 <= low < volts1 or volts0 >= high > volts1:
            left = crossing(previous, sample, low if volts1 > volts0 else high)
            middle_time = None
        if (volts0 < middle <= volts1 or volts0 > middle >= volts1) and middle_time is None:
            middle_time = crossing(previous, sample, middle)
        if volts0 < high <= volts1 and level != "high" or volts0 > low >= volts1 and level != "low":
            rising = volts1 > volts0
            arrived = crossing(previous, sample, high if rising else low)
            if level is not None and left is not None and middle_time is not None \
                    and start < middle_time <= stop:
                edges.append((middle_time, 1 if rising else -1, arrived - left))
            level = "high" if rising else "low"
            left = middle_time = None
    return edges


def count_rising(samples, start, stop, vdd, name="waveform"):
    return len(rising_edges(samples, start, stop, vdd, name))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count the rising clock edges in ngspice wrdata files between two times.")
    parser.add_argument("figures", nargs="*", metavar="NAME=EXPR",
                        help="EXPR is a waveform, A-B or abs(A-B); each one is read from A.txt")
    parser.add_argument("--from", dest="start", required=True, help="window start, as 10n")
    parser.add_argument("--to", dest="stop", required=True, help="window end, as 532n")
    parser.add_argument("--dir", help="folder of the waveforms, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    options = parser.parse_args(argv)

    try:
        if not options.figures:
            raise ReadoutError("no figure asked for")
        figures = [parse_figure(argument) for argument in options.figures]

        start, stop = parse_time(options.start), parse_time(options.stop)
        if not start < stop:
            raise ReadoutError(f"window {options.start} to {options.stop} is empty")

        vdd = supply(options.vdd)

        folder = options.dir
        if folder is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ReadoutError("no folder given, set SIGNOFF_DIR or pass --dir")

        names = []
        for _, _, operands in figures:
            names += [operand for operand in operands if operand not in names]
        counts = {}
        for name in names:
            samples = read_waveform(os.path.join(folder, f"{name}.txt"))
            counts[name] = count_rising(samples, start, stop, vdd, f"{name}.txt")
        values = [(name, evaluate(kind, operands, counts)) for name, kind, operands in figures]
    except ReadoutError as error:
        print(f"cycles.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {value}")
    for name, count in counts.items():
        print(f"count_{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
