import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import rx_wires  # noqa: E402
from model_bench import BenchError  # noqa: E402

UI = 100e-12
PS = 1e-12


# pattern length

def test_nine_bursts_carry_a_period_after_the_memory():
    assert rx_wires.burst_count() == 9
    assert rx_wires.burst_count(period=127, memory=1) == 8
    assert rx_wires.burst_count(period=127, memory=17) == 9
    assert rx_wires.burst_count(period=127, memory=18) == 10


@pytest.mark.parametrize("period, memory, burst", [(0, 13, 16), (127, -1, 16), (127, 13, 0)])
def test_burst_count_refuses_nonsense(period, memory, burst):
    with pytest.raises(ValueError):
        rx_wires.burst_count(period, memory, burst)


# clocks

@pytest.mark.parametrize("first_bit", [2.4e-9, 2.45e-9, 4.0e-9])
def test_clock_reaches_the_sampler_mid_bit(first_bit):
    edge = rx_wires.first_clock_edge(first_bit)
    centre = first_bit + rx_wires.CHANNEL_DELAY + rx_wires.RX_DELAY + UI / 2
    assert abs(rx_wires.sampling_offset(edge + rx_wires.DRIVER_DELAY, centre)) <= 0.5 * PS
    assert rx_wires.CLOCK_EDGE <= edge < rx_wires.CLOCK_EDGE + rx_wires.CLOCK_PERIOD
    assert edge / PS == pytest.approx(round(edge / PS), abs=1e-6)


def test_clock_phases_are_complements_on_shared_corners():
    vdd = 0.7
    clk = dict(rx_wires.clock_points(186 * PS, 1e-9, vdd))
    clkb = rx_wires.clock_points(186 * PS, 1e-9, vdd, inverted=True)
    assert clk[186 * PS - 8 * PS] == 0 and clk[186 * PS + 8 * PS] == vdd
    assert clk[286 * PS - 8 * PS] == vdd and clk[286 * PS + 8 * PS] == 0
    for time, level in clkb[1:]:
        assert time in clk
        assert clk[time] == pytest.approx(vdd - level)


@pytest.mark.parametrize("first_edge, stop", [(5 * PS, 1e-9), (186 * PS, 100 * PS)])
def test_clock_without_room_fails(first_edge, stop):
    with pytest.raises(ValueError):
        rx_wires.clock_points(first_edge, stop, 0.7)


def test_pwl_source_lines():
    text = rx_wires.pwl_source("clk", "clk_source", [(0.0, 0.0), (178e-12, 0.0), (194e-12, 0.7)])
    assert text == "Vclk clk_source 0 pwl(\n+ 0 0 1.78e-10 0 1.94e-10 0.7)"


@pytest.mark.parametrize("edge, centre, offset", [
    (2.5e-9 + 30 * PS, 2.5e-9 + 27.5 * PS, 2.5 * PS),
    (2.5e-9 + 130 * PS, 2.5e-9 + 27.5 * PS, 2.5 * PS),
    (2.5e-9 - 40 * PS, 2.5e-9 + 27.5 * PS, 32.5 * PS),
    (2.5e-9 + 90 * PS, 2.5e-9 + 27.5 * PS, -37.5 * PS),
])
def test_sampling_offset_folds_into_half_a_ui(edge, centre, offset):
    assert rx_wires.sampling_offset(edge, centre) == pytest.approx(offset, abs=1e-15)


# settling

def kickback(count, slope=0.0):
    times = [k * PS for k in range(count)]
    values = [-0.5 + slope * time + (0.015 if (k // 100) % 2 else -0.015) for k, time in enumerate(times)]
    return times, values


def test_drift_ignores_the_kickback_ripple():
    times, values = kickback(601)
    assert rx_wires.drift(times, values) == pytest.approx(0, abs=1e-4)


def test_drift_finds_a_slow_ramp():
    times, values = kickback(600, slope=5e6)
    assert rx_wires.drift(times, values) == pytest.approx(5e6 * 400 * PS, rel=0.02)


def test_drift_refuses_a_short_window():
    with pytest.raises(BenchError):
        rx_wires.drift(*kickback(300))
    with pytest.raises(BenchError):
        rx_wires.drift([], [])


def test_drift_refuses_a_nan():
    times, values = kickback(600)
    values[450] = float("nan")
    with pytest.raises(BenchError):
        rx_wires.drift(times, values)


def test_table_drift_reads_a_dump(tmp_path):
    times, values = kickback(600, slope=5e6)
    table = tmp_path / "settling.csv"
    rows = [f"{time:.6e},{value + 0.4:.6e},0.4" for time, value in zip(times, values)]
    table.write_text("time,rxp,rxn\n" + "\n".join(rows) + "\n")
    assert rx_wires.table_drift(table) == pytest.approx(2e-3, rel=0.02)


@pytest.mark.parametrize("text", ["time,rxp\n0,0.1\n", "time,rxp,rxn\n0,0.1,nan?\n", ""])
def test_table_drift_refuses_a_garbled_dump(tmp_path, text):
    table = tmp_path / "settling.csv"
    table.write_text(text)
    with pytest.raises(BenchError):
        rx_wires.table_drift(table)


def test_table_drift_needs_the_dump(tmp_path):
    with pytest.raises(OSError):
        rx_wires.table_drift(tmp_path / "absent.csv")


# logs

def test_eye_phase_from_the_report():
    text = "eye: 144 UIs, first UI is sent bit 9, best phase 27.5 ps, sign agreement 100.0%\n"
    assert rx_wires.eye_phase(text) == pytest.approx(27.5 * PS)


@pytest.mark.parametrize("text", ["", "eye: 144 UIs, best phase ps\n"])
def test_eye_phase_missing_fails(text):
    with pytest.raises(BenchError):
        rx_wires.eye_phase(text)


def test_logged_values():
    text = "clk_edge            =  2.811230e-09\nclk_rise 2.81123E-09\nwires_end 1.8823E-08\n"
    assert rx_wires.logged_value(text, "clk_rise") == pytest.approx(2.81123e-9)
    assert rx_wires.logged_value(text, "wires_end") == pytest.approx(1.8823e-8)


@pytest.mark.parametrize("text", ["clk_rise\nwires_end 1E-08\n", "wires_end 1E-08\n", "clk_rise x\n"])
def test_a_failed_measure_is_no_value(text):
    with pytest.raises(BenchError):
        rx_wires.logged_value(text, "clk_rise")


# the command itself

def test_bench_outside_signoff_fails_on_stderr():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH / "rx_wires.py")], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_CORNER" in done.stderr
