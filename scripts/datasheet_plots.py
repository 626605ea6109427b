"""Datasheet curves, drawn from the recorded sweep tables and sign-off figures in doc/."""
import argparse
import os
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import ReadoutError, run_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
# figures copied from the sign-off run: bench, log, names
RECORDED = (
    ("slew", "post.log", ("idle", "drop", "count_s090", "count_s100", "count_s110")),
    ("model", "command.log", ("f0_mhz", "t_fixed_ns", "k_travel", "v_trip", "t_ground_ns", "model_count",
                              "transistor_count", "error_ratio", "idle")),
)
MODEL_PARAMETERS = {"F0_MHZ": "f0_mhz", "T_FIXED_NS": "t_fixed_ns", "K_TRAVEL": "k_travel",
                    "V_TRIP": "v_trip", "T_GROUND_NS": "t_ground_ns"}
AMPLITUDES = [round(0.20 + 0.05 * step, 2) for step in range(17)]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
SIZE = (6.0, 3.6)
DPI = 110


class TableError(Exception):
    pass


# TABLE READING
def sections(path):
    """Corner sections of a sweep record: name, run line, rows of numbers."""
    found = {}
    corner = None
    with open(path) as record:
        for line in record:
            line = line.rstrip("\n")
            heading = re.match(r"^## (\S+)$", line)
            if heading:
                corner = heading.group(1)
                found[corner] = {"run": None, "rows": []}
                continue
            if corner is None:
                continue
            run = re.match(r"^# run (\S+)", line)
            if run:
                found[corner]["run"] = run.group(1)
                continue
            fields = line.split()
            if fields and re.match(r"^[0-9.]+$", fields[0]):
                found[corner]["rows"].append(fields)
    if not found:
        raise TableError(f"{path}: no corner section")
    for corner, section in found.items():
        if not section["rows"]:
            raise TableError(f"{path}: no rows for {corner}")
    return found


def run_name(run, corner):
    """A sweep's run name without its corner suffix."""
    if run is None:
        raise TableError(f"no run line for {corner}")
    return run[:-len(corner) - 1] if run.endswith("-" + corner) else run


def sweep(path, corner):
    """(setting, count) points of one corner of a sweep record, and its run."""
    section = sections(path).get(corner)
    if section is None:
        raise TableError(f"{path}: no section for {corner}")
    points = [(float(row[0]), int(row[1])) for row in section["rows"]]
    return points, section["run"]


def figures(path):
    """name = value lines of the sign-off record, keyed by (corner, name)."""
    values = {}
    run = None
    with open(path) as record:
        for line in record:
            match = re.match(r"^# run (\S+)", line)
            if match:
                run = match.group(1)
                continue
            if not line.strip() or line.startswith("#"):
                continue
            match = re.match(r"^(\S+)\s+(\S+)\s*=\s*(\S+)$", line.strip())
            if not match:
                raise TableError(f"{path}: unparsed line: {line.strip()}")
            values[(match.group(1), match.group(2))] = float(match.group(3))
    if run is None:
        raise TableError(f"{path}: no run line")
    return values, run


# SIGN-OFF RECORD
def record(folder, run):
    """name = value lines of the slew and model benches at every corner of a sign-off folder."""
    lines = [f"# run {run}",
             "# written by scripts/datasheet_plots.py record (make datasheet-record) from the run's sign-off folder"]
    for bench, log, names in RECORDED:
        for corner in CORNERS:
            path = os.path.join(folder, "spec", bench, corner, log)
            with open(path) as handle:
                text = handle.read()
            for name in names:
                found = re.findall(rf"^{name} = (\S+)$", text, re.M)
                if len(found) != 1:
                    raise TableError(f"{path}: expected one {name} line, found {len(found)}")
                float(found[0])
                lines.append(f"{corner} {bench}.{name} = {found[0]}")
    return lines


# MODEL CURVE
def model_pulses(values):
    """The model's count under pulse trains of every amplitude, in ground mode, at each corner."""
    curves = {}
    with tempfile.TemporaryDirectory() as folder:
        for corner in CORNERS:
            parameters = {}
            for parameter, name in MODEL_PARAMETERS.items():
                key = (corner, f"model.{name}")
                if key not in values:
                    raise TableError(f"no model.{name} at {corner}")
                parameters[parameter] = values[key]
            curves[corner] = []
            for amplitude in AMPLITUDES:
                stimulus = {"PAD_ACTIVE": 0, "GROUND_MODE": 1, "PULSE_V": amplitude}
                count = run_model(folder, f"pulses_{corner}", parameters, stimulus)
                curves[corner].append((amplitude, count))
    return curves


# PLOTS
def plot_slew(record, out):
    figure, axes = plt.subplots(figsize=SIZE)
    runs = []
    for corner in ("tt", "ss_cold"):
        points, run = sweep(record, corner)
        runs.append(run_name(run, corner))
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("slew (% of nominal)")
    axes.set_ylabel("count in 400 ns")
    axes.set_title("Count against slew, extracted core (run " + ", ".join(sorted(set(runs))) + ")",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_pulses(record, model, out):
    curves, model_run = model
    figure, axes = plt.subplots(figsize=SIZE)
    runs = set()
    for corner in CORNERS:
        points, run = sweep(record, corner)
        runs.add(run_name(run, corner))
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", ms=4,
                  color=COLOURS[corner], label=f"{corner}, transistors")
        curve = curves[corner]
        axes.plot([p[0] for p in curve], [p[1] for p in curve], "-",
                  color=COLOURS[corner], label=f"{corner}, model")
    axes.set_xlabel("ground pulse amplitude (V)")
    axes.set_ylabel("count in 500 ns")
    axes.set_title("Count against 200 ps ground pulses\nextracted core: run " + ", ".join(sorted(runs))
                   + f"; model fitted in run {model_run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_idle(values, run, out):
    counts = []
    for corner in CORNERS:
        key = (corner, "slew.idle")
        if key not in values:
            raise TableError(f"no slew.idle at {corner}")
        counts.append(values[key])
    figure, axes = plt.subplots(figsize=(4.0, 3.0))
    axes.bar(CORNERS, counts, color=[COLOURS[c] for c in CORNERS])
    axes.axhline(120, color="k", lw=0.8, ls="--")
    axes.axhline(700, color="k", lw=0.8, ls="--")
    for index, count in enumerate(counts):
        axes.text(index, count + 8, f"{count:.0f}", ha="center", fontsize=8)
    axes.set_ylim(0, 720)
    axes.set_ylabel("idle count in 500 ns")
    axes.set_title(f"Idle count, extracted core (run {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("record", help="print the figures of a sign-off folder that the plots use")
    one.add_argument("folder", help="a signoff output folder, e.g. build/signoff/suislew")
    one.add_argument("--run", required=True, help="the run's name in doc/runs.md")
    two = commands.add_parser("plot", help="draw the datasheet's curves")
    two.add_argument("--slew", default="doc/sweep_slew.txt")
    two.add_argument("--pulses", default="doc/sweep_pulses.txt")
    two.add_argument("--figures", default="doc/signoff_figures.txt")
    two.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            print("\n".join(record(args.folder, args.run)))
            return
        values, run = figures(args.figures)
        plot_slew(args.slew, os.path.join(args.out, "count_slew.png"))
        plot_pulses(args.pulses, (model_pulses(values), run), os.path.join(args.out, "count_pulses.png"))
        plot_idle(values, run, os.path.join(args.out, "idle_corners.png"))
    except (OSError, TableError, ValueError, ReadoutError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
