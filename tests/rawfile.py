import struct
from pathlib import Path

import numpy as np

KINDS = {"time": "time", "frequency": "frequency"}


def _kind(name):
    if name in KINDS:
        return KINDS[name]
    return "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"


def header(names, points, plot, complex_, title="synthetic"):
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plot}",
        f"Flags: {'complex' if complex_ else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\t{_kind(name)}" for k, name in enumerate(names)]
    return "\n".join(lines) + "\n"


# one plot as bytes; vectors maps names to arrays, the scale first
def encode(vectors, plot="Transient Analysis", binary=True, title="synthetic"):
    names = list(vectors)
    data = [np.asarray(vectors[name]) for name in names]
    points = len(data[0])
    if any(len(column) != points for column in data):
        raise ValueError("vectors differ in length")
    complex_ = any(np.iscomplexobj(column) for column in data)
    text = header(names, points, plot, complex_, title)
    if binary:
        body = bytearray()
        for p in range(points):
            for column in data:
                if complex_:
                    value = complex(column[p])
                    body += struct.pack("<dd", value.real, value.imag)
                else:
                    body += struct.pack("<d", float(column[p]))
        return (text + "Binary:\n").encode() + bytes(body)
    rows = []
    for p in range(points):
        for k, column in enumerate(data):
            if complex_:
                value = complex(column[p])
                item = f"{value.real:.15e},{value.imag:.15e}"
            else:
                item = f"{float(column[p]):.15e}"
            rows.append((f" {p}\t" if k == 0 else "\t") + item)
        rows.append("")
    return (text + "Values:\n" + "\n".join(rows) + "\n").encode()


def write(path, vectors, plot="Transient Analysis", binary=True):
    path = Path(path)
    path.write_bytes(encode(vectors, plot, binary))
    return path


# time and value arrays from the corners (t, v) of a piecewise-linear waveform
def pwl(points):
    t = np.array([p[0] for p in points], dtype=float)
    v = np.array([p[1] for p in points], dtype=float)
    return t, v
