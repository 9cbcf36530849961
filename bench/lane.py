#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from model_bench import BenchError, Corner, block_runs, figures, log, read_params

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "bin" / "galena-meas"
MODEL = ROOT / "build" / "bin" / "galena-model"
LOGIC = ROOT / "build" / "bin" / "galena-logic"
UI = 100e-12
BURSTS = 8
PREAMBLE_CYCLES = 7
SUPPLY_RAMP = 1e-9
DRAM_START = 2.6e-9
TERM_CODE = 8
TAIL = 1.2e-9
# the last two of the read preamble's toggling cycles give bit 0 an edge up to 4.5 UI before it;
# the first ones can be too small after a long idle to pass the strobe gate
MAX_LAG = 4.5 * UI + 10e-12
# group delay of the DQ line at 5 GHz, v(far) over v(src) in the AC run of
# `signoff sim signoff/galena.toml channel --corner tt` (323.2 ps long, 74.4 ps short)
CHANNEL_DELAY = {"long": 323e-12, "short": 74e-12}
# gate_en rises this long ahead of bit 0's strobe edge at the gate, as the logic expects
GATE_LEAD = 4.5 * UI

# energy split: each block's supply branch in lane_top and its rail; one eighth of the byte rail's
# blocks counts against the DQ. The quarter-UI line has no branch of its own and takes what
# vdd_byte gives beyond the others.
STROBE_SHARE = 0.125
SHARE = {"bit": 1, "byte": STROBE_SHARE}
BRANCHES = [("term", "term_dq", "bit"), ("rx", "rx_dq", "bit"), ("dac", "dac_dq", "bit"),
            ("deskew", "deskew", "bit"), ("samplers", "samplers", "bit"), ("demux", "demux", "bit"),
            ("strobe_term", "term_dqs", "byte"), ("strobe_rx", "rx_dqs", "byte"), ("strobe_bias", "bias", "byte"),
            ("strobe_gate", "gate", "byte"), ("strobe_dac", "dac_dqs", "byte")]
BLOCKS = [block for block, _, _ in BRANCHES] + ["strobe_quarter", "controls"]
SAVED = " ".join(
    [f"v({node})" for node in ("pad_dq", "pad_dqs", "rxp", "rxn", "clk", "clkb", "div2", "div4", "gate_en",
                               "e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3")]
    + [f"i({source})" for source in ("vbit", "vbyte", "vsense_dq", "vsense_dqs", "vcontrols_bit", "vcontrols_byte")]
    + [f"i(v.xlane.vsup_{branch})" for _, branch, _ in BRANCHES])
# the split and the total come from the same currents, so they agree far below the printed digits
SPLIT_TOLERANCE_PJ = 1e-5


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
    either way. The lag is held to at most four and a half UIs, because the preamble gives only
    four strobe edges ahead of bit 0 and a longer lag leaves bit 0 with no edge to sample it.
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
            # near mid-scale first, then the shorter lag, which leaves more preamble edges spare
            score = abs(error) + 0.05e-12 * abs(code - 32) + 1e-3 * lag
            if best is None or score < best[0]:
                best = (score, q, code, error)
    if best is None:
        raise BenchError("no quarter-UI and deskew setting gives a lag the preamble covers")
    return best[1], best[2], best[3]


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="whole lane on transistors against the model")
    parser.add_argument("--channel", choices=sorted(CHANNEL_DELAY), default="long")
    return parser.parse_args(argv)


def lane_setup(channel):
    """Channel subcircuits, DQ receiver mode and its pin's rail for one channel."""
    if channel not in CHANNEL_DELAY:
        raise BenchError(f"no lane is set up for the {channel} channel")
    mode = channel
    return {
        "channel": channel,
        "mode": mode,
        "coupled": f"channel_{channel}",
        "single": f"channel_{channel}_single",
        "mode_rail": "controls_byte" if mode == "long" else "0",
        "delay": CHANNEL_DELAY[channel],
    }


