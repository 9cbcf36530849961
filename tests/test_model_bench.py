import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model_bench  # noqa: E402
from conftest import run_ngspice  # noqa: E402
from model_bench import BenchError  # noqa: E402


# tanh fit

@pytest.mark.parametrize("gain", [3.2, -3.2])
def test_tanh_fit_recovers_a_known_tanh(gain):
    x = np.linspace(-0.25, 0.25, 201)
    y = 0.24 * np.tanh(gain * (x - 0.004) / 0.24)
    (amplitude, fitted_gain, offset), residual = model_bench.fit_tanh(x, y)
    assert amplitude == pytest.approx(0.24, rel=1e-4)
    assert fitted_gain == pytest.approx(gain, rel=1e-4)
    assert offset == pytest.approx(0.004, abs=1e-6)
    assert residual < 1e-5


def test_tanh_fit_keeps_the_zero_crossing_under_uneven_compression():
    x = np.linspace(-0.25, 0.25, 201) + 0.003
    y = np.where(x > 0.003, 0.2 * np.tanh(3 * (x - 0.003) / 0.2), 0.3 * np.tanh(3 * (x - 0.003) / 0.3))
    (_, gain, offset), _ = model_bench.fit_tanh(x, y)
    assert offset == pytest.approx(0.003, abs=1e-5)
    assert 2.5 < gain < 3.5


def test_tanh_fit_span_keeps_only_the_points_near_the_crossing():
    x = np.linspace(-0.25, 0.25, 201)
    y = np.where(np.abs(x) <= 0.1, 2 * x, 0.2 * np.sign(x))
    (_, gain, _), residual = model_bench.fit_tanh(x, y, span=0.05)
    assert gain == pytest.approx(2, rel=0.02)
    assert residual < 0.01


def test_tanh_fit_reports_a_poor_fit():
    x = np.linspace(-0.25, 0.25, 201)
    y = np.where(x > 0, 0.1, -0.1) + 0.5 * x ** 2
    with pytest.raises(BenchError, match="residual"):
        model_bench.checked_fit("step", x, y)


def test_tanh_fit_rejects_garbled_input():
    with pytest.raises(BenchError):
        model_bench.fit_tanh([0.0, 0.1, np.nan, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3, 0.4])


# Z-parameter reduction

def test_z_parameters_of_a_resistor_tee():
    # arms of 10 and 30 ohm from ports 1 and 2, 50 ohm to ground in the middle
    arm1, arm2, shunt = 10.0, 30.0, 50.0
    drive1 = (arm1 + shunt, shunt)
    drive2 = (shunt, arm2 + shunt)
    z = model_bench.z_parameters(*(np.full(3, value) for value in (*drive1, *drive2)))
    assert np.allclose(z["z11"], 60.0)
    assert np.allclose(z["z21"], 50.0)
    assert np.allclose(z["z12"], 50.0)
    assert np.allclose(z["z22"], 80.0)


def test_z_parameters_scale_with_the_drive_current():
    z = model_bench.z_parameters([2.0], [1.0], [1.0], [4.0], current=2.0)
    assert z["z11"][0] == 1.0 and z["z22"][0] == 2.0 and z["z12"][0] == 0.5


# ngspice logs and raw files

def test_a_complete_log_passes():
    model_bench.check_log("No. of Data Rows : 4000\nrun_complete\n", "deck.sp", "run_complete")


def test_a_transient_ended_by_its_stop_condition_passes():
    text = ("1 : condition met: stop  when v(clk) < 0.05\ndoAnalyses: pause requested\n\n"
            "tran simulation interrupted\nrun_complete\n")
    model_bench.check_log(text, "deck.sp", "run_complete")


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 4000\n",
    "Error: no such vector v(pad)\nrun_complete\n",
    "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\nrun_complete\n",
    "doAnalyses: pause requested\ndoAnalyses: TRAN:  Timestep too small\nrun_complete\n",
    "",
])
def test_a_failed_or_truncated_log_raises(text):
    with pytest.raises(BenchError):
        model_bench.check_log(text, "deck.sp", "run_complete")


RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(pad)\tvoltage
Values:
 0\t1.0e9,0.0
\t3.0,-4.0

 1\t2.0e9,0.0
\t1.5,2.5

"""


def test_raw_reader_reads_complex_vectors(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW)
    vectors = model_bench.read_raw(path)
    assert np.allclose(vectors["v(pad)"], [3 - 4j, 1.5 + 2.5j])
    assert np.allclose(vectors["frequency"].real, [1e9, 2e9])


def test_raw_reader_rejects_a_truncated_file(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW[:RAW.index(" 1\t2.0e9")])
    with pytest.raises(BenchError, match="holds"):
        model_bench.read_raw(path)


# buffer loop

LOOP = {"long": (18e-12, 150e-12, 0.064, 14e-12, 4.2e-12, 2.4e-12), "short": (23e-12, 13e-12, 2.7e-12, 3.2e-12)}


@pytest.mark.parametrize("mode", ["long", "short"])
def test_loop_fit_recovers_known_time_constants(mode):
    freq = 25e6 * np.arange(1, 801)
    e, w = model_bench.loop_response(mode, LOOP[mode], 5.9, 0.26, 0.41, 6.2, freq)
    constants, rms = model_bench.fit_loop(mode, freq, e, w, 5.9, 0.26, 0.41, 6.2)
    assert rms < 1e-4
    assert constants == pytest.approx(LOOP[mode], rel=1e-3)


def test_long_mode_fit_of_a_loop_with_no_zero_stays_in_range():
    freq = 25e6 * np.arange(1, 801)
    e, w = model_bench.loop_response("short", LOOP["short"], 5.9, 0.26, 0.41, 6.2, freq)
    constants, rms = model_bench.fit_loop("long", freq, e, w, 5.9, 0.26, 0.41, 6.2, bounded=True)
    rho = constants[model_bench.LOOP_NAMES["long"].index("rho")]
    low, high = model_bench.LOOP_RHO_RANGE
    assert low <= rho <= high
    assert rms < 0.02
    e_fit, w_fit = model_bench.loop_response("long", constants, 5.9, 0.26, 0.41, 6.2, np.array([0.0, 5e9]))
    assert np.all(np.isfinite(e_fit)) and np.all(np.isfinite(w_fit))


def test_loop_response_at_dc_is_the_static_balance():
    # (e + w) / 2 = a z - gx e with w = F' e and z = Z' u, for u = 1
    e, w = model_bench.loop_response("long", LOOP["long"], 5.9, 0.26, 0.41, 6.2, [1.0])
    expected_e = 5.9 * 0.41 / ((1 + 6.2) / 2 + 0.26)
    assert e[0].real == pytest.approx(expected_e, rel=1e-6)
    assert w[0].real == pytest.approx(6.2 * expected_e, rel=1e-6)


def test_long_mode_loop_peaks_and_short_mode_does_not():
    freq = np.array([0.1e9, 5e9])
    for mode, rising in (("long", True), ("short", False)):
        _, w = model_bench.loop_response(mode, LOOP[mode], 5.9, 0.26, 0.41, 6.2, freq)
        assert (abs(w[1]) > 1.5 * abs(w[0])) == rising


def test_loop_statics_recover_a_and_gx():
    u = np.linspace(-0.3, 0.3, 61)
    z = 0.09 * np.tanh(0.41 * u / 0.09)
    e = np.linspace(-0.15, 0.15, 61)
    w = 0.41 * np.tanh(6.2 * e / 0.41)
    # the loop input that balances a = 5.9, gx = 0.26 at each point, with z from u
    sweep = {"v(xrx.chp)": u, "v(xrx.chn)": 0 * u, "v(xrx.s3p)": ((e + w) / 2 + 0.26 * e) / 5.9,
             "v(xrx.s3n)": 0 * u, "v(xrx.x3p)": e, "v(xrx.x3n)": 0 * u, "v(outp)": w, "v(outn)": 0 * u}
    values = model_bench.buffer_statics(sweep)
    assert values["rx_loop_dc"] == pytest.approx((5.9, 0.26), rel=1e-6)
    assert values["rx_loop_tanh"][:2] == pytest.approx((0.41, 6.2), rel=1e-3)
    table = values["rx_loop_transfer"]
    assert np.all(np.isin(table[0::2], e)) and np.all(np.isin(table[1::2], w))
    assert model_bench.balance_slope(table) == pytest.approx(6.2, rel=0.01)


def test_transfer_table_keeps_measured_points_closest_at_balance():
    e = np.linspace(-0.2, 0.2, 401)
    w = 0.5 * np.tanh(10 * (e - 0.003) / 0.5)
    table = model_bench.transfer_table(e[::-1], w[::-1])
    inputs, outputs = table[0::2], table[1::2]
    assert len(inputs) == model_bench.TRANSFER_POINTS
    assert np.all(np.isin(inputs, e)) and np.allclose(outputs, 0.5 * np.tanh(10 * (inputs - 0.003) / 0.5))
    assert inputs[0] == -0.2 and inputs[-1] == 0.2
    assert np.all(np.diff(inputs) > 0) and np.all(np.diff(outputs) > 0)
    # even output steps of 25 mV are 2.5 mV apart in input at balance
    assert model_bench.balance_slope(table) == pytest.approx(10, rel=2e-3)
    assert (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0]) < 2.5


@pytest.mark.parametrize("w, message", [
    (np.concatenate([np.linspace(-0.4, 0.1, 30), np.linspace(0.1, 0.4, 31)[1:][::-1]]), "rise strictly"),
    (np.linspace(0.01, 0.4, 61), "cross 0"),
])
def test_transfer_table_refuses_a_sweep_that_cannot_serve(w, message):
    with pytest.raises(BenchError, match=message):
        model_bench.transfer_table(np.linspace(-0.15, 0.15, len(w)), w)


def test_loop_statics_leave_a_and_gx_to_the_ac_fit_when_z_and_e_move_together():
    # a stage that stays linear over the sweep: z and e in a fixed ratio, so only a z - gx e is known
    u = np.linspace(-0.3, 0.3, 61)
    z = 0.4 * u
    e = 0.05 * u
    w = 6.2 * e
    sweep = {"v(xrx.y1p)": u, "v(xrx.y1n)": 0 * u, "v(xrx.sa2)": z, "v(xrx.sb2)": 0 * u,
             "v(xrx.x2p)": e, "v(xrx.x2n)": 0 * u, "v(xrx.chp)": w, "v(xrx.chn)": 0 * u}
    values = model_bench.loop_statics(model_bench.LOOP_STAGES["second"], sweep)
    assert "rx_ch2_dc" not in values
    intercept, slope = values["rx_ch2_dc_line"]
    # every point of the line balances the sweep
    for gx in (0.0, 0.6, 3.0):
        assert np.allclose((e + w) / 2, (intercept + slope * gx) * z - gx * e)


def test_ac_fits_pick_gx_on_the_dc_line():
    freq = 25e6 * np.arange(1, 801)
    a, gx, tas_gain, loop_gain = 1.04, 3.0, 0.41, 6.2
    e, w = model_bench.loop_response("short", LOOP["short"], a, gx, tas_gain, loop_gain, freq)
    # at DC (e + w) / 2 = a z - gx e with z = tas_gain u, so the line through the true point is
    ratio = (e[0] / tas_gain).real
    line = (a - gx * ratio, ratio)
    runs = [("short", freq[::8], e[::8], w[::8])]
    picked = model_bench.split_on_line(model_bench.LOOP_STAGES["second"], runs, tas_gain, loop_gain, line)
    assert picked == pytest.approx((a, gx), rel=1e-6)


def test_loop_statics_refuse_an_inverted_loop():
    e = np.linspace(-0.15, 0.15, 61)
    w = 0.41 * np.tanh(6.2 * e / 0.41)
    sweep = {"v(xrx.chp)": e, "v(xrx.chn)": 0 * e, "v(xrx.s3p)": -((e + w) / 2 + 0.26 * e) / 5.9,
             "v(xrx.s3n)": 0 * e, "v(xrx.x3p)": e, "v(xrx.x3n)": 0 * e, "v(outp)": w, "v(outn)": 0 * e}
    with pytest.raises(BenchError, match="buffer loop"):
        model_bench.buffer_statics(sweep)


# parameter file

def sample_values(points=4):
    response = np.arange(1, points + 1) * (1 + 0.5j)
    values = {
        "corner": "tt", "vdd_v": 0.7, "temp_c": 25.0, "ui_s": 1e-10,
        "dram_source_ohm": 40.0, "dram_pad_f": 2e-13, "dram_swing_v": 0.5, "dram_edge_s": 2e-11,
        "freq_hz": 25e6 * np.arange(1, points + 1),
        "pad_z": response, "rx_ch1_long": response, "rx_ch1_short": response,
        "rx_out_long": response, "rx_out_short": response,
        "rx_ch1_tanh": (0.12, 0.34, -0.003), "rx_ch2_tas_tanh": (0.21, 0.55, 0.0), "rx_ch2_dc": (4.3, 0.9),
        "rx_ch2_tanh": (0.38, 6.4, 0.0), "rx_ch2_loop_long": (27e-12, 20e-12, 3.6e-12, 1.6e-12),
        "rx_ch2_loop_short": (27e-12, 20e-12, 3.6e-12, 1.6e-12), "rx_tas_tanh": (0.09, 0.41, 0.0),
        "rx_loop_dc": (5.9, 0.26), "rx_loop_tanh": (0.41, 6.2, 0.0),
        "rx_loop_transfer": [-0.1, -0.4, -0.04, -0.3, -0.02, -0.15, -0.01, -0.08, 0.01, 0.08, 0.02, 0.15, 0.04, 0.3,
                             0.1, 0.4],
        "rx_loop_long": (18e-12, 150e-12, 0.064, 14e-12, 4.2e-12, 2.4e-12),
        "rx_loop_short": (23e-12, 13e-12, 2.7e-12, 3.2e-12),
        "rx_noise_v": 0.01,
        "sampler_offset_v": 1e-5, "sampler_delay_s": -2e-12, "sampler_aperture_s": 6e-12,
        "quarter_s": 1e-11 * np.arange(8), "quarter_fall_s": 1e-11 * np.arange(8) + 2e-12,
        "deskew_code": [0, 16, 32, 48, 63],
        "deskew_s": [5e-11, 6e-11, 7e-11, 8e-11, 9e-11], "deskew_fall_s": [5e-11, 6e-11, 7e-11, 8e-11, 9e-11],
        "dac_v": np.linspace(0.04, 0.21, 64), "pad_mean_v": 0.1217,
    }
    for kind in ("long", "short"):
        for z in ("z11", "z12", "z21", "z22"):
            values[f"channel_{kind}_{z}"] = response
        values[f"fext_{kind}"] = 0.01 * response
    for name, _ in model_bench.STROBE_RECEIVER:
        values[name] = values[name[len("dqs_"):]]
    values["dqs_rx_loop_long"] = (16e-12, 150e-12, 0.05, 12e-12, 4.2e-12, 1.6e-12)
    return values


def test_parameter_file_format(tmp_path):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "written by test; do not edit")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by test; do not edit"
    entries = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert [line.split()[0] for line in lines[1:]] == [name for name, _ in model_bench.ENTRIES]
    assert entries["corner"] == ["tt"]
    assert entries["pad_z"][:4] == ["1", "0.5", "2", "1"]
    assert len(entries["channel_long_z21"]) == 8
    assert entries["deskew_code"] == ["0", "16", "32", "48", "63"]
    assert len(entries["dac_v"]) == 64
    assert float(entries["sampler_delay_s"][0]) == -2e-12
    assert len(entries["dqs_rx_out_long"]) == 8
    read = model_bench.read_params(path)
    assert np.allclose(read["freq_hz"], 25e6 * np.arange(1, 5))


def test_parameter_writer_refuses_a_missing_or_foreign_entry(tmp_path):
    values = sample_values()
    del values["rx_noise_v"]
    with pytest.raises(BenchError, match="rx_noise_v"):
        model_bench.write_params(tmp_path / "a.params", values, "test")
    values = sample_values()
    values["rx_gain"] = 1.0
    with pytest.raises(BenchError, match="rx_gain"):
        model_bench.write_params(tmp_path / "b.params", values, "test")
    values = sample_values()
    values["rx_noise_v"] = float("nan")
    with pytest.raises(BenchError, match="rx_noise_v"):
        model_bench.write_params(tmp_path / "c.params", values, "test")


def test_parameter_reader_takes_a_file_without_the_measured_transfer(tmp_path):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "test")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("rx_loop_transfer ")))
    assert "rx_loop_transfer" not in model_bench.read_params(path)


def test_receiver_loads_are_wired_as_in_the_lane():
    data = model_bench.receiver_netlist(29, 0.25)
    strobe = model_bench.receiver_netlist(29, 0.25, "strobe_gate")
    assert "xs_even outp outn clk_even" in data and "xs_odd outp outn clk_odd" in data
    assert "Rclk_even clk_even vdd 100" in data and "Rclk_odd clk_odd 0 100" in data
    assert "xgate outp outn gate_en gated open vdd 0 strobe_gate" in strobe
    assert "sampler" not in strobe
    assert "xrx pad vref outp outn long" in strobe and "Vlong long 0 {vdd}" in strobe


def test_parameter_reader_takes_a_file_without_the_strobe_receiver(tmp_path):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "test")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("dqs_")))
    read = model_bench.read_params(path)
    assert not any(name.startswith("dqs_") for name in read)


def test_parameter_reader_refuses_part_of_the_strobe_receiver(tmp_path):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "test")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("dqs_rx_loop_long ")))
    with pytest.raises(BenchError, match="missing dqs_rx_loop_long"):
        model_bench.read_params(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rx_noise_v 0.01\n", ""), "missing rx_noise_v"),
    (lambda text: text + "rx_noise_v 0.02\n", "duplicate"),
    (lambda text: text.replace("rx_noise_v 0.01", "rx_noise_v 0.0x1"), "unparsable"),
    (lambda text: text.replace("rx_noise_v 0.01", "rx_noise_v inf"), "non-finite"),
    (lambda text: text.replace("rx_noise_v 0.01", "rx_noise_v 0.01 0.02"), "rx_noise_v has 2"),
    (lambda text: text + "rx_gain 3\n", "unknown"),
    (lambda text: text.replace("pad_z 1 0.5", "pad_z 1"), "pad_z has 7"),
    (lambda text: text.replace("rx_loop_transfer -0.1 -0.4 ", "rx_loop_transfer "), "rx_loop_transfer has 14"),
    (lambda text: text.replace("-0.02 -0.15", "-0.02 -0.35"), "rx_loop_transfer must rise"),
])
def test_parameter_reader_fails_on_a_bad_entry(tmp_path, edit, message):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(BenchError, match=message):
        model_bench.read_params(path)


# sampler decisions

def test_flip_point_is_the_midpoint_of_the_change():
    levels = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert model_bench.flip_point(levels, np.array([False, False, True, True, True])) == -0.5
    assert model_bench.flip_point(levels[::-1], np.array([True, True, True, False, False])) == -0.5


def test_flip_point_counts_through_a_decision_out_of_order():
    levels = np.arange(8.0)
    decisions = np.array([False, False, False, True, False, True, True, True])
    assert model_bench.flip_point(levels, decisions) == 3.5
    assert model_bench.flip_point(levels[::-1], ~decisions) == 3.5


def test_flip_point_refuses_no_change_or_a_scattered_sweep():
    levels = np.arange(12.0)
    assert model_bench.flip_point(levels, np.zeros(12, bool)) is None
    assert model_bench.flip_point(levels, np.arange(12) % 2 == 1) is None


def test_z_parameters_from_ngspice_on_a_resistor_tee(ngspice, tmp_path):
    deck = f"""resistor tee
