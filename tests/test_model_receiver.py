import math

import numpy as np
import pytest

from conftest import expect_failure
from test_meas_prbs import reference
from test_model_params import flat, model, model_binary, realistic, write  # noqa: F401

UI = 100e-12
HIGH = 0.5 * 40 / 82
MIDDLE = HIGH / 2
WIRE = [0] * 10 + reference(127) + [0] * 12


def level(v, first, second):
    amplitude, gain, offset = first
    stages = amplitude * math.tanh(gain * (v - offset) / amplitude)
    amplitude, gain, offset = second
    return amplitude * math.tanh(gain * (stages - offset) / amplitude)


def eye(model, path, vref_code=30, mode="long", channel="long", wire=WIRE, first_bit=10, csv=None):
    arguments = ["eye", "--params", path, "--channel", channel, "--mode", mode, "--vref-code", vref_code,
                 "--bits", "".join(map(str, wire)), "--first-bit", first_bit]
    if csv is not None:
        arguments += ["--csv", csv]
    result = model(*arguments)
    assert result.status == 0, result.stderr
    return result.figures()


def centred(**changes):
    values = flat()
    values["dac_v"] = [MIDDLE if code == 30 else 0.04 + 0.0027 * code for code in range(64)]
    values.update(changes)
    return values


@pytest.mark.parametrize("first, second", [
    ([0.4, 1.5, 0.0], [0.45, 3.0, 0.0]),
    ([0.4, 1.5, 0.01], [0.45, 3.0, -0.02]),
    ([0.2, 2.5, -0.03], [0.3, 1.2, 0.05]),
])
def test_flat_receiver_gives_its_tanh_levels(model, tmp_path, first, second):
    path = write(tmp_path / "rx.params", centred(rx_ch_tanh=first, rx_out_tanh_long=second))
    csv = tmp_path / "out.csv"
    figures = eye(model, path, csv=csv)
    rows = np.loadtxt(csv, delimiter=",", skiprows=1)
    assert np.allclose(rows[:, 1], -rows[:, 2])
    difference = rows[:, 1] - rows[:, 2]
    one = level(HIGH - MIDDLE, first, second)
    zero = level(-MIDDLE, first, second)
    # a flat path has no delay, so bit k is settled at the middle of UI k but for the
    # ringing of the 100 GHz band, which is below 0.5 mV there
    for k in range(10, 137):
        value = np.interp((k + 0.5) * UI, rows[:, 0], difference)
        assert value == pytest.approx(one if WIRE[k] else zero, abs=5e-4)
    assert figures["eye_height_mv"] == pytest.approx((one - zero) * 1e3, abs=0.2)


def test_vref_is_taken_from_the_dac_at_the_code(model, tmp_path):
    first, second = [0.4, 1.5, 0.0], [0.45, 3.0, 0.0]
    path = write(tmp_path / "rx.params", centred())
    for code in (5, 30, 50):
        vref = MIDDLE if code == 30 else 0.04 + 0.0027 * code
        expected = level(HIGH - vref, first, second) - level(-vref, first, second)
        assert eye(model, path, vref_code=code)["eye_height_mv"] == pytest.approx(expected * 1e3, abs=0.2)


@pytest.mark.parametrize("long_amplitude, short_amplitude", [(0.45, 0.3), (0.3, 0.45)])
def test_mode_picks_its_buffer(model, tmp_path, long_amplitude, short_amplitude):
    path = write(tmp_path / "rx.params", centred(rx_out_tanh_long=[long_amplitude, 3.0, 0.0],
                                                  rx_out_tanh_short=[short_amplitude, 3.0, 0.0]))
    for mode, amplitude in (("long", long_amplitude), ("short", short_amplitude)):
        second = [amplitude, 3.0, 0.0]
        expected = level(HIGH - MIDDLE, [0.4, 1.5, 0.0], second) - level(-MIDDLE, [0.4, 1.5, 0.0], second)
        assert eye(model, path, mode=mode)["eye_height_mv"] == pytest.approx(expected * 1e3, abs=0.2)