def gate_window(timing, flight):
    """Low phase before the third toggling preamble cycle, as the strobe gate sees it."""
    missing = [name for name in ("first_bit_s", "ui_s", "preamble_toggles") if name not in timing]
    if missing:
        raise BenchError(f"the bench DRAM's timing has no {', '.join(missing)}")
    try:
        first, ui = float(timing["first_bit_s"]), float(timing["ui_s"])
        toggles = int(timing["preamble_toggles"])
    except (TypeError, ValueError):
        raise BenchError("the bench DRAM's timing has an unreadable preamble entry") from None
    if toggles < 3 or not ui > 0:
        raise BenchError(f"the bench DRAM's preamble ({toggles} toggling cycles of {ui} s) has no third cycle")

    # toggling cycle k (from 1) rises 2 (toggles - k + 1) UIs ahead of bit 0 and falls one UI later
    third_rise = first - 2 * (toggles - 2) * ui
    return third_rise - ui + flight, third_rise + flight


def check_gate(gate_open, timing, flight, channel_delay):
    # a strobe latency under the channel's own delay can only come from the wrong channel
    if not flight > channel_delay:
        raise BenchError(f"strobe latency {flight * 1e12:.1f} ps is shorter than the channel's "
                         f"{channel_delay * 1e12:.1f} ps")
    low_from, low_to = gate_window(timing, flight)
    if not low_from < gate_open < low_to:
        raise BenchError(f"gate_en at {gate_open:.4e} s falls outside the low phase before the third "
                         f"toggling cycle ({low_from:.4e} to {low_to:.4e} s at the gate)")


def eye_window(first_bit, latency, count, channel_delay):
    """Span of the transistor eye: count UIs from bit 0 at the DQ receiver output, the model's
    latency after it leaves the DRAM, where the model's own eye starts."""
    if not latency > channel_delay:
        raise BenchError(f"DQ latency {latency * 1e12:.1f} ps is not longer than the channel's "
                         f"{channel_delay * 1e12:.1f} ps")
    if count < 1:
        raise BenchError("the eye window holds no bit")
    start = first_bit + latency
    return start, start + count * UI


def code_sources(prefix, value, width, rail):
    bits = format(value, f"0{width}b")
    lines = []
    for i, bit in enumerate(bits):
        index = width - 1 - i
        target = rail if bit == "1" else "0"
        lines.append(f"R{prefix}{index} {prefix}{index} {target} 100")
    return "\n".join(lines)


def split_terms(vdd):
    """galena-meas energy terms of the split, each with its block's name."""
    arguments = ["--term", "pad_dq:i(vsense_dq):1:term",
                 "--term", f"pad_dqs:i(vsense_dqs):{STROBE_SHARE}:strobe_term"]
    for block, branch, rail in BRANCHES:
        arguments += ["--supply", f"{vdd}:i(v.xlane.vsup_{branch}):{SHARE[rail]}:{block}"]
    arguments += ["--supply", f"{vdd}:i(vcontrols_bit):1:controls",
                  "--supply", f"{vdd}:i(vcontrols_byte):{STROBE_SHARE}:controls"]

    # the quarter-UI line: vdd_byte less every other branch that hangs on it
    arguments += ["--supply", f"{vdd}:i(vbyte):{STROBE_SHARE}:strobe_quarter"]
    others = [f"v.xlane.vsup_{branch}" for _, branch, rail in BRANCHES if rail == "byte"] + ["vcontrols_byte"]
    for source in others:
        arguments += ["--supply", f"{vdd}:i({source}):{-STROBE_SHARE}:strobe_quarter"]
    return arguments


