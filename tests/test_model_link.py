import pytest

from conftest import expect_failure
from test_model_params import flat, model, model_binary, series_resistance, with_strobe_receiver, write  # noqa: F401

UI = 100e-12
DATA = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1]
MIDDLE = 0.5 * 40 / 82 / 2


def burst():
    """Static preamble with one toggle (UIs 8 and 9), 16 bits from UI 10, one postamble cycle."""
    dq = [0] * 10 + DATA + [0] * 4
    dqs = [0] * 8 + [1, 0] + [1 - k % 2 for k in range(16)] + [1, 0] + [0] * 2
    return dq, dqs


def lane_values(**changes):
    values = flat()
    values["dac_v"] = [MIDDLE if code == 30 else 0.04 + 0.0027 * code for code in range(64)]
    values["quarter_s"] = [40e-12 + 25e-12 * q for q in range(8)]
    values["quarter_fall_s"] = [40e-12 + 25e-12 * q for q in range(8)]
    values["sampler_delay_s"] = 10e-12
    # loops fast enough that their crossings lag by under 0.02 ps
    values["rx_loop_long"] = [0.05e-12, 0.05e-12, 1.0, 0.05e-12, 0.0, 0.0]
    values["rx_loop_short"] = [0.05e-12, 0.05e-12, 0.0, 0.0]
    values["rx_ch2_loop_long"] = [0.05e-12, 0.05e-12, 0.0, 0.0]
    values["rx_ch2_loop_short"] = [0.05e-12, 0.05e-12, 0.0, 0.0]
    values.update(changes)
    return values


def read(model, path, gate_open=7.5 * UI, gate_close=1.0, channel="long", **options):
    dq, dqs = burst()
    settings = {"dq-vref": 30, "dqs-vref": 30, "quarter": 0, "deskew": 0}
    settings.update({key.replace("_", "-"): value for key, value in options.items()})
    arguments = ["read", "--params", path, "--channel", channel, "--mode", "long",
                 "--dq", "".join(map(str, dq)), "--dqs", "".join(map(str, dqs)),
                 "--gate-open", gate_open, "--gate-close", gate_close]
    for key, value in settings.items():
        arguments += [f"--{key}", value]
    result = model(*arguments)
    assert result.status == 0, result.stderr
    figures = result.figures()
    count = int(figures["samples"])
    return [(figures[f"sample{k}_time_ps"], int(figures[f"sample{k}_rising"]), int(figures[f"sample{k}_bit"]))
            for k in range(count)]


@pytest.fixture
def lane(tmp_path):
    return write(tmp_path / "lane.params", lane_values())


def test_every_strobe_edge_samples_its_bit(model, lane):
    samples = read(model, lane)
    dq, _ = burst()
    # the flat path crosses zero on every bit boundary from UI 8 to 27
    assert len(samples) == 20
    for k, (time, rising, bit) in enumerate(samples):
        boundary = 8 + k
        assert time == pytest.approx(boundary * 100 + 40, abs=0.05)
        assert rising == (k % 2 == 0)
        assert bit == dq[boundary]


@pytest.mark.parametrize("quarter, added", [(3, 75.0), (7, 175.0)])
def test_quarter_delay_moves_the_edges_exactly(model, lane, quarter, added):
    base = read(model, lane)
    moved = read(model, lane, quarter=quarter)
    assert len(moved) == len(base)
    for before, after in zip(base, moved):
        assert after[0] - before[0] == pytest.approx(added, abs=1e-4)


@pytest.mark.parametrize("code, added", [(0, 0.0), (16, 10.0), (24, 20.0), (40, 35.0), (63, 70.0)])
def test_deskew_is_interpolated_between_measured_codes(model, tmp_path, code, added):
    path = write(tmp_path / "lane.params",
                 lane_values(deskew_s=[5e-12, 15e-12, 35e-12, 45e-12, 75e-12]))
    samples = read(model, path, deskew=code)
    assert samples[0][0] == pytest.approx(840 + added, abs=0.05)


