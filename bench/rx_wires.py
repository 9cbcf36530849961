#!/usr/bin/env python3
import csv
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dram import levels_to_pwl
from lane import UI, choose_vref, code_sources
from model_bench import BenchError, Corner, block_figures, figures, log, pad_mean

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "bin" / "galena-meas"
WIRE_SCALES = (1, 2)
TERM_CODE = 8

# pattern
PRBS7_PERIOD = 127
BURST = 16
# from the 13th UI on, every post-cursor of the long channel (bench DRAM into term at code 8)
# stays under 1% of the main cursor
CHANNEL_MEMORY = 13
# group delay of the long channel's DQ line at 5 GHz, from the channel bench's AC run
CHANNEL_DELAY = 323e-12

# VREF and the receiver output take about 2 ns after the supply ramp to settle at ss, so the first
# bit leaves the DRAM at 3.2 ns; each run checks the output over the last 600 ps before it arrives
SUPPLY_RAMP = 1e-9
DRAM_START = 2.2e-9
PREAMBLE_CYCLES = 5
SETTLE_SPAN = 600e-12
SETTLE_LIMIT = 2e-3

# sampler clocks
CLOCK_PERIOD = 2 * UI
# every clock corner is kept on a whole picosecond, as the DRAM's are; corners on half
# picoseconds stalled a run at one of them (timestep too small at a clock source)
CLOCK_EDGE = 16e-12
# DRAM bit centre to eye centre beyond the channel, and clock source to sampler pin, both at tt;
# the edges that each run gives are checked against the eye that it measures
RX_DELAY = 78e-12
DRIVER_DELAY = 18e-12
SAMPLE_TOLERANCE = 0.25 * UI


def burst_count(period=PRBS7_PERIOD, memory=CHANNEL_MEMORY, burst=BURST):
    if period <= 0 or memory < 0 or burst <= 0:
        raise ValueError("the period and the burst must be positive and the memory not negative")
    return math.ceil((period + memory) / burst)


def first_clock_edge(first_bit):
    """First rising edge of the clk source that reaches the sampler in the middle of a bit."""
    target = first_bit + CHANNEL_DELAY + RX_DELAY + UI / 2 - DRIVER_DELAY
    edge = round((target % CLOCK_PERIOD) * 1e12) * 1e-12
    return edge + CLOCK_PERIOD if edge < CLOCK_EDGE else edge


def clock_points(first_edge, stop, vdd, inverted=False):
    """Both phases come from one list of edge times, so that their PWL corners coincide."""
    if first_edge < CLOCK_EDGE / 2 or stop <= first_edge:
        raise ValueError("the clock needs room for its first edge before the stop")
    count = math.floor((stop - first_edge) / UI) + 1
    phase = 1 if inverted else 0
    changes = [(first_edge + k * UI, vdd if (k + phase) % 2 == 0 else 0.0) for k in range(count)]
    return levels_to_pwl(changes, CLOCK_EDGE)


def pwl_source(name, node, points):
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    lines = ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"V{name} {node} 0 pwl(\n" + "\n".join(lines) + ")"


def sampling_offset(edge, centre, ui=UI):
    """Clock edge against the nearest eye centre, folded into half a UI either way."""
    return (edge - centre + ui / 2) % ui - ui / 2


def drift(times, values, period=CLOCK_PERIOD):
    """Mean over the last clock period less the mean over the first, so that the kickback cancels."""
    if len(times) != len(values) or not times or times[-1] - times[0] < 2 * period:
        raise BenchError("the settling window is shorter than two clock periods")
    # half a sample's margin keeps a sample on the boundary out of both means
    margin = (times[-1] - times[0]) / (len(times) - 1) / 2
    first = [value for time, value in zip(times, values) if time < times[0] + period - margin]
    last = [value for time, value in zip(times, values) if time > times[-1] - period + margin]
    moved = sum(last) / len(last) - sum(first) / len(first)
    if not math.isfinite(moved):
        raise BenchError("the receiver output is not a number in the settling window")
    return moved


def eye_phase(text):
    match = re.search(r"best phase\s+([-+0-9.eE]+)\s*ps", text)
    if not match:
        raise BenchError("galena-meas eye reported no best phase")
    return float(match.group(1)) * 1e-12


def logged_value(text, name):
    match = re.search(rf"^{name}\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the run logged no {name}")
    return float(match.group(1))