def energy_split(values, total):
    """Each block's energy per bit, checked against the total that the supplies give."""
    split = {name: value for name, value in values.items() if name.startswith("energy_") and name != "energy_pj"}
    expected = [f"energy_{block}_pj" for block in BLOCKS]
    missing = [name for name in expected if name not in split]
    if missing:
        raise BenchError(f"the energy split printed no {', '.join(missing)}")
    if abs(sum(split.values()) - total) > SPLIT_TOLERANCE_PJ:
        raise BenchError(f"the energy split adds up to {sum(split.values()):.6f} pJ, not the supplies' {total:.6f} pJ")
    return {name: split[name] for name in expected}


def tool(binary, *arguments):
    if not binary.exists():
        raise BenchError(f"{binary} is missing; run make first")
    result = subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{binary.name} {arguments[0]} failed with exit {result.returncode}")
    return result.stdout


def meas(*arguments):
    return tool(MEAS, *arguments)


def lane_body(folder, setup, pattern_file, codes, gate_open, stop):
    """The lane deck below its header and netlist, with the codes (DQ VREF, DQS VREF, quarter, deskew)."""
    vref_code, dqs_vref_code, quarter_code, deskew_code = codes
    return f"""
.include {ROOT}/bench/lane_top.sp
.include {folder}/channels.sp
.include {pattern_file}

* supplies, ramped with no initial conditions on the blocks
Vbit vdd_bit 0 PWL(0 0 100p 0 {100e-12 + SUPPLY_RAMP} {{vdd}})
Vbyte vdd_byte 0 PWL(0 0 100p 0 {100e-12 + SUPPLY_RAMP} {{vdd}})
Vsense_dq term_dq_vss 0 0
Vsense_dqs term_dqs_vss 0 0

* channels; the neighbours end in their own terminations
xchannel dram_n1 dram_dq dram_n2 far_n1 pad_dq far_n2 0 {setup["coupled"]}
xstrobe dram_dqs pad_dqs 0 {setup["single"]}
Rfar_n1 far_n1 0 40
Rfar_n2 far_n2 0 40

* static codes and controls from the logic's supply, through their own branches
Vcontrols_bit controls_bit vdd_bit 0
Vcontrols_byte controls_byte vdd_byte 0
{code_sources("vr_dq", vref_code, 6, "controls_bit")}
{code_sources("vr_dqs", dqs_vref_code, 6, "controls_byte")}
{code_sources("q", quarter_code, 3, "controls_byte")}
{code_sources("d", deskew_code, 6, "controls_bit")}
{code_sources("t", TERM_CODE, 4, "controls_bit")}
Rlong long {setup["mode_rail"]} 100
Vgate gate_source 0 PWL(0 0 {gate_open} 0 {gate_open + 20e-12} {{vdd}})
Rgate gate_source gate_en 200

xlane pad_dq pad_dqs long gate_en
+ vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0
+ q2 q1 q0 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ rxp rxn clk clkb div2 div4 e3 e2 e1 e0 o3 o2 o1 o0
+ vdd_bit vdd_byte 0 term_dq_vss term_dqs_vss lane_top

* the quarter line's MOS gate loads leave internal nodes with no DC path at ss, -40 C
.options klu rshunt=1e12
* only the written vectors are kept, not every node and branch of the channels
.save {SAVED}
.tran 1p {stop} 0 1p
.control
set filetype=binary
run
write {folder}/lane.raw {SAVED}
let last = time[length(time) - 1]
echo lane_end $&last
.endc"""


