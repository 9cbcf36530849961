#!/usr/bin/env python3
"""Plot of the channels' loss and far-end crosstalk from the bench's AC run."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_raw(path):
    """Vectors of the first plot in an ngspice raw file, binary or ASCII."""
    data = pathlib.Path(path).read_bytes()
    names, points, complex_ = [], 0, False
    position = 0
    while True:
        end = data.index(b"\n", position)
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_ = "complex" in value.lower()
        elif key == "no. points":
            points = int(value)
        elif key == "no. variables":
            names = [None] * int(value)
        elif key == "variables":
            for k in range(len(names)):
                end = data.index(b"\n", position)
                names[k] = data[position:end].decode().split()[1].lower()
                position = end + 1
        elif key in ("binary", "values"):
            break

    width = 2 if complex_ else 1
    count = points * len(names) * width
    if key == "binary":
        values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    else:
        tokens = data[position:].decode().replace(",", " ").split()
        per_point = 1 + len(names) * width
        rows = np.array(tokens[:points * per_point], dtype=float).reshape(points, per_point)
        values = rows[:, 1:]
    table = np.asarray(values).reshape(points, len(names) * width)
    if complex_:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, k] for k, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "channel")) / "ac.raw"
    parser.add_argument("--ac", default=str(default))
    parser.add_argument("--out", default=str(ROOT / "doc" / "channel_loss.png"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = read_raw(args.ac)
    freq = vectors["frequency"].real
    keep = freq <= 20e9
    ghz = freq[keep] / 1e9

    def s21_db(prefix):
        gain = vectors[f"v({prefix}_far)"] / vectors[f"v({prefix}_src)"]
        return 20 * np.log10(np.abs(2 * gain[keep]) + 1e-30)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(ghz, s21_db("long"), label="long channel S21")
    axis.plot(ghz, s21_db("short"), label="short channel S21")
    axis.plot(ghz, s21_db("fext1"), "--", label="long FEXT, neighbour 1")
    axis.plot(ghz, s21_db("fext2"), ":", label="long FEXT, neighbour 2")
    axis.axvline(5, color="grey", linewidth=0.8)
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB, 40 ohm ports)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