def meas(*arguments):
    if not MEAS.exists():
        raise BenchError(f"{MEAS} is missing; run make first")
    result = subprocess.run([str(MEAS), *map(str, arguments)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"galena-meas {arguments[0]} failed with exit {result.returncode}")
    return result.stdout, result.stderr


def table_drift(table):
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        times = [float(row["time"]) for row in rows]
        values = [float(row["rxp"]) - float(row["rxn"]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{Path(table).name} holds no time, rxp and rxn columns") from None
    return drift(times, values)


def settling(raw, arrival):
    table = raw.with_name(raw.stem + "_settling.csv")
    meas("dump", "--raw", raw, "--vectors", "rxp,rxn", "--from", arrival - SETTLE_SPAN, "--to", arrival,
         "--step", 1e-12, "--out", table)
    return table_drift(table)


def eye(raw, window_from, window_to, wire):
    out, err = meas("eye", "--raw", raw, "--pos", "rxp", "--neg", "rxn", "--ui", UI,
                    "--from", window_from, "--to", window_to, "--bits", wire)
    values = figures(out)
    for name in ("eye_height_mv", "eye_width_ui"):
        if name not in values:
            raise BenchError(f"galena-meas eye printed no {name} for {raw.name}")
    return values["eye_height_mv"], values["eye_width_ui"], eye_phase(err)


def clock_driver(name):
    return f"""Ndrv_{name}_ap {name}_d {name}_source vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrv_{name}_an {name}_d {name}_source 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrv_{name}_bp {name} {name}_d vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndrv_{name}_bn {name} {name}_d 0 0 nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_{name}_d {name}_d 0 {{cwire*cap_scale}}
Cw_{name} {name} 0 {{cwire*cap_scale}}"""


def deck_body(folder, pattern_file, vref_code, clocks, stop, raw, window_from, vdd):
    return f"""
.include {folder}/channels.sp
.include {pattern_file}

* supply, ramped with no initial conditions on the blocks
Vsupply vdd 0 PWL(0 0 100p 0 {100e-12 + SUPPLY_RAMP} {{vdd}})

* long channel, the neighbours in their own terminations
xchannel dram_n1 dram_dq dram_n2 far_n1 pad_dq far_n2 0 channel_long
Rfar_n1 far_n1 0 40
Rfar_n2 far_n2 0 40

* static codes
{code_sources("vr", vref_code, 6, "vdd")}
{code_sources("t", TERM_CODE, 4, "vdd")}
Rlong long vdd 100

* termination, reference, bias and receiver
xterm pad_dq t3 t2 t1 t0 vdd 0 term
xdac vr5 vr4 vr3 vr2 vr1 vr0 vref_dq vdd 0 vref_dac
xbias nbias pbias vdd 0 rx_bias
xrx pad_dq vref_dq rxp rxn long nbias pbias vdd 0 rx

* 5 GHz clocks on opposite phases, each through two inverters
{pwl_source("clk", "clk_source", clocks["clk"])}
{pwl_source("clkb", "clkb_source", clocks["clkb"])}
{clock_driver("clk")}
{clock_driver("clkb")}

* samplers, each q loaded by a demux data input
xeven rxp rxn clk even evenb vdd 0 sampler
xodd rxp rxn clkb odd oddb vdd 0 sampler
Ceven even 0 {{1.5e-15*cap_scale}}
Codd odd 0 {{1.5e-15*cap_scale}}
Cw_evenb evenb 0 {{cwire*cap_scale}}
Cw_oddb oddb 0 {{cwire*cap_scale}}

.options klu
.save v(pad_dq) v(vref_dq) v(rxp) v(rxn) v(clk) v(clkb)
.tran 1p {stop:.6g} 0 1p
.control
set filetype=binary
run
write {raw} v(pad_dq) v(vref_dq) v(rxp) v(rxn) v(clk) v(clkb)
meas tran clk_edge when v(clk)={vdd / 2:.6g} rise=1 td={window_from:.6g}
meas tran clkb_edge when v(clkb)={vdd / 2:.6g} rise=1 td={window_from:.6g}
echo clk_rise $&clk_edge
echo clkb_rise $&clkb_edge
let last = time[length(time) - 1]
echo wires_end $&last
.endc"""


def run(corner, scale, body, stop, window_from):
    title = f"galena DQ path, long channel, wire load x{scale}, {corner.name}"
    deck = corner.deck(f"rx_wires_{scale}x", title, body, wire_scale=scale)
    text = corner.ngspice(deck, "wires_end")
    reached = logged_value(text, "wires_end")
    if reached < stop * 0.999:
        raise BenchError(f"{deck.name} stopped at {reached:.3e} s of {stop:.3e} s")
    edges = {name: logged_value(text, f"{name}_rise") for name in ("clk", "clkb")}
    for name, edge in edges.items():
        if not 0 <= edge - window_from <= CLOCK_PERIOD + CLOCK_EDGE:
            raise BenchError(f"{name} first rose {(edge - window_from) * 1e12:.1f} ps into the eye window")
    return edges


def main():
    corner = Corner()
    folder = corner.folder

    # VREF from the DAC level nearest the pad mean
    subprocess.run([sys.executable, str(ROOT / "bench" / "channel.py"), "--out", str(folder)],
                   check=True, stdout=sys.stderr)
    levels = block_figures(corner, "vref_dac_levels.sp", [f"level{code}" for code in range(64)])
    mean = pad_mean(corner)
    vref_code = choose_vref(levels, mean)
    log(f"pad mean {mean * 1e3:.2f} mV, VREF code {vref_code} at {levels[f'level{vref_code}'] * 1e3:.2f} mV")

    # bench DRAM
    bursts = burst_count()
    count = bursts * BURST
    data = meas("prbs7", "--bits", count)[0].strip()
    if not re.fullmatch(r"[01]{%d}" % count, data):
        raise BenchError("galena-meas prbs7 gave no usable bit string")
    pattern_file = folder / "dram.sp"
    subprocess.run([sys.executable, str(ROOT / "bench" / "dram.py"), "--out", str(pattern_file),
                    "--start", str(DRAM_START), "--bursts", str(bursts),
                    "--preamble-cycles", str(PREAMBLE_CYCLES), "--bits", data],
                   check=True, stdout=sys.stderr)
    timing = json.loads(pattern_file.with_suffix(".json").read_text())
    if timing["dq_bits"] != data:
        raise BenchError("the bench DRAM did not send the PRBS7 it was given")
    first_bit = timing["first_bit_s"]
    lead = round((first_bit - timing["preamble_start_s"]) / UI)
    wire = "0" * lead + data + "0" * 4
    window_from = first_bit + CHANNEL_DELAY
    window_to = window_from + count * UI
    stop = window_to + UI

    # both wire loads side by side
    first_edge = first_clock_edge(first_bit)
    clocks = {"clk": clock_points(first_edge, stop, corner.vdd),
              "clkb": clock_points(first_edge, stop, corner.vdd, inverted=True)}
    raws = {scale: folder / f"rx_wires_{scale}x.raw" for scale in WIRE_SCALES}
    with ThreadPoolExecutor(max_workers=len(WIRE_SCALES)) as pool:
        futures = {}
        for scale in WIRE_SCALES:
            body = deck_body(folder, pattern_file, vref_code, clocks, stop, raws[scale], window_from,
                             corner.vdd)
            futures[scale] = pool.submit(run, corner, scale, body, stop, window_from)
        edges = {scale: future.result() for scale, future in futures.items()}
    log("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in corner.cpu.items())
        + f", total {sum(corner.cpu.values()):.1f}")

    # eyes, after checking that each run had settled and sampled mid-eye
    results = {}
    for scale in WIRE_SCALES:
        moved = settling(raws[scale], first_bit + CHANNEL_DELAY - UI / 2)
        if abs(moved) > SETTLE_LIMIT:
            raise BenchError(f"x{scale}: the receiver output still moved {moved * 1e3:.1f} mV "
                             "before the first bit")
        height, width, phase = eye(raws[scale], window_from, window_to, wire)
        offsets = {name: sampling_offset(edge, window_from + phase) for name, edge in edges[scale].items()}
        log(f"x{scale}: output drift {moved * 1e3:+.2f} mV before the first bit; clk "
            f"{offsets['clk'] * 1e12:+.1f} ps and clkb {offsets['clkb'] * 1e12:+.1f} ps from the eye centre")
        for name, offset in offsets.items():
            if abs(offset) > SAMPLE_TOLERANCE:
                raise BenchError(f"x{scale}: {name} samples {offset * 1e12:+.1f} ps from the eye centre")
        results[scale] = (height, width)

    (height_1x, width_1x), (height_2x, width_2x) = results[1], results[2]
    print(f"height_1x_mv = {height_1x:.2f}")
    print(f"width_1x_ui = {width_1x:.3f}")
    print(f"height_2x_mv = {height_2x:.2f}")
    print(f"width_2x_ui = {width_2x:.3f}")
    print(f"height_change_mv = {height_2x - height_1x:.2f}")
    print(f"width_change_ui = {width_2x - width_1x:.3f}")
    print(f"vref_code = {vref_code}")


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        log(f"rx_wires: {error}")
        sys.exit(1)
