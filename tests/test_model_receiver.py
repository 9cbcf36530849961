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


CH = [0.4, 1.5, 0.0]
SECOND = {"tas": [0.3, 0.5, 0.0], "loop_dc": [4.0, 0.5], "pair": [0.4, 6.0, 0.0]}
TAS = [0.1, 0.5, 0.0]
LOOP_DC = [6.0, 0.25]
PAIR = [0.45, 6.0, 0.0]


def tanh_fit(x, parameters):
    amplitude, gain, offset = parameters
    return amplitude * math.tanh(gain * (x - offset) / amplitude)


def loop_balance(z_input, tas, loop_dc, pair):
    """A loop stage at DC: (e + F(e)) / 2 + gx e = a Z(input), solved by bisection; returns e, F(e)."""
    a, gx = loop_dc
    z = tanh_fit(z_input, tas)
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if (middle + tanh_fit(middle, pair)) / 2 + gx * middle < a * z:
            low = middle
        else:
            high = middle
    e = (low + high) / 2
    return e, tanh_fit(e, pair)


def loop_point(v, ch=CH, tas=TAS, loop_dc=LOOP_DC, pair=PAIR):
    """The buffer loop's input node and output at DC for the pad-referred input v, through the
    first stage's tanh and the second stage's loop."""
    _, u = loop_balance(tanh_fit(v, ch), **SECOND)
    return loop_balance(u, tas, loop_dc, pair)


def level(v, **stages):
    return loop_point(v, **stages)[1]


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


@pytest.mark.parametrize("stages", [
    {},
    {"ch": [0.4, 1.5, 0.01], "pair": [0.45, 6.0, -0.02]},
    {"ch": [0.2, 2.5, -0.03], "tas": [0.15, 0.3, 0.01], "loop_dc": [3.0, 0.0], "pair": [0.3, 9.0, 0.05]},
])
def test_flat_receiver_gives_its_loop_levels(model, tmp_path, stages):
    names = {"ch": "rx_ch1_tanh", "tas": "rx_tas_tanh", "loop_dc": "rx_loop_dc", "pair": "rx_loop_tanh"}
    path = write(tmp_path / "rx.params", centred(**{names[key]: value for key, value in stages.items()}))
    csv = tmp_path / "out.csv"
    figures = eye(model, path, csv=csv)
    rows = np.loadtxt(csv, delimiter=",", skiprows=1)
    assert np.allclose(rows[:, 1], -rows[:, 2])
    difference = rows[:, 1] - rows[:, 2]
    one = level(HIGH - MIDDLE, **stages)
    zero = level(-MIDDLE, **stages)
    # a flat path has no delay and the loop settles in a few ps, so bit k is settled at the
    # middle of UI k but for the ringing of the 100 GHz band, which is below 0.5 mV there
    for k in range(10, 137):
        value = np.interp((k + 0.5) * UI, rows[:, 0], difference)
        assert value == pytest.approx(one if WIRE[k] else zero, abs=5e-4)
    assert figures["eye_height_mv"] == pytest.approx((one - zero) * 1e3, abs=0.2)


def test_vref_is_taken_from_the_dac_at_the_code(model, tmp_path):
    path = write(tmp_path / "rx.params", centred())
    for code in (5, 30, 50):
        vref = MIDDLE if code == 30 else 0.04 + 0.0027 * code
        expected = level(HIGH - vref) - level(-vref)
        assert eye(model, path, vref_code=code)["eye_height_mv"] == pytest.approx(expected * 1e3, abs=0.2)


@pytest.mark.parametrize("slow", ["long", "short"])
def test_mode_picks_its_loop(model, tmp_path, slow):
    # an output node of 800 ps closes the eye of its own mode only
    values = centred()
    values[f"rx_loop_{slow}"] = [1e-12, 1e-12, 1.0, 800e-12, 0.0, 0.0] if slow == "long" else [1e-12, 800e-12, 0.0, 0.0]
    path = write(tmp_path / "rx.params", values)
    expected = level(HIGH - MIDDLE) - level(-MIDDLE)
    for mode in ("long", "short"):
        height = eye(model, path, mode=mode)["eye_height_mv"]
        if mode == slow:
            assert height < 0.5 * expected * 1e3
        else:
            assert height == pytest.approx(expected * 1e3, abs=0.2)


def test_first_stage_gain_is_the_tanh_not_the_response(model, tmp_path):
    # the responses are normalised to DC, and the buffer's own measured response sets only
    # the latency, so neither gain may scale the output
    values = centred()
    for name in ("rx_ch1_long", "rx_out_long"):
        values[name] = 10 * values[name]
    path = write(tmp_path / "rx.params", values)
    expected = level(HIGH - MIDDLE) - level(-MIDDLE)
    assert eye(model, path)["eye_height_mv"] == pytest.approx(expected * 1e3, abs=0.2)


