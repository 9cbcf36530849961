#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "bin" / "galena-meas"
UI = 100e-12
BURSTS = 8
PREAMBLE_CYCLES = 5
SUPPLY_RAMP = 1e-9
DRAM_START = 2.6e-9
TERM_CODE = 8
TAIL = 1.2e-9
MAX_LAG = 2.5 * UI + 10e-12
# group delay of the long channel at 5 GHz, from the channel bench's AC run
CHANNEL_DELAY = 323e-12
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def strip_own_setup(deck_text):
    """Drop a standalone deck's own models, cells and corner parameters."""
    kept = []
    for line in deck_text.splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith((".include", ".inc ", ".lib")) and (".pm" in lowered or "spice/" in lowered):
            continue
        if lowered.startswith(".temp"):
            continue
        if lowered.startswith(".param") and re.search(r"\b(vdd|res_scale|cap_scale|cwire)\s*=", lowered):
            continue
        kept.append(line)
    return "\n".join(kept)


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        pdk = environment("PDK_ROOT")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def deck(self, name, title, body):
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        return path

    def ngspice(self, deck, sentinel):
        logfile = deck.with_suffix(".log")
        with open(logfile, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        text = logfile.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {deck.name}; see {logfile}")
        for bad in ("Timestep too small", "simulation(s) aborted", "Error:", "error:", "Transient op failed"):
            if bad in text:
                raise BenchError(f"ngspice reported '{bad}' on {deck.name}; see {logfile}")
        if sentinel not in text:
            raise BenchError(f"{deck.name} did not reach its end ({sentinel}); see {logfile}")
        return text


def block_figures(corner, bench, names):
    source = (ROOT / "bench" / bench).read_text()
    deck = corner.deck(Path(bench).stem, f"{bench} at {corner.name}",
                       strip_own_setup(source) + "\n.control\necho block_run_complete\n.endc")
    text = corner.ngspice(deck, "block_run_complete")
    values = figures(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    return values


def pad_mean(corner):
    """Mean pad level: half the high level of a DRAM driving the long channel into term at code 8."""
    bits = format(TERM_CODE, "04b")
    codes = "\n".join(f"Vt{3 - i} t{3 - i} 0 {{vdd*{bit}}}" for i, bit in enumerate(bits))
    body = f"""
.include {corner.folder}/channels.sp
Vsupply vdd 0 {{vdd}}
Vdram src 0 0.5
Rdram src near 40
xchannel near pad 0 channel_long_single
xterm pad t3 t2 t1 t0 vdd 0 term
{codes}
.control
op
print v(pad)
echo pad_run_complete
.endc"""
    text = corner.ngspice(corner.deck("pad_level", "pad level at mid-scale termination", body),
                          "pad_run_complete")
    match = re.search(r"v\(pad\)\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("pad level run printed no v(pad)")
    return float(match.group(1)) / 2


def choose_vref(levels, mean):
    return min(range(64), key=lambda code: abs(levels[f"level{code}"] - mean))


def deskew_delay(measured, code):
    points = sorted(measured.items())
    for (low_code, low), (high_code, high) in zip(points, points[1:]):
        if low_code <= code <= high_code:
            return low + (high - low) * (code - low_code) / (high_code - low_code)
    raise BenchError(f"deskew code {code} outside the measured codes")


def choose_timing(delays):
    """Quarter-UI and deskew codes that put the strobe edge mid-eye at the sampler inputs.

    The data reaches the samplers straight from the DQ receiver and the strobe goes through the
    gate and both delay lines from the DQS receiver, so with both receivers alike the sampling
    point sits tq + (td(code) - td(0)) after a data transition. The target is half a UI past a
    whole number of UIs, with the deskew code kept near mid-scale so that training has range
    either way. The lag is held to at most two and a half UIs, because the preamble gives only
    two strobe edges ahead of bit 0 and a longer lag leaves bit 0 with no edge to sample it.
    """
    quarter = [delays[f"tq{q}"] for q in range(8)]
    deskew = {code: delays[f"td{code}"] for code in (0, 16, 32, 48, 63)}
    best = None
    for q in range(8):
        for code in range(64):
            lag = quarter[q] + deskew_delay(deskew, code) - deskew[0]
            if lag > MAX_LAG:
                continue
            error = (lag - UI / 2 + UI / 2) % UI - UI / 2
            score = abs(error) + 0.05e-12 * abs(code - 32)
            if best is None or score < best[0]:
                best = (score, q, code, error)
    if best is None:
        raise BenchError("no quarter-UI and deskew setting gives a lag the preamble covers")
    return best[1], best[2], best[3]


def code_sources(prefix, value, width, rail):
    bits = format(value, f"0{width}b")
    lines = []
    for i, bit in enumerate(bits):
        index = width - 1 - i
        target = rail if bit == "1" else "0"
        lines.append(f"R{prefix}{index} {prefix}{index} {target} 100")
    return "\n".join(lines)


def meas(*arguments):
    if not MEAS.exists():
        raise BenchError(f"{MEAS} is missing; run make first")
    result = subprocess.run([str(MEAS), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"galena-meas {arguments[0]} failed: {result.stderr.strip()}")
    return result.stdout


def main():
    corner = Corner()
    folder = corner.folder

    subprocess.run([sys.executable, str(ROOT / "bench" / "channel.py"), "--out", str(folder)],
                   check=True, stdout=sys.stderr)

    # codes from block runs at this corner
    levels = block_figures(corner, "vref_dac_levels.sp", [f"level{k}" for k in range(64)])
    mean = pad_mean(corner)
    vref_code = choose_vref(levels, mean)
    delays = block_figures(corner, "strobe_delays.sp",
                           [f"tq{q}" for q in range(8)] + [f"td{c}" for c in (0, 16, 32, 48, 63)])
    quarter_code, deskew_code, residual = choose_timing(delays)
    log(f"pad mean {mean * 1e3:.1f} mV, vref code {vref_code} "
        f"({levels[f'level{vref_code}'] * 1e3:.1f} mV), q {quarter_code}, deskew {deskew_code}, "
        f"residual {residual * 1e12:.1f} ps")

    # bench DRAM and its pattern
    data = meas("prbs7", "--bits", 16 * BURSTS).strip()
    if not re.fullmatch(r"[01]{%d}" % (16 * BURSTS), data):
        raise BenchError("galena-meas prbs7 gave no usable bit string")
    pattern_file = folder / "dram.sp"
    subprocess.run([sys.executable, str(ROOT / "bench" / "dram.py"), "--out", str(pattern_file),
                    "--start", str(DRAM_START), "--bursts", str(BURSTS),
                    "--preamble-cycles", str(PREAMBLE_CYCLES), "--bits", data],
                   check=True, stdout=sys.stderr)
    timing = json.loads(pattern_file.with_suffix(".json").read_text())
    if timing["dq_bits"] != data:
        raise BenchError("the bench DRAM did not send the PRBS7 it was given")
    first_bit = timing["first_bit_s"]
    stop = timing["postamble_end_s"] + TAIL
    # gate_en rises in the middle of the static preamble as it reaches the DQS receiver
    gate_open = timing["preamble_start_s"] + (PREAMBLE_CYCLES - 1) * UI + CHANNEL_DELAY

    # the wire sequence: idle zeros around the bursts, so that the alignment sees what was sent
    lead = round((first_bit - timing["preamble_start_s"]) / UI)
    wire = "0" * lead + data + "0" * round(TAIL / UI)

    body = f"""
.include {ROOT}/bench/lane_top.sp
.include {folder}/channels.sp
.include {pattern_file}

* supplies, ramped with no initial conditions on the blocks
Vbit vdd_bit 0 PWL(0 0 100p 0 {100e-12 + SUPPLY_RAMP} {{vdd}})
Vbyte vdd_byte 0 PWL(0 0 100p 0 {100e-12 + SUPPLY_RAMP} {{vdd}})
Vsense_dq term_dq_vss 0 0
Vsense_dqs term_dqs_vss 0 0

* channels; the neighbours end in their own terminations
xchannel dram_n1 dram_dq dram_n2 far_n1 pad_dq far_n2 0 channel_long
xstrobe dram_dqs pad_dqs 0 channel_long_single
Rfar_n1 far_n1 0 40
Rfar_n2 far_n2 0 40

* static codes and controls from the logic's supply
{code_sources("vr_dq", vref_code, 6, "vdd_bit")}
{code_sources("vr_dqs", vref_code, 6, "vdd_byte")}
{code_sources("q", quarter_code, 3, "vdd_byte")}
{code_sources("d", deskew_code, 6, "vdd_bit")}
{code_sources("t", TERM_CODE, 4, "vdd_bit")}
Rlong long vdd_byte 100
Vgate gate_source 0 PWL(0 0 {gate_open} 0 {gate_open + 20e-12} {{vdd}})
Rgate gate_source gate_en 200

xlane pad_dq pad_dqs long gate_en
+ vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0
+ q2 q1 q0 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ rxp rxn clk clkb div2 div4 e3 e2 e1 e0 o3 o2 o1 o0
+ vdd_bit vdd_byte 0 term_dq_vss term_dqs_vss lane_top

* the deskew's MOS gate loads leave internal nodes with no DC path at ss, -40 C
.options klu rshunt=1e12
.tran 1p {stop} 0 1p
.control
set filetype=binary
run
write {folder}/lane.raw v(pad_dq) v(pad_dqs) v(rxp) v(rxn) v(clk) v(clkb) v(div2) v(div4) v(gate_en) v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3) i(vbit) i(vbyte) i(vsense_dq) i(vsense_dqs)
let last = time[length(time) - 1]
echo lane_end $&last
.endc"""
    deck = corner.deck("lane", f"galena lane, long channel, {corner.name}", body)
    text = corner.ngspice(deck, "lane_end")
    reached = float(re.search(r"lane_end\s+([-+0-9.eE]+)", text).group(1))
    if reached < stop * 0.999:
        raise BenchError(f"lane transient stopped at {reached:.3e} s of {stop:.3e} s")

    raw = folder / "lane.raw"
    window_from = first_bit + CHANNEL_DELAY + 8 * UI
    window_to = first_bit + len(data) * UI + CHANNEL_DELAY
    results = {}
    results.update(figures(meas("bits", "--raw", raw, "--clk", "clk", "--div2", "div2", "--div4", "div4",
                                "--even", "e0,e1,e2,e3", "--odd", "o0,o1,o2,o3",
                                "--slot-map", SLOT_MAP, "--state-delay", STATE_DELAY, "--vdd", corner.vdd,
                                "--sent", wire, "--from", gate_open)))
    first = int(results["first_bit"])
    compared = int(results["bits"])
    # errors count every bit compared, idle ones included; bits counts only the burst's data bits
    data_bits = max(0, min(first + compared, lead + len(data)) - max(first, lead))
    results.update(figures(meas("eye", "--raw", raw, "--pos", "rxp", "--neg", "rxn", "--ui", UI,
                                "--from", window_from, "--to", window_to, "--bits", wire)))
    results.update(figures(meas("energy", "--raw", raw, "--from", window_from, "--to", window_to,
                                "--bitrate", 1 / UI,
                                "--supply", f"{corner.vdd}:i(vbit):1",
                                "--supply", f"{corner.vdd}:i(vbyte):0.125",
                                "--term", "pad_dq:i(vsense_dq):1",
                                "--term", "pad_dqs:i(vsense_dqs):0.125")))
    meas("dump", "--raw", raw, "--vectors", "rxp,rxn", "--from", window_from, "--to", window_to,
         "--step", 1e-12, "--out", folder / "lane_eye.csv")
    for name in ("errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj"):
        if name not in results:
            raise BenchError(f"the measurements gave no {name}")

    print(f"errors = {int(results['errors'])}")
    print(f"bits = {data_bits}")
    print(f"eye_height_mv = {results['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {results['eye_width_ui']:.3f}")
    print(f"energy_pj = {results['energy_pj']:.4f}")
    print(f"vref_code = {vref_code}")
    print(f"quarter_code = {quarter_code}")
    print(f"deskew_code = {deskew_code}")
    print(f"pad_mean_mv = {mean * 1e3:.2f}")


# slot written at each strobe edge against (div4, div2) held through it; the count is binary.
# The divider moves 31 ps (ff, -40 C) to 64 ps (ss, 125 C) after a falling edge, so the state is
# read just ahead of the edge, as the odd demux's select latch holds it.
SLOT_MAP = "even:00=0,01=1,10=2,11=3;odd:00=0,01=1,10=2,11=3"
STATE_DELAY = -5e-12

if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        log(f"lane: {error}")
        sys.exit(1)
