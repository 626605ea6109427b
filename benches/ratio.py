import argparse
import math
import os
import re
import statistics
import sys
from fractions import Fraction

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from counts import ReadoutError, capacitor, core_elements, print_lines, read_text, supply  # noqa: E402
from cycles import crossing, parse_time, read_waveform, rising_edges  # noqa: E402

MIN_EDGES = 8        # fewer in the fitted span and the ring counts as frozen
LOCKED_SHARE = 10    # a tread moves by less than a tenth of the unlocked change
LABEL_DENOMINATOR = 24
MIN_FREEZES = 20     # a phase response needs this many freezes
PHASE_GAP = 1 / 15   # largest gap between freeze phases, two of the ring's 30 transitions
STACK_NODE = re.compile(r"^xvco_(x([0-9]+)_)?([pn]v)$")


# FIT

def fitted_rate(times):
    """Least squares of edge number against time, in edges per second."""
    count = len(times)
    mean_time = sum(times) / count
    mean_number = (count - 1) / 2
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread <= 0:
        raise ReadoutError("the fitted edges all lie at one time")
    return sum((time - mean_time) * (number - mean_number)
               for number, time in enumerate(times)) / spread


def span_offsets(times, events, guard):
    """One period for all spans between events and each span's offset: (period, [offsets]).

    Every span between events keeps its own offset and all share one period, fitted by least
    squares. An offset is the time of edge number 0 on its span's line. Edges within guard after
    an event are left out, because the freeze may still be under way.
    """
    events = sorted(events)
    spans = [[] for _ in range(len(events) + 1)]
    for number, time in enumerate(times):
        after = sum(event < time for event in events)
        if after and time <= events[after - 1] + guard:
            continue
        spans[after].append((number, time))
    for index, span in enumerate(spans):
        if not span:
            where = "before the first event" if index == 0 else f"after the event at {events[index - 1]:.6g} s"
            raise ReadoutError(f"no clock edge {where} to fit, the events are too close")
    means = [(sum(n for n, _ in span) / len(span), sum(t for _, t in span) / len(span)) for span in spans]
    spread = sum((n - mean_n) ** 2 for span, (mean_n, _) in zip(spans, means) for n, _ in span)
    if spread <= 0:
        raise ReadoutError("every span between events holds a single edge, so no period can be fitted")
    period = sum((n - mean_n) * (t - mean_t)
                 for span, (mean_n, mean_t) in zip(spans, means) for n, t in span) / spread
    return period, [mean_t - period * mean_n for mean_n, mean_t in means]


def lost_times(times, events, guard):
    """Ring time lost at each event: (period, [lost at each event]), the step in offset across it."""
    period, offsets = span_offsets(times, sorted(events), guard)
    return period, [second - first for first, second in zip(offsets, offsets[1:])]


def measure(path, options, vdd):
    """(count in the window, fitted ratio or None for a frozen ring, edges fitted)."""
    samples = read_waveform(path)
    edges = rising_edges(samples, options.start, options.stop, vdd, os.path.basename(path))
    fitted = [time for time in edges if time > options.fit_from]
    if len(fitted) < MIN_EDGES:
        return len(edges), None, len(fitted)
    return len(edges), fitted_rate(fitted) * options.period, len(fitted)


def freezes(samples, start, stop, vdd, name="strap"):
    """Each freeze of an active-low strap inside the window: (start, end) at its VDD/2 crossings."""
    if samples[0][0] > start or samples[-1][0] < stop:
        raise ReadoutError(f"{name} covers {samples[0][0]:.4g} s to {samples[-1][0]:.4g} s, "
                           f"not the window {start:.4g} s to {stop:.4g} s")
    middle = vdd / 2
    found, onset = [], None
    for previous, sample in zip(samples, samples[1:]):
        if previous[1] > middle >= sample[1]:
            onset = crossing(previous, sample, middle)
        elif previous[1] < middle <= sample[1] and onset is not None:
            end = crossing(previous, sample, middle)
            if start < onset and end <= stop:
                found.append((onset, end))
            onset = None
    if onset is not None and start < onset:
        found.append((onset, stop))
    return found


def label(ratio):
    fraction = Fraction(ratio).limit_denominator(LABEL_DENOMINATOR)
    return f"{fraction.numerator}/{fraction.denominator}"


# TREADS

