import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import counts  # noqa: E402

CYCLES = os.path.join(HERE, "cycles.py")
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
WINDOW_LINE = re.compile(rf"^\s*window\s+({NAME})\s+(\S+)\s+(\S+)\s*$")
MOMENT_LINE = re.compile(rf"^\s*moment\s+({NAME})\s+(\S+)\s*$")
FIGURE_LINE = re.compile(rf"^\s*({NAME})\s*=\s*(\S+)\s*$")

TRIP_SHIFT = 3           # counts
QUIET_SHIFT = 1          # counts
QUIET_AMPLITUDES = (30, 40)  # 0.3 V, and the 0.4 V bounce case, in hundredths of a volt
HIGH_AMPLITUDE = 90          # the 0.9 V case must trip


class ReadoutError(Exception):
    pass


# LOG

def parse_time(text, where):
    try:
        seconds = float(text)
    except ValueError:
        raise ReadoutError(f"{where}: time '{text}' is not a number")
    if not math.isfinite(seconds) or seconds < 0:
        raise ReadoutError(f"{where}: time '{text}' is not a time")
    return seconds


def read_windows(text):
    windows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "window":
            continue
        match = WINDOW_LINE.match(line)
        if not match:
            raise ReadoutError(f"line {number}: cannot parse '{line.strip()}', "
                               f"expected 'window NAME FROM TO'")
        name = match.group(1)
        start = parse_time(match.group(2), f"line {number}")
        stop = parse_time(match.group(3), f"line {number}")
        if stop <= start:
            raise ReadoutError(f"line {number}: window {name} ends at {stop} s, not after {start} s")
        if name in windows and windows[name] != (start, stop):
            raise ReadoutError(f"line {number}: window {name} printed twice with other times")
        windows[name] = (start, stop)
    return windows


def read_moments(text):
    moments = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "moment":
            continue
        match = MOMENT_LINE.match(line)
        if not match:
            raise ReadoutError(f"line {number}: cannot parse '{line.strip()}', expected 'moment NAME TIME'")
        moments[match.group(1)] = parse_time(match.group(2), f"line {number}")
    return moments


def read_log(path):
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ReadoutError("no log given, set SIGNOFF_DIR or pass --log")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    return path, counts.read_text(path, "log")


def require_windows(windows, named, log):
    if len(set(named)) != len(named):
        raise ReadoutError("a window is named twice")
    for window in named:
        if window not in windows:
            raise ReadoutError(f"window {window} has no 'window' line in {log}")
    extra = sorted(set(windows) - set(named))
    if extra:
        raise ReadoutError(f"windows in {log} that were not named: {', '.join(extra)}")


# CLOCK PIN

def nanoseconds(seconds):
    return f"{seconds * 1e9:.6f}n"


