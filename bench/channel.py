#!/usr/bin/env python3
"""Bench channels: RLGC ladders with skin-effect and dielectric branches."""

import argparse
import math
import pathlib
import sys
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
DEFAULT_PARAMS = HERE / "channel.toml"
LINES = ("n1", "dq", "n2")


def load(path=DEFAULT_PARAMS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def fit_positive(basis, target):
    """Least squares with every weight kept positive.

    Columns whose weight comes out negative are dropped one at a time, the
    most negative first, which is enough for these smooth, well-spaced poles.
    """
    active = list(range(basis.shape[1]))
    while active:
        weights, *_ = np.linalg.lstsq(basis[:, active], target, rcond=None)
        if (weights >= 0).all():
            full = np.zeros(basis.shape[1])
            full[active] = weights
            return full
        active.pop(int(np.argmin(weights)))
    raise ValueError("no positive fit")


def pole_basis(freqs, poles):
    ratio = freqs[:, None] / poles[None, :]
    return ratio**2 / (1 + ratio**2)


def per_mm(line, ladder):
    """Element values per mm: external L, total C, DC R and the branches."""
    z0 = line["z0_ohm"]
    delay = line["delay_ps_per_mm"] * 1e-12
    low, high = ladder["fit_band_ghz"]
    freqs = np.logspace(math.log10(low * 1e9), math.log10(high * 1e9), 300)

    # skin effect: R-L branches in series, each R in parallel with its L
    rdc = line["rdc_ohm_per_mm"]
    rac = line["rac_ohm_per_mm"]
    skin_poles = np.array(ladder["skin_poles_ghz"]) * 1e9
    excess = np.sqrt(rdc**2 + rac**2 * freqs / 1e9) - rdc
    skin_r = fit_positive(pole_basis(freqs, skin_poles), excess)
    skin = [(r, r / (2 * math.pi * p)) for r, p in zip(skin_r, skin_poles) if r > 0]

    # dielectric loss: R-C branches to ground
    capacitance = delay / z0
    tan_delta = line["tan_delta"]
    dielectric_poles = np.array(ladder["dielectric_poles_ghz"]) * 1e9
    conductance = 2 * math.pi * freqs * capacitance * tan_delta
    dielectric_g = fit_positive(pole_basis(freqs, dielectric_poles), conductance)
    dielectric = [(1 / g, g / (2 * math.pi * p))
                  for g, p in zip(dielectric_g, dielectric_poles) if g > 0]

    return {
        "l": z0 * delay,
        "c": capacitance,
        "rdc": rdc,
        "skin": skin,
        "dielectric": dielectric,
    }


def sections(line, ladder):
    delay = line["length_mm"] * line["delay_ps_per_mm"]
    return max(1, math.ceil(delay / ladder["section_ps"] - 1e-9))


def subckt(name, line, ladder, tags):
    """One ladder of len(tags) lines, the middle one coupled to the others."""
    count = sections(line, ladder)
    length = line["length_mm"] / count
    values = per_mm(line, ladder)
    coupled = len(tags) > 1
    victim = tags[len(tags) // 2] if coupled else None
    neighbours = [tag for tag in tags if tag != victim] if coupled else []
    cm = line["kc"] * values["c"] * length if coupled else 0.0

    if coupled:
        ports = [f"near_{tag}" for tag in tags] + [f"far_{tag}" for tag in tags]
    else:
        ports = ["near", "far"]
    out = [f".subckt {name} {' '.join(ports)} gnd"]

    def node(tag, k):
        if k == 0:
            return f"near_{tag}" if coupled else "near"
        if k == count:
            return f"far_{tag}" if coupled else "far"
        return f"{tag}_{k}"

    for tag in tags:
        out.append(f"* line {tag}")
        ground_c = values["c"] * length
        if coupled:
            ground_c -= cm * (len(neighbours) if tag == victim else 1)

        for k in range(count):
            a, b = node(tag, k), node(tag, k + 1)
            out.append(f"Rdc_{tag}_{k} {a} {tag}_{k}r {values['rdc'] * length:.6g}")
            tail = f"{tag}_{k}s0" if values["skin"] else b
            out.append(f"Lext_{tag}_{k} {tag}_{k}r {tail} {values['l'] * length:.6g}")
            for j, (r, l) in enumerate(values["skin"]):
                left = f"{tag}_{k}s{j}"
                right = b if j == len(values["skin"]) - 1 else f"{tag}_{k}s{j + 1}"
                out.append(f"Rsk{j}_{tag}_{k} {left} {right} {r * length:.6g}")
                out.append(f"Lsk{j}_{tag}_{k} {left} {right} {l * length:.6g}")

        # half shunts at both ends, so each section is a symmetric pi
        for k in range(count + 1):
            share = 0.5 if k in (0, count) else 1.0
            n = node(tag, k)
            out.append(f"Cg_{tag}_{k} {n} gnd {ground_c * share:.6g}")
            for j, (r, c) in enumerate(values["dielectric"]):
                out.append(f"Rdi{j}_{tag}_{k} {n} {tag}_{k}d{j} {r / (length * share):.6g}")
                out.append(f"Cdi{j}_{tag}_{k} {tag}_{k}d{j} gnd {c * length * share:.6g}")

    if coupled:
        out.append("* coupling to the victim")
        for tag in neighbours:
            for k in range(count):
                out.append(f"K{tag}_{k} Lext_{tag}_{k} Lext_{victim}_{k} {line['kl']:.6g}")
            for k in range(count + 1):
                share = 0.5 if k in (0, count) else 1.0
                out.append(f"Cm_{tag}_{k} {node(tag, k)} {node(victim, k)} {cm * share:.6g}")

        # the outer pair couples through the victim's field only, taken as kl squared
        first, last = neighbours
        for k in range(count):
            out.append(f"K{first}{last}_{k} Lext_{first}_{k} Lext_{last}_{k} {line['kl'] ** 2:.6g}")

    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def write(folder, params=None):
    params = params or load()
    ladder = params["ladder"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = ["* bench channels from channel.toml"]
    for kind in ("long", "short"):
        line = params[kind]
        text.append(subckt(f"channel_{kind}", line, ladder, LINES))
        text.append(subckt(f"channel_{kind}_single", line, ladder, ("line",)))
    path = folder / "channels.sp"
    path.write_text("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for channels.sp")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS))
    args = parser.parse_args(argv)
    path = write(args.out, load(args.params))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
