import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dram  # noqa: E402
import lane  # noqa: E402

UI = 100e-12


def delays(start, quarter_step, deskew_step):
    values = {f"tq{q}": start + q * quarter_step for q in range(8)}
    values.update({f"td{code}": start + code * deskew_step for code in (0, 16, 32, 48, 63)})
    return values


def test_lag_lands_mid_eye():
    quarter, code, residual = lane.choose_timing(delays(130e-12, 25e-12, 1.2e-12))
    lag = 130e-12 + quarter * 25e-12 + code * 1.2e-12
    assert abs(residual) < 1e-12
    assert abs((lag - UI / 2) / UI - round((lag - UI / 2) / UI)) < 0.01


def test_deskew_kept_near_mid_scale():
    # 150 ps is q = 0 at code 16, and 250 ps is q = 4 at code 16, q = 3 at code 36 or
    # q = 2 at code 56; code 36 sits nearest mid-scale
    quarter, code, _ = lane.choose_timing(delays(130e-12, 25e-12, 1.25e-12))
    assert (quarter, code) == (3, 36)


def test_lag_never_passes_the_preamble():
    # a slow strobe path: q = 0 already lags 440 ps, so only 450 ps is allowed
    quarter, code, _ = lane.choose_timing(delays(440e-12, 30e-12, 1.5e-12))
    lag = 440e-12 + quarter * 30e-12 + code * 1.5e-12
    assert lag <= 4.5 * UI + 10e-12
    assert quarter == 0


def test_no_setting_in_reach_fails():
    with pytest.raises(lane.BenchError):
        lane.choose_timing(delays(500e-12, 30e-12, 1.5e-12))


def test_vref_nearest_in_both_orders():
    rising = {f"level{k}": 0.04 + k * 0.003 for k in range(64)}
    falling = {f"level{k}": 0.229 - k * 0.003 for k in range(64)}
    assert lane.choose_vref(rising, 0.1228) == 28
    assert lane.choose_vref(falling, 0.1228) == 35


def test_figures_ignore_other_lines():
    text = "tq0 = 1.35e-10\nwarning: x = y\nlevel3 = 4.0e-02 V\n  td16 = -2e-12\n"
    assert lane.figures(text) == {"tq0": 1.35e-10, "td16": -2e-12}


def preamble_timing():
    _, timing = dram.build(2.6e-9, 8, 7, bits=[0] * 128)
    return timing


def test_short_lane_setup():
    setup = lane.lane_setup("short")
    assert setup["coupled"] == "channel_short"
    assert setup["single"] == "channel_short_single"
    assert setup["mode"] == "short"
    assert setup["mode_rail"] == "0"
    assert setup["delay"] == pytest.approx(74e-12)
    assert lane.lane_setup("long")["mode_rail"] == "controls_byte"


def test_channel_option():
    assert lane.arguments([]).channel == "long"
    assert lane.arguments(["--channel", "short"]).channel == "short"
    with pytest.raises(SystemExit):
        lane.arguments(["--channel", "medium"])
    with pytest.raises(lane.BenchError):
        lane.lane_setup("medium")


def test_gate_window_is_the_low_phase_before_the_third_cycle():
    # bit 0 at 4.0 ns; the second toggling cycle falls 5 UIs ahead of it and the third rises 4 UIs ahead
    timing = preamble_timing()
    assert timing["first_bit_s"] == pytest.approx(4.0e-9)
    low_from, low_to = lane.gate_window(timing, 120e-12)
    assert low_from == pytest.approx(3.5e-9 + 120e-12)
    assert low_to == pytest.approx(3.6e-9 + 120e-12)


@pytest.mark.parametrize("channel, flight", [("long", 395e-12), ("short", 123e-12)])
def test_lane_gate_passes_its_own_check(channel, flight):
    timing = preamble_timing()
    gate_open = timing["first_bit_s"] - lane.GATE_LEAD + flight
    lane.check_gate(gate_open, timing, flight, lane.CHANNEL_DELAY[channel])


