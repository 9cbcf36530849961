#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Eye diagram of the receiver output from a galena-meas dump.")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--ui", type=float, default=100e-12)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    rows = np.loadtxt(args.csv, delimiter=",", skiprows=1)
    if rows.ndim != 2 or rows.shape[1] < 3 or rows.shape[0] < 100:
        raise SystemExit(f"{args.csv}: expected time and two outputs over at least 100 points")
    time = rows[:, 0] - rows[0, 0]
    diff = (rows[:, 1] - rows[:, 2]) * 1e3

    # two UIs a trace, cut where the phase wraps
    span = 2 * args.ui
    phase = np.mod(time, span) / args.ui
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for piece_phase, piece_diff in zip(np.split(phase, breaks), np.split(diff, breaks)):
        axes.plot(piece_phase, piece_diff, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
