#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

from model_bench import (DRAM_SOURCE, DRAM_SWING, TERM_CODE, BenchError, Corner, block_figures, code_pins,
                         code_sources, flip_point, log, read_raw)

# threshold mismatch: A_VT over the root of the gate area, one fin 2 hfin + tfin wide
AVT = 1.2e-3 * 1e-6
FIN_WIDTH = 70.5e-9
LENGTH = 21e-9
SEEDS = 20
MISMATCHED = {"xrx": "rx", "xbias": "rx_bias", "xs_even": "sampler", "xs_odd": "sampler"}

# known-answer run: the pad-side input device of the receiver alone
CHECK_DEVICE = ("xrx", "nin1p")
CHECK_SHIFT = 10e-3
CHECK_TOLERANCE = 1e-3

PERIOD = 200e-12
FIRST_EDGE = 300e-12
STAIR_LEAD = 50e-12
STAIR_EDGE = 2e-12
POLARITY = 20e-3
SETTLE = 2
# staircases around the receiver's own zero: fine first, then wide and fine again around a flip outside it
FINE_HALF = 6e-3
FINE_STEP = 0.5e-3
WIDE_HALF = 48e-3
WIDE_STEP = 3e-3
# the receiver's zero is searched for over more than the DAC's span
DC_TOP = 0.35
DC_STEP = 4e-3


def sigma_of(fins):
    return AVT / math.sqrt(fins * FIN_WIDTH * LENGTH)


