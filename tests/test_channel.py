import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfile
from conftest import ROOT, expect_failure, run_ngspice

sys.path.insert(0, str(ROOT / "bench"))

import channel  # noqa: E402
import dram  # noqa: E402

STEP = 0.125e9
FREQ = np.arange(801) * STEP
PULSE = [(0, 0), (50e-12, 0), (70e-12, 1), (150e-12, 1), (170e-12, 0), (2e-9, 0)]
DT = 0.5e-12


# synthetic channel: gain a, one pole at fc, delay tau
def lowpass(freq, loss_db, fc, tau):
    a = 0.5 * 10 ** (-loss_db / 20) * math.sqrt(1 + (5e9 / fc) ** 2)
    return a * np.exp(-2j * np.pi * freq * tau) / (1 + 1j * freq / fc), a


def pulse_through(a, fc, tau):
    """Exact response of the one-pole channel to the PWL source, on a DT grid."""
    corners = np.array(PULSE)
    time = np.arange(int(round(corners[-1, 0] / DT)) + 1) * DT
    source = np.interp(time, corners[:, 0], corners[:, 1])
    constant = 1 / (2 * math.pi * fc)
    decay = np.exp(-np.diff(time) / constant)
    out = np.zeros_like(source)
    for n in range(1, len(time)):
        slope = (source[n] - source[n - 1]) / (time[n] - time[n - 1])
        out[n] = (source[n] - constant * slope
                  + (out[n - 1] - source[n - 1] + constant * slope) * decay[n - 1])
    shift = int(round(tau / DT))
    far = np.zeros_like(out)
    far[shift:] = a * out[:len(out) - shift]
    return time, source, far


def write_case(folder, long_db=10.2, short_db=3.3, fext_db=(-30.0, -33.0),
               long_scale=1.0, short_scale=1.0, drop=None, freq=FREQ, late=0.0, binary=True):
    folder = Path(folder)
    models = {"long": (long_db, 6e9, 300e-12, long_scale),
              "short": (short_db, 15e9, 60e-12, short_scale)}
    ac = {"frequency": freq.astype(complex)}
    tran = {}
    for name, (loss, fc, tau, scale) in models.items():
        gain, a = lowpass(freq, loss, fc, tau)
        ac[f"v({name}_src)"] = np.ones_like(freq, dtype=complex)
        ac[f"v({name}_far)"] = gain
        time, source, far = pulse_through(a, fc, tau + late)
        tran["time"] = time
        tran[f"v({name}_src)"] = source
        tran[f"v({name}_far)"] = scale * far
    for k, level in enumerate(fext_db, start=1):
        ac[f"v(fext{k}_src)"] = np.ones_like(freq, dtype=complex)
        ac[f"v(fext{k}_far)"] = 0.5 * 10 ** (level / 20) * np.exp(-2j * np.pi * freq * 300e-12)
    if drop:
        ac.pop(drop)
    return (rawfile.write(folder / "ac.raw", ac, plot="AC Analysis", binary=binary),
            rawfile.write(folder / "tran.raw", tran, binary=binary))


def figures(meas, ac, tran):
    result = meas("channel", "--ac", ac, "--tran", tran)
    assert result.status == 0, result.stderr
    values = result.figures()
    assert list(values) == ["loss_long_db", "loss_short_db", "pulse_error_pct", "fext_long_db"]
    return values


@pytest.mark.parametrize("binary", [True, False])
def test_known_channel(meas, tmp_path, binary):
    values = figures(meas, *write_case(tmp_path, binary=binary))
    assert values["loss_long_db"] == pytest.approx(10.2, abs=0.01)
    assert values["loss_short_db"] == pytest.approx(3.3, abs=0.01)
    assert values["fext_long_db"] == pytest.approx(-33.0, abs=0.01)
    assert values["pulse_error_pct"] < 0.5


def test_sweep_must_start_at_dc(meas, tmp_path):
    expect_failure(meas("channel", *_paths(write_case(tmp_path, freq=FREQ + STEP))), "0 Hz")


def test_loss_between_grid_points(meas, tmp_path):
    # a sweep that misses 5 GHz: the loss is read in dB between its neighbours
    values = figures(meas, *write_case(tmp_path, freq=np.arange(801) * 0.12e9))
    gain, _ = lowpass(np.array([4.92e9, 5.04e9]), 10.2, 6e9, 300e-12)
    db = -20 * np.log10(2 * np.abs(gain))
    assert values["loss_long_db"] == pytest.approx(db[0] + (db[1] - db[0]) * (0.08 / 0.12), abs=1e-3)


def _paths(case):
    return "--ac", case[0], "--tran", case[1]


def test_fext_worst_in_both_orders(meas, tmp_path):
    assert figures(meas, *write_case(tmp_path, fext_db=(-30.0, -33.0)))["fext_long_db"] == pytest.approx(-33.0, abs=0.01)
    assert figures(meas, *write_case(tmp_path, fext_db=(-34.0, -31.0)))["fext_long_db"] == pytest.approx(-34.0, abs=0.01)


@pytest.mark.parametrize("long_scale, short_scale", [(1.1, 1.0), (1.0, 1.1)])
def test_pulse_error_worst_in_both_orders(meas, tmp_path, long_scale, short_scale):
    # a transient 10% high misses the synthesis by 0.1 / 1.1 of its own peak
    values = figures(meas, *write_case(tmp_path, long_scale=long_scale, short_scale=short_scale))
    assert values["pulse_error_pct"] == pytest.approx(100 * 0.1 / 1.1, abs=0.4)


