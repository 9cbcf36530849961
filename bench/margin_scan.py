#!/usr/bin/env python3
import argparse
import csv
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import dram
from lane import (CHANNEL_DELAY, DRAM_START, GATE_LEAD, LOGIC, MAX_LAG, MODEL, PREAMBLE_CYCLES, ROOT,
                  SLOT_MAP, STATE_DELAY, TAIL, UI, check_gate, deskew_delay, lane_body, lane_setup, meas, tool)
from model_bench import BenchError, Corner, figures, log, read_params

SHIFTS_PS = (-45, -30, -15, 15, 30, 45)
VREF_STEPS = (-12, -8, -4, 4, 8, 12)
BURSTS = 4
JOBS = 4
CHANNEL = "long"
CSV_FIELDS = ("point", "axis", "step", "shift_ps", "vref_mv", "vref_code", "dqs_vref_code", "quarter_code",
              "deskew_code", "lag_ps", "errors", "compared", "data_bits", "eye_height_mv", "eye_width_ui",
              "model_errors", "model_compared", "cpu_s")


def strobe_lag(delays, quarter, code):
    """Rising strobe lag of a setting against q = 0 at deskew 0, as the lane counts it."""
    return delays["quarter"][quarter] + deskew_delay(delays["deskew"], code) - delays["deskew"][0]


def pick_timing(delays, target, trained):
    """Quarter-UI and deskew codes whose lag is nearest the target.

    Lags within half a deskew step of the nearest count as equal, and of those the quarter
    setting nearest the trained one is kept, so that a small shift moves the deskew line alone.
    """
    points = sorted(delays["deskew"].items())
    half_step = max((high - low) / (high_code - low_code)
                    for (low_code, low), (high_code, high) in zip(points, points[1:])) / 2
    candidates = []
    for quarter in range(8):
        for code in range(64):
            lag = strobe_lag(delays, quarter, code)
            if lag <= MAX_LAG:
                candidates.append((abs(lag - target), quarter, code, lag))
    if not candidates:
        raise BenchError(f"no quarter-UI and deskew setting reaches a lag near {target * 1e12:.1f} ps")
    nearest = min(error for error, *_ in candidates)
    kept = [candidate for candidate in candidates if candidate[0] <= nearest + half_step]
    _, quarter, code, lag = min(kept, key=lambda candidate: (abs(candidate[1] - trained[0]), candidate[0],
                                                             abs(candidate[2] - trained[1])))
    return quarter, code, lag


def align_errors(received, sent):
    """Fewest errors over every offset of the received bits along the sent ones, first offset on a tie."""
    if not received:
        raise BenchError("nothing received")
    if len(received) > len(sent):
        raise BenchError(f"received {len(received)} bits, more than the {len(sent)} sent")
    best = None
    for offset in range(len(sent) - len(received) + 1):
        errors = sum(bit != sent[offset + k] for k, bit in enumerate(received))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def error_free_window(points):
    """Edges of the error-free run that holds the trained point (x = 0), from (x, errors) pairs.

    An edge is the outermost error-free point, and it is open where the scan ends error-free.
    """
    points = sorted(points)
    xs = [x for x, _ in points]
    if 0 not in xs:
        raise BenchError("the scan has no trained point")
    middle = xs.index(0)
    if points[middle][1] != 0:
        return None
    low = high = middle
    while low > 0 and points[low - 1][1] == 0:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1] == 0:
        high += 1
    return {"low": xs[low], "high": xs[high], "low_open": low == 0, "high_open": high == len(points) - 1,
            "centre": (xs[low] + xs[high]) / 2, "width": xs[high] - xs[low]}


def strobe_wire(timing, length):
    """DQS level in each UI from the start of the preamble, as the bench DRAM drives it."""
    start, first, ui = timing["preamble_start_s"], timing["first_bit_s"], timing["ui_s"]
    changes = dram.strobe_changes(timing["bits"], first, ui, 1, timing["preamble_toggles"])
    levels = []
    for k in range(length):
        at = start + (k + 0.5) * ui
        level = 0
        for time, value in changes:
            if time <= at:
                level = value
        levels.append(1 if level else 0)
    return "".join(str(level) for level in levels)


def header_value(text, pattern, name):
    found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the block runs' header gives {name} {len(found)} times, not once")
    return found[0]


