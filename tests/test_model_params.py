import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, Result, expect_failure

MODEL = ROOT / "build" / "bin" / "galena-model"
CASES = ROOT / "tests" / "cases" / "model"
UI = 100e-12


def lossy_line(freq, length_mm, z0=40.0, delay_per_mm=6.7e-12, rdc=0.05, rac=0.915, tan_delta=0.02):
    """Z-parameters of a uniform line with skin and dielectric loss."""
    resistance = (rdc ** 2 + rac ** 2 * freq / 1e9) ** 0.5 * length_mm
    delay = delay_per_mm * length_mm
    gamma = 1j * 2 * np.pi * freq * delay + resistance / (2 * z0) + np.pi * freq * delay * tan_delta
    c = np.sinh(gamma) / z0
    a = np.cosh(gamma)
    return {"z11": a / c, "z12": 1 / c, "z21": 1 / c, "z22": a / c}


def series_resistance(freq, ohms, shunt=1e7):
    """A tee of ohms/2, a large shunt and ohms/2: a series resistance with Z-parameters."""
    one = np.ones_like(freq, dtype=complex)
    return {"z11": (ohms / 2 + shunt) * one, "z12": shunt * one, "z21": shunt * one,
            "z22": (ohms / 2 + shunt) * one}


def poles(freq, gain, *corners):
    response = gain * np.ones_like(freq, dtype=complex)
    for corner in corners:
        response = response / (1 + 1j * freq / corner)
    return response


def peaking(freq, gain, zero, *corners):
    return poles(freq, gain, *corners) * (1 + 1j * freq / zero)


def tanh_transfer(parameters, reach=0.6, fine=0.05):
    """A tanh tabulated as input and output pairs, 0.5 mV apart in input within fine of its offset
    and 5 mV apart beyond, so that the slope at balance and the saturated levels come back as the
    tanh's own."""
    amplitude, gain, offset = parameters
    near = np.arange(-fine, fine + 1e-9, 0.5e-3)
    far = np.arange(fine + 5e-3, reach + 1e-9, 5e-3)
    x = offset + np.concatenate([-far[::-1], near, far])
    return np.column_stack([x, amplitude * np.tanh(gain * (x - offset) / amplitude)]).ravel()


def realistic(df=25e6, points=4000):
    """A lane near the plan's: 10 dB and 3 dB lines, a flat and a peaked receiver."""
    freq = df * np.arange(1, points + 1)
    values = base(freq)
    for name, line in (("long", lossy_line(freq, 45)),
                       ("short", lossy_line(freq, 10, rdc=0.08, rac=1.48, tan_delta=0.015))):
        for key, response in line.items():
            values[f"channel_{name}_{key}"] = response
    values["rx_ch1_long"] = poles(freq, 0.34, 25e9, 40e9)
    values["rx_ch1_short"] = poles(freq, 0.34, 25e9, 40e9)
    values["rx_out_long"] = values["rx_ch1_long"] * peaking(freq, 13.0, 1.8e9, 7e9, 14e9)
    values["rx_out_short"] = values["rx_ch1_short"] * poles(freq, 13.0, 12e9, 30e9)
    # a buffer loop as the model bench fits it from the receiver at ss
    values["rx_ch1_tanh"] = [0.1154, 0.341, 0.0]
    values["rx_ch2_tas_tanh"] = [0.2077, 0.553, 0.0]
    values["rx_ch2_dc"] = [4.27, 0.897]
    values["rx_ch2_tanh"] = [0.3788, 6.431, 0.0]
    values["rx_ch2_loop_long"] = [26.9e-12, 19.9e-12, 3.63e-12, 1.63e-12]
    values["rx_ch2_loop_short"] = [26.9e-12, 19.9e-12, 3.63e-12, 1.63e-12]
    values["rx_tas_tanh"] = [0.0899, 0.4146, 0.0]
    values["rx_loop_dc"] = [5.87, 0.256]
    values["rx_loop_tanh"] = [0.4068, 6.234, 0.0]
    values["rx_loop_transfer"] = tanh_transfer(values["rx_loop_tanh"])
    values["rx_loop_long"] = [18.4e-12, 150.7e-12, 0.064, 14.1e-12, 4.23e-12, 2.36e-12]
    values["rx_loop_short"] = [22.8e-12, 13.2e-12, 2.68e-12, 3.21e-12]
    return values


