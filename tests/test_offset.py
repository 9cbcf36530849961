import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import offset  # noqa: E402
from model_bench import BenchError  # noqa: E402

NETLIST = """* two cells
.subckt rx inp inn out vdd vss
Nin1p x inp s vdd pmos_lvt nfin=96 adej=1e-15
Rdeg s t 3000
Ntail s b vdd vdd pmos_lvt nfin=72
.ends rx
.subckt other a b
Nfoo a b b b nmos_lvt nfin=4
.ends other
.subckt sampler inp inn clk q qb vdd vss
Ninp xp inp tail vss nmos_lvt NFIN=80
.ends sampler
"""


# sigma and draws

def test_one_fin_has_the_stated_sigma():
    assert offset.sigma_of(1) == pytest.approx(31.2e-3, rel=2e-3)
    assert offset.sigma_of(4) == pytest.approx(offset.sigma_of(1) / 2)


def test_devices_are_read_per_listed_cell():
    devices = offset.devices_of(NETLIST, {"rx", "sampler"})
    assert devices == {"rx": [("nin1p", 96), ("ntail", 72)], "sampler": [("ninp", 80)]}


def test_a_missing_cell_or_fin_count_fails():
    with pytest.raises(BenchError, match="rx_bias"):
        offset.devices_of(NETLIST, {"rx", "rx_bias"})
    with pytest.raises(BenchError, match="nfin"):
        offset.devices_of(NETLIST.replace("nfin=72", "w=72"), {"rx"})


def test_draws_are_fixed_by_the_seed_and_scaled_by_area():
    devices = {"rx": [("nin1p", 1), ("ntail", 100)], "rx_bias": [("nm", 4)], "sampler": [("ninp", 16)]}
    first = offset.draw(devices, 3)
    assert first == offset.draw(devices, 3)
    assert first != offset.draw(devices, 4)
    assert set(first) == {("xrx", "nin1p"), ("xrx", "ntail"), ("xbias", "nm"),
                          ("xs_even", "ninp"), ("xs_odd", "ninp")}
    wide = np.array([offset.draw(devices, seed)[("xrx", "ntail")] for seed in range(1, 401)])
    narrow = np.array([offset.draw(devices, seed)[("xrx", "nin1p")] for seed in range(1, 401)])
    assert np.std(narrow) / np.std(wide) == pytest.approx(10, rel=0.15)


# staircase and decisions

