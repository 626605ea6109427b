#!/usr/bin/env python3
"""Print the wall time of every bench run in a signoff output folder, as a Markdown table.

Each run writes run.log.cmd when it starts and run.log until it ends, so the difference of their
modification times is the run's wall time. signoff runs one ngspice per core, each on one thread,
so on an unloaded machine the wall time of a run is its CPU time.
"""
import argparse
import pathlib
import sys


def runs(folder):
    for command in sorted(folder.glob("spec/*/*/run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"runtime: {log} is missing, so the run did not finish")
        post = command.with_name("post.log")
        end = max(log.stat().st_mtime, post.stat().st_mtime if post.is_file() else 0)
        yield command.parent.parent.name, command.parent.name, end - command.stat().st_mtime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="a signoff output folder, e.g. build/signoff/suislew")
    args = parser.parse_args()
    found = list(runs(args.folder))
    if not found:
        raise SystemExit(f"runtime: no bench run in {args.folder}")
    print("| Bench | Point | Wall time (min) |")
    print("|---|---|---|")
    for bench, point, seconds in found:
        print(f"| {bench} | {point} | {seconds / 60:.1f} |")
    print(f"\nLongest run: {max(seconds for _, _, seconds in found) / 60:.1f} min. "
          f"Sum of all runs: {sum(seconds for _, _, seconds in found) / 60:.0f} min.")


if __name__ == "__main__":
    sys.exit(main())