def test_pulse_catches_a_late_transient(meas, tmp_path):
    values = figures(meas, *write_case(tmp_path, late=20e-12))
    assert values["pulse_error_pct"] > 20


def test_missing_file(meas, tmp_path):
    ac, _ = write_case(tmp_path)
    missing = tmp_path / "nothing.raw"
    expect_failure(meas("channel", "--ac", ac, "--tran", missing), str(missing))


def test_garbled_file(meas, tmp_path):
    _, tran = write_case(tmp_path)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: banana\n")
    expect_failure(meas("channel", "--ac", garbled, "--tran", tran), "garbled.raw")


def test_missing_vector(meas, tmp_path):
    ac, tran = write_case(tmp_path, drop="v(fext2_far)")
    expect_failure(meas("channel", "--ac", ac, "--tran", tran), "fext2_far")


def test_log_sweep_refused(meas, tmp_path):
    ac, tran = write_case(tmp_path, freq=np.concatenate([[0.0], np.logspace(8, 11, 800)]))
    expect_failure(meas("channel", "--ac", ac, "--tran", tran), "linear")


def test_missing_option(meas, tmp_path):
    ac, _ = write_case(tmp_path)
    expect_failure(meas("channel", "--ac", ac), "--tran")


def test_channel_subcircuits(tmp_path):
    path = channel.write(tmp_path)
    text = path.read_text()
    heads = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert {head[1]: head[2:] for head in heads} == {
        "channel_long": ["near_n1", "near_dq", "near_n2", "far_n1", "far_dq", "far_n2", "gnd"],
        "channel_short": ["near_n1", "near_dq", "near_n2", "far_n1", "far_dq", "far_n2", "gnd"],
        "channel_long_single": ["near", "far", "gnd"],
        "channel_short_single": ["near", "far", "gnd"],
    }
    params = channel.load()
    for kind in ("long", "short"):
        line = params[kind]
        delay = line["length_mm"] * line["delay_ps_per_mm"]
        assert delay / channel.sections(line, params["ladder"]) <= params["ladder"]["section_ps"]


def test_short_single_line_loss(ngspice, tmp_path):
    channel.write(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = run_ngspice(ngspice, tmp_path, "\n".join([
        "short line",
        f".include {tmp_path / 'channels.sp'}",
        "V1 src 0 dc 0 ac 1",
        "R1 src near 40",
        "R2 far 0 40",
        "X1 near far 0 channel_short_single",
        ".control",
        "ac lin 3 4e9 5e9",
        "meas ac s21 find vdb(far) at=5e9",
        "let loss = -6.0206 - s21",
        "print loss",
        ".endc",
        ".end",
    ]) + "\n")
    loss = float(log.split("loss = ")[1].split()[0])
    assert 3.0 <= loss <= 3.5


def levels(pwl_text, name, times):
    body = pwl_text.split(f"Vdram_{name} ")[1].split("pwl(")[1].split(")")[0]
    numbers = [float(x) for x in body.replace("+", " ").split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def test_driver_timing(tmp_path):
    out = tmp_path / "dram.sp"
    subprocess.run([sys.executable, str(ROOT / "bench" / "dram.py"), "--out", str(out),
                    "--start", "1n", "--bursts", "2", "--preamble-cycles", "5"], check=True)
    timing = json.loads(out.with_suffix(".json").read_text())
    text = out.read_text()
    ui = timing["ui_s"]
    first = timing["first_bit_s"]
    assert ui == pytest.approx(100e-12)
    assert first == pytest.approx(1e-9 + 10 * ui)
    assert timing["bits"] == 32
    assert timing["postamble_end_s"] == pytest.approx(first + 34 * ui)

    # every bit at its centre, the strobe high on even bits
    centres = first + (np.arange(32) + 0.5) * ui
    bits = np.array([int(c) for c in timing["dq_bits"]])
    assert levels(text, "dq", centres) == pytest.approx(0.5 * bits)
    assert levels(text, "dqs", centres) == pytest.approx(0.5 * (np.arange(32) % 2 == 0))

    # edge-aligned: both cross half swing at the start of bit 0
    rise = np.argmax(bits[1:] != bits[:-1]) + 1
    edge = first + rise * ui
    assert levels(text, "dq", [edge])[0] == pytest.approx(0.25)
    assert levels(text, "dqs", [first])[0] == pytest.approx(0.25)

    # static preamble, four toggling cycles, one postamble cycle, then low
    preamble = first - np.array([9.5, 8.5, 7.5, 6.5, 5.5, 4.5, 3.5, 2.5, 1.5, 0.5]) * ui
    assert levels(text, "dqs", preamble) == pytest.approx([0, 0, 0.5, 0, 0.5, 0, 0.5, 0, 0.5, 0])
    after = first + np.array([32.5, 33.5, 34.5, 50]) * ui
    assert levels(text, "dqs", after) == pytest.approx([0.5, 0, 0, 0])
    assert levels(text, "dq", [first - ui / 2, first + 32.5 * ui]) == pytest.approx([0, 0])

    neighbours = timing["neighbour_bits"]
    assert len({timing["dq_bits"], neighbours["n1"], neighbours["n2"]}) == 3
    for name in ("n1", "n2"):
        pattern = np.array([int(c) for c in neighbours[name]])
        assert levels(text, name, centres) == pytest.approx(0.5 * pattern)


def test_driver_sends_the_meas_prbs(meas_binary):
    from test_meas_prbs import reference
    assert dram.dq_bits(128, meas_binary) == reference(128)


def test_driver_without_meas_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        dram.dq_bits(128, tmp_path / "no-such-tool")