@pytest.mark.parametrize("tau_o", [10e-12, 20e-12, 40e-12])
def test_output_node_follows_the_pair_with_its_time_constant(model, tmp_path, tau_o):
    # tau_o dw/dt = F(e) - w, read back from the trace's loop input and output
    values = centred()
    values["rx_loop_long"] = [1e-12, 1e-12, 1.0, tau_o, 0.0, 0.0]
    path = write(tmp_path / "rx.params", values)
    csv = tmp_path / "trace.csv"
    result = model("trace", "--params", path, "--channel", "long", "--mode", "long", "--vref-code", 30,
                   "--bits", "".join(map(str, WIRE)), "--csv", csv)
    assert result.status == 0, result.stderr
    rows = np.loadtxt(csv, delimiter=",", skiprows=1)
    time, e, out = rows[:, 0], rows[:, 3], rows[:, 4]
    slope = np.gradient(out, time)
    target = np.array([tanh_fit(value, PAIR) for value in e])
    moving = np.abs(target - out) > 0.05
    assert moving.sum() > 100
    assert np.median(tau_o * slope[moving] / (target - out)[moving]) == pytest.approx(1.0, abs=0.03)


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


def loop_input(v):
    # the loop's input node, which the statistical eye reads with the noise referred to it
    return loop_point(v)[0]


@pytest.mark.parametrize("sigmas", [6.0, 7.5])
def test_noise_is_referred_to_the_loop_input(model, tmp_path, sigmas):
    # the output noise over the pair's small-signal gain (6) against the loop input's level
    noise = 6 * loop_input(HIGH - MIDDLE) / sigmas
    path = write(tmp_path / "noise.params", centred(rx_noise_v=noise))
    values = figures(model, path)
    # the lowest BER is where the ringing of the 100 GHz band lifts the levels by about 1%
    expected = math.log10(0.5 * math.erfc(sigmas / math.sqrt(2)))
    assert expected - 0.2 < values["lowest_ber_log10"] < expected + 0.01
    assert values["noise_mv"] == pytest.approx(noise * 1e3, rel=1e-6)


def test_output_noise_is_the_harsher_case(model, tmp_path):
    # noise of a 5.5th of the output level keeps the BER above 1e-12 at the output, while
    # referred to the loop input it leaves over 7.03 sigma, the distance of 1e-12
    one = level(HIGH - MIDDLE)
    assert 6 * loop_input(HIGH - MIDDLE) / one * 5.5 > 7.2
    path = write(tmp_path / "noise.params", centred(rx_noise_v=one / 5.5))
    values = figures(model, path)
    assert values["margin_output_noise_ui"] == pytest.approx(-0.15, abs=1e-6)
    assert values["margin_ui"] > 0.2


def test_threshold_is_the_sampler_offset(model, tmp_path):
    # a threshold half way to the one level, taken back through the pair's tanh, leaves the
    # nearer level 6 sigma away
    one = level(HIGH - MIDDLE)
    inner = loop_input(HIGH - MIDDLE)
    for sign in (1, -1):
        threshold = sign * one / 2
        referred = 0.45 / 6 * math.atanh(threshold / 0.45)
        noise = 6 * (inner - abs(referred)) / 6
        path = write(tmp_path / "threshold.params", centred(rx_noise_v=noise, sampler_offset_v=threshold))
        expected = math.log10(0.5 * 0.5 * math.erfc(6 / math.sqrt(2)))
        assert expected - 0.2 < figures(model, path)["lowest_ber_log10"] < expected + 0.01


# a transfer in straight pieces, balanced at an input of -2 mV: slope 10 within 0.1 V of balance
# at the output, 4 out to 0.3 V and 2.5 beyond, so that its slope at balance is neither its mean
# slope from end to end (3.44) nor the tanh's gain (6)
PIECE_OUTPUTS = [0.1, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]
PIECE_INPUTS = [0.01, 0.06, 0.08, 0.10, 0.12, 0.14, 0.16]
BALANCE = -0.002


def pieces():
    outputs = [-w for w in reversed(PIECE_OUTPUTS)] + PIECE_OUTPUTS
    inputs = [BALANCE - e for e in reversed(PIECE_INPUTS)] + [BALANCE + e for e in PIECE_INPUTS]
    return np.column_stack([inputs, outputs]).ravel()