I1 0 p1 dc 0 ac 1
I2 0 p2 dc 0 ac 0
R1 p1 m 10
R2 p2 m 30
R3 m 0 50
.control
set filetype=ascii
ac lin 3 25e6 75e6
write {tmp_path}/drive1.raw v(p1) v(p2)
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac lin 3 25e6 75e6
write {tmp_path}/drive2.raw v(p1) v(p2)
.endc
.end
"""
    run_ngspice(ngspice, tmp_path, deck)
    first = model_bench.read_raw(tmp_path / "drive1.raw")
    second = model_bench.read_raw(tmp_path / "drive2.raw")
    z = model_bench.z_parameters(first["v(p1)"], first["v(p2)"], second["v(p1)"], second["v(p2)"])
    assert np.allclose(z["z11"], 60) and np.allclose(z["z22"], 80)
    assert np.allclose(z["z12"], 50) and np.allclose(z["z21"], 50)


def test_snapshot_keeps_the_entries_and_names_make_snapshot(tmp_path):
    path = model_bench.write_params(tmp_path / "tt.params", sample_values(), "written by test; do not edit")
    snapshot = tmp_path / "snapshot" / "tt.params"
    model_bench.write_snapshot(path, snapshot, "block runs at tt")
    original = path.read_text().splitlines()
    copied = snapshot.read_text().splitlines()
    assert copied[0].startswith("# generated by make snapshot with bench/model_bench.py from block runs at tt")
    assert "do not edit" in copied[0]
    assert copied[1:] == original[1:]


# doubled wire loads

def corner_in(tmp_path, monkeypatch, header_text, scale="2"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "0.665"),
                        ("SIGNOFF_TEMP", "125"), ("SIGNOFF_RES_SCALE", "1.15"),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("PDK_ROOT", "/nonexistent"),
                        ("GALENA_WIRE_SCALE", scale)):
        monkeypatch.setenv(name, value)
    return model_bench.Corner()


def test_doubled_wires_scale_cwire_alone(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch, ".param vdd=0.665\n.param cap_scale=1.15\n.param cwire=1.5e-16\n")
    deck = corner.deck("probe", "probe", "* body").read_text()
    header = Path(deck.splitlines()[1].split()[1]).read_text()
    assert ".param cwire=3e-16" in header
    assert ".param cap_scale=1.15" in header and ".param vdd=0.665" in header
    assert corner.header_for(1) == str(tmp_path / "header.spice")
    assert ".param cwire=7.5e-17" in Path(corner.header_for(0.5)).read_text()


@pytest.mark.parametrize("text", [".param vdd=0.7\n", ".param cwire=1.5e-16\n.param cwire=1.5e-16\n"])
def test_doubled_wires_need_exactly_one_cwire(tmp_path, monkeypatch, text):
    corner = corner_in(tmp_path, monkeypatch, text)
    with pytest.raises(BenchError, match="cwire"):
        corner.deck("probe", "probe", "* body")


def test_a_wire_scale_of_zero_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="GALENA_WIRE_SCALE"):
        corner_in(tmp_path, monkeypatch, ".param cwire=1.5e-16\n", scale="0")


def test_a_loop_node_without_a_time_constant_is_held_at_the_floor():
    freq = 25e6 * np.arange(1, 801)
    constants = (1e-17, 15e-12, 3.4e-12, 1.1e-12)
    e, w = model_bench.loop_response("short", constants, 1.05, 0.75, 0.6, 6.2, freq)
    zero = np.zeros_like(freq)
    vectors = {"frequency": freq, "v(xrx.y1p)": np.ones_like(freq), "v(xrx.y1n)": zero,
               "v(xrx.x2p)": e, "v(xrx.x2n)": zero, "v(xrx.chp)": w, "v(xrx.chn)": zero}
    values = {"rx_ch2_tas_tanh": (0.3, 0.6, 0.0), "rx_ch2_tanh": (0.4, 6.2, 0.0), "rx_ch2_dc": (1.05, 0.75)}
    fitted = model_bench.loop_dynamics(model_bench.LOOP_STAGES["second"], "long", vectors, values)
    low, high = model_bench.LOOP_TAU_RANGE
    assert np.all(fitted >= low * (1 - 1e-9)) and np.all(fitted <= high)
    assert fitted[0] >= model_bench.LOOP_NODE_FLOOR * (1 - 1e-9)
    assert fitted[1] == pytest.approx(15e-12, rel=0.1)
