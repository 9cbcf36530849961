import numpy as np
import pytest

import rawfile
from conftest import expect_failure, run_ngspice


def energy(meas, path, *terms, start=1e-9, stop=3e-9, bitrate=10e9):
    arguments = ["energy", "--raw", path, "--from", start, "--to", stop, "--bitrate", bitrate]
    for kind, text in terms:
        arguments += [f"--{kind}", text]
    return meas(*arguments)


def constant_supply(tmp_path, binary=True):
    time = np.concatenate([np.linspace(0, 2e-9, 7), np.linspace(2.1e-9, 4e-9, 300)])
    return rawfile.write(tmp_path / "supply.raw", {"time": time, "i(vdd)": np.full(time.size, -2e-3),
                                                   "i(vddq)": np.full(time.size, -1e-3)}, binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_delivering_supply_is_positive(meas, tmp_path, binary):
    path = constant_supply(tmp_path, binary)
    figures = energy(meas, path, ("supply", "0.7:i(vdd):1")).figures()
    assert figures["power_mw"] == pytest.approx(1.4, rel=0.01)
    assert figures["energy_pj"] == pytest.approx(0.14, rel=0.01)


def test_weights_and_bitrate(meas, tmp_path):
    path = constant_supply(tmp_path)
    figures = energy(meas, path, ("supply", "0.7:i(vdd):1"), ("supply", "0.5:vddq#branch:0.125"),
                     bitrate=5e9).figures()
    assert figures["power_mw"] == pytest.approx(1.4 + 0.0625, rel=0.01)
    assert figures["energy_pj"] == pytest.approx((1.4 + 0.0625) / 5e9 * 1e9, rel=0.01)


def test_trapezoid_on_uneven_grid(meas, tmp_path):
    # a current ramp from 0 to -4 mA over 4 ns averages -2 mA between 1 ns and 3 ns
    time = np.sort(np.concatenate([[0, 4e-9], np.random.default_rng(3).uniform(0, 4e-9, 37)]))
    path = rawfile.write(tmp_path / "ramp.raw", {"time": time, "i(vdd)": -1e-3 * time / 1e-9})
    figures = energy(meas, path, ("supply", "0.7:i(vdd):1")).figures()
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    late = energy(meas, path, ("supply", "0.7:i(vdd):1"), start=2e-9, stop=4e-9).figures()
    assert late["power_mw"] == pytest.approx(0.7 * 3.0, rel=1e-6)


def test_termination(meas, tmp_path):
    # 0.25 V for the first half of each 400 ps, 0 V after: mean of v^2 / 50 is 0.625 mW
    period = 400e-12
    points = []
    for n in range(12):
        t = n * period
        points += [(t, 0.25), (t + period / 2 - 1e-15, 0.25), (t + period / 2, 0.0), (t + period - 1e-15, 0.0)]
    time, pad = rawfile.pwl(points)
    path = rawfile.write(tmp_path / "term.raw", {"time": time, "v(pad)": pad, "i(vsense)": pad / 50})
    figures = energy(meas, path, ("term", "pad:i(vsense):1"), start=0.8e-9, stop=4.0e-9).figures()
    assert figures["power_mw"] == pytest.approx(0.625, rel=0.01)
    assert figures["energy_pj"] == pytest.approx(0.0625, rel=0.01)


DECK = """resistor loads for the energy signs
vdd vdd 0 dc 0.7
rload vdd 0 2k
vpad drive 0 dc 0.25
rsource drive pad 40
rterm pad term_vss 50
vsense term_vss 0 0
.control
set num_threads=1
tran 10p 4n
set filetype={kind}
write out.raw v(pad) i(vdd) i(vsense)
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_signs(meas, ngspice, tmp_path, kind):
    run_ngspice(ngspice, tmp_path, DECK.format(kind=kind))
    path = tmp_path / "out.raw"
    supply = energy(meas, path, ("supply", "0.7:i(vdd):1")).figures()
    assert supply["power_mw"] == pytest.approx(0.7 ** 2 / 2e3 * 1e3, rel=0.01)
    term = energy(meas, path, ("term", "v(pad):i(vsense):1")).figures()
    pad = 0.25 * 50 / 90
    assert term["power_mw"] == pytest.approx(pad ** 2 / 50 * 1e3, rel=0.01)
    both = energy(meas, path, ("supply", "0.7:i(vdd):1"), ("term", "pad:vsense#branch:0.5")).figures()
    assert both["power_mw"] == pytest.approx(supply["power_mw"] + term["power_mw"] / 2, rel=1e-6)


def test_bad_inputs(meas, tmp_path):
    path = constant_supply(tmp_path)
    expect_failure(energy(meas, path, ("supply", "0.7:i(vx):1")), "no vector 'i(vx)'")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd)")), "three fields")
    expect_failure(energy(meas, path, ("supply", "vdd:i(vdd):1")), "not a number")
    expect_failure(energy(meas, path), "at least one")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1"), start=3e-9, stop=1e-9), "empty")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1"), stop=5e-9), "outside the simulated time")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1"), bitrate=0), "bitrate")
    expect_failure(energy(meas, tmp_path / "none.raw", ("supply", "0.7:i(vdd):1")), "cannot open")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(path.read_bytes()[:-5])
    expect_failure(energy(meas, garbled, ("supply", "0.7:i(vdd):1")), "truncated")


def test_split_by_block(meas, tmp_path):
    # 1.4 mW in a, 0.7 mW plus 0.5 mW at a quarter in b: the blocks add up to the total
    time = np.linspace(0, 4e-9, 41)
    path = rawfile.write(tmp_path / "blocks.raw", {"time": time, "i(va)": np.full(time.size, -2e-3),
                                                   "i(vb)": np.full(time.size, -1e-3),
                                                   "i(vc)": np.full(time.size, -1e-3)})
    figures = energy(meas, path, ("supply", "0.7:i(va):1:a"), ("supply", "0.7:i(vb):1:b"),
                     ("supply", "0.5:i(vc):0.25:b")).figures()
    assert figures["energy_a_pj"] == pytest.approx(0.14, rel=1e-9)
    assert figures["energy_b_pj"] == pytest.approx(0.07 + 0.0125, rel=1e-9)
    assert figures["energy_pj"] == pytest.approx(figures["energy_a_pj"] + figures["energy_b_pj"], rel=1e-9)
    assert list(figures) == ["energy_a_pj", "energy_b_pj", "energy_pj", "power_mw"]


def test_split_needs_every_term_named(meas, tmp_path):
    path = constant_supply(tmp_path)
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1:core"), ("supply", "0.7:i(vddq):1")),
                   "1 of 2 terms name no block")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1:core"), ("supply", "0.7:i(vx):1:io")),
                   "no vector 'i(vx)'")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1:Core")), "block name")
    expect_failure(energy(meas, path, ("term", "pad:i(vdd):1:")), "block name")
    expect_failure(energy(meas, path, ("supply", "0.7:i(vdd):1:a:b")), "three fields")