def pin_count(window, start, stop, folder, vdd):
    if not os.path.isfile(CYCLES):
        raise ReadoutError(f"{CYCLES} is missing, so the clock pin cannot be counted")
    command = [sys.executable, CYCLES, "--from", nanoseconds(start), "--to", nanoseconds(stop),
               "--dir", folder, "--vdd", repr(vdd), f"{window}={window}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        detail = result.stderr.strip() or result.stdout.strip()
        raise ReadoutError(f"window {window}: cycles.py failed: {detail}")
    found = []
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == window:
            found.append(match.group(2))
    if len(found) != 1:
        raise ReadoutError(f"window {window}: cycles.py printed {len(found)} counts for it")
    try:
        value = int(found[0])
    except ValueError:
        raise ReadoutError(f"window {window}: cycles.py printed '{found[0]}', not a count")
    if value < 0:
        raise ReadoutError(f"window {window}: cycles.py printed a negative count {value}")
    return value


def pin_counts(windows, named, log, vdd):
    folder = os.path.dirname(os.path.abspath(log))
    return {window: pin_count(window, *windows[window], folder, vdd) for window in named}


# FIGURES

def compare(reads, pins, run_fall):
    difference = max(abs(reads[window] - pins[window]) for window in reads)
    falls = [reads[window] for window in run_fall]
    return difference, max(falls) - min(falls)


def trip(shifts):
    """shifts: (hundredths of a volt, idle less count). Returns the lowest amplitude that trips, or None."""
    for amplitude, shift in sorted(shifts):
        if abs(shift) >= TRIP_SHIFT:
            return amplitude
    return None


# COMMANDS

def check(options):
    named = options.exact + options.run_fall
    if len(options.run_fall) < 2:
        raise ReadoutError("give at least two run-fall windows")
    vdd = counts.supply(options.vdd)
    log, text = read_log(options.log)
    windows = read_windows(text)
    require_windows(windows, named, log)
    bits = counts.read_bits(text)
    for window in named:
        if window not in bits:
            raise ReadoutError(f"window {window} has no bits in {log}")
    extra = sorted(set(bits) - set(named))
    if extra:
        raise ReadoutError(f"bits in {log} for windows that were not named: {', '.join(extra)}")
    moments = read_moments(text)

    reads = {window: counts.decode(window, bits[window], vdd) for window in named}
    pins = pin_counts(windows, named, log, vdd)
    for window in named:
        if pins[window] == 0:
            raise ReadoutError(f"window {window}: the clock pin saw no rising edge, "
                               f"so its read shows nothing of the counter")
    difference, spread = compare(reads, pins, options.run_fall)

    lines = [f"difference = {difference}", f"spread = {spread}"]
    for window in named:
        if window in moments:
            lines.append(f"moment_{window} = {moments[window]:.6g}")
        lines.append(f"count_{window} = {reads[window]}")
        lines.append(f"pins_{window} = {pins[window]}")
    for window in named:
        if reads[window] != pins[window]:
            lines.append(f"miss: window {window} reads {reads[window]}, its clock pin saw {pins[window]}")
    if spread > 1:
        lines.append(f"miss: the run-fall reads spread over {spread} counts")
    return lines


def pulses(options):
    if options.step <= 0:
        raise ReadoutError("the amplitude step must be positive")
    if options.last <= options.first:
        raise ReadoutError("the sweep needs at least two amplitudes")
    if (options.last - options.first) % options.step:
        raise ReadoutError(f"steps of {options.step} from {options.first} do not reach {options.last}")
    amplitudes = list(range(options.first, options.last + 1, options.step))
    named = ["idle"] + [f"a{value:03d}" for value in amplitudes]
    vdd = counts.supply(options.vdd)
    log, text = read_log(options.log)
    windows = read_windows(text)
    require_windows(windows, named, log)
    pins = pin_counts(windows, named, log, vdd)

    if pins["idle"] == 0:
        raise ReadoutError("the idle window has no clock edge, so no shift can be taken")
    shifts = [(value, pins["idle"] - pins[f"a{value:03d}"]) for value in amplitudes]
    tripped = trip(shifts)
    lines = [f"count_idle = {pins['idle']}"]
    for value, shift in shifts:
        lines.append(f"count_a{value:03d} = {pins[f'a{value:03d}']}")
        lines.append(f"shift_a{value:03d} = {shift}")
    if tripped is None:
        lines.append(f"miss: no amplitude up to {amplitudes[-1] / 100:.2f} V moves the count by "
                     f"{TRIP_SHIFT} or more")
    else:
        lines.append(f"trip = {tripped / 100:.2f}")
    for value, shift in shifts:
        if value in QUIET_AMPLITUDES and abs(shift) > QUIET_SHIFT:
            lines.append(f"miss: {value / 100:.2f} V pulses move the count by {shift}, "
                         f"more than {QUIET_SHIFT}")
        if value == HIGH_AMPLITUDE and abs(shift) < TRIP_SHIFT:
            lines.append(f"miss: {value / 100:.2f} V pulses move the count by {shift}, "
                         f"less than {TRIP_SHIFT}")
    return lines


def read_post(path):
    text = counts.read_text(path, "post log")
    values, misses = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("miss: "):
            misses.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ReadoutError(f"{path} line {number}: cannot parse '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReadoutError(f"{path} line {number}: '{match.group(2)}' is not a number")
    return values, misses


def number(value):
    return f"{value:.0f}" if value == int(value) else f"{value:g}"


def table(options):
    values, misses = read_post(options.post)
    counted = [name[len("count_"):] for name in values if name.startswith("count_")]
    if not counted:
        raise ReadoutError(f"{options.post} holds no counts")
    rows = []
    if "spread" in values:
        rows.append(f"{'window':<8} {'run falls (ns)':>14} {'read':>6} {'pin count':>10}")
        for window in counted:
            if f"pins_{window}" not in values:
                raise ReadoutError(f"{options.post} has no pin count for {window}")
            moment = values.get(f"moment_{window}")
            moment_text = f"{moment * 1e9:.3f}" if moment is not None else "-"
            rows.append(f"{window:<8} {moment_text:>14} {number(values[f'count_{window}']):>6} "
                        f"{number(values[f'pins_{window}']):>10}")
        summary = ["difference", "spread"]
    elif "count_idle" in values:
        rows.append(f"{'pulse (V)':>9} {'count':>6} {'shift':>6}")
        rows.append(f"{'idle':>9} {number(values['count_idle']):>6} {'':>6}")
        for window in counted:
            if window == "idle":
                continue
            if f"shift_{window}" not in values:
                raise ReadoutError(f"{options.post} has no shift for {window}")
            if not re.fullmatch(r"a[0-9]{3}", window):
                raise ReadoutError(f"{options.post}: window {window} is not named by its amplitude "
                                   f"in hundredths of a volt")
            rows.append(f"{int(window[1:]) / 100:>9.2f} {number(values[f'count_{window}']):>6} "
                        f"{number(values[f'shift_{window}']):>6}")
        summary = ["trip"]
    else:
        raise ReadoutError(f"{options.post} is neither a run-fall nor a pulse sweep")
    rows = [row.rstrip() for row in rows] + [""]
    rows += [f"{name} = {values[name]:.2f}" if name == "trip" else f"{name} = {number(values[name])}"
             for name in summary if name in values]
    return rows + misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Counter read against the clock pin, and the sweep figures, from an ngspice run.")
    commands = parser.add_subparsers(dest="command", required=True)

    compare_parser = commands.add_parser("check", help="read against pin count in every window")
    compare_parser.add_argument("--exact", nargs="+", default=[], metavar="WINDOW",
                                help="windows that are only compared")
    compare_parser.add_argument("--run-fall", nargs="+", default=[], metavar="WINDOW",
                                help="windows that are compared and whose reads must lie within one count")
    compare_parser.set_defaults(run=check)

    pulses_parser = commands.add_parser("pulses", help="shift of windows aFFF to aLLL against idle, trip")
    pulses_parser.add_argument("--first", type=int, required=True, help="lowest amplitude, hundredths of a volt")
    pulses_parser.add_argument("--last", type=int, required=True, help="highest amplitude, hundredths of a volt")
    pulses_parser.add_argument("--step", type=int, default=10, help="amplitude step, hundredths of a volt")
    pulses_parser.set_defaults(run=pulses)

    table_parser = commands.add_parser("table", help="a sweep's post log as a table for doc/")
    table_parser.add_argument("post", help="post.log of a sweep run")
    table_parser.set_defaults(run=table)

    for command in (compare_parser, pulses_parser):
        command.add_argument("--log", help="ngspice log, default $SIGNOFF_DIR/run.log; "
                                           "the waveforms lie beside it")
        command.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    options = parser.parse_args(argv)
    return counts.print_lines("readout.py", lambda: options.run(options),
                              (ReadoutError, counts.ReadoutError))


if __name__ == "__main__":
    sys.exit(main())