def test_first_stage_gain_is_the_tanh_not_the_response(model, tmp_path):
    # the responses are normalised to DC, so their own gain must not scale the output
    values = centred()
    for name in ("rx_ch_long", "rx_out_long"):
        values[name] = 10 * values[name]
    path = write(tmp_path / "rx.params", values)
    first, second = [0.4, 1.5, 0.0], [0.45, 3.0, 0.0]
    expected = level(HIGH - MIDDLE, first, second) - level(-MIDDLE, first, second)
    assert eye(model, path)["eye_height_mv"] == pytest.approx(expected * 1e3, abs=0.2)


def test_buffer_response_filters_after_the_first_tanh(model, tmp_path):
    # a slow buffer closes the eye, a slow Cherry-Hooper response with the same buffer does
    # as well; with both flat the eye is open to its tanh levels
    freq = flat()["freq_hz"]
    slow = 1 / (1 + 1j * freq / 1.5e9)
    values = centred()
    values["rx_out_long"] = values["rx_ch_long"] * 3 * slow
    slow_buffer = eye(model, write(tmp_path / "buffer.params", values))
    assert slow_buffer["eye_height_mv"] < 500


def test_long_mode_opens_the_long_channel(model, tmp_path):
    path = write(tmp_path / "real.params", realistic(df=50e6, points=2000))
    peaked = eye(model, path, vref_code=25, mode="long")
    flat_mode = eye(model, path, vref_code=25, mode="short")
    assert peaked["eye_height_mv"] > flat_mode["eye_height_mv"] + 100
    assert peaked["eye_width_ui"] > flat_mode["eye_width_ui"]


def test_count_limits_the_window(model, tmp_path):
    path = write(tmp_path / "rx.params", centred())
    wire = "".join(map(str, WIRE))
    whole = model("eye", "--params", path, "--channel", "long", "--mode", "long", "--vref-code", 30,
                  "--bits", wire, "--first-bit", 10, "--count", 127)
    assert whole.status == 0, whole.stderr
    short = model("eye", "--params", path, "--channel", "long", "--mode", "long", "--vref-code", 30,
                  "--bits", wire, "--first-bit", 10, "--count", 200)
    expect_failure(short, "--count")


# best VREF and the statistical eye, through the figures

def figures(model, path, *extra):
    result = model("figures", "--params", path, *extra)
    assert result.status == 0, result.stderr
    return result.figures()


@pytest.mark.parametrize("best, other", [(20, 41), (41, 20)])
def test_best_vref_code_is_the_largest_eye(model, tmp_path, best, other):
    dac = [0.02] * 64
    dac[best] = MIDDLE
    dac[other] = MIDDLE + 0.03
    values = figures(model, write(tmp_path / "vref.params", centred(dac_v=dac)))
    for name in ("vref_code_long", "vref_code_short", "vref_code_long_shortmode", "vref_code_short_longmode"):
        assert values[name] == best


def test_best_vref_tie_goes_to_the_lower_code(model, tmp_path):
    dac = [0.02] * 64
    dac[20] = dac[41] = MIDDLE
    assert figures(model, write(tmp_path / "vref.params", centred(dac_v=dac)))["vref_code_long"] == 20


def inverse_q(probability):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("rj_ps", [0.5, 1.0, 2.0])
def test_bathtub_from_jitter_alone(model, tmp_path, rj_ps):
    # a flat path crosses zero on the bit boundaries; 64 of the 127 bits of a period differ
    # from the next, so an edge of the bathtub is where 64/127 Q(distance / rj) is 1e-12
    path = write(tmp_path / "jitter.params", centred(rx_noise_v=1e-6))
    values = figures(model, path, "--rj-ps", rj_ps)
    distance = rj_ps * inverse_q(1e-12 * 127 / 64)
    assert values["bathtub_width_ui"] * 100 == pytest.approx(100 - 2 * distance, abs=0.1)
    assert values["margin_ui"] * 100 == pytest.approx(100 - 2 * distance - 5 - 4 - 6, abs=0.1)
    assert values["margin_output_noise_ui"] == pytest.approx(values["margin_ui"], abs=1e-3)
    assert values["rj_ps"] == rj_ps


