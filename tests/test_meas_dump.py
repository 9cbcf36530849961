import numpy as np
import pytest

import rawfile
from conftest import expect_failure


def ramp(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    return rawfile.write(tmp_path / "ramp.raw", {"time": time, "v(a)": time / 1e-9, "v(b)": 2 - time / 1e-9})


def read_csv(path):
    lines = path.read_text().splitlines()
    return lines[0].split(","), np.array([[float(x) for x in line.split(",")] for line in lines[1:]])


def test_resampled_values(meas, tmp_path):
    out = tmp_path / "out.csv"
    result = meas("dump", "--raw", ramp(tmp_path), "--vectors", "a,b", "--from", 0.25e-9, "--to", 0.75e-9,
                  "--step", 0.05e-9, "--out", out)
    assert result.status == 0, result.stderr
    assert result.figures()["points"] == 11
    names, rows = read_csv(out)
    assert names == ["time", "a", "b"]
    assert rows[0, 1] == pytest.approx(0.25, abs=1e-6)
    assert rows[-1, 1] == pytest.approx(0.75, abs=1e-6)
    assert rows[0, 2] == pytest.approx(1.75, abs=1e-6)
    assert rows[-1, 2] == pytest.approx(1.25, abs=1e-6)


def test_window_outside_record_fails(meas, tmp_path):
    result = meas("dump", "--raw", ramp(tmp_path), "--vectors", "a", "--from", 0.5e-9, "--to", 2e-9,
                  "--step", 1e-11, "--out", tmp_path / "out.csv")
    assert result.status == 2
    assert "outside" in result.stderr


def test_missing_vector_fails(meas, tmp_path):
    result = meas("dump", "--raw", ramp(tmp_path), "--vectors", "a,nothing", "--from", 0, "--to", 1e-9,
                  "--step", 1e-11, "--out", tmp_path / "out.csv")
    assert result.status == 2
    assert "nothing" in result.stderr