def test_gate_in_the_third_cycle_fails():
    timing = preamble_timing()
    flight = 123e-12
    with pytest.raises(lane.BenchError):
        lane.check_gate(timing["first_bit_s"] - 3.5 * UI + flight, timing, flight, lane.CHANNEL_DELAY["short"])
    with pytest.raises(lane.BenchError):
        lane.check_gate(timing["first_bit_s"] - 5.5 * UI + flight, timing, flight, lane.CHANNEL_DELAY["short"])


def test_latency_shorter_than_the_channel_fails():
    # a short channel's latency checked against the long channel's delay
    timing = preamble_timing()
    flight = 123e-12
    with pytest.raises(lane.BenchError):
        lane.check_gate(timing["first_bit_s"] - lane.GATE_LEAD + flight, timing, flight, lane.CHANNEL_DELAY["long"])


@pytest.mark.parametrize("change", [{"preamble_toggles": None}, {"first_bit_s": None}, {"preamble_toggles": 2},
                                    {"ui_s": 0.0}, {"preamble_toggles": "four"}])
def test_garbled_preamble_timing_fails(change):
    timing = preamble_timing()
    for name, value in change.items():
        if value is None:
            del timing[name]
        else:
            timing[name] = value
    with pytest.raises(lane.BenchError):
        lane.gate_window(timing, 123e-12)


def test_eye_window_starts_at_the_model_latency():
    # bit 0 leaves the DRAM at 4.0 ns and reaches the DQ receiver output 395 ps later
    start, end = lane.eye_window(4.0e-9, 395e-12, 128, lane.CHANNEL_DELAY["long"])
    assert start == pytest.approx(4.395e-9)
    assert end - start == pytest.approx(128 * UI)


def test_eye_window_with_a_latency_under_the_channel_fails():
    with pytest.raises(lane.BenchError):
        lane.eye_window(4.0e-9, 300e-12, 128, lane.CHANNEL_DELAY["long"])
    with pytest.raises(lane.BenchError):
        lane.eye_window(4.0e-9, 395e-12, 0, lane.CHANNEL_DELAY["long"])


def split_figures(total):
    blocks = lane.BLOCKS
    share = total / len(blocks)
    values = {f"energy_{block}_pj": share for block in blocks}
    values.update({"energy_pj": total, "power_mw": total * 10})
    return values


def test_energy_split_adds_up_to_the_total():
    split = lane.energy_split(split_figures(0.26), 0.26)
    assert len(split) == len(lane.BRANCHES) + 2
    assert sum(split.values()) == pytest.approx(0.26, abs=1e-12)
    assert "energy_pj" not in split and "power_mw" not in split


def test_energy_split_with_a_block_missing_or_off_the_total_fails():
    values = split_figures(0.26)
    del values["energy_strobe_gate_pj"]
    with pytest.raises(lane.BenchError, match="strobe_gate"):
        lane.energy_split(values, 0.26)
    with pytest.raises(lane.BenchError, match="adds up"):
        lane.energy_split(split_figures(0.26), 0.2601)


def test_energy_split_names_every_branch_of_lane_top():
    deck = (Path(__file__).resolve().parent.parent / "bench" / "lane_top.sp").read_text().lower()
    lines = [line.split() for line in deck.splitlines() if line.startswith("vsup_")]
    assert {line[0] for line in lines} == {f"vsup_{branch}" for _, branch, _ in lane.BRANCHES}
    rails = {line[0]: line[2] for line in lines}
    for _, branch, rail in lane.BRANCHES:
        assert rails[f"vsup_{branch}"] == f"vdd_{rail}"
        assert f"i(v.xlane.vsup_{branch})" in lane.SAVED
        assert f"i(v.xlane.vsup_{branch})" in " ".join(lane.split_terms(0.7))


def test_quarter_line_takes_the_byte_rail_less_its_other_branches():
    terms = lane.split_terms(0.7)
    quarter = [terms[k + 1] for k in range(0, len(terms), 2) if terms[k + 1].endswith(":strobe_quarter")]
    byte = [branch for _, branch, rail in lane.BRANCHES if rail == "byte"]
    assert "0.7:i(vbyte):0.125:strobe_quarter" in quarter
    assert "0.7:i(vcontrols_byte):-0.125:strobe_quarter" in quarter
    assert len(quarter) == len(byte) + 2
    for branch in byte:
        assert f"0.7:i(v.xlane.vsup_{branch}):-0.125:strobe_quarter" in quarter
