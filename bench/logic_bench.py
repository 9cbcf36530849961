#!/usr/bin/env python3
"""Logic bench: the Verilator cases around the link model and the Icarus reset test."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "bin" / "galena-logic"
RESET_TB = ROOT / "build" / "logic" / "reset_tb.vvp"
FIFO_RESET_TB = ROOT / "build" / "logic" / "fifo_reset_tb.vvp"
# words written after a short warm reset in the FIFO reset test
FIFO_WORDS = 4
SNAPSHOTS = ROOT / "bench" / "logic" / "snapshot"
CORNERS = ("tt", "ss", "ff")

# cases run in these groups side by side; the read cases carry on from the first training's bench
CASE_GROUPS = (
    ("train_long_long", "single_read", "close_reads", "prbs_checker"),
    ("train_short_short",), ("train_long_short",), ("train_short_long",),
    ("vref_out_of_range",), ("dq_absent",), ("strobe_offset",), ("duty_trim",), ("duty_trim_large",),
    ("data_late",), ("ss_isolated_late",), ("ff_train_long_long",), ("ff_duty_trim_large",),
    ("strobe_absent", "step_timeout", "registers"),
)

# checks that fail today, each under its pending row: the case, a pattern of the check's text, and
# the row; every other failed check of the same case is a failure, and so is a listed check that
# passes, so that its row is taken off the pending list
LISTED_MISSES = (
    ("ff_duty_trim_large", re.compile(r"bit \d+: duty error at the samplers "), "pending row ff_duty_trim"),
)
WORKERS = 4

CASE_LINE = re.compile(r"case (\w+) corner=(\w+) cycles=(\d+) bound=(\d+) checks=(\d+) failed=(\d+)$")
CHECK_LINE = re.compile(r"failed check: (\w+): (.+)$")
FIGURE_LINE = re.compile(r"(\w+) = (-?\d+)$")
FINISH_LINE = re.compile(r"\S+: \$finish called at \d+ \(\S+\)$")


class BenchError(Exception):
    pass


def run(command):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise BenchError(f"{command[0]} could not run: {error}")
    if done.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}: "
                         f"{done.stderr.strip()[-400:]}")
    return done.stdout.splitlines()


def parse_cases(lines):
    cases, failed_checks = [], []
    for line in lines:
        line = line.rstrip()
        if not line:
            continue
        match = CASE_LINE.match(line)
        if match:
            name, corner, cycles, bound, checks, failed = match.groups()
            cases.append({"name": name, "corner": corner, "cycles": int(cycles), "bound": int(bound),
                          "checks": int(checks), "failed": int(failed)})
            continue
        match = CHECK_LINE.match(line)
        if match:
            failed_checks.append(match.groups())
            continue
        raise BenchError(f"unparsed line from galena-logic: '{line}'")
    if not cases:
        raise BenchError("galena-logic ran no case")
    for name, _ in failed_checks:
        if name not in {case["name"] for case in cases}:
            raise BenchError(f"failed check for unknown case '{name}'")
    for case in cases:
        printed = sum(name == case["name"] for name, _ in failed_checks)
        if printed != case["failed"]:
            raise BenchError(f"case {case['name']} counts {case['failed']} failed checks and prints {printed}")
    return cases, failed_checks


def listed(name, what):
    for case, pattern, row in LISTED_MISSES:
        if case == name and pattern.match(what):
            return row
    return None


def judge(cases, failed_checks):
    """Failures and listed misses; prints each failed check, and each listed miss that passed."""
    failures, misses = 0, 0
    for name, what in failed_checks:
        row = listed(name, what)
        if row:
            misses += 1
            print(f"listed miss in {name} ({row}): {what}")
        else:
            failures += 1
            print(f"failed check in {name}: {what}")
    ran = {case["name"] for case in cases}
    for case, pattern, row in LISTED_MISSES:
        if case in ran and not any(name == case and pattern.match(what) for name, what in failed_checks):
            failures += 1
            print(f"failed check in {case}: listed miss '{pattern.pattern}' ({row}) passed; take it off the list")
    for case in cases:
        if case["failed"]:
            print(f"failed case: {case['name']}")
    return failures, misses


def parse_figures(lines, names, what):
    figures = {}
    for line in lines:
        line = line.rstrip()
        if not line or FINISH_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line from {what}: '{line}'")
        figures[match.group(1)] = int(match.group(2))
    for name in names:
        if name not in figures:
            raise BenchError(f"{what} printed no {name}")
    return figures


def parse_reset(lines):
    figures = parse_figures(lines, ("outputs_checked", "unknown_after_reset"), "the reset test")
    if figures["outputs_checked"] < 1:
        raise BenchError("the reset test checked no output")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # GALENA_LOGIC_SNAPSHOTS points the bench at parameter files made outside the repository
    parser.add_argument("--snapshots", default=os.environ.get("GALENA_LOGIC_SNAPSHOTS", str(SNAPSHOTS)),
                        help="folder of tt.params, ss.params and ff.params")
    parser.add_argument("--binary", default=str(BINARY))
    parser.add_argument("--reset-tb", default=str(RESET_TB))
    parser.add_argument("--fifo-reset-tb", default=str(FIFO_RESET_TB))
    args = parser.parse_args(argv)

    try:
        binary, reset_tb = pathlib.Path(args.binary), pathlib.Path(args.reset_tb)
        snapshots = pathlib.Path(args.snapshots)
        for path, what in ((binary, "the Verilator bench"), (reset_tb, "the compiled reset test"),
                           (pathlib.Path(args.fifo_reset_tb), "the compiled FIFO reset test")):
            if not path.is_file():
                raise BenchError(f"{what} {path} is missing; run make first")
        for corner in CORNERS:
            if not (snapshots / f"{corner}.params").is_file():
                raise BenchError(f"snapshot {snapshots / (corner + '.params')} is missing; run make snapshot")

        def group_lines(group):
            command = [binary, "cases", "--snapshots", snapshots.resolve()]
            for name in group:
                command += ["--case", name]
            return run(command)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            outputs = list(pool.map(group_lines, CASE_GROUPS))
        cases, failed_checks = parse_cases([line for lines in outputs for line in lines])
        expected = [name for group in CASE_GROUPS for name in group]
        ran = [case["name"] for case in cases]
        if sorted(ran) != sorted(expected):
            raise BenchError(f"cases run {sorted(ran)} differ from those asked for {sorted(expected)}")
        reset = parse_reset(run(["vvp", "-n", reset_tb]))
        fifo = parse_figures(run(["vvp", "-n", args.fifo_reset_tb]), ("fifo_words_taken", "fifo_words_wrong"),
                             "the FIFO reset test")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case in cases:
        print(f"case {case['name']} at {case['corner']}: {case['checks']} checks, {case['failed']} failed, "
              f"{case['cycles']} of {case['bound']} cycles")
    failures, misses = judge(cases, failed_checks)
    if reset["unknown_after_reset"]:
        print("failed case: reset")
        failures += 1
    if fifo["fifo_words_taken"] != FIFO_WORDS or fifo["fifo_words_wrong"]:
        print(f"failed case: fifo_reset ({fifo['fifo_words_taken']} words taken of {FIFO_WORDS}, "
              f"{fifo['fifo_words_wrong']} wrong)")
        failures += 1
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(cases)}")
    print(f"unknown_after_reset = {reset['unknown_after_reset']}")
    return 0


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    sys.exit(main())
