import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a cache beside the flow scripts would make the routed database look older than its sources
sys.dont_write_bytecode = True


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


timing = load("demux_timing", "bench/demux_timing.py")
generator = load("demux_io", "flow/demux_io.py")

STEP = 1e-12
SUPPLY = 0.7


def square(times, period, first_rise, edge=10e-12):
    """A 50% duty clock with linear edges of the given 0 to 100% time."""
    values = []
    for time in times:
        phase = (time - first_rise) % period
        if phase < edge:
            values.append(SUPPLY * phase / edge)
        elif phase < period / 2:
            values.append(SUPPLY)
        elif phase < period / 2 + edge:
            values.append(SUPPLY * (1 - (phase - period / 2) / edge))
        else:
            values.append(0.0)
    return values


def waveforms(offset_after_rise=100e-12, edge=10e-12, end=6e-9, stuck=None):
    """div4 rising every 800 ps from 1 ns, each output toggling once a period at its own offset."""
    times = [k * STEP for k in range(int(end / STEP))]
    columns = {"time": times, "vdd": [SUPPLY] * len(times), "div4": square(times, 800e-12, 1e-9 - 5e-12)}
    for index, name in enumerate(timing.OUTPUTS):
        # each output is a clock of twice the div4 period, so it changes once per div4 period
        start = 1e-9 + offset_after_rise + index * 50e-12 - edge / 2
        columns[name] = [SUPPLY] * len(times) if name == stuck else square(times, 1600e-12, start, edge)
    return columns


def test_known_offsets_after_each_div4_edge():
    found, periods, clock_slews = timing.measure(waveforms())
    for index, name in enumerate(timing.OUTPUTS):
        after_rise, after_fall, slews = found[name]
        expected = 100e-12 + index * 50e-12
        assert min(after_rise) == pytest.approx(expected, abs=0.5e-12)
        assert max(after_rise) == pytest.approx(expected, abs=0.5e-12)
        assert min(after_fall) == pytest.approx((expected + 400e-12) % 800e-12, abs=0.5e-12)
        # 10 to 90% of a 10 ps linear edge
        assert max(slews) == pytest.approx(8e-12, abs=0.3e-12)
    assert min(periods) == pytest.approx(800e-12, abs=0.1e-12)
    assert max(clock_slews) == pytest.approx(8e-12, abs=0.3e-12)


def test_figures_take_the_extremes_over_runs():
    early, late = waveforms(offset_after_rise=100e-12), waveforms(offset_after_rise=130e-12)
    for runs in ([early, late], [late, early]):
        figures = generator.read_figures("\n".join(timing.figures(runs)), "test")
        assert figures["even0_after_rise_min_ps"] == pytest.approx(100, abs=0.5)
        assert figures["even0_after_rise_max_ps"] == pytest.approx(130, abs=0.5)
        assert figures["odd3_after_rise_min_ps"] == pytest.approx(450, abs=0.5)


def test_a_stuck_output_fails():
    with pytest.raises(timing.TimingError, match="qe2 changes 0 times"):
        timing.measure(waveforms(stuck="qe2"))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_waveforms(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(div4)\n0 0.1\n1e-12 nan?\n")
    with pytest.raises(timing.TimingError, match="not a number"):
        timing.read_waveforms(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(div4)\n0 0.1\n1e-12\n")
    with pytest.raises(timing.TimingError, match="fields"):
        timing.read_waveforms(short)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0.1\n")
    with pytest.raises(timing.TimingError, match="header"):
        timing.read_waveforms(headless)


def test_main_fails_without_runs(tmp_path, capsys):
    assert timing.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def point(changes):
    """Generator figures for outputs that change at the given times after div4 rises."""
    figures = {"div4_period_min_ps": 800.0, "div4_period_max_ps": 800.0, "div4_transition_ps": 12.0,
               "clk_delay_ps": 120.0}
    for name in generator.OUTPUTS:
        earliest, latest = changes.get(name, (100.0, 110.0))
        wraps = earliest < 400 <= latest
        figures[f"{name}_after_rise_min_ps"] = earliest
        figures[f"{name}_after_rise_max_ps"] = latest
        figures[f"{name}_after_fall_min_ps"] = 0.0 if wraps else (earliest + 400) % 800
        figures[f"{name}_after_fall_max_ps"] = 799.0 if wraps else (latest + 400) % 800
        figures[f"{name}_transition_ps"] = 15.0
    return figures


def test_the_edge_that_each_output_follows_is_chosen():
    points = {("tt", 25): point({"even0": (495.0, 519.0), "odd3": (403.0, 416.0)}),
              ("ss", 125): point({"even0": (480.0, 530.0), "odd3": (398.0, 420.0)})}
    chosen = generator.choose(points)
    assert chosen["even0"] == ("fall", 80.0, 130.0)
    # odd3 straddles a falling edge, so only its rising-edge figures hold together
    assert chosen["odd3"] == ("rise", 398.0, 420.0)
    assert chosen["even1"] == ("rise", 100.0, 110.0)


def test_choice_does_not_depend_on_order():
    first = point({"odd1": (390.0, 412.0)})
    second = point({"odd1": (370.0, 395.0)})
    assert generator.choose({("a", 0): first, ("b", 0): second}) == generator.choose({("a", 0): second, ("b", 0): first})


def test_a_spread_over_half_a_period_fails():
    points = {("tt", 25): point({"even2": (100.0, 110.0)}), ("ss", 125): point({"even2": (600.0, 650.0)})}
    points[("ss", 125)]["even2_after_fall_min_ps"] = 0.0
    points[("ss", 125)]["even2_after_fall_max_ps"] = 799.0
    with pytest.raises(generator.GeneratorError, match="even2"):
        generator.choose(points)


def test_constraints_name_every_port_once_per_side():
    points = {("tt", 25): point({"even0": (495.0, 519.0)})}
    text = generator.constraints(points, generator.choose(points))
    assert text.startswith("# generated by flow/demux_io.py")
    delays = [line for line in text.splitlines() if line.startswith("set_input_delay")]
    assert len(delays) == 16 * 8 * 2
    assert "set_input_delay -clock div4_3 -clock_fall -max 119.0 [get_ports {even[12]}]" in delays
    assert "set_input_delay -clock div4_3 -min 100.0 [get_ports {even[13]}]" in delays
    assert "set_input_transition 15.0 [get_ports {even[*] odd[*]}]" in text


def test_garbled_figures_fail(tmp_path):
    with pytest.raises(generator.GeneratorError, match="unparsed"):
        generator.read_figures("even0_after_rise_min_ps = 12.5\nsomething odd\n", "post.log")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("even0_after_rise_min_ps = 12.5\n")
    (folder / "run.log").write_text("clk_delay_ps = 1.2e+02\n")
    with pytest.raises(generator.GeneratorError, match="even0_after_rise_max_ps"):
        generator.read_point(folder)
    (folder / "run.log").write_text("no delay here\n")
    with pytest.raises(generator.GeneratorError, match="clk_delay_ps"):
        generator.read_point(folder)
