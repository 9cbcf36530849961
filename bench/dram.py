#!/usr/bin/env python3
"""Bench DRAM driver for DQ, DQS and the two neighbours, as a SPICE include."""

import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "bin" / "galena-meas"

SOURCE_OHM = 40
PAD_F = 200e-15
BURST = 16
# read preamble: static low, then four toggling strobe cycles ahead of bit 0; after a long idle
# the long channel leaves the first pulses too small to pass the strobe gate at ss
PREAMBLE_TOGGLES = 4
NEIGHBOUR_SEEDS = {"n1": 0x1D3B, "n2": 0x6A55}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"bad time '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def prbs15(count, seed):
    """x^15 + x^14 + 1 from a given state, for the neighbours."""
    state, bits = seed & 0x7FFF, []
    if state == 0:
        raise ValueError("PRBS15 seed must not be zero")
    for _ in range(count):
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
        bits.append(feedback)
    return bits


def dq_bits(count, meas=MEAS):
    """The measurement tool's PRBS7, so that the bits sent and the bits checked are one sequence."""
    meas = pathlib.Path(meas)
    if not meas.exists():
        raise RuntimeError(f"{meas} is missing; run make first")
    done = subprocess.run([str(meas), "prbs7", "--bits", str(count)], capture_output=True, text=True)
    text = done.stdout.strip()
    if done.returncode != 0 or len(text) != count or set(text) - {"0", "1"}:
        raise RuntimeError(f"{meas} prbs7 failed: {done.stderr.strip() or text[:40]}")
    return [int(c) for c in text]


def levels_to_pwl(changes, edge):
    """(time, level) steps to PWL corners, each ramp centred on its time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, target in changes:
        if target == level:
            continue
        points.append((time - edge / 2, level))
        points.append((time + edge / 2, target))
        level = target
    return points


def data_changes(bits, first, ui, swing):
    changes = [(first + k * ui, swing * bit) for k, bit in enumerate(bits)]
    changes.append((first + len(bits) * ui, 0.0))
    return changes


def strobe_changes(count, first, ui, swing, toggles=PREAMBLE_TOGGLES):
    # toggling cycles at the end of the preamble, the bursts, then one postamble cycle
    changes = []
    for cycle in range(toggles, 0, -1):
        changes += [(first - 2 * cycle * ui, swing), (first - (2 * cycle - 1) * ui, 0.0)]
    for k in range(count):
        changes.append((first + k * ui, swing if k % 2 == 0 else 0.0))
    end = first + count * ui
    changes += [(end, swing), (end + ui, 0.0)]
    return changes


def source(name, points):
    pairs = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"Vdram_{name} dram_{name}_src 0 pwl(\n" + "\n".join(lines) + ")\n"


def build(start, bursts, preamble_cycles, ui=100e-12, edge=20e-12, swing=0.5, bits=None,
          meas=MEAS):
    if preamble_cycles < PREAMBLE_TOGGLES + 1:
        raise ValueError(f"the preamble needs a static cycle ahead of its {PREAMBLE_TOGGLES} toggling cycles")
    if edge <= 0 or edge >= ui:
        raise ValueError("the edge must be shorter than the UI")
    if start <= edge / 2:
        raise ValueError("the start must leave room for the first half edge")
    count = bursts * BURST
    bits = list(bits) if bits is not None else dq_bits(count, meas)
    if len(bits) != count:
        raise ValueError(f"{len(bits)} DQ bits given for {bursts} bursts of {BURST}")

    first = start + 2 * preamble_cycles * ui
    lanes = {
        "dq": data_changes(bits, first, ui, swing),
        "dqs": strobe_changes(count, first, ui, swing),
    }
    neighbours = {name: prbs15(count, seed) for name, seed in NEIGHBOUR_SEEDS.items()}
    for name, pattern in neighbours.items():
        lanes[name] = data_changes(pattern, first, ui, swing)

    text = []
    for name in ("dq", "dqs", "n1", "n2"):
        text.append(source(name, levels_to_pwl(lanes[name], edge)))
        text.append(f"Rdram_{name} dram_{name}_src dram_{name} {SOURCE_OHM}\n")
        text.append(f"Cdram_{name} dram_{name} 0 {PAD_F:.6g}\n")

    timing = {
        "preamble_start_s": start,
        "first_bit_s": first,
        "ui_s": ui,
        "bits": count,
        "bursts": bursts,
        "preamble_cycles": preamble_cycles,
        "preamble_toggles": PREAMBLE_TOGGLES,
        "last_strobe_fall_s": first + (count + 1) * ui,
        "postamble_end_s": first + (count + 2) * ui,
        "edge_s": edge,
        "swing_v": swing,
        "dq_bits": "".join(str(b) for b in bits),
        "neighbour_bits": {name: "".join(str(b) for b in p) for name, p in neighbours.items()},
        "neighbour_seeds": NEIGHBOUR_SEEDS,
    }
    return "".join(text), timing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="SPICE include to write")
    parser.add_argument("--start", type=seconds, required=True, help="start of the preamble")
    parser.add_argument("--bursts", type=int, default=8)
    parser.add_argument("--preamble-cycles", type=int, default=5)
    parser.add_argument("--ui", type=seconds, default=100e-12)
    parser.add_argument("--edge", type=seconds, default=20e-12)
    parser.add_argument("--swing", type=float, default=0.5, help="open-circuit swing in volts")
    parser.add_argument("--bits", help="DQ bits in place of the PRBS7, as 0 and 1")
    parser.add_argument("--meas", default=str(MEAS))
    args = parser.parse_args(argv)

    bits = None
    if args.bits is not None:
        if set(args.bits) - {"0", "1"}:
            parser.error("--bits takes only 0 and 1")
        bits = [int(c) for c in args.bits]
    try:
        text, timing = build(args.start, args.bursts, args.preamble_cycles, args.ui, args.edge,
                             args.swing, bits, args.meas)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"dram.py: {error}")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    tidy = {key: float(f"{value:.12g}") if isinstance(value, float) else value
            for key, value in timing.items()}
    out.with_suffix(".json").write_text(json.dumps(tidy, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