def flat(df=1e9, points=100, channel_ohm=2.0, pad_ohm=40.0):
    """Flat everything: a series-resistance channel into a resistive pad, flat receiver."""
    freq = df * np.arange(1, points + 1)
    values = base(freq)
    values["dram_pad_f"] = 0.0
    for name in ("long", "short"):
        for key, response in series_resistance(freq, channel_ohm).items():
            values[f"channel_{name}_{key}"] = response
    values["pad_z"] = pad_ohm * np.ones_like(freq, dtype=complex)
    for name in ("rx_ch1_long", "rx_ch1_short"):
        values[name] = 1.5 * np.ones_like(freq, dtype=complex)
    for name in ("rx_out_long", "rx_out_short"):
        values[name] = 4.5 * np.ones_like(freq, dtype=complex)
    return values


def base(freq):
    return {
        "corner": "tt", "vdd_v": 0.7, "temp_c": 25.0, "ui_s": UI,
        "dram_source_ohm": 40.0, "dram_pad_f": 200e-15, "dram_swing_v": 0.5, "dram_edge_s": 20e-12,
        "freq_hz": freq,
        "pad_z": 40 / (1 + 1j * 2 * np.pi * freq * 40 * 200e-15),
        "fext_long": np.zeros_like(freq, dtype=complex),
        "fext_short": np.zeros_like(freq, dtype=complex),
        "rx_ch1_tanh": [0.4, 1.5, 0.0],
        # a second stage that settles within a few ps, like the buffer below
        "rx_ch2_tas_tanh": [0.3, 0.5, 0.0],
        "rx_ch2_dc": [4.0, 0.5],
        "rx_ch2_tanh": [0.4, 6.0, 0.0],
        "rx_ch2_loop_long": [1e-12, 1e-12, 0.0, 0.0],
        "rx_ch2_loop_short": [1e-12, 1e-12, 0.0, 0.0],
        "rx_tas_tanh": [0.1, 0.5, 0.0],
        "rx_loop_dc": [6.0, 0.25],
        "rx_loop_tanh": [0.45, 6.0, 0.0],
        "rx_loop_transfer": tanh_transfer([0.45, 6.0, 0.0]),
        # a loop that settles within a few ps, so a flat receiver holds its DC levels mid-UI
        "rx_loop_long": [1e-12, 1e-12, 1.0, 1e-12, 0.0, 0.0],
        "rx_loop_short": [1e-12, 1e-12, 0.0, 0.0],
        "rx_noise_v": 2e-3,
        "sampler_offset_v": 0.0,
        "sampler_delay_s": 10e-12,
        "sampler_aperture_s": 5e-12,
        "quarter_s": [90e-12 + 25e-12 * q for q in range(8)],
        "quarter_fall_s": [90e-12 + 25e-12 * q for q in range(8)],
        "deskew_code": [0, 16, 32, 48, 63],
        "deskew_s": [0.0, 17.6e-12, 35.2e-12, 52.8e-12, 69.3e-12],
        "deskew_fall_s": [0.0, 17.6e-12, 35.2e-12, 52.8e-12, 69.3e-12],
        "dac_v": [0.04 + 0.0027 * code for code in range(64)],
        "pad_mean_v": 0.12,
    }


def text(values, header="# written by tests/test_model_params.py for the model's tests; do not edit"):
    lines = [header]
    for name, value in values.items():
        if isinstance(value, str):
            words = [value]
        elif np.iscomplexobj(value):
            pairs = np.column_stack([np.real(value), np.imag(value)]).ravel()
            words = [f"{v:.12g}" for v in pairs]
        elif np.ndim(value) == 0:
            words = [f"{float(value):.12g}"]
        else:
            words = [f"{float(v):.12g}" for v in value]
        lines.append(name + " " + " ".join(words))
    return "\n".join(lines) + "\n"


def write(path, values):
    Path(path).write_text(text(values))
    return path