def limiter_level(v):
    # the buffer's signal ahead of its tanh: the flat buffer passes the first tanh's output
    return 0.4 * math.tanh(1.5 * v / 0.4)


@pytest.mark.parametrize("sigmas", [6.0, 7.5])
def test_noise_is_referred_to_the_buffer_tanh(model, tmp_path, sigmas):
    # the output noise over the buffer's small-signal gain (3) against the level ahead of it
    noise = 3 * limiter_level(MIDDLE) / sigmas
    path = write(tmp_path / "noise.params", centred(rx_noise_v=noise))
    values = figures(model, path)
    # the lowest BER is where the ringing of the 100 GHz band lifts the levels by about 1%
    expected = math.log10(0.5 * math.erfc(sigmas / math.sqrt(2)))
    assert expected - 0.2 < values["lowest_ber_log10"] < expected + 0.01
    assert values["noise_mv"] == pytest.approx(noise * 1e3, rel=1e-6)


def test_output_noise_is_the_harsher_case(model, tmp_path):
    # noise of a 5.5th of the output level keeps the BER above 1e-12 at the output, while
    # referred ahead of the buffer's tanh it leaves 7.7 sigma
    one = level(HIGH - MIDDLE, [0.4, 1.5, 0.0], [0.45, 3.0, 0.0])
    assert 3 * limiter_level(MIDDLE) / one * 5.5 == pytest.approx(7.7, abs=0.05)
    path = write(tmp_path / "noise.params", centred(rx_noise_v=one / 5.5))
    values = figures(model, path)
    assert values["margin_output_noise_ui"] == pytest.approx(-0.15, abs=1e-6)
    assert values["margin_ui"] > 0.2


def test_threshold_is_the_sampler_offset(model, tmp_path):
    # a threshold half way to the one level, taken back through the buffer's tanh, leaves
    # the nearer level 6 sigma away
    one = level(HIGH - MIDDLE, [0.4, 1.5, 0.0], [0.45, 3.0, 0.0])
    inner = limiter_level(MIDDLE)
    for sign in (1, -1):
        threshold = sign * one / 2
        referred = 0.45 / 3 * math.atanh(threshold / 0.45)
        noise = 3 * (inner - abs(referred)) / 6
        path = write(tmp_path / "threshold.params", centred(rx_noise_v=noise, sampler_offset_v=threshold))
        expected = math.log10(0.5 * 0.5 * math.erfc(6 / math.sqrt(2)))
        assert expected - 0.2 < figures(model, path)["lowest_ber_log10"] < expected + 0.01


def test_bathtub_csv(model, tmp_path):
    path = write(tmp_path / "jitter.params", centred())
    csv = tmp_path / "tub.csv"
    figures(model, path, "--bathtub-csv", csv)
    rows = np.loadtxt(csv, delimiter=",", skiprows=1)
    assert rows[0, 0] < -0.9 * UI and rows[-1, 0] > 0.9 * UI
    assert rows[len(rows) // 2, 1] < 1e-12
    assert rows[0, 1] > 0.1 and rows[-1, 1] > 0.1


def test_negative_jitter_fails(model):
    from test_model_params import CASES
    expect_failure(model("figures", "--params", CASES / "flat.params", "--rj-ps", -1), "--rj-ps")


def test_closed_eye_still_gives_every_figure(model, tmp_path):
    # a 200 MHz buffer in long mode closes the long-mode eyes and leaves the short mode open
    values = centred()
    values["rx_out_long"] = values["rx_ch_long"] * 3 / (1 + 1j * values["freq_hz"] / 0.2e9)
    result = figures(model, write(tmp_path / "closed.params", values))
    assert result["height_long_mv"] < 0 and result["width_long_ui"] == 0
    assert result["height_long_shortmode_mv"] > 700
    assert result["bathtub_width_ui"] == 0
    assert result["margin_ui"] == pytest.approx(-0.15, abs=1e-6)
