#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model_bench import FAILURES, BenchError, Corner, environment, log, strip_own_setup

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "deskew.sp"
GENERATOR = "bench/deskew.py"

CODES = 64
PARTS = [(0, 16), (16, 32), (32, 48), (48, 64)]
BOUNDS = "let first_code = 0\nlet end_code = 64\n"
SUMMARY = "* steps on both clk edges, range up to the first negative step\n"
SENTINEL = "deskew_part_complete"
SKEW_LIMIT = 50e-12

MEASURES = ("d_rise", "d_fall", "cross", "cross_fall")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_START = re.compile(r"^(d_rise|d_fall|cross|cross_fall)\s*=")
MEASURE = re.compile(rf"^(d_rise|d_fall|cross|cross_fall)\s*=\s*({NUMBER})\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER}\s*$")
CODE = re.compile(rf"^code (\d+) rise ({NUMBER}) fall ({NUMBER}) skew ({NUMBER}) ({NUMBER})\s*$")
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s+(d_rise|d_fall|cross|cross_fall)\s|meas tran (d_rise|d_fall|cross|cross_fall)\s.*failed!\s*$)")


def part_text(source, first, end):
    """The deck's circuit and code loop for codes first to end - 1, without the whole sweep's summary."""
    if source.count(BOUNDS) != 1:
        raise BenchError("bench/deskew.sp no longer sets its code bounds as the bench expects")
    if source.count(SUMMARY) != 1:
        raise BenchError("bench/deskew.sp no longer marks its summary as the bench expects")
    head = source[:source.index(SUMMARY)]
    if ".control" not in head or ".endc" in head:
        raise BenchError("bench/deskew.sp: the summary is not inside its control block")
    head = head.replace(BOUNDS, f"let first_code = {first}\nlet end_code = {end}\n")
    return f"{head}echo {SENTINEL}\n.endc\n"


def check_log(text, name):
    # failed measures leave their code without a value, which read_codes reports by code
    kept = "\n".join(line for line in text.splitlines() if not FAILED_MEASURE.match(line))
    for bad in FAILURES:
        if bad in kept:
            raise BenchError(f"ngspice reported '{bad}' on {name}")
    if SENTINEL not in text:
        raise BenchError(f"{name} did not reach its end ({SENTINEL})")


def read_codes(text):
    """{code: {measure: seconds}} for every code line, or None where the deck finds the code unmeasured.

    The code lines print six digits and the measures seven, and the deck's own summary works on the
    seven, so the values come from the measure lines above each code line and are checked against it.
    """
    codes = {}
    measured = {}
    for line in text.splitlines():
        if MEASURE_START.match(line):
            match = MEASURE.match(line)
            if not match:
                raise BenchError(f"unparsed measure line: {line.strip()!r}")
            if match[1] in measured:
                raise BenchError(f"{match[1]} is measured twice ahead of one code line")
            measured[match[1]] = float(match[2])
            continue
        if not line.startswith("code "):
            continue
        match = CODE.match(line)
        if not match:
            raise BenchError(f"unparsed code line: {line.strip()!r}")
        code = int(match[1])
        if code in codes:
            raise BenchError(f"code {code} is printed twice")
        printed = dict(zip(MEASURES, map(float, match.group(2, 3, 4, 5))))
        for name, value in measured.items():
            if not math.isclose(value, printed[name], rel_tol=1e-5):
                raise BenchError(f"code {code}: {name} is {value:.6e} in its measure and {printed[name]:g} in the code line")
        accepted = (len(measured) == len(MEASURES) and measured["d_rise"] > 0 and measured["d_fall"] > 0
                    and abs(measured["cross"]) < SKEW_LIMIT and abs(measured["cross_fall"]) < SKEW_LIMIT)
        codes[code] = measured if accepted else None
        measured = {}
    if measured:
        raise BenchError(f"measures of {', '.join(measured)} follow the last code line")
    return codes


def deskew_figures(codes, count=CODES):
    """step_max_ps, range_ps, the top of the monotonic run and the worst clk to clkb skew in ps."""
    missing = [code for code in range(count) if codes.get(code) is None]
    if missing:
        raise BenchError(f"codes without a measure: {len(missing)} ({', '.join(map(str, missing))}); no figure is printed")
    if len(codes) != count:
        raise BenchError(f"{len(codes)} codes were printed, not {count}")
    rise = [codes[code]["d_rise"] for code in range(count)]
    fall = [codes[code]["d_fall"] for code in range(count)]

    # steps on both edges, range up to the first negative step
    step_max = 0.0
    monotonic = True
    top = 0
    for code in range(1, count):
        rise_step = rise[code] - rise[code - 1]
        fall_step = fall[code] - fall[code - 1]
        step_max = max(step_max, rise_step, fall_step)
        if min(rise_step, fall_step) < 0:
            monotonic = False
        if monotonic:
            top = code
    span = min(rise[top] - rise[0], fall[top] - fall[0])
    skew = max(max(abs(values["cross"]), abs(values["cross_fall"])) for values in codes.values())
    return step_max * 1e12, span * 1e12, top, skew * 1e12


def ngspice(corner, deck):
    logfile = deck.with_suffix(".log")
    with open(logfile, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        # the child's own usage, so that the parts are counted apart
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    corner.cpu[deck.stem] = usage.ru_utime + usage.ru_stime
    text = logfile.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck.name}; see {logfile}")
    try:
        check_log(text, deck.name)
    except BenchError as error:
        raise BenchError(f"{error}; see {logfile}") from None
    return text


def run_part(corner, source, where, first, end):
    title = f"deskew codes {first} to {end - 1} at {where}, written by {GENERATOR} from bench/deskew.sp"
    deck = corner.deck(f"deskew_{first}", title, strip_own_setup(part_text(source, first, end)))
    codes = read_codes(ngspice(corner, deck))
    if sorted(codes) != list(range(first, end)):
        raise BenchError(f"{deck.name} printed codes {', '.join(map(str, sorted(codes)))}, not {first} to {end - 1}")
    return codes


def main():
    corner = Corner()
    where = (f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C, res_scale {corner.res_scale:g}, "
             f"cap_scale {float(environment('SIGNOFF_CAP_SCALE')):g}, cwire {float(environment('SIGNOFF_CWIRE')):g}")
    log(f"deskew at {where}, codes in {len(PARTS)} parts side by side")
    source = DECK.read_text()
    started = time.monotonic()
    codes = {}
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        for result in [pool.submit(run_part, corner, source, where, *part) for part in PARTS]:
            codes.update(result.result())
    wall = time.monotonic() - started

    log("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in corner.cpu.items())
        + f", total {sum(corner.cpu.values()):.1f}; wall {wall:.1f}")
    step_max_ps, range_ps, top, skew_ps = deskew_figures(codes)
    log(f"codes without a measure: 0, top of the monotonic run: {top}, worst clk to clkb skew {skew_ps:.4f} ps")
    print(f"step_max_ps = {step_max_ps:.10e}")
    print(f"range_ps = {range_ps:.10e}")


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError) as error:
        log(f"deskew: {error}")
        sys.exit(1)
