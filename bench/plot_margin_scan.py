#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def number(text):
    return float(text) if text not in ("", None) else None


def main():
    parser = argparse.ArgumentParser(description="errors against sampling shift and VREF from a margin scan")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    with open(args.csv, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{args.csv}: no points")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    for axis, (name, key, label) in zip(axes, (("time", "shift_ps", "sampling shift (ps)"),
                                               ("vref", "vref_mv", "DQ VREF shift (mV)"))):
        chosen = sorted((row for row in rows if row["axis"] in ("trained", name)), key=lambda row: float(row[key]))
        x = [float(row[key]) for row in chosen]
        lane = [(value, number(row["errors"])) for value, row in zip(x, chosen) if number(row["errors"]) is not None]
        model = [(value, number(row["model_errors"])) for value, row in zip(x, chosen)]
        if lane:
            axis.plot(*zip(*lane), "o-", color="tab:blue", label="transistors (lane)")
        failed = [value for value, row in zip(x, chosen) if number(row["errors"]) is None]
        if failed:
            axis.plot(failed, [0] * len(failed), "x", color="tab:red", label="lane run failed")
        axis.plot(*zip(*model), "s--", color="tab:orange", markerfacecolor="none", label="model")
        axis.set_xlabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("errors in the bits compared")
    axes[0].legend(fontsize=8)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
