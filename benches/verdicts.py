import argparse
import os
import re
import sys

IDLE_MIN = 120
IDLE_MAX = 700
WINDOWS = ("idle", "slew", "ground")

# Verdicts (invalid, fail_slew, fail_ground) expected for each package inductance and
# monitored edge (slew scale 1 is the nominal part, 0.9 a 10 % slower edge). The slower
# edge is judged against the slew range set for the nominal part (nominal_range = 1).
# A test without the ground window (slew_only = 1) leaves fail_ground low.
EXPECTED = {
    ("0.2n", "1"): (0, 0, 0),
    ("1n", "1"): (0, 0, 1),
    ("0.2n", "0.9"): (0, 1, 0),
    ("1n", "0.9"): (0, 1, 1),
}
NOMINAL_RANGE = {"0.9": 1}
SCALES = ("1", "0.9")

RESULT = re.compile(
    r"sequencer: idle=(\d+) slew=(\d+) ground=(\d+) "
    r"invalid=([01]) fail_slew=([01]) fail_ground=([01]) nominal_range=([01]) slew_only=([01])\s*$"
)
BIT = re.compile(r"^\s*(idle|slew|ground)_q(\d)\s*=\s*(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class InputError(Exception):
    pass


def parse_inductance(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?\d+)?)\s*([fpnum]?)h?\s*", text.lower())
    if not match:
        raise InputError(f"unreadable inductance {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    for name in {lb for lb, _ in EXPECTED}:
        if abs(value - parse_name(name)) < 1e-3 * parse_name(name):
            return name
    raise InputError(f"no expected verdicts for lb {text!r}")


def parse_scale(text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"unreadable slew scale {text!r}")
    for name in SCALES:
        if abs(value - float(name)) < 1e-6:
            return name
    raise InputError(f"no expected verdicts for slew scale {text!r}")


def parse_name(name):
    return float(name[:-1]) * SUFFIXES[name[-1]]


def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    # ngspice writes its progress with carriage returns, and Icarus output
    # can land on the same line, so both are treated as line ends.
    lines = re.split(r"[\r\n]+", text)

    results = []
    bits = {}
    for line in lines:
        if "sequencer: idle=" in line:
            match = RESULT.search(line)
            if not match:
                raise InputError(f"garbled sequencer line: {line.strip()!r}")
            results.append(tuple(int(group) for group in match.groups()))
            continue
        match = BIT.match(line)
        if match:
            try:
                bits[(match.group(1), int(match.group(2)))] = float(match.group(3))
            except ValueError:
                raise InputError(f"garbled bit line: {line.strip()!r}")

    if not results:
        raise InputError("no sequencer result line in the log")
    if len(results) > 1:
        raise InputError(f"{len(results)} sequencer result lines in the log, expected one")
    return results[0], bits


def decode(bits, window, vdd):
    """Returns the cycle count 1023 - Q from the printed bits, or None if any is missing."""
    state = 0
    for index in range(10):
        volts = bits.get((window, index))
        if volts is None:
            return None
        if volts > vdd / 2:
            state |= 1 << index
    return 1023 - state


def parse_flag(text, name):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"unreadable {name} {text!r}, expected 0 or 1")
    if value not in (0.0, 1.0):
        raise InputError(f"unreadable {name} {text!r}, expected 0 or 1")
    return int(value)


def judge(result, bits, lb, vdd, scale="1", slew_only=0):
    counts = dict(zip(WINDOWS, result[:3]))
    verdicts = result[3:6]
    reasons = []

    if result[7] != slew_only:
        reasons.append(f"slew_only is {result[7]}, expected {slew_only}")
    windows = WINDOWS[:2] if result[7] else WINDOWS

    if not IDLE_MIN <= counts["idle"] <= IDLE_MAX:
        reasons.append(f"idle count {counts['idle']} outside {IDLE_MIN} to {IDLE_MAX}")

    expected = EXPECTED.get((lb, scale))
    if expected is None:
        raise InputError(f"no expected verdicts for lb {lb} with slew scale {scale}")
    if result[7]:
        expected = expected[:2] + (0,)
        if counts["ground"] != 0:
            reasons.append(f"ground count {counts['ground']} without the ground window")
    for name, seen, wanted in zip(("invalid", "fail_slew", "fail_ground"), verdicts, expected):
        if seen != wanted:
            reasons.append(f"{name} is {seen}, expected {wanted} with lb {lb}, slew scale {scale}")
    wanted_range = NOMINAL_RANGE.get(scale)
    if wanted_range is not None and result[6] != wanted_range:
        reasons.append(f"nominal_range is {result[6]}, expected {wanted_range} with slew scale {scale}")

    for window in windows:
        decoded = decode(bits, window, vdd)
        if decoded is None:
            reasons.append(f"{window} bits missing from the log")
        elif decoded != counts[window]:
            reasons.append(f"{window} count {counts[window]} captured, bits read {decoded}")

    return counts, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judges the function bench from its run log.")
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--lb", help="package inductance (default: $SIGNOFF_LB, else 0.2n)")
    parser.add_argument("--slew-scale", help="monitored edge (default: $SIGNOFF_SLEW_SCALE, else 1)")
    parser.add_argument("--slew-only", help="idle and slew windows only, 0 or 1 (default: $SIGNOFF_SLEW_ONLY, else 0)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        log = arguments.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise InputError("no --log and no SIGNOFF_DIR")
            log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

        # A run that does not set lb keeps the deck's own .param lb=0.2n.
        lb_text = arguments.lb if arguments.lb is not None else os.environ.get("SIGNOFF_LB", "0.2n")
        lb = parse_inductance(lb_text)
        scale_text = arguments.slew_scale
        if scale_text is None:
            scale_text = os.environ.get("SIGNOFF_SLEW_SCALE", "1")
        scale = parse_scale(scale_text)
        slew_only_text = arguments.slew_only
        if slew_only_text is None:
            slew_only_text = os.environ.get("SIGNOFF_SLEW_ONLY", "0")
        slew_only = parse_flag(slew_only_text.strip(), "slew_only")

        vdd = arguments.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise InputError("no --vdd and no readable SIGNOFF_VDD")

        result, bits = read_log(log)
        counts, reasons = judge(result, bits, lb, vdd, scale, slew_only)
    except InputError as error:
        print(f"verdicts: {error}", file=sys.stderr)
        return 2

    for window in WINDOWS:
        print(f"{window} = {counts[window]}")
    for name, value in zip(("invalid", "fail_slew", "fail_ground"), result[3:6]):
        print(f"{name} = {value}")
    print(f"correct = {0 if reasons else 1}")
    for reason in reasons:
        print(f"verdicts: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
