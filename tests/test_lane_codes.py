import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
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
