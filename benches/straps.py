import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from counts import ReadoutError, print_lines, read_text  # noqa: E402
from cycles import crossing, parse_time  # noqa: E402

COLUMNS = ("time", "vsn", "vsp", "vdd", "gnd")  # as named in the wrdata header, local supplies last
KINDS = ("short", "long")


# WAVEFORM

def read_straps(path):
    """Samples of (time, vsn, vsp, vdd, gnd) from a wrdata file with its header line."""
    text = read_text(path, "strap waveform")
    if not text.strip():
        raise ReadoutError(f"{path} is empty")
    if not text.endswith("\n"):
        raise ReadoutError(f"{path} is truncated, its last line is not complete")

    lines = text.splitlines()
    header = lines[0].split()
    if len(header) != len(COLUMNS) or any(name not in column for name, column in zip(COLUMNS, header)):
        raise ReadoutError(f"{path} line 1: columns {' '.join(header)}, expected "
                           f"{', '.join(COLUMNS)} in that order")

    samples = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ReadoutError(f"{path} line {number}: {len(fields)} columns, not {len(COLUMNS)}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise ReadoutError(f"{path} line {number}: '{line.strip()}' is not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise ReadoutError(f"{path} line {number}: '{line.strip()}' is not finite")
        if samples and values[0] < samples[-1][0]:
            raise ReadoutError(f"{path} line {number}: time runs backwards")
        samples.append(values)
    if not samples:
        raise ReadoutError(f"{path} holds no samples")
    return samples


def crossings(samples, column):
    """Mid-rail crossings of one strap: [(time, +1 rising or -1 falling)]."""
    found = []
    for previous, sample in zip(samples, samples[1:]):
        before = previous[column] - (previous[3] + previous[4]) / 2
        after = sample[column] - (sample[3] + sample[4]) / 2
        if (before < 0) != (after < 0):
            time = crossing((previous[0], before), (sample[0], after), 0.0)
            found.append((time, 1 if after >= 0 else -1))
    return found


# WINDOWS

def frozen(sample):
    middle = (sample[3] + sample[4]) / 2
    return sample[1] < middle or sample[2] >= middle


def windows(samples):
    """Sample index spans in which either strap freezes, each begun and ended inside the data."""
    spans, first = [], None
    for index, sample in enumerate(samples):
        if frozen(sample):
            if first is None:
                first = index
        elif first is not None:
            if first > 0:
                spans.append((first, index))
            first = None
    return spans


def measure_window(samples, first, last):
    # One sample either side, so that both crossings of each strap fall inside the slice.
    part = samples[max(first - 1, 0):last + 1]
    start = part[0][0]
    vsn = crossings(part, 1)
    vsp = crossings(part, 2)
    if [direction for _, direction in vsn] != [-1, 1]:
        raise ReadoutError(f"window at {start * 1e9:.3f} ns: vsn does not fall through mid-rail "
                           f"and rise again once ({len(vsn)} crossings)")
    if [direction for _, direction in vsp] != [1, -1]:
        raise ReadoutError(f"window at {start * 1e9:.3f} ns: vsp does not rise through mid-rail "
                           f"and fall again once ({len(vsp)} crossings)")
    return {
        "start": vsn[0][0],
        "width": vsn[1][0] - vsn[0][0],
        "skew_start": vsp[0][0] - vsn[0][0],
        "skew_end": vsp[1][0] - vsn[1][0],
        "vsn_low": min(sample[1] - sample[4] for sample in part),
        "vsp_high": max(sample[2] - sample[4] for sample in part),
        "vsp_short": min(sample[3] - sample[2] for sample in part),
    }


def worst(values):
    return max(values, key=abs)


def straps(options):
    path = os.path.join(options.folder(), f"{options.name}.txt")
    samples = read_straps(path)
    start, stop = parse_time(options.start_text), parse_time(options.stop_text)
    if not start < stop:
        raise ReadoutError("the span must start before it ends")
    # A tenth of a femtosecond of slack, because 50n parses a rounding above the 5e-08 that
    # ngspice prints.
    if samples[0][0] > start + 1e-16 or samples[-1][0] < stop - 1e-16:
        raise ReadoutError(f"{path} covers {samples[0][0]:.4g} s to {samples[-1][0]:.4g} s, "
                           f"not the span {start:.4g} s to {stop:.4g} s")
    span = [sample for sample in samples if start <= sample[0] <= stop]
    measured = [measure_window(span, first, last) for first, last in windows(span)]
    if len(measured) < options.windows:
        raise ReadoutError(f"{len(measured)} freeze windows from {options.start_text} to "
                           f"{options.stop_text}, fewer than the {options.windows} expected")

    # The rise and fall windows of the stimulus alternate; the kind with the shorter mean
    # vsn width is the short window.
    groups = [measured[0::2], measured[1::2]]
    means = [sum(window["width"] for window in group) / len(group) for group in groups]
    if means[0] > means[1]:
        groups.reverse()
        means.reverse()

    lines = [f"windows = {len(measured)}"]
    for kind, group, mean in zip(KINDS, groups, means):
        lines += [
            f"{kind}_width_ps = {mean * 1e12:.1f}",
            f"skew_start_{kind} = {worst([w['skew_start'] for w in group]) * 1e12:.1f}",
            f"skew_end_{kind} = {worst([w['skew_end'] for w in group]) * 1e12:.1f}",
            f"vsn_low_{kind} = {max(w['vsn_low'] for w in group):.4f}",
            f"vsp_high_{kind} = {min(w['vsp_high'] for w in group):.4f}",
        ]

    # Shortfalls from the local rails; a strap that reaches or passes its rail falls short by 0.
    vsn_low = max(window["vsn_low"] for window in measured)
    vsn_short = max(0.0, vsn_low)
    vsp_short = max(0.0, max(window["vsp_short"] for window in measured))
    skew = max(abs(window[key]) for window in measured for key in ("skew_start", "skew_end"))
    lines += [
        f"vsn_low = {vsn_low:.4f}",
        f"vsp_high = {min(window['vsp_high'] for window in measured):.4f}",
        f"vsn_short = {vsn_short:.4f}",
        f"vsp_short = {vsp_short:.4f}",
        f"skew = {skew * 1e12:.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Levels and mid-rail skews of the slew straps vsn and vsp over the freeze windows.")
    parser.add_argument("--name", default="straps", help="waveform, read from NAME.txt")
    parser.add_argument("--dir", help="folder of the waveform, default $SIGNOFF_DIR")
    parser.add_argument("--from", dest="start_text", required=True, help="span start, as 24n")
    parser.add_argument("--to", dest="stop_text", required=True, help="span end, as 50n")
    parser.add_argument("--windows", type=int, required=True,
                        help="fewest freeze windows that the span must hold")
    options = parser.parse_args(argv)

    def folder():
        found = options.dir or os.environ.get("SIGNOFF_DIR")
        if not found:
            raise ReadoutError("no folder given, set SIGNOFF_DIR or pass --dir")
        return found

    options.folder = folder
    return print_lines("straps.py", lambda: straps(options))


if __name__ == "__main__":
    sys.exit(main())
