import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import margin_scan  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "margin_scan" / "shifted_read.txt"


def delays(start, quarter_step, deskew_step):
    return {"quarter": [start + q * quarter_step for q in range(8)],
            "deskew": {code: start + code * deskew_step for code in (0, 16, 32, 48, 63)}}


def case():
    values = {}
    for line in CASE.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = value
    return values


def test_small_shift_moves_the_deskew_line_alone():
    line = delays(180e-12, 25e-12, 1.5e-12)
    lag = margin_scan.strobe_lag(line, 5, 20)
    quarter, code, moved = margin_scan.pick_timing(line, lag + 15e-12, (5, 20))
    assert (quarter, code) == (5, 30)
    assert moved - lag == pytest.approx(15e-12, abs=0.01e-12)


def test_shift_beyond_the_deskew_code_takes_another_quarter_setting():
    # 45 ps below q = 5 at code 20 is 20 ps below q = 5 at code 0, so q = 4 at code 3 (-45.5 ps)
    # and q = 4 at code 4 (-44 ps) are the nearest, each 0.5 ps off, and the first one found is kept
    line = delays(180e-12, 25e-12, 1.5e-12)
    lag = margin_scan.strobe_lag(line, 5, 20)
    quarter, code, moved = margin_scan.pick_timing(line, lag - 45e-12, (5, 20))
    assert quarter == 4
    assert abs(moved - (lag - 45e-12)) <= 0.5e-12 + 1e-18


def test_lag_never_passes_the_preamble():
    line = delays(400e-12, 25e-12, 1.5e-12)
    quarter, code, moved = margin_scan.pick_timing(line, 480e-12, (1, 20))
    allowed = [margin_scan.strobe_lag(line, q, c) for q in range(8) for c in range(64)
               if margin_scan.strobe_lag(line, q, c) <= margin_scan.MAX_LAG]
    # the longest allowed lag, within half a deskew step
    assert max(allowed) - 0.75e-12 <= moved <= margin_scan.MAX_LAG


def test_known_shift_and_errors():
    values = case()
    sent = [int(bit) for bit in values["sent"]]
    received = [int(bit) for bit in values["received"]]
    assert margin_scan.align_errors(received, sent) == (int(values["errors"]), int(values["first"]))


def test_error_count_with_no_errors_and_one_ui_off():
    values = case()
    sent = [int(bit) for bit in values["sent"]]
    first = int(values["first"])
    exact = sent[first:first + 70]
    assert margin_scan.align_errors(exact, sent) == (0, first)
    # a sequence one UI off is found one UI off, not counted as errors
    assert margin_scan.align_errors(sent[first + 1:first + 71], sent) == (0, first + 1)


def test_error_count_refuses_more_bits_than_sent():
    with pytest.raises(BenchError):
        margin_scan.align_errors([0] * 5, [0] * 4)
    with pytest.raises(BenchError):
        margin_scan.align_errors([], [0] * 4)


def test_window_edges_and_centre():
    points = [(-45, 9), (-30, 0), (-15, 0), (0, 0), (15, 0), (30, 2), (45, 8)]
    window = margin_scan.error_free_window(points)
    assert (window["low"], window["high"], window["centre"], window["width"]) == (-30, 15, -7.5, 45)
    assert not window["low_open"] and not window["high_open"]


def test_window_open_where_the_scan_ends_error_free():
    window = margin_scan.error_free_window([(-12, 0), (-8, 0), (0, 0), (8, 1)])
    assert window["low_open"] and not window["high_open"]
    assert margin_scan.error_free_window([(-8, 0), (0, 3), (8, 0)]) is None
