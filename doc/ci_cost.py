#!/usr/bin/env python3
"""Tables of the CI cost note from a finished `make check`: every bench run's start, end and CPU
time from its run folder, and every flow stage's wall and CPU time from the flow's logs."""

import argparse
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"(?m)^cpu seconds with children: ([\d.]+)$")
STAGE_LINE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")


def run_folders(signoff):
    for log in sorted(signoff.glob("spec/*/*/command.log.cmd")) + sorted(signoff.glob("spec/*/*/run.log.cmd")):
        yield "spec", log.parent
    for log in sorted(signoff.glob("faults/*/run/spec/*/*/command.log.cmd")) + \
            sorted(signoff.glob("faults/*/run/spec/*/*/run.log.cmd")):
        yield log.parents[4].name, log.parent


def bench_runs(signoff, start):
    rows = []
    for check, folder in run_folders(signoff):
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        begun = min(path.stat().st_mtime for path in folder.glob("*.cmd"))
        command = folder / "command.log"
        cpu = "one ngspice run" if not command.exists() else "not printed"
        if command.exists():
            found = CPU_LINE.findall(command.read_text(errors="replace"))
            if found:
                cpu = float(found[-1])
        rows.append({"check": check, "bench": folder.parent.name, "point": folder.name,
                     "start": begun - start, "end": max(times) - start, "cpu": cpu})
    return sorted(rows, key=lambda row: (row["start"], row["bench"], row["point"]))


def flow_stages(logs):
    rows = []
    for log in sorted(logs.glob("*.log")):
        match = STAGE_LINE.search(log.read_text(errors="replace"))
        if not match:
            continue
        hours, minutes, seconds, user, system = match.groups()
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        rows.append({"stage": log.stem, "wall": wall, "cpu": float(user) + float(system)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="the build folder of the run")
    parser.add_argument("--name", default="galena")
    options = parser.parse_args(argv)

    build = Path(options.build)
    signoff = build / "signoff" / options.name
    lock = build / "flow.lock"
    if not signoff.is_dir() or not lock.exists():
        print(f"ci_cost: {signoff} or {lock} is missing", file=sys.stderr)
        return 1
    start = lock.stat().st_mtime

    runs = bench_runs(signoff, start)
    if not runs:
        print(f"ci_cost: no run folder under {signoff}", file=sys.stderr)
        return 1
    print("| Check | Bench | Point | Start (s) | End (s) | Wall (s) | CPU (s) |")
    print("|---|---|---|---|---|---|---|")
    for row in runs:
        cpu = f"{row['cpu']:.0f}" if isinstance(row["cpu"], float) else row["cpu"]
        print(f"| {row['check']} | {row['bench']} | {row['point']} | {row['start']:.0f} | {row['end']:.0f} | "
              f"{row['end'] - row['start']:.0f} | {cpu} |")
    measured = [row["cpu"] for row in runs if isinstance(row["cpu"], float)]
    single = [row["end"] - row["start"] for row in runs if row["cpu"] == "one ngspice run"]
    print(f"\nbench runs: {len(runs)}; CPU printed by {len(measured)}, {sum(measured):.0f} s in all; "
          f"{len(single)} single ngspice runs, {sum(single):.0f} s of wall time in all")

    stages = flow_stages(build / "flow" / "logs" / "asap7" / "galena_logic" / "base")
    if stages:
        print("\n| Flow stage | Wall (s) | CPU (s) |")
        print("|---|---|---|")
        for row in stages:
            print(f"| {row['stage']} | {row['wall']:.0f} | {row['cpu']:.0f} |")
        print(f"\nflow stages: {sum(row['wall'] for row in stages):.0f} s of wall time, "
              f"{sum(row['cpu'] for row in stages):.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
