#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("dwell", "step", "field", "code", "bit", "pass_even", "pass_odd")
STEPS = {0: "strobe centring", 1: "VREF search", 2: "deskew", 3: "duty trim", 4: "VREF re-centre",
         5: "alignment", 6: "isolated VREF"}


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(missing)}")
        rows = [{name: row[name] for name in COLUMNS} for row in reader]
    if not rows:
        raise SystemExit(f"{path}: no dwells")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Training trace: code against dwell, pass and fail per bit and phase.")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    rows = read_trace(args.csv)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.5), dpi=80, sharex=True)
    for axis, phase in zip(axes, ("even", "odd")):
        for passed, colour, label in ((1, "tab:green", "pass"), (0, "tab:red", "fail")):
            dwell = [int(r["dwell"]) for r in rows if int(r[f"pass_{phase}"]) == passed]
            # bits spread a little about their code so that all sixteen stay visible
            code = [int(r["code"]) + (int(r["bit"]) - 7.5) * 0.03
                    for r in rows if int(r[f"pass_{phase}"]) == passed]
            axis.scatter(dwell, code, s=1.5, color=colour, label=label, linewidths=0)
        axis.set_ylabel(f"code ({phase} phase)")
        axis.grid(True, linewidth=0.3)
    for step, name in STEPS.items():
        dwells = [int(r["dwell"]) for r in rows if int(r["step"]) == step]
        if dwells:
            for axis in axes:
                axis.axvline(min(dwells), color="grey", linewidth=0.5)
            axes[0].text(min(dwells), 66, name, fontsize=7, rotation=60, va="bottom")
    axes[0].set_ylim(-2, 64)
    axes[1].set_ylim(-2, 64)
    axes[1].set_xlabel("dwell")
    axes[0].legend(loc="lower right", fontsize=7, markerscale=4)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