@pytest.mark.parametrize("threshold, share", [(0.0, 1.0), (0.3, 64 / 127)])
def test_noise_and_levels_go_through_the_measured_transfer(model, tmp_path, threshold, share):
    table = pieces()
    assert (table[-1] - table[1]) / (table[-2] - table[0]) == pytest.approx(1.1 / 0.32)
    # the one level (0.45 V less 3.5 uV) lies in the piece from 0.4 to 0.45 V, whose neighbours
    # have its slope, so the monotone cubic is straight there; a threshold of 0.3 V sits on a
    # point, and only the ones (64 of the 127 bits) then come near it
    one = level(HIGH - MIDDLE)
    assert 0.4 < one < 0.45
    mapped_one = BALANCE + 0.10 + (one - 0.4) / 2.5
    mapped_threshold = BALANCE + (0.06 if threshold else 0.0)
    distance = mapped_one - mapped_threshold
    referred = distance / 7
    path = write(tmp_path / "pieces.params",
                 centred(rx_loop_transfer=table, rx_noise_v=10 * referred, sampler_offset_v=threshold))
    values = figures(model, path)
    assert values["balance_slope"] == pytest.approx(10, rel=1e-9)
    assert values["noise_referred_mv"] == pytest.approx(referred * 1e3, rel=1e-9)
    expected = math.log10(share * 0.5 * math.erfc(7 / math.sqrt(2)))
    assert values["lowest_ber_log10"] == pytest.approx(expected, abs=0.01)
    lowest = 10 ** values["lowest_ber_log10"] / share
    assert inverse_q(lowest) * referred == pytest.approx(distance, rel=1e-3)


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
    # an 800 ps output node in long mode closes the long-mode eyes and leaves the short mode open
    values = centred()
    values["rx_loop_long"] = [1e-12, 1e-12, 1.0, 800e-12, 0.0, 0.0]
    result = figures(model, write(tmp_path / "closed.params", values))
    assert result["height_long_mv"] < 0 and result["width_long_ui"] == 0
    assert result["height_long_shortmode_mv"] > 700
    assert result["bathtub_width_ui"] == 0
    assert result["margin_ui"] == pytest.approx(-0.15, abs=1e-6)


# neighbours' crosstalk

def pad_trace(model, tmp_path, values, bits, neighbours=None):
    path = write(tmp_path / "xt.params", values)
    csv = tmp_path / "xt.csv"
    arguments = ["trace", "--params", path, "--channel", "long", "--mode", "long", "--vref-code", 30,
                 "--bits", bits, "--csv", csv]
    if neighbours is not None:
        arguments += ["--neighbours", neighbours]
    result = model(*arguments)
    assert result.status == 0, result.stderr
    rows = np.loadtxt(csv, delimiter=",", skiprows=1)
    return rows[:, 0], rows[:, 1]


@pytest.mark.parametrize("coupling", [0.1, -0.03])
def test_neighbours_add_their_crosstalk_at_the_pad(model, tmp_path, coupling):
    # flat crosstalk of either sign: a quiet DQ line shows the coupling times the open-circuit
    # swing (0.5 V) of each neighbour that is high, and both neighbours add
    values = centred()
    values["fext_long"] = coupling * np.ones_like(values["freq_hz"], dtype=complex)
    bits = "0" * 40
    n1 = "0" * 10 + "1" * 20 + "0" * 10
    n2 = "0" * 20 + "1" * 20
    time, pad = pad_trace(model, tmp_path, values, bits, f"{n1},{n2}")
    for ui, highs in ((5, 0), (15, 1), (25, 2), (35, 1)):
        assert np.interp((ui + 0.5) * UI, time, pad) == pytest.approx(0.5 * coupling * highs, abs=2e-3)


def test_no_neighbours_means_no_crosstalk(model, tmp_path):
    values = centred()
    values["fext_long"] = 0.2 * np.ones_like(values["freq_hz"], dtype=complex)
    bits = "0" * 10 + "1" * 10 + "0" * 20
    time, alone = pad_trace(model, tmp_path, values, bits)
    _, quiet = pad_trace(model, tmp_path, values, bits, f"{'0' * 40},{'0' * 40}")
    assert np.allclose(alone, quiet)
    assert np.interp(15.5 * UI, time, alone) == pytest.approx(HIGH, abs=2e-3)


@pytest.mark.parametrize("neighbours, words", [
    ("0101", ["--neighbours", "40 bits"]),
    (",".join(["0" * 40] * 3), ["--neighbours", "at most two"]),
    ("0" * 39 + "x", ["--neighbours"]),
])
def test_bad_neighbours_fail(model, tmp_path, neighbours, words):
    path = write(tmp_path / "xt.params", centred())
    result = model("trace", "--params", path, "--channel", "long", "--mode", "long", "--vref-code", 30,
                   "--bits", "0" * 40, "--csv", tmp_path / "xt.csv", "--neighbours", neighbours)
    expect_failure(result, *words)
