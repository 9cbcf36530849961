import numpy as np
import pytest

import rawfile
from conftest import expect_failure, run_ngspice
from test_meas_prbs import reference

UI = 100e-12
START = 200e-12
RISE = 20e-12
JITTER = 20e-12
COMMON = 0.35


def nrz(bits, levels=None, jitter=JITTER, rise=RISE):
    # every boundary is a ramp between the two levels, centred on the boundary moved by
    # +jitter/2 on even boundaries and -jitter/2 on odd ones
    if levels is None:
        levels = [0.1 if bit else -0.1 for bit in bits]
    points = [(0.0, levels[0]), (START, levels[0])]
    for j in range(1, len(bits)):
        centre = START + j * UI + (jitter / 2 if j % 2 == 0 else -jitter / 2)
        points += [(centre - rise / 2, levels[j - 1]), (centre + rise / 2, levels[j])]
    points.append((START + len(bits) * UI, levels[-1]))
    return rawfile.pwl(points)


def write_diff(path, time, diff, binary=True):
    return rawfile.write(path, {"time": time, "v(outp)": COMMON + diff / 2, "v(outn)": COMMON - diff / 2},
                         binary=binary)


def eye(meas, path, bits, first_ui, uis, offset=0.0, pos="outp", neg="outn"):
    start = START + first_ui * UI + offset
    return meas("eye", "--raw", path, "--pos", pos, "--neg", neg, "--ui", UI, "--from", start,
                "--to", start + uis * UI, "--bits", "".join(map(str, bits)))


BITS = reference(160)


def edge_kinds(bits):
    kinds = set()
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            kinds.add((bits[j], j % 2))
    return kinds


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("offset", [0.0, 37e-12, 95e-12])
def test_known_eye(meas, tmp_path, binary, offset):
    assert edge_kinds(BITS[10:120]) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff, binary)
    result = eye(meas, path, BITS, 10, 110, offset)
    assert result.status == 0, result.stderr
    figures = result.figures()
    assert set(figures) == {"eye_height_mv", "eye_width_ui"}
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)


def test_width_follows_jitter(meas, tmp_path):
    time, diff = nrz(BITS, jitter=40e-12)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_width_ui"] == pytest.approx(0.6, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)


def test_fine_time_grid_agrees(meas, tmp_path):
    time, diff = nrz(BITS)
    grid = np.sort(np.concatenate([time, np.cumsum(np.full(8000, 1.93e-12))]))
    grid = grid[grid <= time[-1]]
    path = write_diff(tmp_path / "eye.raw", grid, np.interp(grid, time, diff))
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)


def weak_levels(weak_one, weak_zero):
    levels = [0.1 if bit else -0.1 for bit in BITS]
    levels[weak_one] = 0.04
    levels[weak_zero] = -0.06
    return levels


@pytest.mark.parametrize("weak_one, weak_zero", [(30, 100), (100, 30)])
def test_weakest_bits_set_height(meas, tmp_path, weak_one, weak_zero):
    weak_one = next(j for j in range(weak_one, 160) if BITS[j])
    weak_zero = next(j for j in range(weak_zero, 160) if not BITS[j])
    time, diff = nrz(BITS, weak_levels(weak_one, weak_zero), jitter=0.0, rise=2e-12)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(100.0, abs=0.5)


def test_window_excludes_outside_damage(meas, tmp_path):
    levels = [0.1 if bit else -0.1 for bit in BITS]
    for j in (3, 140):
        levels[j] = -levels[j]
    time, diff = nrz(BITS, levels)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)
    wider = eye(meas, path, BITS, 0, 150).figures()
    assert wider["eye_height_mv"] < 0
    assert wider["eye_width_ui"] == 0


def test_low_one_above_zeros_leaves_eye_open(meas, tmp_path):
    levels = [0.1 if bit else -0.1 for bit in BITS]
    low = next(j for j in range(60, 160) if BITS[j] and not BITS[j - 1] and not BITS[j + 1])
    levels[low] = -0.02
    time, diff = nrz(BITS, levels, jitter=0.0)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(80.0, abs=0.5)