def devices_of(netlist_text, cells):
    """Transistor names and fin counts of each listed subcircuit, in netlist order."""
    found = {}
    current = None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower() if len(fields) > 1 and fields[1].lower() in cells else None
            if current:
                found[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("n"):
            match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
            if not match:
                raise BenchError(f"device {fields[0]} in {current} has no nfin")
            found[current].append((keyword, int(match.group(1))))
    missing = [cell for cell in cells if not found.get(cell)]
    if missing:
        raise BenchError(f"the netlist has no transistors for {', '.join(missing)}")
    return found


def draw(devices, seed):
    """One seed's threshold shifts, a normal draw per device scaled by its own sigma."""
    generator = np.random.default_rng(seed)
    shifts = {}
    for instance, cell in MISMATCHED.items():
        for name, fins in devices[cell]:
            shifts[(instance, name)] = float(generator.standard_normal()) * sigma_of(fins)
    return shifts


def stair_levels(half, step):
    count = int(round(2 * half / step))
    return -half + step * np.arange(count + 1)


def stair_source(levels):
    """PWL around 0: the polarity pair, then one level a cycle, each from 50 ps before its even edge.

    The receiver peaks, so the first level is held for two more cycles after the pair's large
    steps before any decision on it counts.
    """
    plan = np.concatenate([[POLARITY, -POLARITY], [levels[0]] * SETTLE, levels])
    points = [(0.0, 0.0)]
    for k, level in enumerate(plan):
        start = FIRST_EDGE + k * PERIOD - STAIR_LEAD
        points += [(start - STAIR_EDGE / 2, points[-1][1]), (start + STAIR_EDGE / 2, level)]
    stop = FIRST_EDGE + (len(plan) + 1) * PERIOD
    return "PWL(" + " ".join(f"{time:.5e} {level:.7f}" for time, level in points) + ")", stop, len(plan)


def crossings(time, wave, level):
    rising = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[rising] + (level - wave[rising]) * (time[rising + 1] - time[rising]) \
        / (wave[rising + 1] - wave[rising])


def decisions_of(time, clock, q, half, cycles, first):
    """Each cycle's decision, read just ahead of the sampler's next clock edge."""
    edges = crossings(time, clock, half)
    edges = edges[edges > first - PERIOD / 4]
    if len(edges) < cycles:
        raise BenchError(f"{len(edges)} clock edges for {cycles} cycles")
    reads = edges[:cycles] + PERIOD - 10e-12
    if reads[-1] > time[-1]:
        raise BenchError("the run ends before the last decision")
    return np.interp(reads, time, q) > half


def trip_levels(decisions, levels):
    """A sampler's flip level on the staircase, after the polarity pair; None if outside it."""
    if decisions[0] == decisions[1]:
        raise BenchError(f"the same decision for {POLARITY * 1e3:.0f} mV either way")
    # the first level of the pair is VREF high, so it reads 0 when the pad is above VREF
    low_vref = decisions[1]
    return flip_point(levels, decisions[2 + SETTLE:] == low_vref)


def train(levels_v, trip_even, trip_odd):
    """Flip code of each sampler, and the DQ's code at the middle of the two flips.

    A flip beyond the DAC's span leaves training at the end code, and the residual shows it.
    """
    levels_v = np.asarray(levels_v)
    if np.any(np.diff(levels_v) <= 0):
        raise BenchError("the DAC levels do not rise with the code")

    def flip_code(trip):
        above = np.nonzero(levels_v > trip)[0]
        return int(above[0]) if len(above) else len(levels_v) - 1

    middle = (trip_even + trip_odd) / 2
    code = int(np.argmin(np.abs(levels_v - middle)))
    return flip_code(trip_even), flip_code(trip_odd), code


def residuals(levels_v, code, trips, ratio):
    """Each sampler's pad-referred offset with VREF at the trained code's level."""
    return [ratio * (levels_v[code] - trip) for trip in trips]


def deck_body(corner, shifts, stair):
    alters = "\n".join(f"alter @n.{instance}.{name}[delvtrand] = {shift:.6e}"
                       for (instance, name), shift in sorted(shifts.items()))
    return f"""
Vsupply vdd 0 {{vdd}}

* pad at the DRAM's mean level through its 40 ohm source, termination at code {TERM_CODE}
Vpad src 0 {DRAM_SWING / 2}
Rpad src pad {DRAM_SOURCE}
xterm pad {code_pins("t", 4)} vdd 0 term
{code_sources("t", TERM_CODE, 4)}

* vref: the dc level of the training code plus the bench's staircase, through 100 ohm
Vbase base 0 0
Vstair vstep base {stair}
Rvref vstep vref 100

xbias nbias pbias vdd 0 rx_bias
xrx pad vref rxp rxn vdd nbias pbias vdd 0 rx
xs_even rxp rxn clk qe qeb vdd 0 sampler
xs_odd rxp rxn clkb qo qob vdd 0 sampler
Cqe qe 0 {{1.5e-15*cap_scale}}
Cqo qo 0 {{1.5e-15*cap_scale}}
Cqeb qeb 0 {{cwire*cap_scale}}
Cqob qob 0 {{cwire*cap_scale}}

* clocks, each through two inverters, odd half a cycle after even
Vsquare square 0 pulse(0 {{vdd}} {FIRST_EDGE - 7.5e-12:.4e} 15p 15p 85p {PERIOD:.4e})
Vsquareb squareb 0 pulse(0 {{vdd}} {FIRST_EDGE + PERIOD / 2 - 7.5e-12:.4e} 15p 15p 85p {PERIOD:.4e})
Nevap clkd square vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nevan clkd square 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nevbp clk clkd vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Nevbn clk clkd 0 0 nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Nodap clkbd squareb vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nodan clkbd squareb 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nodbp clkb clkbd vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Nodbn clkb clkbd 0 0 nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_clkd clkd 0 {{cwire*cap_scale}}
Cw_clk clk 0 {{cwire*cap_scale}}
Cw_clkbd clkbd 0 {{cwire*cap_scale}}
Cw_clkb clkb 0 {{cwire*cap_scale}}

.control
{alters}
"""


def sweep_control(name):
    """The pad's level, then the receiver's output against vref over more than the DAC's span."""
    return f"""op
let padmean = v(pad)
echo pad_v $&padmean
set filetype=ascii
dc vbase 0 {DC_TOP} {DC_STEP}
write {name}.raw v(rxp) v(rxn)
echo sweep_end
.endc"""


def gain_control(zero):
    """Gains from vref and from the pad at the zero; every op opens a new plot, so results go by variable."""
    return f"""alter @vbase[dc] = {zero:.7f}
op
let d0 = v(rxp) - v(rxn)
set d0 = "$&d0"
let p0 = v(pad)
set p0 = "$&p0"
alter @vbase[dc] = {zero + 1e-3:.7f}
op
let d1 = v(rxp) - v(rxn)
set d1 = "$&d1"
alter @vbase[dc] = {zero:.7f}
alter @vpad[dc] = {DRAM_SWING / 2 + 4e-3}
op
let d2 = v(rxp) - v(rxn)
let p2 = v(pad)
alter @vpad[dc] = {DRAM_SWING / 2}
let vref_gain = ($d0 - $d1)/1m
let pad_gain = (d2 - $d0)/(p2 - $p0)
echo vref_gain $&vref_gain
echo pad_gain $&pad_gain
"""


def zero_of(vref, difference):
    """Where the output difference falls through zero as vref rises, nearest the middle; None if nowhere."""
    vref, difference = np.asarray(vref, dtype=float), np.asarray(difference, dtype=float)
    if len(vref) < 2 or len(vref) != len(difference) or np.any(np.diff(vref) <= 0):
        raise BenchError("the receiver's dc sweep is garbled")
    falling = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if len(falling) == 0:
        return None
    crossings = vref[falling] + difference[falling] * (vref[falling + 1] - vref[falling]) \
        / (difference[falling] - difference[falling + 1])
    return float(crossings[np.argmin(np.abs(crossings - (vref[0] + vref[-1]) / 2))])


def value(text, key):
    match = re.search(rf"^{key}\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the run printed no {key}")
    return float(match.group(1))


def sweep(corner, name, shifts):
    body = deck_body(corner, shifts, "0") + sweep_control(name)
    text = corner.ngspice(corner.deck(name, f"offset sweep {name} at {corner.name}", body), "sweep_end")
    wave = read_raw(corner.folder / f"{name}.raw")
    scale = next(iter(wave))
    difference = np.real(wave["v(rxp)"]) - np.real(wave["v(rxn)"])
    zero = zero_of(np.real(wave[scale]), difference)
    return value(text, "pad_v"), zero, bool(difference[-1] > 0)


def gains(text, name):
    found = {key: value(text, key) for key in ("vref_gain", "pad_gain")}
    if found["pad_gain"] <= 0 or found["vref_gain"] <= 0:
        raise BenchError(f"{name}: receiver gains {found['pad_gain']:.3g} from the pad and "
                         f"{found['vref_gain']:.3g} from vref; both must be positive")
    return found["vref_gain"] / found["pad_gain"]


def staircase(corner, name, shifts, zero, levels, centre, with_ratio=True):
    """The vref-to-pad ratio at the zero, and both samplers' flips on one staircase around centre.

    The ratio is measured once a seed, so the staircases run again around a flip outside the first
    leave its operating points out (with_ratio=False) and return None for it.
    """
    stair, stop, cycles = stair_source(levels)
    body = deck_body(corner, shifts, stair) + (gain_control(zero) if with_ratio else "")
    body += f"""alter @vbase[dc] = {centre:.7f}
set filetype=ascii
tran 1p {stop:.5e} 0 2p
write {corner.folder}/{name}.raw v(clk) v(clkb) v(qe) v(qo)
let last = time[length(time) - 1]
echo tran_end $&last
.endc"""
    text = corner.ngspice(corner.deck(name, f"offset run {name} at {corner.name}", body), "tran_end")
    if value(text, "tran_end") < stop * 0.999:
        raise BenchError(f"{name}: the transient stopped short")
    ratio = gains(text, name) if with_ratio else None

    wave = read_raw(corner.folder / f"{name}.raw")
    time = np.real(wave["time"])
    half = corner.vdd / 2
    trips = []
    for clock, q, first in (("v(clk)", "v(qe)", FIRST_EDGE), ("v(clkb)", "v(qo)", FIRST_EDGE + PERIOD / 2)):
        decisions = decisions_of(time, np.real(wave[clock]), np.real(wave[q]), half, cycles, first)
        trips.append(trip_levels(decisions, levels + centre))
    return ratio, trips


def ratio_at(corner, name, shifts, zero):
    body = deck_body(corner, shifts, "0") + gain_control(zero) + "echo gain_end\n.endc"
    return gains(corner.ngspice(corner.deck(name, f"offset gains {name} at {corner.name}", body), "gain_end"), name)


def measure_seed(corner, name, shifts, levels_v):
    """Pad level, receiver zero, vref-to-pad ratio, both samplers' flip levels and how they were found.

    A zero beyond the DAC's span leaves training at an end code whatever the samplers add, so
    no staircase is run and both flips are taken at the zero. With no zero in the sweep at all,
    the flip is put at the sweep's end, which bounds the residual from below.
    """
    pad, zero, above = sweep(corner, f"{name}_sweep", shifts)
    if zero is None:
        edge = DC_TOP if above else 0.0
        return pad, edge, 1.0, [edge, edge], "no zero from 0 to {:.0f} mV".format(DC_TOP * 1e3)
    if not levels_v[0] - FINE_HALF < zero < levels_v[-1] + FINE_HALF:
        return pad, zero, ratio_at(corner, f"{name}_gains", shifts, zero), [zero, zero], "beyond the DAC's span"

    fine = stair_levels(FINE_HALF, FINE_STEP)
    ratio, trips = staircase(corner, name, shifts, zero, fine, zero)
    for index, trip in enumerate(trips):
        if trip is not None:
            continue
        _, wide = staircase(corner, f"{name}_wide", shifts, zero, stair_levels(WIDE_HALF, WIDE_STEP), zero,
                            with_ratio=False)
        if wide[index] is None:
            raise BenchError(f"{name}: no flip within {WIDE_HALF * 1e3:.0f} mV of the receiver's zero")
        _, again = staircase(corner, f"{name}_again", shifts, zero, fine, wide[index], with_ratio=False)
        if again[index] is None:
            raise BenchError(f"{name}: the flip moved between the wide and the fine staircase")
        trips[index] = again[index]
    return pad, zero, ratio, trips, "staircase"


def known_answer(corner):
    """The receiver's zero moves by the shift of its pad-side input device."""
    zeros = []
    for name, shifts in (("check_none", {}), ("check_shift", {CHECK_DEVICE: CHECK_SHIFT})):
        _, zero, _ = sweep(corner, name, shifts)
        if zero is None:
            raise BenchError(f"{name}: the receiver's output has no zero")
        zeros.append(zero)
    moved = abs(zeros[1] - zeros[0])
    if abs(moved - CHECK_SHIFT) > CHECK_TOLERANCE:
        raise BenchError(f"a {CHECK_SHIFT * 1e3:.0f} mV shift of {CHECK_DEVICE[1]} moved the zero by "
                         f"{moved * 1e3:.2f} mV")
    return moved


def main():
    corner = Corner()
    devices = devices_of(Path(corner.netlist).read_text(), set(MISMATCHED.values()))
    count = sum(len(devices[cell]) for cell in MISMATCHED.values())
    log(f"{count} transistors with mismatch; one fin has {sigma_of(1) * 1e3:.1f} mV sigma")

    dac = block_figures(corner, "vref_dac_levels.sp", [f"level{code}" for code in range(64)])
    levels_v = np.array([dac[f"level{code}"] for code in range(64)])

    moved = known_answer(corner)

    rows = []
    found = []
    beyond = []
    for seed in range(1, SEEDS + 1):
        pad, zero, ratio, (trip_even, trip_odd), how = measure_seed(corner, f"seed{seed}", draw(devices, seed),
                                                                     levels_v)
        code_even, code_odd, code = train(levels_v, trip_even, trip_odd)
        after = residuals(levels_v, code, (trip_even, trip_odd), ratio)
        before = [ratio * (pad - trip) for trip in (trip_even, trip_odd)]
        rows.append((seed, pad, zero, trip_even, trip_odd, code_even, code_odd, code, ratio, *before, *after))
        found.append(how)
        log(f"seed {seed}: receiver zero {(zero - pad) * 1e3:+.2f} mV, flips {(trip_even - pad) * 1e3:+.2f} / "
            f"{(trip_odd - pad) * 1e3:+.2f} mV at codes {code_even} / {code_odd} ({how}), trained {code}, "
            f"residual {after[0] * 1e3:+.2f} / {after[1] * 1e3:+.2f} mV")
        if how != "staircase":
            beyond.append(seed)

    table = np.array(rows)
    with open(corner.folder / "offset_seeds.csv", "w") as out:
        out.write("seed,pad_v,zero_v,trip_even_v,trip_odd_v,code_even,code_odd,code,vref_to_pad,"
                  "before_even_v,before_odd_v,after_even_v,after_odd_v,flips\n")
        for row, how in zip(rows, found):
            out.write(",".join(f"{item:.6g}" for item in row) + f",{how}\n")

    kinds = {}
    for name, seconds in corner.cpu.items():
        kind = re.sub(r"^seed\d+", "seed", name)
        kinds[kind] = kinds.get(kind, 0.0) + seconds
    log("cpu seconds: " + ", ".join(f"{kind} {seconds:.1f}" for kind, seconds in kinds.items())
        + f", total {sum(corner.cpu.values()):.1f}")

    after = table[:, 11:13].ravel()
    before = table[:, 9:11].ravel()
    # the samplers' own split, from the seeds whose flips were found on a staircase
    measured = np.array([how == "staircase" for how in found])
    split = (table[measured, 3] - table[measured, 4]) * table[measured, 8]
    print(f"offset_mv = {np.max(np.abs(after)) * 1e3:.3f}")
    print(f"offset_mean_mv = {np.mean(after) * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(after, ddof=1) * 1e3:.3f}")
    print(f"seeds = {len(rows)}")
    print(f"avt_mv_um = {AVT * 1e9:.2f}")
    print(f"sigma_fin_mv = {sigma_of(1) * 1e3:.2f}")
    print(f"untrained_worst_mv = {np.max(np.abs(before)) * 1e3:.3f}")
    print(f"untrained_sigma_mv = {np.std(before, ddof=1) * 1e3:.3f}")
    # the receiver's own offset: its output's zero against the pad level, one a seed
    print(f"rx_offset_sigma_mv = {np.std(table[:, 8] * (table[:, 1] - table[:, 2]), ddof=1) * 1e3:.3f}")
    print(f"sampler_split_sigma_mv = {np.std(split, ddof=1) * 1e3:.3f}")
    print(f"code_min = {int(np.min(table[:, 7]))}")
    print(f"code_max = {int(np.max(table[:, 7]))}")
    print(f"check_shift_mv = {moved * 1e3:.3f}")
    print(f"seeds_beyond_span = {len(beyond)}")


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        log(f"offset: {error}")
        sys.exit(1)