def test_staircase_holds_each_level_across_both_edges():
    levels = offset.stair_levels(1e-3, 0.5e-3)
    assert levels == pytest.approx([-1e-3, -0.5e-3, 0, 0.5e-3, 1e-3])
    text, stop, cycles = offset.stair_source(levels)
    assert cycles == 9
    values = [float(item) for item in text[4:-1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    even = offset.FIRST_EDGE + np.arange(cycles) * offset.PERIOD + 15e-12
    odd = even + offset.PERIOD / 2
    expected = np.concatenate([[offset.POLARITY, -offset.POLARITY, -1e-3, -1e-3], levels])
    assert np.interp(even, time, level) == pytest.approx(expected)
    assert np.interp(odd, time, level) == pytest.approx(expected)
    assert stop > odd[-1] + offset.PERIOD


def synthetic_run(pattern, first):
    """A clock with its edges from first, and q taking each cycle's decision 40 ps after its edge."""
    time = np.arange(0, first + (len(pattern) + 1) * offset.PERIOD, 1e-12)
    phase = (time - first + offset.PERIOD) % offset.PERIOD
    clock = np.where((phase < offset.PERIOD / 2) & (time > first - 5e-12), 0.7, 0.0)
    q = np.zeros_like(time)
    for k, bit in enumerate(pattern):
        q[time >= first + k * offset.PERIOD + 40e-12] = 0.7 * bit
    return time, clock, q


def test_decisions_are_read_ahead_of_the_next_edge():
    pattern = [0, 1, 1, 0, 1]
    time, clock, q = synthetic_run(pattern, offset.FIRST_EDGE + offset.PERIOD / 2)
    found = offset.decisions_of(time, clock, q, 0.35, len(pattern), offset.FIRST_EDGE + offset.PERIOD / 2)
    assert list(found) == [bool(bit) for bit in pattern]


def test_a_short_run_or_missing_edges_fail():
    time, clock, q = synthetic_run([1, 0, 1], offset.FIRST_EDGE)
    with pytest.raises(BenchError, match="clock edges"):
        offset.decisions_of(time, clock, q, 0.35, 5, offset.FIRST_EDGE)
    with pytest.raises(BenchError, match="ends before"):
        offset.decisions_of(time[:-300], clock[:-300], q[:-300], 0.35, 3, offset.FIRST_EDGE)


def test_trip_is_where_the_pad_stops_reading_above_vref():
    levels = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    # polarity pair (vref high, then low), two settling cycles that do not count, then vref
    # rising past the pad between 2 and 3
    decisions = np.array([False, True, False, True, True, True, False, False, False])
    assert offset.trip_levels(decisions, levels) == pytest.approx(2.5)
    # an inverted sampler output gives the same trip
    assert offset.trip_levels(~decisions, levels) == pytest.approx(2.5)
    assert offset.trip_levels(np.array([False, True, True, True, True, True, True, True, True]), levels) is None
    with pytest.raises(BenchError, match="same decision"):
        offset.trip_levels(np.array([True, True, True, True, True, False, False, False, False]), levels)


# training and residuals

def test_training_takes_each_flip_code_and_the_middle():
    levels = 0.1 + 0.003 * np.arange(64)
    even, odd, code = offset.train(levels, 0.1 + 0.003 * 20.2, 0.1 + 0.003 * 23.9)
    assert (even, odd) == (21, 24)
    assert code == 22
    # in the other order the same codes come back swapped
    assert offset.train(levels, 0.1 + 0.003 * 23.9, 0.1 + 0.003 * 20.2) == (24, 21, 22)


def test_training_ends_at_the_end_code_outside_the_span():
    levels = 0.1 + 0.003 * np.arange(64)
    assert offset.train(levels, 0.5, 0.45) == (63, 63, 63)
    assert offset.train(levels, 0.05, 0.02) == (0, 0, 0)
    assert offset.residuals(levels, 63, (0.5,), 1.0)[0] == pytest.approx(0.289 - 0.5)


def test_training_fails_on_a_falling_dac():
    levels = 0.1 + 0.003 * np.arange(64)
    with pytest.raises(BenchError, match="rise"):
        offset.train(levels[::-1], 0.2, 0.2)


def test_residual_is_scaled_to_the_pad():
    levels = np.array([0.100, 0.103, 0.106])
    after = offset.residuals(levels, 1, (0.1020, 0.1045), 0.9)
    assert after == pytest.approx([0.9e-3, -1.35e-3])


# the receiver's zero

def test_zero_is_interpolated_where_the_output_falls():
    vref = np.linspace(0, 0.3, 31)
    assert offset.zero_of(vref, 5 * (0.1234 - vref)) == pytest.approx(0.1234)


def test_zero_takes_the_falling_crossing_nearest_the_middle():
    vref = np.linspace(0, 0.3, 301)
    difference = np.where(vref < 0.02, vref - 0.01, 0.1 - vref)
    assert offset.zero_of(vref, difference) == pytest.approx(0.1, abs=1e-6)


def test_no_zero_or_a_garbled_sweep():
    vref = np.linspace(0, 0.3, 31)
    assert offset.zero_of(vref, 0.5 - vref) is None
    with pytest.raises(BenchError, match="garbled"):
        offset.zero_of(vref[::-1], vref)
    with pytest.raises(BenchError, match="garbled"):
        offset.zero_of(vref, vref[:-1])
