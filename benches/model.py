import argparse
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from counts import ReadoutError, capacitor, core_elements, print_lines, read_text, supply  # noqa: E402
from cycles import count_rising, edge_travels, read_waveform, rising_edges  # noqa: E402
from ratio import fitted_rate, lost_times  # noqa: E402

TEMPLATES = os.path.join(HERE, "model")
MODEL = os.path.join(ROOT, "model", "monitor_model.sv")
SENSOR = os.path.join(ROOT, "circuits", "ground_sensor.spice")

# SLEW BENCH TIMING
PERIOD = 2.3e-9
EDGE = 50e-12
RUN_FROM = 20e-9
WINDOW = 500e-9
STOP = 534e-9
COUNT_FROM, COUNT_TO = 10e-9, 532e-9

# FREE RING
# long enough to fit the ring of the planted ring fault, near 80 MHz at ss_cold
FREE_STOP = 150e-9
FREE_FIT_FROM = 30e-9

# PAD EDGE BURSTS
# Bursts of eight edges at the stimulus half-period, so that the fit sees how a freeze follows
# the ones before it; each burst is lost time against the free ring before and after it. At
# ss_cold a freeze still differs from the steady train's after four edges (run model-compact).
# The freeze is convex in the pad travel at ss_cold, where a line through 90 and 110 % lies
# 0.03 ns an edge above the nominal point, so the line is anchored at the nominal load.
LOADS = (0.9, 1.0, 1.1)
BURST_EDGES = 8
BURST_FIRST = 35e-9
BURST_SPACING = 25e-9     # at least; four free periods after the guard on a slow ring
BURST_COUNT = 6
BURST_GUARD = 2e-9

# GROUND PULSES
PULSE_AMPLITUDE = 0.9
PULSE_WIDTH = 0.2e-9
PULSE_EDGE = 50e-12
PULSE_FIRST = 35e-9
PULSE_SPACING = 30e-9     # at least; 20 ns of sensor recovery and five free periods
PULSE_RECOVERY = 20e-9
PULSE_COUNT = 4
PULSE_GUARD = 5e-9
TRIP_TOLERANCE = 0.005
SENSOR_NODES = ("vgn", "vgp", "xground_sense")

SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                         r"^Too (few|many) parameters", re.M)
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


# FITS

def free_rate(clk, vdd, start=FREE_FIT_FROM, stop=FREE_STOP):
    """Ring rate in Hz from the rising clock edges of a quiet run."""
    edges = rising_edges(clk, start, stop, vdd, "free ring clock")
    if len(edges) < 8:
        raise ReadoutError(f"the free ring gave {len(edges)} edges after {start * 1e9:g} ns, "
                           f"too few to fit a rate")
    return fitted_rate(edges)


def spacings(rate, size=BURST_EDGES):
    """Burst and pulse spacing for a ring of this free rate, so that every span holds edges to fit."""
    free_period = 1 / rate
    bursts = max(BURST_SPACING, (size - 1) * PERIOD / 2 + BURST_GUARD + 4 * free_period)
    pulses = max(PULSE_SPACING, PULSE_RECOVERY + 5 * free_period)
    return bursts, pulses


def burst_freezes(clk, pad, vdd, vddb, start, stop, bursts=BURST_COUNT, size=BURST_EDGES, spacing=PERIOD / 2):
    """Each burst of pad edges as (mean 10 to 90 % time, ring time lost per edge), in seconds."""
    edges = edge_travels(pad, start, stop, vddb, "pad")
    if len(edges) != bursts * size:
        raise ReadoutError(f"the pad made {len(edges)} full edges between {start * 1e9:g} and "
                           f"{stop * 1e9:g} ns, not {bursts} bursts of {size}")
    groups = [edges[index:index + size] for index in range(0, len(edges), size)]
    for group in groups:
        if group[-1][0] - group[0][0] > (size - 0.5) * spacing:
            raise ReadoutError(f"the pad edges from {group[0][0] * 1e9:.4g} ns do not form one burst")
    guard = (size - 1) * spacing + BURST_GUARD
    _, lost = lost_times(rising_edges(clk, start, stop, vdd, "clock"), [group[0][0] for group in groups], guard)
    return [(sum(travel for _, _, travel in group) / size, loss / size) for group, loss in zip(groups, lost)]