def corner_for(blocks, folder):
    """A Corner on the block runs' own header and netlist, working in folder."""
    text = (blocks / "header.spice").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update({
        "SIGNOFF_CORNER": header_value(text, r"^\*\s*(\w+)\s*$", "the corner"),
        "SIGNOFF_PROCESS": header_value(text, r"7nm_(\w+)\.pm", "the models"),
        "SIGNOFF_VDD": header_value(text, r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", "vdd"),
        "SIGNOFF_TEMP": header_value(text, r"^\.temp\s+([-+0-9.eE]+)", "the temperature"),
        "SIGNOFF_RES_SCALE": header_value(text, r"^\.param\s+res_scale\s*=\s*([-+0-9.eE]+)", "res_scale"),
        "SIGNOFF_HEADER": str(blocks / "header.spice"),
        "SIGNOFF_NETLIST": str(blocks / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
    })
    shutil.copy(blocks / "channels.sp", folder / "channels.sp")
    return Corner()


def block_run_cpu(blocks):
    found = re.findall(r"cpu seconds with children:\s*([0-9.]+)", (blocks / "command.log").read_text())
    if len(found) != 1:
        raise BenchError(f"{blocks}/command.log gives the block runs' CPU time {len(found)} times, not once")
    return float(found[0])


def points_of(trained, delays, levels, shifts=SHIFTS_PS, vref_steps=VREF_STEPS):
    vref, dqs_vref, quarter, deskew = trained
    lag = strobe_lag(delays, quarter, deskew)
    points = [{"point": "trained", "axis": "trained", "step": 0, "codes": trained, "lag": lag}]
    for shift in shifts:
        q, code, moved = pick_timing(delays, lag + shift * 1e-12, (quarter, deskew))
        points.append({"point": f"time{shift:+d}ps", "axis": "time", "step": shift,
                       "codes": (vref, dqs_vref, q, code), "lag": moved})
    for step in vref_steps:
        if not 0 <= vref + step < len(levels):
            raise BenchError(f"VREF code {vref + step} lies outside the DAC")
        points.append({"point": f"vref{step:+d}", "axis": "vref", "step": step,
                       "codes": (vref + step, dqs_vref, quarter, deskew), "lag": lag})
    for point in points:
        point["shift"] = point["lag"] - lag
        point["vref_mv"] = (levels[point["codes"][0]] - levels[vref]) * 1e3
    return points


class Scan:
    def __init__(self, blocks, out):
        self.blocks = blocks
        self.out = out
        self.setup = lane_setup(CHANNEL)
        found = sorted(blocks.glob("*.params"))
        if len(found) != 1:
            raise BenchError(f"{blocks} holds {len(found)} parameter files, not one")
        self.params_file = found[0]
        params = read_params(self.params_file)
        self.levels = [float(level) for level in params["dac_v"]]
        self.delays = {"quarter": [float(value) for value in params["quarter_s"]],
                       "deskew": dict(zip((int(code) for code in params["deskew_code"]),
                                          (float(value) for value in params["deskew_s"])))}

    def train(self):
        trained = figures(tool(LOGIC, "train", "--params", self.params_file, "--channel", CHANNEL,
                               "--mode", self.setup["mode"], "--trace", self.out / "training.csv"))
        names = ("vref_code", "dqs_vref_code", "quarter_code", "deskew_code")
        missing = [name for name in names if name not in trained]
        if missing:
            raise BenchError(f"galena-logic train printed no {', '.join(missing)}")
        return tuple(int(trained[name]) for name in names)

    def pattern(self):
        data = meas("prbs7", "--bits", 16 * BURSTS).strip()
        if not re.fullmatch(r"[01]{%d}" % (16 * BURSTS), data):
            raise BenchError("galena-meas prbs7 gave no usable bit string")
        self.pattern_file = self.out / "dram.sp"
        subprocess.run([sys.executable, str(ROOT / "bench" / "dram.py"), "--out", str(self.pattern_file),
                        "--start", str(DRAM_START), "--bursts", str(BURSTS),
                        "--preamble-cycles", str(PREAMBLE_CYCLES), "--bits", data],
                       check=True, stdout=sys.stderr)
        timing = json.loads(self.pattern_file.with_suffix(".json").read_text())
        if timing["dq_bits"] != data:
            raise BenchError("the bench DRAM did not send the PRBS7 it was given")
        self.data = data
        self.timing = timing
        self.first_bit = timing["first_bit_s"]
        self.stop = timing["postamble_end_s"] + TAIL

        # gate_en and the wire sequences exactly as bench lane makes them
        pulse = figures(tool(MODEL, "pulse", "--params", self.params_file, "--channel", CHANNEL))
        if "latency_ps" not in pulse:
            raise BenchError("galena-model pulse printed no latency_ps")
        flight = pulse["latency_ps"] * 1e-12
        self.gate_open = self.first_bit - GATE_LEAD + flight
        check_gate(self.gate_open, timing, flight, CHANNEL_DELAY[CHANNEL])
        self.idle_ahead = round((self.first_bit - timing["preamble_start_s"]) / UI)
        self.wire = "0" * self.idle_ahead + data + "0" * round(TAIL / UI)
        self.strobe = strobe_wire(timing, len(self.wire))

    def transistors(self, point):
        folder = self.out / point["point"]
        corner = point["corner"]
        body = lane_body(folder, self.setup, self.pattern_file, point["codes"], self.gate_open, self.stop)
        deck = corner.deck("lane", f"galena margin scan point {point['point']}, {CHANNEL} channel, "
                           f"{self.setup['mode']} mode, {corner.name}", body)
        result = {"cpu_s": None}
        try:
            text = corner.ngspice(deck, "lane_end")
        finally:
            result["cpu_s"] = corner.cpu.get("lane")
        reached = float(re.search(r"lane_end\s+([-+0-9.eE]+)", text).group(1))
        if reached < self.stop * 0.999:
            raise BenchError(f"{point['point']}: lane transient stopped at {reached:.3e} s of {self.stop:.3e} s")

        raw = folder / "lane.raw"
        bits = figures(meas("bits", "--raw", raw, "--clk", "clk", "--div2", "div2", "--div4", "div4",
                            "--even", "e0,e1,e2,e3", "--odd", "o0,o1,o2,o3", "--slot-map", SLOT_MAP,
                            "--state-delay", STATE_DELAY, "--vdd", corner.vdd, "--sent", self.wire,
                            "--from", self.gate_open))
        for name in ("errors", "bits", "first_bit"):
            if name not in bits:
                raise BenchError(f"{point['point']}: galena-meas bits printed no {name}")
        first, compared = int(bits["first_bit"]), int(bits["bits"])
        data_end = self.idle_ahead + len(self.data)
        result.update({"errors": int(bits["errors"]), "compared": compared,
                       "data_bits": max(0, min(first + compared, data_end) - max(first, self.idle_ahead))})

        # the eye of a point far off centre may not be measurable; its errors stand on their own
        window_from = self.first_bit + self.setup["delay"]
        window_to = self.first_bit + len(self.data) * UI + self.setup["delay"]
        try:
            eye = figures(meas("eye", "--raw", raw, "--pos", "rxp", "--neg", "rxn", "--ui", UI,
                               "--from", window_from, "--to", window_to, "--bits", self.wire))
            result["eye_height_mv"] = eye.get("eye_height_mv")
            result["eye_width_ui"] = eye.get("eye_width_ui")
        except BenchError as error:
            log(f"{point['point']}: eye not measured ({error})")
        return result

    def model(self, point):
        vref, dqs_vref, quarter, deskew = point["codes"]
        start = self.timing["preamble_start_s"]
        text = tool(MODEL, "read", "--params", self.params_file, "--channel", CHANNEL, "--mode", self.setup["mode"],
                    "--dq", self.wire, "--dqs", self.strobe, "--gate-open", self.gate_open - start,
                    "--gate-close", self.stop - start, "--dq-vref", vref, "--dqs-vref", dqs_vref,
                    "--quarter", quarter, "--deskew", deskew)
        samples = figures(text)
        count = int(samples.get("samples", 0))
        received = [int(samples[f"sample{k}_bit"]) for k in range(count)]
        errors, _ = align_errors(received, [int(bit) for bit in self.wire])
        return {"model_errors": errors, "model_compared": count}


def report_point(point):
    vref, dqs_vref, quarter, deskew = point["codes"]
    eye = ""
    if point.get("eye_height_mv") is not None:
        eye = f", eye {point['eye_height_mv']:.1f} mV {point['eye_width_ui']:.3f} UI"
    errors = point.get("errors")
    lane_part = (f"lane {errors} errors in {point['compared']} bits compared ({point['data_bits']} data bits)"
                 if errors is not None else f"lane failed ({point.get('failure')})")
    print(f"{point['point']}: vref {vref}, dqs vref {dqs_vref}, q {quarter}, deskew {deskew}, "
          f"lag {point['lag'] * 1e12:.1f} ps ({point['shift'] * 1e12:+.1f} ps), VREF {point['vref_mv']:+.1f} mV; "
          f"{lane_part}{eye}; model {point['model_errors']} errors in {point['model_compared']} bits", flush=True)


def window_text(window, unit):
    if window is None:
        return "none, the trained point has errors"

    def edge(name):
        text = f"{window[name]:+.1f} {unit}"
        return text + " (the scan's end, error-free)" if window[f"{name}_open"] else text
    return (f"{edge('low')} to {edge('high')}, centre {window['centre']:+.1f} {unit}, "
            f"width {window['width']:.1f} {unit}")


def summary(points, blocks_cpu, scan_cpu):
    for axis, key, scale, unit in (("time", "shift", 1e12, "ps"), ("vref", "vref_mv", 1, "mV")):
        chosen = [point for point in points if point["axis"] in ("trained", axis)]
        for source, errors in (("lane", "errors"), ("model", "model_errors")):
            if any(point.get(errors) is None for point in chosen):
                print(f"{source} {axis} window: not found, a point has no error count")
                continue
            pairs = [(0.0 if point["axis"] == "trained" else point[key] * scale, point[errors]) for point in chosen]
            window = error_free_window(pairs)
            print(f"{source} {axis} window: {window_text(window, unit)}")
            if window is not None:
                for name in ("low", "high", "centre", "width"):
                    print(f"{source}_{axis}_{name}_{unit.lower()} = {window[name]:.2f}")
    print(f"block_run_cpu_s = {blocks_cpu:.1f}")
    print(f"scan_cpu_s = {scan_cpu:.1f}")
    print(f"total_cpu_s = {blocks_cpu + scan_cpu:.1f}")


def whole_numbers(text):
    try:
        values = tuple(int(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of whole numbers") from None
    if 0 in values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"'{text}' repeats a step or holds 0, which is the trained point")
    return values


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="margin scan of the lane on transistors against the model")
    parser.add_argument("--blocks", required=True, type=Path, help="run folder of bench model at the corner")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--only", help="comma-separated point names, for a partial scan")
    parser.add_argument("--shifts", type=whole_numbers, default=SHIFTS_PS,
                        help="sampling shifts in ps, comma-separated (--shifts=-22,37)")
    parser.add_argument("--vref-steps", type=whole_numbers, default=VREF_STEPS,
                        help="DQ VREF steps in codes, comma-separated")
    parser.add_argument("--jobs", type=int, default=JOBS)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    if not 1 <= args.jobs <= JOBS:
        raise BenchError(f"--jobs must be 1 to {JOBS}")
    blocks, out = args.blocks.resolve(), args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    scan = Scan(blocks, out)
    blocks_cpu = block_run_cpu(blocks)

    trained = scan.train()
    scan.pattern()
    points = points_of(trained, scan.delays, scan.levels, args.shifts, args.vref_steps)
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {point["point"] for point in points}
        if unknown:
            raise BenchError(f"no point named {', '.join(sorted(unknown))}")
        points = [point for point in points if point["point"] in wanted]
    log(f"trained codes vref {trained[0]}, dqs vref {trained[1]}, q {trained[2]}, deskew {trained[3]}; "
        f"{len(points)} points of {len(scan.data)} bits, {args.jobs} at a time")

    # each Corner reads its folder from the environment, so they are made here, one by one
    for point in points:
        point["corner"] = corner_for(blocks, out / point["point"])

    def run(point):
        try:
            point.update(scan.transistors(point))
        except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
            point["failure"] = str(error)
            point["cpu_s"] = point["corner"].cpu.get("lane")
            log(f"{point['point']}: {error}")
        point.update(scan.model(point))
        report_point(point)
        return point

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        points = list(pool.map(run, points))

    with open(out / "margin_scan.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS, extrasaction="ignore")
        writer.writeheader()
        for point in points:
            row = dict(point)
            row.update({"vref_code": point["codes"][0], "dqs_vref_code": point["codes"][1],
                        "quarter_code": point["codes"][2], "deskew_code": point["codes"][3],
                        "lag_ps": f"{point['lag'] * 1e12:.2f}", "shift_ps": f"{point['shift'] * 1e12:.2f}",
                        "vref_mv": f"{point['vref_mv']:.2f}"})
            writer.writerow(row)

    scan_cpu = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                   for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"lane_cpu_s = {sum(point['cpu_s'] or 0 for point in points):.1f}")
    summary(points, blocks_cpu, scan_cpu)
    failed = [point["point"] for point in points if point.get("errors") is None]
    if failed:
        raise BenchError(f"no lane error count for {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        log(f"margin scan: {error}")
        sys.exit(1)
