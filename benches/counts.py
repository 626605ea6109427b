import argparse
import math
import os
import re
import sys

BITS = 10
FULL_SCALE = (1 << BITS) - 1
RAIL_MARGIN = 0.1

BIT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)_q([0-9])\s*=\s*(.*?)\s*$")
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
FIGURE = re.compile(rf"^({NAME})=(.+)$")
SINGLE = re.compile(rf"^\s*({NAME})\s*$")
DIFFERENCE = re.compile(rf"^\s*({NAME})\s*-\s*({NAME})\s*$")
ABSOLUTE = re.compile(rf"^\s*abs\s*\(\s*({NAME})\s*-\s*({NAME})\s*\)\s*$")


class ReadoutError(Exception):
    pass


def parse_figure(argument):
    match = FIGURE.match(argument)
    if not match:
        raise ReadoutError(f"cannot parse figure '{argument}', expected NAME=EXPR")
    name, expression = match.groups()
    for pattern, kind in ((SINGLE, "single"), (DIFFERENCE, "difference"), (ABSOLUTE, "absolute")):
        found = pattern.match(expression)
        if found:
            return name, kind, found.groups()
    raise ReadoutError(f"cannot parse expression '{expression}' in '{argument}'")


def read_bits(text):
    windows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = BIT_LINE.match(line)
        if not match:
            continue
        window, bit, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            volts = float(value)
        except ValueError:
            raise ReadoutError(f"line {number}: {window}_q{bit} is '{value}', not a number")
        if not math.isfinite(volts):
            raise ReadoutError(f"line {number}: {window}_q{bit} is '{value}', not a number")
        bits = windows.setdefault(window, {})
        if bit in bits and bits[bit] != volts:
            raise ReadoutError(f"line {number}: {window}_q{bit} printed twice, {bits[bit]} and {volts}")
        bits[bit] = volts
    return windows


def decode(window, bits, vdd):
    missing = [bit for bit in range(BITS) if bit not in bits]
    if missing:
        names = ", ".join(f"{window}_q{bit}" for bit in missing)
        raise ReadoutError(f"window {window}: missing {names}")
    value = 0
    for bit in range(BITS):
        volts = bits[bit]
        if abs(volts) > RAIL_MARGIN * vdd and abs(volts - vdd) > RAIL_MARGIN * vdd:
            raise ReadoutError(f"window {window}: {window}_q{bit} = {volts} V is not within "
                               f"{RAIL_MARGIN * vdd:.3g} V of a rail")
        if volts > vdd / 2:
            value |= 1 << bit
    return FULL_SCALE - value


def evaluate(kind, operands, counts):
    for window in operands:
        if window not in counts:
            raise ReadoutError(f"window {window} is not in the log")
    if kind == "single":
        return counts[operands[0]]
    difference = counts[operands[0]] - counts[operands[1]]
    return abs(difference) if kind == "absolute" else difference


def read_text(path, kind=""):
    label = f"{kind} {path}" if kind else path
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReadoutError(f"cannot read {label}: {error.strerror}")


UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


def core_elements(path, text):
    """(line number, line, fields) of every element inside the netlist's core subcircuit."""
    inside, found = False, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("*"):
            yield number, line, fields
    if not found:
        raise ReadoutError(f"{path} has no core subcircuit")


def capacitor(path, number, line, fields):
    """(first net, second net, farads) of a capacitor line."""
    try:
        return fields[1], fields[2], farads(fields[3])
    except (IndexError, ValueError):
        raise ReadoutError(f"{path} line {number}: '{line.strip()}' is not a capacitor")


def print_lines(script, produce, errors=(ReadoutError,)):
    """Print the lines that produce() returns, or the error, and give the exit status."""
    try:
        lines = produce()
    except errors as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def supply(text):
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ReadoutError("no supply given, set SIGNOFF_VDD or pass --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise ReadoutError(f"supply '{text}' is not a number")
    if not math.isfinite(vdd) or vdd <= 0:
        raise ReadoutError(f"supply '{text}' is not a positive voltage")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode the counter read-out in an ngspice log.")
    parser.add_argument("figures", nargs="*", metavar="NAME=EXPR",
                        help="EXPR is a window, A-B or abs(A-B)")
    parser.add_argument("--log", help="ngspice log, default $SIGNOFF_DIR/run.log")
    parser.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    options = parser.parse_args(argv)

    try:
        figures = [parse_figure(argument) for argument in options.figures]

        vdd = supply(options.vdd)

        log = options.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ReadoutError("no log given, set SIGNOFF_DIR or pass --log")
            log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        text = read_text(log, "log")

        windows = read_bits(text)
        if not windows:
            raise ReadoutError(f"no count read-out in {log}")
        counts = {window: decode(window, bits, vdd) for window, bits in windows.items()}
        values = [(name, evaluate(kind, operands, counts)) for name, kind, operands in figures]
    except ReadoutError as error:
        print(f"counts.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {value}")
    for window, count in counts.items():
        print(f"count_{window} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