def unlocked_change(changes):
    """Median of the neighbour changes of at least a tenth of their mean.

    The mean is set by the whole sweep's travel, which a lock cannot remove, so a tenth of it
    lies well above the change between locked points even when most of the sweep is locked.
    """
    if not changes:
        raise ReadoutError("no two neighbouring points both ran, so no change can be taken")
    mean = sum(changes) / len(changes)
    moving = [change for change in changes if change >= mean / LOCKED_SHARE]
    if mean <= 0 or not moving:
        raise ReadoutError("the ratio does not move anywhere in the sweep")
    return statistics.median(moving)


def treads(values, ratios, limit):
    """Runs of two or more neighbouring points, each change below limit: (first, last) indices."""
    found, first = [], None
    for index in range(1, len(values) + 1):
        joined = (index < len(values) and ratios[index] is not None and ratios[index - 1] is not None
                  and abs(ratios[index] - ratios[index - 1]) < limit)
        if joined:
            if first is None:
                first = index - 1
        elif first is not None:
            found.append((first, index - 1))
            first = None
    return found


# COMMANDS

def times(options):
    options.start = parse_time(options.start_text)
    options.fit_from = parse_time(options.fit_text)
    options.stop = parse_time(options.stop_text)
    options.period = parse_time(options.period_text)
    if not options.start <= options.fit_from < options.stop:
        raise ReadoutError("the fit must start inside the window")
    if options.period <= 0:
        raise ReadoutError("the stimulus period must be positive")


def number(value):
    return f"{value:.0f}" if value == int(value) else f"{value:g}"


def point(options):
    vdd = supply(options.vdd)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ReadoutError("no folder given, set SIGNOFF_DIR or pass --dir")
    count, ratio, fitted = measure(os.path.join(folder, f"{options.name}.txt"), options, vdd)
    lines = [f"count = {count}", f"edges = {fitted}"]
    if ratio is None:
        lines.append(f"frozen: {fitted} edges after {options.fit_text}, too few to fit a rate")
    else:
        lines += [f"ratio = {ratio:.6f}", f"nearest: {label(ratio)}"]
    return lines


def read_points(arguments):
    values, paths = [], []
    for argument in arguments:
        text, separator, path = argument.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not separator or not path or not math.isfinite(value):
            raise ReadoutError(f"cannot parse point '{argument}', expected VALUE=WAVEFORM")
        values.append(value)
        paths.append(path)
    if len(values) < 3:
        raise ReadoutError("a sweep needs at least three points")
    steps = [second - first for first, second in zip(values, values[1:])]
    if any(step <= 0 for step in steps):
        raise ReadoutError("the points are not in rising order")
    if max(steps) - min(steps) > 1e-6 * max(steps):
        raise ReadoutError(f"the points are not evenly spaced (steps {number(min(steps))} "
                           f"to {number(max(steps))}), a point is missing")
    return values, paths


def sweep(options):
    vdd = supply(options.vdd)
    values, paths = read_points(options.points)
    measured = [measure(path, options, vdd) for path in paths]
    counts = [count for count, _, _ in measured]
    ratios = [ratio for _, ratio, _ in measured]

    changes = [abs(second - first) for first, second in zip(ratios, ratios[1:])
               if first is not None and second is not None]
    unlocked = unlocked_change(changes)
    limit = unlocked / LOCKED_SHARE
    found = treads(values, ratios, limit)

    lines = [f"{options.quantity:>10} {'count':>6} {'ratio':>9} {'change':>9} {'nearest':>8}"]
    for index, (value, count, ratio) in enumerate(zip(values, counts, ratios)):
        if ratio is None:
            lines.append(f"{number(value):>10} {count:>6} {'frozen':>9}")
            continue
        previous = ratios[index - 1] if index else None
        change = f"{ratio - previous:+.6f}" if previous is not None else ""
        lines.append(f"{number(value):>10} {count:>6} {ratio:>9.6f} {change:>9} {label(ratio):>8}")
    lines += ["", f"unlocked_change = {unlocked:.6f}", f"tread_limit = {limit:.6f}"]
    for first, last in found:
        mean = sum(ratios[first:last + 1]) / (last - first + 1)
        lines.append(f"tread: {number(values[first])} to {number(values[last])}, "
                     f"{number(values[last] - values[first])} wide, ratio {mean:.6f} "
                     f"(near {label(mean)})")
    widest = max(found, key=lambda tread: values[tread[1]] - values[tread[0]], default=None)
    if widest is None:
        lines.append("widest_tread = 0")
    else:
        first, last = widest
        lines += [f"widest_tread = {number(values[last] - values[first])}",
                  f"widest_tread_from = {number(values[first])}"]
    if options.limit is not None and widest is not None \
            and values[widest[1]] - values[widest[0]] > options.limit:
        lines.append(f"miss: the widest tread is {number(values[widest[1]] - values[widest[0]])} wide, "
                     f"more than {number(options.limit)}")
    return lines


