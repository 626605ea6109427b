#!/usr/bin/env python3
"""CPU time of every bench run of a sign-off, as a Markdown table.

signoff starts each deck run as `ngspice -b run.sp` in the run's own folder, so a run is known by
the working folder of its processes. A command bench starts in the project's root with the run's
folder in SIGNOFF_DIR, which its children inherit, so its processes are known by that variable.
`watch` samples, twice a second, the user and system time of every process whose run folder lies
under a given folder, and keeps the last sample of each; d_cosim's Icarus runs inside ngspice, so
its time is counted with the run. A process loses the
time between its last sample and its end, at most half a second, and one that lives less than
half a second may not be seen at all. `table` prints one row per bench run and per fault run,
then the time of the other processes (Magic, Netgen) and the sum; it fails when a finished run
that took more than two seconds has no sample.
"""
import argparse
import os
import pathlib
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
SHORT_RUN = 2.0  # s of wall time


def run_folder(entry):
    for variable in (entry / "environ").read_bytes().split(b"\0"):
        if variable.startswith(b"SIGNOFF_DIR="):
            folder = variable.split(b"=", 1)[1].decode(errors="replace")
            if folder.startswith("/"):
                return os.path.realpath(folder)
    return os.readlink(entry / "cwd")


def sample(root, seen):
    for entry in pathlib.Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = run_folder(entry)
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue  # the process ended while it was read
        if not folder.startswith(root):
            continue
        # fields[11] and fields[12] are utime and stime (fields 14 and 15 of proc(5))
        seconds = (int(fields[11]) + int(fields[12])) / TICK
        key = (folder, entry.name)
        seen[key] = max(seen.get(key, 0.0), seconds)


def write(seen, out):
    totals = {}
    for (folder, _), seconds in seen.items():
        totals[folder] = totals.get(folder, 0.0) + seconds
    out.write_text("".join(f"{seconds:.1f}\t{folder}\n" for folder, seconds in sorted(totals.items())))


def watch(args):
    root = str(args.folder.resolve())
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    while not stop:
        sample(root, seen)
        write(seen, args.out)
        time.sleep(0.5)
    write(seen, args.out)


def table(args):
    cpu = {}
    for line in args.cpu.read_text().splitlines():
        seconds, folder = line.split("\t")
        cpu[folder] = float(seconds)
    rows = []
    root = args.folder.resolve()
    commands = []
    for name in ("run.log.cmd", "command.log.cmd"):
        commands += sorted(root.glob(f"spec/*/*/{name}")) + sorted(root.glob(f"faults/*/run/spec/*/*/{name}"))
    for command in commands:
        run = command.parent
        log = run / command.name[:-len(".cmd")]
        fault = run.relative_to(root).parts[1] if run.relative_to(root).parts[0] == "faults" else ""
        bench = f"{run.parent.name}, fault {fault}" if fault else run.parent.name
        if fault and not log.is_file():
            # signoff stops a fault's other runs once one has caught it
            rows.append((bench, run.name + " (stopped once the fault was caught)", cpu.pop(str(run), 0.0)))
            continue
        if fault and str(run) not in cpu:
            rows.append((bench, run.name + " (ended before its first sample)", 0.0))
            continue
        if not log.is_file():
            raise SystemExit(f"runtime: {log} is missing, so the run did not finish")
        if str(run) not in cpu:
            # A run that ends within a few samples may be missed; a longer one must not be.
            wall = log.stat().st_mtime - command.stat().st_mtime
            if wall > SHORT_RUN:
                raise SystemExit(f"runtime: no CPU sample for {run}, which took {wall:.1f} s")
            rows.append((bench, run.name + f" (ended within {SHORT_RUN:.0f} s, before its first sample)", 0.0))
            continue
        rows.append((bench, run.name, cpu.pop(str(run))))
    if not rows:
        raise SystemExit(f"runtime: no bench run in {args.folder}")
    others = sum(seconds for folder, seconds in cpu.items() if folder.startswith(str(root) + "/"))
    print("| Bench | Point | CPU time (min) |")
    print("|---|---|---|")
    for bench, point, seconds in rows:
        print(f"| {bench} | {point} | {seconds / 60:.1f} |")
    total = sum(s for _, _, s in rows) + others
    print(f"\nLongest run: {max(s for _, _, s in rows) / 60:.1f} CPU min. "
          f"Other processes (Magic, Netgen): {others / 60:.1f} CPU min. "
          f"Sum: {total / 60:.0f} CPU min over {len(rows)} runs.")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("watch", help="sample ngspice runs under FOLDER until stopped")
    one.add_argument("folder", type=pathlib.Path)
    one.add_argument("--out", type=pathlib.Path, required=True)
    two = commands.add_parser("table", help="print the CPU time of every run of a signoff folder")
    two.add_argument("folder", type=pathlib.Path, help="a signoff output folder, e.g. build/signoff/suislew")
    two.add_argument("--cpu", type=pathlib.Path, required=True, help="the file that watch wrote")
    args = parser.parse_args()
    return watch(args) if args.command == "watch" else table(args)


if __name__ == "__main__":
    sys.exit(main())
