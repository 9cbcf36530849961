#!/usr/bin/env python3
import os
import sys
from pathlib import Path

OUTPUTS = ["qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3"]
NAMES = {"qe0": "even0", "qe1": "even1", "qe2": "even2", "qe3": "even3",
         "qo0": "odd0", "qo1": "odd1", "qo2": "odd2", "qo3": "odd3"}
RUNS = ["demux_timing_small.txt", "demux_timing_large.txt"]

# changes before this are the divider's start after power-up; div4 edges count from one period earlier
SETTLE = 1.5e-9
CLOCK_LEAD = 0.8e-9
# an edge this close to the end of the run may not have finished
TAIL = 50e-12
MIN_CHANGES = 4


class TimingError(Exception):
    pass


def read_waveforms(path):
    """{name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error}") from None
    if not lines:
        raise TimingError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise TimingError(f"{path}: the first line is not a header starting with time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise TimingError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TimingError(f"{path}:{number}: not a number in {line!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise TimingError(f"{path} holds fewer than two time points")
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in columns.items()}


def crossings(time, values, level):
    """(time, rising) of every crossing of level, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            found.append((time[k - 1] + share * (time[k] - time[k - 1]), after > before))
    return found


def transitions(time, values, supply, start):
    """(time at 50%, rising, 10 to 90% transition time) of every edge from start to the end less TAIL."""
    middle = [(at, rising) for at, rising in crossings(time, values, 0.5 * supply) if start <= at <= time[-1] - TAIL]
    low = crossings(time, values, 0.1 * supply)
    high = crossings(time, values, 0.9 * supply)
    edges = []
    for at, rising in middle:
        start = [t for t, up in (low if rising else high) if up == rising and t <= at]
        end = [t for t, up in (high if rising else low) if up == rising and t >= at]
        if not start or not end:
            raise TimingError(f"an edge at {at * 1e12:.1f} ps does not swing from rail to rail")
        edges.append((at, rising, end[0] - start[-1]))
    return edges


def last_before(times, at):
    earlier = [t for t in times if t <= at]
    return earlier[-1] if earlier else None


def measure(columns):
    """{output: (delays after div4 rising, delays after div4 falling, transition times)}, div4 edges and transition times."""
    for name in ["time", "vdd", "div4", *OUTPUTS]:
        if name not in columns:
            raise TimingError(f"no waveform {name}")
    time = columns["time"]
    supply = sum(columns["vdd"]) / len(columns["vdd"])
    if supply <= 0:
        raise TimingError("the supply is not positive")
    clock = transitions(time, columns["div4"], supply, SETTLE - CLOCK_LEAD)
    rises = [at for at, rising, _ in clock if rising]
    falls = [at for at, rising, _ in clock if not rising]
    found = {}
    for name in OUTPUTS:
        after_rise, after_fall, slews = [], [], []
        for at, _, slew in transitions(time, columns[name], supply, SETTLE):
            rise, fall = last_before(rises, at), last_before(falls, at)
            if rise is None or fall is None:
                raise TimingError(f"{name} changes at {at * 1e12:.1f} ps before div4 has both edges")
            after_rise.append(at - rise)
            after_fall.append(at - fall)
            slews.append(slew)
        if len(after_rise) < MIN_CHANGES:
            raise TimingError(f"{name} changes {len(after_rise)} times after {SETTLE * 1e9:g} ns, fewer than {MIN_CHANGES}")
        found[name] = (after_rise, after_fall, slews)
    settled = [edge for edge in clock if edge[0] >= SETTLE]
    settled_rises = [at for at, rising, _ in settled if rising]
    if len(settled_rises) < 2:
        raise TimingError("div4 rises fewer than two times after the start")
    periods = [b - a for a, b in zip(settled_rises, settled_rises[1:])]
    return found, periods, [slew for _, _, slew in settled]


def figures(runs):
    """Worst figures over every run, in ps, as printed lines."""
    merged = {name: ([], [], []) for name in OUTPUTS}
    periods, clock_slews = [], []
    for columns in runs:
        found, period, slew = measure(columns)
        for name in OUTPUTS:
            for into, values in zip(merged[name], found[name]):
                into.extend(values)
        periods.extend(period)
        clock_slews.extend(slew)
    lines = []
    for name in OUTPUTS:
        after_rise, after_fall, slews = merged[name]
        label = NAMES[name]
        lines += [f"{label}_after_rise_min_ps = {min(after_rise) * 1e12:.2f}",
                  f"{label}_after_rise_max_ps = {max(after_rise) * 1e12:.2f}",
                  f"{label}_after_fall_min_ps = {min(after_fall) * 1e12:.2f}",
                  f"{label}_after_fall_max_ps = {max(after_fall) * 1e12:.2f}",
                  f"{label}_changes = {len(after_rise)}",
                  f"{label}_transition_ps = {max(slews) * 1e12:.2f}"]
    lines += [f"div4_period_min_ps = {min(periods) * 1e12:.2f}",
              f"div4_period_max_ps = {max(periods) * 1e12:.2f}",
              f"div4_transition_ps = {max(clock_slews) * 1e12:.2f}"]
    return lines


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures([read_waveforms(folder / run) for run in RUNS])
    except TimingError as error:
        print(f"demux_timing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