def phase(options):
    """Phase response: ring time lost by each freeze, less the freeze, against the phase it starts at."""
    vdd = supply(options.vdd)
    start, stop = parse_time(options.start_text), parse_time(options.stop_text)
    guard = parse_time(options.guard_text)
    if not start < stop:
        raise ReadoutError("the window must end after it starts")
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ReadoutError("no folder given, set SIGNOFF_DIR or pass --dir")
    edges = rising_edges(read_waveform(os.path.join(folder, f"{options.clock}.txt")), start, stop, vdd,
                         options.clock)
    events = freezes(read_waveform(os.path.join(folder, f"{options.strap}.txt")), start, stop, vdd,
                     options.strap)
    if not edges:
        raise ReadoutError(f"no rising edge of {options.clock} in the window")
    # A freeze needs clock edges before it and after its guard up to the next freeze to be
    # measured. Leading freezes without edges before them are dropped with the edges they touch,
    # and the edges end where the first later freeze that is not measured begins.
    while events and not any(edge < events[0][0] for edge in edges):
        edges = [edge for edge in edges if edge > events[0][0] + guard]
        events = events[1:]
    kept = []
    for index, event in enumerate(events):
        following = events[index + 1][0] if index + 1 < len(events) else stop
        if not any(event[0] + guard < edge < following for edge in edges):
            break
        kept.append(event)
    if len(kept) < len(events):
        edges = [edge for edge in edges if edge < events[len(kept)][0]]
    events = kept
    if len(events) < MIN_FREEZES:
        raise ReadoutError(f"{len(events)} freezes in the window, a phase response needs {MIN_FREEZES}")
    period, offsets = span_offsets(edges, [onset for onset, _ in events], guard)

    rows = []
    for index, (onset, end) in enumerate(events):
        lost = offsets[index + 1] - offsets[index]
        rows.append((((onset - offsets[index]) / period) % 1.0, lost - (end - onset), end - onset))
    rows.sort()
    phases = [row[0] for row in rows]
    gap = max([second - first for first, second in zip(phases, phases[1:])] + [phases[0] + 1 - phases[-1]])
    if gap > PHASE_GAP:
        raise ReadoutError(f"the freezes start at too few phases of the ring, a gap of {gap:.3f} of its "
                           f"period is left; choose another spacing")

    run_on = [row[1] * 1e12 for row in rows]
    lines = [f"{'phase':>7} {'freeze (ps)':>11} {'lost less freeze (ps)':>21}"]
    lines += [f"{where:>7.4f} {length * 1e12:>11.1f} {value:>21.2f}" for (where, _, length), value in zip(rows, run_on)]
    lines += ["", f"freezes = {len(rows)}", f"ring_period_ps = {period * 1e12:.2f}",
              f"phase_gap = {gap:.4f}", f"run_on_median_ps = {statistics.median(run_on):.2f}",
              f"run_on_min_ps = {min(run_on):.2f}", f"run_on_max_ps = {max(run_on):.2f}",
              f"run_on_spread_ps = {max(run_on) - min(run_on):.2f}"]
    return lines


