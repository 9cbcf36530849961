#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Bathtub from the link model's statistical eye.")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--ui", type=float, default=100e-12)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    rows = np.loadtxt(args.csv, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[1] != 2 or rows.shape[0] < 10:
        raise SystemExit(f"{args.csv}: expected phase and BER over at least 10 points")
    phase = rows[:, 0] / args.ui
    ber = np.clip(rows[:, 1], 1e-40, 1)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.semilogy(phase, ber, color="tab:blue")
    axes.axhline(1e-12, color="tab:red", linewidth=0.8, linestyle="--", label="1e-12")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