def main(argv=None):
    setup = lane_setup(arguments(argv).channel)
    channel, mode = setup["channel"], setup["mode"]
    corner = Corner()
    folder = corner.folder

    # block runs at this corner, the link model's parameters among them
    params_file = block_runs(corner)
    params = read_params(params_file)
    mean = float(params["pad_mean_v"][0])
    levels = {f"level{code}": level for code, level in enumerate(params["dac_v"])}
    delays = {f"tq{q}": value for q, value in enumerate(params["quarter_s"])}
    deskew = dict(zip((int(code) for code in params["deskew_code"]), params["deskew_s"]))
    delays.update({f"td{code}": value for code, value in deskew.items()})

    # the codes that the block runs alone would pick, kept for comparison
    block_vref = choose_vref(levels, mean)
    block_quarter, block_deskew, _ = choose_timing(delays)

    # training on the model, with the lane's own bit carrying no seeded impairment
    trained = figures(tool(LOGIC, "train", "--params", params_file, "--channel", channel,
                           "--mode", mode, "--trace", folder / "training.csv"))
    for name in ("vref_code", "dqs_vref_code", "quarter_code", "deskew_code", "training_us"):
        if name not in trained:
            raise BenchError(f"galena-logic train printed no {name}")
    vref_code = int(trained["vref_code"])
    dqs_vref_code = int(trained["dqs_vref_code"])
    quarter_code = int(trained["quarter_code"])
    deskew_code = int(trained["deskew_code"])
    if not (0 <= vref_code < 64 and 0 <= dqs_vref_code < 64 and 0 <= quarter_code < 8
            and 0 <= deskew_code < 64):
        raise BenchError(f"training gave codes out of range: {trained}")
    lag = delays[f"tq{quarter_code}"] + deskew_delay(deskew, deskew_code) - deskew[0]
    log(f"pad mean {mean * 1e3:.1f} mV; trained codes vref {vref_code}, dqs vref {dqs_vref_code}, "
        f"q {quarter_code}, deskew {deskew_code} (strobe lag {lag * 1e12:.1f} ps); block-run codes "
        f"vref {block_vref}, q {block_quarter}, deskew {block_deskew}")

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
    # gate_en rises where the read logic expects it: half a UI into the low phase before the
    # third toggling cycle as the strobe gate sees it, a strobe latency after the DRAM (the
    # model's, DRAM edge to the receiver output's 50% point); the first toggling cycles after
    # the idle line are too short to clock the samplers cleanly at ss (strobe first pulse note)
    pulse = figures(tool(MODEL, "pulse", "--params", params_file, "--channel", channel))
    if "latency_ps" not in pulse:
        raise BenchError("galena-model pulse printed no latency_ps")
    flight = pulse["latency_ps"] * 1e-12
    gate_open = first_bit - GATE_LEAD + flight
    check_gate(gate_open, timing, flight, setup["delay"])

    # the DQ receiver takes the lane's mode, so its latency can differ from the strobe's
    data_path = figures(tool(MODEL, "pulse", "--params", params_file, "--channel", channel, "--mode", mode))
    if "latency_ps" not in data_path:
        raise BenchError("galena-model pulse printed no latency_ps for the DQ path")
    window_from, window_to = eye_window(first_bit, data_path["latency_ps"] * 1e-12, len(data), setup["delay"])

    # the wire sequences: idle zeros around the bursts, so that the alignment sees what was sent;
    # the neighbours send their own patterns over the same UIs
    lead = round((first_bit - timing["preamble_start_s"]) / UI)
    wire = "0" * lead + data + "0" * round(TAIL / UI)
    neighbours = ",".join("0" * lead + timing["neighbour_bits"][name] + "0" * round(TAIL / UI)
                          for name in ("n1", "n2"))
    if len(neighbours) != 2 * len(wire) + 1:
        raise BenchError("the bench DRAM's neighbour patterns do not match the DQ burst")

    body = lane_body(folder, setup, pattern_file, (vref_code, dqs_vref_code, quarter_code, deskew_code),
                     gate_open, stop)
    deck = corner.deck("lane", f"galena lane, {channel} channel, {mode} mode, {corner.name}", body)
    text = corner.ngspice(deck, "lane_end")
    reached = float(re.search(r"lane_end\s+([-+0-9.eE]+)", text).group(1))
    if reached < stop * 0.999:
        raise BenchError(f"lane transient stopped at {reached:.3e} s of {stop:.3e} s")
    log(f"cpu seconds: lane transient {corner.cpu['lane']:.1f}")

    raw = folder / "lane.raw"
    # the energy counts the burst's bits as they cross the pad, a channel delay after the DRAM
    energy_from = first_bit + setup["delay"]
    energy_to = energy_from + len(data) * UI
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
    results.update(figures(meas("energy", "--raw", raw, "--from", energy_from, "--to", energy_to,
                                "--bitrate", 1 / UI,
                                "--supply", f"{corner.vdd}:i(vbit):1",
                                "--supply", f"{corner.vdd}:i(vbyte):{STROBE_SHARE}",
                                "--term", "pad_dq:i(vsense_dq):1",
                                "--term", f"pad_dqs:i(vsense_dqs):{STROBE_SHARE}")))
    split = energy_split(figures(meas("energy", "--raw", raw, "--from", energy_from, "--to", energy_to,
                                      "--bitrate", 1 / UI, *split_terms(corner.vdd))),
                         results["energy_pj"])
    meas("dump", "--raw", raw, "--vectors", "rxp,rxn", "--from", window_from, "--to", window_to,
         "--step", 1e-12, "--out", folder / "lane_eye.csv")
    for name in ("errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj"):
        if name not in results:
            raise BenchError(f"the measurements gave no {name}")

    # the model's eye for the same wire sequences, window and VREF code
    model = figures(tool(MODEL, "eye", "--params", params_file, "--channel", channel, "--mode", mode,
                         "--vref-code", vref_code, "--bits", wire, "--first-bit", lead, "--count", len(data),
                         "--neighbours", neighbours, "--csv", folder / "model_eye.csv"))
    for name in ("eye_height_mv", "eye_width_ui"):
        if name not in model:
            raise BenchError(f"galena-model eye printed no {name}")
    height_error = abs(model["eye_height_mv"] - results["eye_height_mv"]) / results["eye_height_mv"] * 100
    width_error = abs(model["eye_width_ui"] - results["eye_width_ui"]) / results["eye_width_ui"] * 100

    print(f"errors = {int(results['errors'])}")
    print(f"bits = {data_bits}")
    print(f"eye_height_mv = {results['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {results['eye_width_ui']:.3f}")
    print(f"energy_pj = {results['energy_pj']:.4f}")
    for name, value in split.items():
        # leakage through the code pins can leave a few aJ of either sign, printed as zero
        print(f"{name} = {round(value, 5) + 0.0:.5f}")
    print(f"model_height_mv = {model['eye_height_mv']:.2f}")
    print(f"model_width_ui = {model['eye_width_ui']:.3f}")
    print(f"height_error_pct = {height_error:.2f}")
    print(f"width_error_pct = {width_error:.2f}")
    print(f"vref_code = {vref_code}")
    print(f"dqs_vref_code = {dqs_vref_code}")
    print(f"quarter_code = {quarter_code}")
    print(f"deskew_code = {deskew_code}")
    print(f"strobe_lag_ps = {lag * 1e12:.1f}")
    print(f"block_vref_code = {block_vref}")
    print(f"block_quarter_code = {block_quarter}")
    print(f"block_deskew_code = {block_deskew}")
    print(f"training_us = {trained['training_us']:.3f}")
    print(f"pad_mean_mv = {mean * 1e3:.2f}")
    print(f"wire_scale = {corner.wire_scale:g}")


# slot written at each strobe edge against (div4, div2) held through it; the count is binary.
# The divider moves 31 ps (ff, -40 C) to 64 ps (ss, 125 C) after a falling edge, so the state is
# read just ahead of the edge, as the odd demux's select latch holds it.
SLOT_MAP = "even:00=0,01=1,10=2,11=3;odd:00=0,01=1,10=2,11=3"
STATE_DELAY = -5e-12

if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        log(f"lane: {error}")
        sys.exit(1)
