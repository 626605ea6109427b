import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from counts import ReadoutError, capacitor, core_elements, print_lines, read_text  # noqa: E402

STRAPS = ("vsn", "vsp", "vgn", "vgp")
CLASSES = (
    ("stage outputs", re.compile(r"^xvco_n([0-9]+)$")),
    ("pv", re.compile(r"^xvco_(x[0-9]+_)?pv$")),
    ("nv", re.compile(r"^xvco_(x[0-9]+_)?nv$")),
    ("straps", re.compile(r"^(vsn|vsp|vgn|vgp)$")),
    ("gr", re.compile(r"^xvco_gr$")),
    ("dither plate", re.compile(r"^xvco_plate$")),
    ("dither", re.compile(r"^dither$")),
    ("slew sensor", re.compile(r"^xslew_")),
    ("ground sensor", re.compile(r"^xground_")),
)
RING = ("stage outputs", "pv", "nv")
# nets that carry a load of their own: stage 1's output, the dithered node, the crossing nodes
NAMED = ("xvco_n1", "xvco_n7", "xvco_n8", "xvco_n15", "xvco_gr", "xvco_plate", "dither")


def wiring(path):
    """Wiring capacitance of every net of the core, and every capacitor as (net, net, farads)."""
    text = read_text(path, "netlist")
    totals = {}
    capacitors = []
    for number, line, fields in core_elements(path, text):
        if fields[0].lower().startswith("c"):
            first, second, value = capacitor(path, number, line, fields)
            capacitors.append((first, second, value))
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + value
    if not capacitors:
        raise ReadoutError(f"{path} has no capacitor in a core subcircuit")
    return totals, capacitors


def net_class(net):
    for name, pattern in CLASSES:
        if pattern.match(net):
            return name
    return None


def report(options):
    totals, capacitors = wiring(options.netlist)
    members = {name: [] for name, _ in CLASSES}
    for net, value in totals.items():
        name = net_class(net)
        if name is not None:
            members[name].append(value * 1e15)
    for name in RING + ("straps",):
        if not members[name]:
            raise ReadoutError(f"{options.netlist} has no {name} net")

    lines = [f"{'class':<15} {'nets':>4} {'min (fF)':>9} {'max (fF)':>9} {'mean (fF)':>9}"]
    for name, _ in CLASSES:
        values = members[name]
        if values:
            lines.append(f"{name:<15} {len(values):>4} {min(values):>9.2f} {max(values):>9.2f} "
                         f"{sum(values) / len(values):>9.2f}")
        else:
            lines.append(f"{name:<15} {0:>4} {'-':>9} {'-':>9} {'-':>9}")
    lines.append("")

    for strap in STRAPS:
        others = [(second if first == strap else first, value)
                  for first, second, value in capacitors if strap in (first, second)]
        ring = [value for net, value in others if net_class(net) in RING]
        lines += [f"{strap}_wire = {totals.get(strap, 0.0) * 1e15:.2f}",
                  f"{strap}_ring = {sum(ring) * 1e15:.3f}",
                  f"{strap}_ring_max = {max(ring, default=0.0) * 1e15:.3f}"]
        if strap in ("vsn", "vsp"):
            ground = sum(value for net, value in others if net in ("vgn", "vgp"))
            lines.append(f"{strap}_to_ground_straps = {ground * 1e15:.2f}")
    for name in RING:
        values = members[name]
        key = "output" if name == "stage outputs" else name
        lines += [f"{key}_wire_min = {min(values):.2f}", f"{key}_wire_max = {max(values):.2f}",
                  f"{key}_wire_mean = {sum(values) / len(values):.2f}"]
    for net in NAMED:
        if net in totals:
            lines.append(f"{net.removeprefix('xvco_')}_wire = {totals[net] * 1e15:.2f}")
    if "dither" in totals:
        coupling = sum(value for first, second, value in capacitors
                       if {first, second} == {"dither", "xvco_n8"})
        lines.append(f"n8_to_dither = {coupling * 1e15:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance of the extracted core by net class, in fF.")
    parser.add_argument("netlist", help="the core as Magic extracts it")
    options = parser.parse_args(argv)
    return print_lines("wiring.py", lambda: report(options))


if __name__ == "__main__":
    sys.exit(main())
