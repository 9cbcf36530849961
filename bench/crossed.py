#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

The locked corners tie slow devices to hot, low supply and high R and C, and fast devices to
cold, high supply and low R and C. These runs cross them: slow devices cold, fast devices hot at
the low supply, and the passive spread against the devices. The decks are run as they stand, with
the crossing's models and params placed after their own so that they take effect, one ngspice
process at a time.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"

CROSSINGS = {
    "ss_cold": {"process": "SS", "vdd": 0.665, "temp": -40, "res_scale": 1.15, "cap_scale": 1.15},
    "ff_hot_low": {"process": "FF", "vdd": 0.665, "temp": 125, "res_scale": 0.85, "cap_scale": 0.85},
    "ss_low_rc": {"process": "SS", "vdd": 0.665, "temp": 125, "res_scale": 0.85, "cap_scale": 0.85},
    "ff_high_rc": {"process": "FF", "vdd": 0.735, "temp": -40, "res_scale": 1.15, "cap_scale": 1.15},
}

# limits are the specification's where a locked row names the figure, the project's rows for the
# receiver, and zero misses for the benches that count their own
BENCHES = {
    "term_rl.sp": {"rl_min_db": (12, None)},
    "vref_dac_levels.sp": {"span_low_mv": (None, 40), "span_high_mv": (210, None), "lsb_min_mv": (0, None),
                           "lsb_max_mv": (None, None)},
    "rx_ac.sp": {"peak_long_db": (5, None), "peak_short_db": (-3, 1), "dc_gain_db": (12, None),
                 "ch_compression_db": (None, 1), "peak_long_ghz": (4, 6.5)},
    "deskew.sp": {"step_max_ps": (None, 6), "range_ps": (50, None)},
    "strobe_tb.sp": {"runts": (0, 0), "problems": (0, 0)},
    "demux_tb.sp": {"errors": (0, 0), "unread": (0, 0), "held_errors": (0, 0)},
    # q must have settled before the demux's slot latch closes, about 100 ps after the edge
    "sampler_tb.sp": {"delay_rise": (None, 100e-12), "delay_fall": (None, 100e-12), "q_high": (0.5, None),
                      "q_low": (None, 0.1)},
}

# figures, and .meas results with their trig and targ times behind them
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
                    r"(?:\s+(?:targ|trig|at|from|to)=.*)?\s*$")


def compose(deck_text, crossing):
    lines = deck_text.splitlines()
    body = [f"{lines[0]} ({crossing['process'].lower()}, {crossing['vdd']} V, {crossing['temp']} C, "
            f"R and C x{crossing['res_scale']})",
            f".include {MODELS / 'ngspice' / ('7nm_' + crossing['process'] + '.pm')}"]
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include") and ".pm" in lowered:
            continue
        if lowered.startswith(".temp"):
            continue
        if lowered.startswith(".end") and not lowered.startswith(".endc"):
            continue
        body.append(line.replace("../spice/", f"{ROOT}/spice/"))
    body += [f".temp {crossing['temp']}",
             f".param vdd={crossing['vdd']}",
             f".param res_scale={crossing['res_scale']}",
             f".param cap_scale={crossing['cap_scale']}",
             ".param cwire=1.5e-16", ".end"]
    return "\n".join(body) + "\n"


def run(deck, crossing_name, folder):
    crossing = CROSSINGS[crossing_name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")
    path = folder / deck
    path.write_text(compose((ROOT / "bench" / deck).read_text(), crossing))
    started = time.process_time()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (deck + ".log")).write_text(log)
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    problems = []
    if done.returncode != 0:
        problems.append(f"ngspice exited {done.returncode}")
    for bad in ("Timestep too small", "simulation(s) aborted", "Error:", "Transient op failed"):
        if bad in log:
            problems.append(f"'{bad}' in the log")
    for name, (low, high) in BENCHES[deck].items():
        if name not in values:
            problems.append(f"no {name}")
        elif (low is not None and values[name] < low) or (high is not None and values[name] > high):
            problems.append(f"{name} = {values[name]:g} outside [{low}, {high}]")
    return values, problems, time.process_time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    args = parser.parse_args(argv)
    failed = 0
    for deck in args.bench or list(BENCHES):
        for name in args.crossing or list(CROSSINGS):
            values, problems, _ = run(deck, name, Path(args.out) / name / Path(deck).stem)
            shown = ", ".join(f"{key} {value:.4g}" for key, value in values.items() if key in BENCHES[deck])
            status = "works" if not problems else "MISS: " + "; ".join(problems)
            print(f"{deck} at {name}: {shown} -> {status}", flush=True)
            failed += bool(problems)
    print(f"{failed} runs missed or failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