def burst_stimulus(vddb, spacing, first=BURST_FIRST, bursts=BURST_COUNT, size=BURST_EDGES):
    """PWL source of the bursts, each starting low, with the slew bench's 50 ps edges."""
    points, level = ["0 0"], 0.0
    for burst in range(bursts):
        for edge in range(size):
            time = first + burst * spacing + edge * PERIOD / 2
            new = 0.0 if level else vddb
            points += [f"{seconds(time)} {level:g}", f"{seconds(time + EDGE)} {new:g}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def anchored_line(slow, nominal, fast):
    """lost = fixed + slope * travel through the nominal (travel, lost) point, sloped as the slow and fast ones."""
    if abs(slow[0] - fast[0]) <= 1e-15:
        raise ReadoutError("the slow and fast loads gave the same pad travel, so no slope can be fitted")
    slope = (slow[1] - fast[1]) / (slow[0] - fast[0])
    return nominal[1] - slope * nominal[0], slope


def time_above(trip, amplitude, width=PULSE_WIDTH, edge=PULSE_EDGE):
    """Time a trapezoid of this peak, half-height width and edges spends above trip."""
    if amplitude <= trip:
        return 0.0
    return width + edge * (1.0 - 2.0 * trip / amplitude)


def pulse_loss(clk, vdd, events, start, stop, guard=PULSE_GUARD):
    """Mean ring time lost to each ground pulse."""
    _, lost = lost_times(rising_edges(clk, start, stop, vdd, "clock"), events, guard)
    return sum(lost) / len(lost)


def pad_timing(pad, vddb, start, stop, period=PERIOD, edge=EDGE):
    """Mean 10 to 90 % time of the pad's edges and their mean delay after the stimulus."""
    edges = edge_travels(pad, start, stop, vddb, "pad")
    if len(edges) < 4:
        raise ReadoutError(f"the pad made only {len(edges)} full edges in the window")
    first = period / 4 + edge / 2
    delays = [(time - first) % (period / 2) for time, _, _ in edges]
    return sum(travel for _, _, travel in edges) / len(edges), sum(delays) / len(delays)


def error_ratio(model, transistor):
    if transistor <= 0:
        raise ReadoutError(f"the transistor count is {transistor}, nothing to compare against")
    return abs(model - transistor) / max(0.03 * transistor, 2)


# SIMULATION

def fill(template, values):
    text = read_text(os.path.join(TEMPLATES, template), "template")
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise ReadoutError(f"{template}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def spice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    output = read_text(log, "log")
    found = SPICE_ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ReadoutError(f"ngspice failed on {name}.sp: {reason}; see {log}")
    return output


def seconds(value):
    return f"{value * 1e9:.6g}n"


def wire_loads(netlist):
    """Capacitance on vgn, vgp and the sensor's sense node in the core's netlist, in farads."""
    text = read_text(netlist, "netlist")
    loads = dict.fromkeys(SENSOR_NODES, 0.0)
    capacitors = 0
    for number, line, fields in core_elements(netlist, text):
        if fields[0].lower().startswith("c"):
            first, second, farads = capacitor(netlist, number, line, fields)
            capacitors += 1
            for node in (first, second):
                if node in loads:
                    loads[node] += farads
    if capacitors and not all(loads.values()):
        empty = ", ".join(node for node, farads in loads.items() if not farads)
        raise ReadoutError(f"{netlist} is extracted but carries no capacitance on {empty}")
    return loads


def sensor_copy(folder, loads):
    """The ground sensor's schematic with the drawn wiring of its sense node added."""
    text = read_text(SENSOR, "schematic")
    end = re.search(r"^\.ends\b.*$", text, re.M | re.I)
    if not end:
        raise ReadoutError(f"{SENSOR} has no .ends")
    wire = f"cwire_sense sense vss {loads['xground_sense']:.6g}\n"
    path = os.path.join(folder, "ground_sensor.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text[:end.start()] + wire + text[end.start():])
    return path


def sensor_trips(folder, common, loads, amplitude, vdd, step):
    values = dict(common, AMPLITUDE=f"{amplitude:.4f}", SENSOR=sensor_copy(folder, loads),
                  C_VGN=f"{loads['vgn']:.6g}", C_VGP=f"{loads['vgp']:.6g}")
    output = spice(folder, f"trip{step:02d}", fill("sensor.sp", values))
    match = re.search(r"^vgn_min\s*=\s*(\S+)", output, re.M)
    if not match:
        raise ReadoutError(f"trip{step:02d}.log holds no vgn_min")
    try:
        lowest = float(match.group(1))
    except ValueError:
        raise ReadoutError(f"trip{step:02d}.log: vgn_min is '{match.group(1)}', not a number")
    return lowest < vdd / 2


def bisect_trip(folder, common, loads, vdd):
    low, high, step = 0.0, vdd, 0
    if sensor_trips(folder, common, loads, low, vdd, step):
        raise ReadoutError("vgn falls below VDD/2 with no pulse at all")
    step += 1
    if not sensor_trips(folder, common, loads, high, vdd, step):
        raise ReadoutError(f"a pulse of {high:g} V does not trip the ground sensor")
    while high - low > TRIP_TOLERANCE:
        step += 1
        middle = (low + high) / 2
        if sensor_trips(folder, common, loads, middle, vdd, step):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def run_model(folder, name, parameters, stimulus):
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    overrides = [f"-Pmodel_window.{key}={value:.6g}" for key, value in {**parameters, **stimulus}.items()]
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", "model_window",
                               *overrides, MODEL, os.path.join(TEMPLATES, "window.sv")],
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReadoutError(f"iverilog failed on the model, see {log}")
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "a", encoding="utf-8") as handle:
        handle.write(done.stdout + done.stderr)
    found = re.findall(r"^model_count = ([0-9]+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise ReadoutError(f"the model printed no single model_count, see {log}")
    return int(found[0])


def defaults(parameters):
    width = max(len(name) for name in parameters)
    lines = ["model defaults:"]
    for name, value in parameters.items():
        lines.append(f"    parameter real {name:<{width}} = {value:.4g},")
    return lines


def bench(options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise ReadoutError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = supply(options.vdd)
    vddb = supply(os.environ.get("SIGNOFF_VDDB"))
    common = {"HEADER": header, "NETLIST": netlist, "BENCHES": HERE, "ROOT": ROOT}

    # Every run goes on 1 ns past the last time it is read at, so that the last sample is not
    # short of it by a rounding error.
    def chip(name, stimulus, scale, stop, dither="count3"):
        values = dict(common, NAME=name, STIMULUS=stimulus, SCALE=scale, WINDOW=seconds(WINDOW),
                      STOP=seconds(stop + 1e-9), DITHER=dither)
        spice(folder, name, fill("chip.sp", values))

    # FREE RING
    chip("free", "0", 1, FREE_STOP)
    burst_spacing, pulse_spacing = spacings(free_rate(read_waveform(os.path.join(folder, "free_clk.txt")), vdd))

    # PAD EDGE BURSTS
    # The dither is held off here. Its steps of the ring rate between bursts would pass for lost
    # time in the fit, while the free ring's rate, with the dither running, already carries its mean.
    stop = BURST_FIRST + BURST_COUNT * burst_spacing - 1e-9
    for scale in LOADS:
        chip(f"load{round(scale * 100):03d}", burst_stimulus(vddb, burst_spacing), scale, stop, dither="gndc")

    # GROUND TRIP
    loads = wire_loads(netlist)
    trip = bisect_trip(folder, common, loads, vdd)

    # GROUND FREEZE
    stop = PULSE_FIRST + PULSE_COUNT * pulse_spacing - 1e-9
    values = dict(common, NAME="ground", PERIOD=seconds(pulse_spacing), FIRST=seconds(PULSE_FIRST),
                  AMPLITUDE=PULSE_AMPLITUDE, WINDOW=seconds(WINDOW), STOP=seconds(stop + 1e-9))
    spice(folder, "ground", fill("ground.sp", values))

    fitted = fit_folder(folder, vdd, vddb, trip)

    # TRANSISTOR WINDOW
    pulse = f"pulse(0 {vddb:g} {seconds(PERIOD / 4)} {seconds(EDGE)} {seconds(EDGE)} " \
            f"{seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)})"
    chip("window", pulse, 1, STOP - 1e-9)
    clk = read_waveform(os.path.join(folder, "window_clk.txt"))
    pad = read_waveform(os.path.join(folder, "window_pad.txt"))
    transistor = count_rising(clk, COUNT_FROM, COUNT_TO, vdd, "window clock")
    travel, delay = pad_timing(pad, vddb, RUN_FROM, RUN_FROM + WINDOW)

    # MODEL WINDOW
    parameters = {"F0_MHZ": fitted["f0"] * 1e-6, "T_FIXED_NS": fitted["fixed"] * 1e9,
                  "K_TRAVEL": fitted["slope"], "V_TRIP": trip, "T_GROUND_NS": fitted["ground"] * 1e9}
    stimulus = {"PAD_FIRST_NS": (PERIOD / 4 + EDGE / 2 + delay) * 1e9, "PAD_TRAVEL_NS": travel * 1e9}
    model = run_model(folder, "model_window", parameters, stimulus)
    idle = run_model(folder, "model_idle", parameters, dict(stimulus, PAD_ACTIVE=0))

    figures = {
        "error_ratio": f"{error_ratio(model, transistor):.4f}",
        "f0_mhz": f"{fitted['f0'] * 1e-6:.3f}",
        "t_fixed_ns": f"{fitted['fixed'] * 1e9:.4f}",
        "k_travel": f"{fitted['slope']:.4f}",
        "v_trip": f"{trip:.4f}",
        "t_ground_ns": f"{fitted['ground'] * 1e9:.4f}",
        "model_count": model,
        "transistor_count": transistor,
        "idle": idle,
        "pulse_lost_ns": f"{fitted['pulse_loss'] * 1e9:.4f}",
        "pad_travel_ns": f"{travel * 1e9:.4f}",
        "pad_delay_ns": f"{delay * 1e9:.4f}",
    }
    for (travel, lost), scale in zip(fitted["points"], LOADS):
        name = f"load{round(scale * 100):03d}"
        figures[f"{name}_travel_ns"] = f"{travel * 1e9:.4f}"
        figures[f"{name}_lost_ns"] = f"{lost * 1e9:.4f}"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = f"{usage.ru_utime + usage.ru_stime:.1f}"
    return [f"{name} = {value}" for name, value in figures.items()] + defaults(parameters)


# FIT OF A RUN FOLDER

def fit_folder(folder, vdd, vddb, trip, size=BURST_EDGES):
    """Model parameters from the waveforms that the bench's runs leave in folder."""

    def wave(name):
        return read_waveform(os.path.join(folder, f"{name}.txt"))

    fitted = {"f0": free_rate(wave("free_clk"), vdd)}
    burst_spacing, pulse_spacing = spacings(fitted["f0"], size)

    stop = BURST_FIRST + BURST_COUNT * burst_spacing - 1e-9
    points = []
    for scale in LOADS:
        name = f"load{round(scale * 100):03d}"
        freezes = burst_freezes(wave(f"{name}_clk"), wave(f"{name}_pad"), vdd, vddb, RUN_FROM + 5e-9, stop,
                                size=size)
        points.append((sum(travel for travel, _ in freezes) / len(freezes),
                       sum(loss for _, loss in freezes) / len(freezes)))
    fitted["fixed"], fitted["slope"] = anchored_line(*points)
    fitted["points"] = points

    stop = PULSE_FIRST + PULSE_COUNT * pulse_spacing - 1e-9
    events = [PULSE_FIRST + index * pulse_spacing for index in range(PULSE_COUNT)]
    fitted["pulse_loss"] = pulse_loss(wave("ground_clk"), vdd, events, RUN_FROM + 5e-9, stop)
    fitted["ground"] = fitted["pulse_loss"] - time_above(trip, PULSE_AMPLITUDE)
    return fitted


def fit(options):
    fitted = fit_folder(options.dir, supply(options.vdd), supply(options.vddb), options.v_trip,
                        options.burst_edges)
    return [f"f0_mhz = {fitted['f0'] * 1e-6:.3f}", f"t_fixed_ns = {fitted['fixed'] * 1e9:.4f}",
            f"k_travel = {fitted['slope']:.4f}", f"t_ground_ns = {fitted['ground'] * 1e9:.4f}"]


def compare(options):
    return [f"error_ratio = {error_ratio(options.model, options.transistor):.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model to the transistors and compare counts.")
    commands = parser.add_subparsers(dest="command", required=True)

    bench_parser = commands.add_parser("bench", help="simulate at $SIGNOFF_CORNER and print every figure")
    bench_parser.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    bench_parser.set_defaults(run=bench)

    fit_parser = commands.add_parser("fit", help="fit the model's parameters to recorded waveforms")
    fit_parser.add_argument("--dir", required=True,
                            help="folder of free_clk, load090_*, load100_*, load110_* and ground_clk")
    fit_parser.add_argument("--vdd", required=True, help="core supply in volts")
    fit_parser.add_argument("--vddb", required=True, help="driver supply in volts")
    fit_parser.add_argument("--v-trip", dest="v_trip", type=float, required=True,
                            help="ground sensor trip in volts")
    fit_parser.add_argument("--burst-edges", dest="burst_edges", type=int, default=BURST_EDGES,
                            help="pad edges in each burst of the load runs")
    fit_parser.set_defaults(run=fit)

    compare_parser = commands.add_parser("compare", help="error ratio of a model count to a transistor count")
    compare_parser.add_argument("--model", type=int, required=True)
    compare_parser.add_argument("--transistor", type=int, required=True)
    compare_parser.set_defaults(run=compare)

    options = parser.parse_args(argv)
    return print_lines("model.py", lambda: options.run(options))


if __name__ == "__main__":
    sys.exit(main())