@pytest.mark.parametrize("quarter_shift, deskew_shift", [(-8e-12, 0.0), (0.0, -8e-12), (5e-12, -2e-12)])
def test_falling_edges_take_their_own_delays(model, tmp_path, quarter_shift, deskew_shift):
    # a strobe path that shortens its high phase moves the falling clk edges alone
    base = read(model, write(tmp_path / "even.params", lane_values()), deskew=40)
    values = lane_values(quarter_fall_s=[40e-12 + 25e-12 * q + quarter_shift for q in range(8)],
                         deskew_fall_s=[0.0, 17.6e-12, 35.2e-12 + deskew_shift, 52.8e-12 + deskew_shift,
                                        69.3e-12 + deskew_shift])
    moved = read(model, write(tmp_path / "short.params", values), deskew=40)
    # code 40 lies half way from 32 to 48, both moved by deskew_shift, and code 0 is not moved
    for before, after in zip(base, moved):
        expected = 0.0 if before[1] else (quarter_shift + deskew_shift) * 1e12
        assert after[0] - before[0] == pytest.approx(expected, abs=1e-4)


def test_sampler_delay_moves_the_decision_not_the_clock(model, tmp_path):
    dq, _ = burst()
    path = write(tmp_path / "late.params", lane_values(sampler_delay_s=110e-12))
    samples = read(model, path)
    for k, (time, _, bit) in enumerate(samples):
        assert time == pytest.approx((8 + k) * 100 + 40, abs=0.05)
        assert bit == dq[8 + k + 1]


def test_dq_skew_delays_the_data(model, lane):
    dq, _ = burst()
    samples = read(model, lane, dq_skew=100e-12)
    assert [bit for _, _, bit in samples] == [dq[8 + k - 1] for k in range(20)]


@pytest.mark.parametrize("offset, level", [(0.2, 1), (-0.2, 0)])
def test_dq_offset_adds_at_the_pad(model, lane, offset, level):
    assert {bit for _, _, bit in read(model, lane, dq_offset=offset)} == {level}


@pytest.mark.parametrize("offset, level", [(0.5, 0), (-0.5, 1)])
def test_sampler_offset_is_subtracted(model, tmp_path, offset, level):
    path = write(tmp_path / "offset.params", lane_values(sampler_offset_v=offset))
    assert {bit for _, _, bit in read(model, path)} == {level}


def test_dqs_offset_moves_rising_and_falling_apart(model, lane):
    # 24.4 mV on a 244 mV ramp of 20 ps is 2 ps: rising crossings earlier, falling later
    base = read(model, lane)
    moved = read(model, lane, dqs_offset=MIDDLE / 5)
    # the loop's small lag differs by about 0.05 ps between the two crossing levels
    for before, after in zip(base, moved):
        assert after[0] - before[0] == pytest.approx(-2.0 if before[1] else 2.0, abs=0.1)


SLOW_LOOP = [0.05e-12, 0.05e-12, 1.0, 5e-12, 0.0, 0.0]


def test_strobe_runs_on_the_dqs_receiver(model, tmp_path):
    base = read(model, write(tmp_path / "base.params", lane_values()))
    own = read(model, write(tmp_path / "own.params", with_strobe_receiver(lane_values(), rx_loop_long=SLOW_LOOP)))
    # the DQ receiver alone slowed leaves the strobe where it was
    data = read(model, write(tmp_path / "data.params", with_strobe_receiver(lane_values(rx_loop_long=SLOW_LOOP),
                                                                           rx_loop_long=lane_values()["rx_loop_long"])))
    # with no entries of its own the strobe follows the DQ receiver
    shared = read(model, write(tmp_path / "shared.params", lane_values(rx_loop_long=SLOW_LOOP)))
    lag = own[0][0] - base[0][0]
    assert lag > 1.0
    for before, after in zip(base, own):
        assert after[0] - before[0] == pytest.approx(lag, abs=0.1)
    assert [time for time, _, _ in data] == pytest.approx([time for time, _, _ in base], abs=1e-6)
    assert [time for time, _, _ in shared] == pytest.approx([time for time, _, _ in own], abs=1e-6)


