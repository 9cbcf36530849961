import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import deskew  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "deskew" / "ss_125_codes_0_to_3.log"


def synthetic(rise_ps, fall_ps):
    return {code: {"d_rise": rise * 1e-12, "d_fall": fall * 1e-12, "cross": -3e-12, "cross_fall": 2e-12}
            for code, (rise, fall) in enumerate(zip(rise_ps, fall_ps))}


def test_codes_take_the_seven_digits_of_their_measures():
    codes = deskew.read_codes(CASE.read_text())
    assert sorted(codes) == [0, 1, 2, 3]
    assert codes[2]["d_rise"] == 9.421843e-11
    assert codes[3]["cross_fall"] == -2.113577e-12


def test_figures_of_four_measured_codes():
    step_max, span, top, skew = deskew.deskew_figures(deskew.read_codes(CASE.read_text()), count=4)
    assert step_max == pytest.approx(2.32482, abs=1e-9)
    assert span == pytest.approx(6.13447, abs=1e-9)
    assert top == 3
    assert skew == pytest.approx(3.339809, abs=1e-9)


def test_steps_count_both_edges_and_the_range_ends_at_the_first_drop():
    # the rising delay drops at code 3, and the falling one still steps 4 ps there
    step_max, span, top, _ = deskew.deskew_figures(synthetic([50, 52, 55, 54], [48, 51, 54, 58]), count=4)
    assert step_max == pytest.approx(4)
    assert top == 2
    assert span == pytest.approx(5)


def test_a_failed_measure_leaves_no_figure():
    text = CASE.read_text().replace(
        "d_rise              =  9.421843e-11 targ=  4.148058e-10 trig=  3.205874e-10\n",
        "Error: measure  d_rise  trig(TRIG) : out of interval\n"
        " meas tran d_rise trig v(in) val=0.3325 rise=1 td=250p targ v(clk) val=0.3325 rise=1 td=250p failed!\n")
    text = text.replace("code 2 rise 9.42184E-11", "code 2 rise -1")
    deskew.check_log(text, "part")
    codes = deskew.read_codes(text)
    assert codes[2] is None
    with pytest.raises(BenchError, match=r"without a measure: 1 \(2\)"):
        deskew.deskew_figures(codes, count=4)


def test_a_skew_beyond_50_ps_leaves_its_code_unmeasured():
    text = CASE.read_text().replace("cross               =  -3.322430e-12", "cross               =  -5.100000e-11")
    text = text.replace("skew -3.32243E-12", "skew -5.1E-11")
    codes = deskew.read_codes(text)
    assert codes[1] is None and codes[2] is not None


def test_an_absent_code_leaves_no_figure():
    with pytest.raises(BenchError, match=r"without a measure: 1 \(3\)"):
        deskew.deskew_figures(synthetic([50, 52, 55], [48, 51, 54]), count=4)


@pytest.mark.parametrize("line", ["code 2 rise nan fall 9.1E-11 skew -3E-12 -2E-12",
                                  "d_rise              =  9.421843e-11 targ=  nan trig=  3.205874e-10"])
def test_an_unparsed_line_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        deskew.read_codes(f"{line}\n")


def test_an_unfinished_part_fails():
    text = CASE.read_text().replace(deskew.SENTINEL, "")
    with pytest.raises(BenchError, match="did not reach its end"):
        deskew.check_log(text, "part")


def test_a_part_runs_its_own_codes_without_the_summary():
    text = deskew.part_text(deskew.DECK.read_text(), 16, 32)
    assert "let first_code = 16\nlet end_code = 32\n" in text
    assert "print range_ps" not in text
    assert text.endswith(f"echo {deskew.SENTINEL}\n.endc\n")