@pytest.fixture(scope="session")
def model_binary():
    built = subprocess.run(["make", "build/bin/galena-model"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0 or not MODEL.exists():
        pytest.fail(f"cannot build {MODEL}:\n{built.stdout}\n{built.stderr}")
    return MODEL


@pytest.fixture
def model(model_binary):
    def run(*arguments):
        completed = subprocess.run([str(model_binary), *map(str, arguments)], capture_output=True, text=True,
                                   errors="replace", timeout=300)
        return Result(completed)
    return run


def pulse(model, path, channel="long"):
    result = model("pulse", "--params", path, "--channel", channel)
    assert result.status == 0, result.stderr
    return result.figures()


def test_committed_case_reads(model):
    figures = pulse(model, CASES / "flat.params")
    assert figures["pad_high_mv"] == pytest.approx(500 * 40 / 82, rel=1e-5)


@pytest.mark.parametrize("ohms", [0.0, 2.0, 10.0])
def test_series_resistance_swing(model, tmp_path, ohms):
    figures = pulse(model, write(tmp_path / "flat.params", flat(channel_ohm=ohms)))
    assert figures["pad_high_mv"] == pytest.approx(500 * 40 / (80 + ohms), rel=1e-5)
    # a flat path passes the source's trapezoid: the half level is on the bit boundary, and
    # the peak is the level but for the ringing of the 100 GHz band at the corners
    assert figures["pad_delay_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["pulse_peak_mv"] == pytest.approx(500 * 40 / (80 + ohms), rel=0.015)


def test_pad_impedance_sets_swing(model, tmp_path):
    figures = pulse(model, write(tmp_path / "flat.params", flat(channel_ohm=0.0, pad_ohm=120.0)))
    assert figures["pad_high_mv"] == pytest.approx(500 * 120 / 160, rel=1e-5)


def test_channels_are_read_apart(model, tmp_path):
    values = flat(channel_ohm=10.0)
    for key, response in series_resistance(values["freq_hz"], 40.0).items():
        values[f"channel_short_{key}"] = response
    path = write(tmp_path / "two.params", values)
    assert pulse(model, path, "long")["pad_high_mv"] == pytest.approx(500 * 40 / 90, rel=1e-5)
    assert pulse(model, path, "short")["pad_high_mv"] == pytest.approx(500 * 40 / 120, rel=1e-5)


def test_dram_pad_capacitance_slows_the_edge(model, tmp_path):
    values = flat(df=250e6, points=800, channel_ohm=0.0)
    values["dram_pad_f"] = 1e-12
    figures = pulse(model, write(tmp_path / "cap.params", values))
    # 1 pF across 40 ohm || 40 ohm: a 20 ps time constant behind the 20 ps ramp
    assert figures["pad_high_mv"] == pytest.approx(250, rel=1e-5)
    assert 12 < figures["pad_delay_ps"] < 16


def test_long_line_delay(model, tmp_path):
    values = realistic(df=100e6, points=1000)
    figures = pulse(model, write(tmp_path / "line.params", values))
    # 301.5 ps of line and a little for the pad capacitances; the skin loss of this line is
    # already 13 ohm at the lowest point, which sets the level
    assert 300 < figures["pad_delay_ps"] < 340
    resistance = (0.05 ** 2 + 0.915 ** 2 * 0.1) ** 0.5 * 45
    assert figures["pad_high_mv"] == pytest.approx(500 * 40 / (80 + resistance), rel=0.01)


# malformed files

def garble(tmp_path, change):
    lines = text(flat()).splitlines()
    lines = change(lines)
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace(name, new):
    def change(lines):
        return [new if line.split()[0] == name else line for line in lines]
    return change


# eight points of a rising transfer, as input and output pairs
TABLE = "-0.1 -0.4 -0.04 -0.3 -0.02 -0.15 -0.01 -0.08 0.01 0.08 0.02 0.15 0.04 0.3 0.1 0.4"


@pytest.mark.parametrize("change, words", [
    (lambda lines: [l for l in lines if not l.startswith("sampler_delay_s ")], ["missing", "sampler_delay_s"]),
    (lambda lines: lines + ["ui_s 1e-10"], ["duplicate", "ui_s"]),
    (replace("quarter_s", "quarter_s " + " ".join(["1e-11"] * 7)), ["quarter_s", "7 values"]),
    (replace("dac_v", "dac_v " + " ".join(["0.1"] * 65)), ["dac_v", "65 values"]),
    (replace("pad_z", "pad_z 40 0"), ["pad_z", "expected 200"]),
    (replace("vdd_v", "vdd_v 0.7x"), ["vdd_v", "not a finite number"]),
    (replace("vdd_v", "vdd_v nan"), ["vdd_v", "not a finite number"]),
    (replace("temp_c", "temp_c inf"), ["temp_c", "not a finite number"]),
    (replace("ui_s", "ui_s 1e999"), ["ui_s", "not a finite number"]),
    (lambda lines: lines + ["rx_gain 3"], ["unknown", "rx_gain"]),
    (replace("corner", "corner xx"), ["corner", "xx"]),
    (replace("deskew_code", "deskew_code 0 16 32 48 62"), ["deskew_code", "63"]),
    (replace("deskew_code", "deskew_code 0 32 16 48 63"), ["deskew_code", "rising"]),
    (replace("deskew_s", "deskew_s 0 1e-11 2e-11 3e-11"), ["deskew_s", "4 values"]),
    (replace("freq_hz", "freq_hz " + " ".join(f"{k * 1e9:g}" for k in [1, 2, 3, 5] + list(range(5, 101)))),
     ["freq_hz", "linear"]),
    (replace("rx_ch1_tanh", "rx_ch1_tanh 0 1.5 0"), ["rx_ch1_tanh", "positive"]),
    (replace("rx_ch2_dc", "rx_ch2_dc 4 -0.5"), ["rx_ch2_dc", "gx"]),
    (replace("rx_ch2_loop_short", "rx_ch2_loop_short 1e-12 0 0 0"), ["rx_ch2_loop_short", "positive"]),
    (replace("rx_loop_tanh", "rx_loop_tanh 0.45 -6 0"), ["rx_loop_tanh", "positive"]),
    (replace("rx_loop_dc", "rx_loop_dc -6 0.25"), ["rx_loop_dc", "positive"]),
    (replace("rx_loop_dc", "rx_loop_dc 6 -0.25"), ["rx_loop_dc", "gx"]),
    (replace("rx_loop_long", "rx_loop_long 1e-12 1e-12 0 1e-12 0 0"), ["rx_loop_long", "positive"]),
    (replace("rx_loop_long", "rx_loop_long 1e-12 1e-12 1 1e-12 -1e-12 0"), ["rx_loop_long", "at least 0"]),
    (replace("rx_loop_short", "rx_loop_short 1e-12 1e-12 0"), ["rx_loop_short", "expected 4"]),
    (replace("rx_loop_short", "rx_loop_short 0 1e-12 0 0"), ["rx_loop_short", "positive"]),
    (replace("rx_noise_v", "rx_noise_v 0"), ["rx_noise_v", "positive"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + TABLE.replace("-0.02 -0.15", "-0.05 -0.15")),
     ["rx_loop_transfer", "rise strictly", "point 3"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + TABLE.replace("-0.15", "-0.35")),
     ["rx_loop_transfer", "rise strictly", "point 3"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + TABLE.replace("-0.01 -0.08", "-0.01 -0.15")),
     ["rx_loop_transfer", "rise strictly", "point 4"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + " ".join(TABLE.split()[4:])),
     ["rx_loop_transfer", "12 values", "at least 8 points"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + TABLE + " 0.4"), ["rx_loop_transfer", "17 values"]),
    (replace("rx_loop_transfer", "rx_loop_transfer " + TABLE.replace("-0.01 -0.08", "-0.01 0.01")
             .replace("-0.02 -0.15", "-0.02 0.005").replace("-0.04 -0.3", "-0.04 0.001")
             .replace("-0.1 -0.4", "-0.1 0.0005")), ["rx_loop_transfer", "crosses 0"]),
])
def test_bad_file_fails(model, tmp_path, change, words):
    expect_failure(model("pulse", "--params", garble(tmp_path, change), "--channel", "long"), *words)


def test_a_transfer_of_eight_points_reads(model, tmp_path):
    path = garble(tmp_path, replace("rx_loop_transfer", "rx_loop_transfer " + TABLE))
    assert pulse(model, path)["pad_high_mv"] == pytest.approx(500 * 40 / 82, rel=1e-5)


def test_a_file_without_the_measured_transfer_serves_the_link_but_not_the_statistical_eye(model, tmp_path):
    path = garble(tmp_path, lambda lines: [line for line in lines if not line.startswith("rx_loop_transfer ")])
    assert pulse(model, path)["pad_high_mv"] == pytest.approx(500 * 40 / 82, rel=1e-5)
    expect_failure(model("figures", "--params", path), "rx_loop_transfer")


STROBE_RECEIVER = ("rx_ch1_long", "rx_out_long", "rx_ch1_tanh", "rx_ch2_tas_tanh", "rx_ch2_dc", "rx_ch2_tanh",
                   "rx_ch2_loop_long", "rx_tas_tanh", "rx_loop_dc", "rx_loop_tanh", "rx_loop_long")


def with_strobe_receiver(values, **changes):
    """The DQS receiver's entries, copied from the DQ receiver's long-mode ones unless given."""
    values = dict(values)
    for name in STROBE_RECEIVER:
        values["dqs_" + name] = changes.get(name, values[name])
    return values


def test_a_file_with_the_strobe_receiver_reads(model, tmp_path):
    path = write(tmp_path / "strobe.params", with_strobe_receiver(flat()))
    assert pulse(model, path)["pad_high_mv"] == pytest.approx(500 * 40 / 82, rel=1e-5)


@pytest.mark.parametrize("change, words", [
    (lambda lines: [line for line in lines if not line.startswith("dqs_rx_loop_dc ")], ["missing", "dqs_rx_loop_dc"]),
    (lambda lines: [line for line in lines if not line.startswith("dqs_rx_out_long ")], ["missing", "dqs_rx_out_long"]),
    (replace("dqs_rx_ch1_long", "dqs_rx_ch1_long 1 0"), ["dqs_rx_ch1_long", "expected 200"]),
    (replace("dqs_rx_loop_tanh", "dqs_rx_loop_tanh 0.45 -6 0"), ["dqs_rx_loop_tanh", "positive"]),
    (replace("dqs_rx_loop_long", "dqs_rx_loop_long 1e-12 1e-12 0 1e-12 0 0"), ["dqs_rx_loop_long", "positive"]),
    (replace("dqs_rx_ch2_loop_long", "dqs_rx_ch2_loop_long 1e-12 1e-12 0 0 0"), ["dqs_rx_ch2_loop_long", "expected 4"]),
])
def test_a_bad_or_partial_strobe_receiver_fails(model, tmp_path, change, words):
    lines = change(text(with_strobe_receiver(flat())).splitlines())
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    expect_failure(model("pulse", "--params", path, "--channel", "long"), *words)


def test_unreadable_file_fails(model, tmp_path):
    expect_failure(model("pulse", "--params", tmp_path / "absent.params", "--channel", "long"),
                   "absent.params", "cannot read")
    folder = tmp_path / "folder.params"
    folder.mkdir()
    expect_failure(model("pulse", "--params", folder, "--channel", "long"), "folder.params")


def test_comments_and_blank_lines_are_skipped(model, tmp_path):
    lines = text(flat(channel_ohm=0.0)).splitlines()
    path = tmp_path / "spaced.params"
    path.write_text("\n\n".join(lines[:3] + ["# another comment", "   "] + lines[3:]) + "\n")
    assert pulse(model, path)["pad_high_mv"] == pytest.approx(250, rel=1e-5)


def test_negative_receiver_gain_fails(model, tmp_path):
    values = flat()
    values["rx_ch1_long"] = -values["rx_ch1_long"]
    expect_failure(model("eye", "--params", write(tmp_path / "neg.params", values), "--channel", "long",
                         "--mode", "long", "--vref-code", 30, "--bits", "0" * 10 + "01" * 20, "--first-bit", 10),
                   "rx_ch1_long", "not positive")


@pytest.mark.parametrize("arguments, words", [
    (["--channel", "middle"], ["channel", "middle"]),
    (["--channel"], ["needs a value"]),
    (["--channel", "long", "--colour", "red"], ["unknown option", "colour"]),
    ([], ["missing option", "channel"]),
])
def test_bad_options_fail(model, arguments, words):
    expect_failure(model("pulse", "--params", CASES / "flat.params", *arguments), *words)


if __name__ == "__main__":
    (CASES / "flat.params").write_text(text(flat(), "# written by tests/test_model_params.py (flat): a 2 ohm channel "
                                                    "into a 40 ohm pad and a flat receiver, for the model tests; "
                                                    "do not edit"))