def test_duty_error_lengthens_the_high_phase(model, lane):
    base = read(model, lane)
    moved = read(model, lane, duty_error=6e-12)
    for before, after in zip(base, moved):
        assert after[0] - before[0] == pytest.approx(-3.0 if before[1] else 3.0, abs=0.05)


def test_duty_error_beyond_the_edges_fails(model, lane):
    dq, dqs = burst()
    result = model("read", "--params", lane, "--channel", "long", "--mode", "long",
                   "--dq", "".join(map(str, dq)), "--dqs", "".join(map(str, dqs)), "--gate-open", 0,
                   "--gate-close", 1, "--dq-vref", 30, "--dqs-vref", 30, "--quarter", 0, "--deskew", 0,
                   "--duty-error", 85e-12)
    expect_failure(result, "duty error")


@pytest.mark.parametrize("long_ohms, short_ohms, channel", [(2.0, 40.0, "long"), (40.0, 2.0, "short")])
def test_read_takes_its_channel(model, tmp_path, long_ohms, short_ohms, channel):
    # 50 mV below VREF at the pad, a 2 ohm line still reads its ones and a 40 ohm line
    # (167 mV high level) reads none
    values = lane_values()
    for name, ohms in (("long", long_ohms), ("short", short_ohms)):
        for key, response in series_resistance(values["freq_hz"], ohms).items():
            values[f"channel_{name}_{key}"] = response
    path = write(tmp_path / "two.params", values)
    other = "short" if channel == "long" else "long"
    dq, _ = burst()
    assert [bit for _, _, bit in read(model, path, channel=channel, dq_offset=-0.05)] == dq[8:28]
    assert {bit for _, _, bit in read(model, path, channel=other, dq_offset=-0.05)} == {0}


@pytest.mark.parametrize("gate_open, first", [(7.5, 8), (8.5, 10), (9.5, 10)])
def test_gate_opens_only_while_the_strobe_is_low(model, lane, gate_open, first):
    samples = read(model, lane, gate_open=gate_open * UI)
    assert samples[0][0] == pytest.approx(first * 100 + 40, abs=0.05)
    assert samples[0][1] == 1
    assert len(samples) == 28 - first


@pytest.mark.parametrize("gate_close, last", [(24.5, 25), (25.5, 25), (26.5, 27)])
def test_gate_closes_only_while_the_strobe_is_low(model, lane, gate_close, last):
    samples = read(model, lane, gate_close=gate_close * UI)
    assert samples[-1][0] == pytest.approx(last * 100 + 40, abs=0.05)
    assert samples[-1][1] == 0


def test_closed_gate_passes_nothing(model, lane):
    assert read(model, lane, gate_open=40 * UI) == []


@pytest.mark.parametrize("option, value, words", [
    ("dq-vref", 64, ["dq-vref", "0 to 63"]),
    ("quarter", 8, ["quarter", "0 to 7"]),
    ("deskew", -1, ["deskew", "0 to 63"]),
    ("dqs-vref", "x", ["dqs-vref"]),
])
def test_codes_out_of_range_fail(model, lane, option, value, words):
    dq, dqs = burst()
    settings = {"dq-vref": 30, "dqs-vref": 30, "quarter": 0, "deskew": 0, option: value}
    arguments = ["read", "--params", lane, "--channel", "long", "--mode", "long",
                 "--dq", "".join(map(str, dq)), "--dqs", "".join(map(str, dqs)),
                 "--gate-open", 0, "--gate-close", 1]
    for key, setting in settings.items():
        arguments += [f"--{key}", setting]
    expect_failure(model(*arguments), *words)


def test_bad_wire_fails(model, lane):
    expect_failure(model("read", "--params", lane, "--channel", "long", "--mode", "long", "--dq", "0120",
                         "--dqs", "0101", "--gate-open", 0, "--gate-close", 1, "--dq-vref", 30,
                         "--dqs-vref", 30, "--quarter", 0, "--deskew", 0), "--dq", "not 0 or 1")