def test_one_wrong_bit_closes_the_eye(meas, tmp_path):
    levels = [0.1 if bit else -0.1 for bit in BITS]
    flipped = next(j for j in range(60, 160) if BITS[j] and not BITS[j - 1] and not BITS[j + 1])
    levels[flipped] = -0.12
    time, diff = nrz(BITS, levels, jitter=0.0, rise=2e-12)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    result = eye(meas, path, BITS, 10, 110)
    assert result.status == 0, result.stderr
    figures = result.figures()
    assert figures["eye_height_mv"] == pytest.approx(-20.0, abs=0.5)
    assert figures["eye_width_ui"] == 0
    assert "closed" not in result.stderr


def test_offset_beyond_swing_closes_the_eye(meas, tmp_path):
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff + 0.15)
    result = eye(meas, path, BITS, 10, 110)
    assert result.status == 0, result.stderr
    figures = result.figures()
    assert figures["eye_height_mv"] < 0
    assert figures["eye_width_ui"] == 0


def test_swapped_inputs_close_the_eye(meas, tmp_path):
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    result = eye(meas, path, BITS, 10, 110, pos="outn", neg="outp")
    assert result.status == 0, result.stderr
    figures = result.figures()
    assert figures["eye_height_mv"] < -100
    assert figures["eye_width_ui"] == 0
    assert "closed" in result.stderr


def test_single_ended_is_half(meas, tmp_path):
    time, diff = nrz(BITS)
    path = rawfile.write(tmp_path / "eye.raw", {"time": time, "v(outp)": diff / 2, "v(outn)": 0 * diff})
    figures = eye(meas, path, BITS, 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(100.0, abs=0.5)


def test_bits_given_from_the_window_only(meas, tmp_path):
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    figures = eye(meas, path, BITS[10:121], 10, 110).figures()
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)


def test_sixteen_uis_at_least(meas, tmp_path):
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    assert eye(meas, path, BITS, 10, 16).status == 0
    expect_failure(eye(meas, path, BITS, 10, 15.9), "fewer than 16")


def test_bad_inputs(meas, tmp_path):
    time, diff = nrz(BITS)
    path = write_diff(tmp_path / "eye.raw", time, diff)
    bits = "".join(map(str, BITS))
    expect_failure(eye(meas, path, BITS, 10, 110, pos="rxp"), "no vector 'rxp'")
    expect_failure(eye(meas, tmp_path / "none.raw", BITS, 10, 110), "cannot open")
    expect_failure(eye(meas, path, BITS[:50], 10, 110), "only 50 bits")
    expect_failure(eye(meas, path, [2] + BITS, 10, 110), "not 0 or 1")
    expect_failure(eye(meas, path, BITS, 150, 20), "outside the simulated time")
    expect_failure(meas("eye", "--raw", path, "--pos", "outp", "--neg", "outn", "--ui", "100ps",
                        "--from", 1e-9, "--to", 5e-9, "--bits", bits), "not a number")
    expect_failure(meas("eye", "--raw", path, "--pos", "outp", "--neg", "outn", "--ui", UI,
                        "--from", 5e-9, "--to", 1e-9, "--bits", bits), "empty window")
    expect_failure(meas("eye", "--raw", path, "--pos", "outp", "--ui", UI, "--from", 1e-9,
                        "--to", 5e-9, "--bits", bits), "missing option --neg")


def test_garbled_files(meas, tmp_path):
    time, diff = nrz(BITS)
    good = write_diff(tmp_path / "good.raw", time, diff).read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(good[:-100])
    expect_failure(eye(meas, truncated, BITS, 10, 110), "truncated")
    noise = tmp_path / "noise.raw"
    noise.write_bytes(bytes(np.random.default_rng(1).integers(0, 256, 4000, dtype=np.uint8)))
    expect_failure(eye(meas, noise, BITS, 10, 110), str(noise))


def test_ngspice_waveform(meas, ngspice, tmp_path):
    time, diff = nrz(BITS)

    def source(name, node, sign):
        corners = "\n".join(f"+ {t:.6e} {sign * v / 2:.6e}" for t, v in zip(time, diff))
        return f"{name} {node} mid pwl(\n{corners} )"

    deck = "\n".join([
        "eye of a pwl source",
        source("vp", "outp", 1),
        source("vn", "outn", -1),
        f"vmid mid 0 dc {COMMON}",
        "rp outp 0 1k",
        "rn outn 0 1k",
        ".control",
        "set num_threads=1",
        f"tran 1p {time[-1]:.6e}",
        "set filetype=binary",
        "write eye.raw v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"
    run_ngspice(ngspice, tmp_path, deck)
    figures = eye(meas, tmp_path / "eye.raw", BITS, 10, 110, 37e-12).figures()
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)