def stack_nodes(path):
    """Wire capacitance and junction area and perimeter of every pv and nv of an extracted core."""
    text = read_text(path, "netlist")
    nodes = {}

    def node(name):
        return nodes.setdefault(name, {"wire": 0.0, "area": 0.0, "perimeter": 0.0})

    for number, line, fields in core_elements(path, text):
        keyword = fields[0].lower()
        if keyword.startswith("c"):
            first, second, farads = capacitor(path, number, line, fields)
            for name in (first, second):
                if STACK_NODE.match(name):
                    node(name)["wire"] += farads
        elif keyword.startswith("x"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            terminals = [field for field in fields[1:] if "=" not in field]
            if len(terminals) < 5:
                continue
            try:
                for name, area, perimeter in ((terminals[0], "ad", "pd"), (terminals[2], "as", "ps")):
                    if STACK_NODE.match(name):
                        node(name)["area"] += float(values[area])
                        node(name)["perimeter"] += float(values[perimeter])
            except (KeyError, ValueError):
                raise ReadoutError(f"{path} line {number}: a device on a stack node has no "
                                   f"junction area or perimeter")
    if not nodes:
        raise ReadoutError(f"{path} has no pv or nv node of the ring in a core subcircuit")
    return nodes


def caps(options):
    nodes = stack_nodes(options.netlist)

    def order(name):
        match = STACK_NODE.match(name)
        return (match.group(3), int(match.group(2) or 1))

    lines = [f"{'stage':>5} {'pv wire (fF)':>12} {'pv junction (um2, um)':>21} "
             f"{'nv wire (fF)':>12} {'nv junction (um2, um)':>21}"]
    stages = sorted({order(name)[1] for name in nodes})
    for stage in stages:
        row = f"{stage:>5}"
        for kind in ("pv", "nv"):
            name = f"xvco_{kind}" if stage == 1 else f"xvco_x{stage}_{kind}"
            if name not in nodes:
                raise ReadoutError(f"{options.netlist} has no node {name}")
            entry = nodes[name]
            junction = f"{entry['area']:.3f}, {entry['perimeter']:.2f}"
            row += f" {entry['wire'] * 1e15:>12.2f} {junction:>21}"
        lines.append(row)
    lines.append("")
    for kind in ("pv", "nv"):
        wires = [nodes[name]["wire"] * 1e15 for name in nodes if order(name)[0] == kind]
        if len(wires) != 15:
            raise ReadoutError(f"{options.netlist} has {len(wires)} {kind} nodes, not 15")
        lines += [f"{kind}_wire_min = {min(wires):.2f}", f"{kind}_wire_max = {max(wires):.2f}",
                  f"{kind}_wire_mean = {sum(wires) / len(wires):.2f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Ring rate fitted from the rising clock edges, as a ratio to the stimulus rate.")
    commands = parser.add_subparsers(dest="command", required=True)

    point_parser = commands.add_parser("point", help="one run's count and fitted ratio")
    point_parser.add_argument("name", help="waveform, read from NAME.txt")
    point_parser.add_argument("--dir", help="folder of the waveform, default $SIGNOFF_DIR")
    point_parser.set_defaults(run=point)

    sweep_parser = commands.add_parser("sweep", help="ratios of a sweep, its treads and the widest")
    sweep_parser.add_argument("points", nargs="+", metavar="VALUE=WAVEFORM",
                              help="the swept quantity and the run's clock waveform, in rising order")
    sweep_parser.add_argument("--quantity", default="value", help="column title of the swept quantity")
    sweep_parser.add_argument("--limit", type=float, help="widest tread allowed, a miss above it")
    sweep_parser.set_defaults(run=sweep)

    phase_parser = commands.add_parser("phase", help="time lost per freeze against the ring phase it starts at")
    phase_parser.add_argument("clock", help="ring clock waveform, read from NAME.txt")
    phase_parser.add_argument("strap", help="active-low freeze strap waveform, read from NAME.txt")
    phase_parser.add_argument("--dir", help="folder of the waveforms, default $SIGNOFF_DIR")
    phase_parser.add_argument("--from", dest="start_text", required=True, help="window start, as 20n")
    phase_parser.add_argument("--to", dest="stop_text", required=True, help="window end, as 600n")
    phase_parser.add_argument("--guard", dest="guard_text", required=True,
                              help="clock edges this long after a freeze starts are not fitted, as 1.5n")
    phase_parser.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    phase_parser.set_defaults(run=phase)

    caps_parser = commands.add_parser("caps", help="wire capacitance of every pv and nv, extracted core")
    caps_parser.add_argument("netlist", help="the core as Magic extracts it")
    caps_parser.set_defaults(run=caps)

    for command in (point_parser, sweep_parser):
        command.add_argument("--from", dest="start_text", required=True,
                             help="window start, as 20n; the count is taken from here")
        command.add_argument("--fit-from", dest="fit_text", required=True,
                             help="first time of the fitted edges, as 120n")
        command.add_argument("--to", dest="stop_text", required=True, help="window end, as 420n")
        command.add_argument("--period", dest="period_text", required=True,
                             help="stimulus period, as 2.3n")
        command.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    options = parser.parse_args(argv)

    def produce():
        if options.command in ("point", "sweep"):
            times(options)
        return options.run(options)

    return print_lines("ratio.py", produce)


if __name__ == "__main__":
    sys.exit(main())
