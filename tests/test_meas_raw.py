import cmath
import math

import numpy as np
import pytest

import rawfile
from conftest import expect_failure, run_ngspice


def probe(meas, path, vector, at):
    return meas("probe", "--raw", path, "--vector", vector, "--at", at)


@pytest.mark.parametrize("binary", [True, False])
def test_synthetic_real_plot(meas, tmp_path, binary):
    time = np.array([0.0, 1e-9, 3e-9])
    path = rawfile.write(tmp_path / "t.raw", {"time": time, "v(out)": [0.0, 0.5, 0.1],
                                              "i(vdd)": [-1e-3, -2e-3, -3e-3]}, binary=binary)
    assert probe(meas, path, "v(out)", 2e-9).figures() == {"value": pytest.approx(0.3)}
    assert probe(meas, path, "out", 0.5e-9).figures() == {"value": pytest.approx(0.25)}
    assert probe(meas, path, "V(OUT)", 1e-9).figures() == {"value": pytest.approx(0.5)}
    assert probe(meas, path, "vdd#branch", 3e-9).figures() == {"value": pytest.approx(-3e-3)}
    expect_failure(probe(meas, path, "v(in)", 1e-9), "no vector 'v(in)'", "v(out)")
    expect_failure(probe(meas, path, "out", 4e-9), "outside")


@pytest.mark.parametrize("binary", [True, False])
def test_synthetic_complex_plot(meas, tmp_path, binary):
    frequency = np.array([1e6, 1e9, 2e9]) + 0j
    path = rawfile.write(tmp_path / "ac.raw", {"frequency": frequency, "v(far)": [1 + 0j, 0.5 - 0.5j, -0.25j]},
                         plot="AC Analysis", binary=binary)
    assert probe(meas, path, "far", 1e9).figures() == {"real": pytest.approx(0.5), "imag": pytest.approx(-0.5)}
    assert probe(meas, path, "far", 1.5e9).figures() == {"real": pytest.approx(0.25),
                                                         "imag": pytest.approx(-0.375)}


def test_last_plot_is_read(meas, tmp_path):
    op = rawfile.encode({"v(out)": [0.9]}, plot="Operating Point")
    tran = rawfile.encode({"time": [0.0, 1e-9], "v(out)": [0.2, 0.4]})
    path = tmp_path / "two.raw"
    path.write_bytes(op + tran)
    assert probe(meas, path, "out", 0.5e-9).figures() == {"value": pytest.approx(0.3)}


DECK = """rc for the raw reader
vin a 0 dc 0 ac 1 pulse(0 0.7 0 10p 10p 1 2)
r1 a b 1k
c1 b 0 50f
.control
set num_threads=1
tran 1p 200p
set filetype=binary
write tran_binary.raw v(a) v(b) i(vin)
set filetype=ascii
write tran_ascii.raw v(a) v(b) i(vin)
ac dec 10 1e6 1e11
set filetype=binary
write ac_binary.raw v(b)
set filetype=ascii
write ac_ascii.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_rc(ngspice, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(ngspice, folder, DECK)
    return folder


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_transient(meas, ngspice_rc, kind):
    path = ngspice_rc / f"tran_{kind}.raw"
    tau = 1e3 * 50e-15
    at = 150e-12
    # the ramp lasts 10 ps, so the response lags a pure step by about 5 ps
    expected = 0.7 * (1 - math.exp(-(at - 5e-12) / tau))
    assert probe(meas, path, "b", at).figures()["value"] == pytest.approx(expected, rel=0.01)
    current = probe(meas, path, "i(vin)", at).figures()["value"]
    assert current == pytest.approx(-(0.7 - expected) / 1e3, rel=0.02)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_ac(meas, ngspice_rc, kind):
    path = ngspice_rc / f"ac_{kind}.raw"
    expected = 1 / (1 + 2j * cmath.pi * 1e10 * 1e3 * 50e-15)
    figures = probe(meas, path, "v(b)", 1e10).figures()
    assert figures["real"] == pytest.approx(expected.real, rel=1e-6)
    assert figures["imag"] == pytest.approx(expected.imag, rel=1e-6)


def good_file(tmp_path, binary=True):
    return rawfile.encode({"time": [0.0, 1e-9, 2e-9], "v(out)": [0.0, 0.5, 0.1]}, binary=binary)


GARBLED = {
    "empty": (lambda data: b"", "empty"),
    "no header": (lambda data: b"\x00\x01binary junk\n" + data, "not an ngspice raw file"),
    "truncated": (lambda data: data[:-3], "truncated"),
    "no flags": (lambda data: data.replace(b"Flags: real\n", b""), "Flags"),
    "point count": (lambda data: data.replace(b"No. Points: 3", b"No. Points: three"), "point count"),
    "variables": (lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"), "variable list"),
    "no data": (lambda data: data.split(b"Binary:")[0], "header ends"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_binary(meas, tmp_path, case):
    change, message = GARBLED[case]
    path = tmp_path / "bad.raw"
    path.write_bytes(change(good_file(tmp_path)))
    expect_failure(probe(meas, path, "out", 1e-9), str(path), message)


def test_garbled_ascii(meas, tmp_path):
    data = good_file(tmp_path, binary=False)
    path = tmp_path / "bad.raw"
    path.write_bytes(data.replace(b"5.000000000000000e-01", b"5.0000000x0000000e-01"))
    expect_failure(probe(meas, path, "out", 1e-9), "unreadable value")
    path.write_bytes(data.replace(b"5.000000000000000e-01", b"nan"))
    expect_failure(probe(meas, path, "out", 1e-9), "non-finite")
    path.write_bytes(data.replace(b" 2\t", b" 7\t"))
    expect_failure(probe(meas, path, "out", 1e-9), "point index 2")
    path.write_bytes(data[: data.rfind(b"\t")])
    expect_failure(probe(meas, path, "out", 1e-9), "end inside point 2")
    path.write_bytes(data[: data.rfind(b" 2\t")])
    expect_failure(probe(meas, path, "out", 1e-9), "end after 2 of 3 points")


def test_missing_file(meas, tmp_path):
    expect_failure(probe(meas, tmp_path / "absent.raw", "out", 0), "cannot open", "absent.raw")


def test_transient_measure_on_ac_plot(meas, tmp_path):
    frequency = np.array([1e6, 1e9]) + 0j
    path = rawfile.write(tmp_path / "ac.raw", {"frequency": frequency, "v(far)": [1 + 0j, 0.5 - 0.5j]},
                         plot="AC Analysis")
    eye = meas("eye", "--raw", path, "--pos", "far", "--neg", "far", "--ui", 1e-10, "--from", 0, "--to", 1,
               "--bits", "01" * 20)
    expect_failure(eye, "time")
