import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "bin" / "galena-meas"


class Result:
    def __init__(self, completed):
        self.status = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            name, equals, number = line.partition(" = ")
            assert equals, f"stdout line is not a figure: {line!r}"
            values[name] = float(number)
        return values


@pytest.fixture(scope="session")
def meas_binary():
    # make is run every session so that a stale binary is never tested
    makefile = ["-f", "meas/meas.mk"] if not (ROOT / "Makefile").exists() else []
    built = subprocess.run(["make", *makefile, "build/bin/galena-meas"], cwd=ROOT,
                           capture_output=True, text=True)
    if built.returncode != 0 or not MEAS.exists():
        pytest.fail(f"cannot build {MEAS}:\n{built.stdout}\n{built.stderr}")
    return MEAS


@pytest.fixture
def meas(meas_binary):
    def run(*arguments):
        completed = subprocess.run([str(meas_binary), *map(str, arguments)],
                                   capture_output=True, text=True, errors="replace",
                                   timeout=120)
        return Result(completed)
    return run


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on the PATH")
    return path


def run_ngspice(ngspice, folder, deck):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def expect_failure(result, *words):
    assert result.status == 2, (result.status, result.stdout, result.stderr)
    assert result.stdout == ""
    for word in words:
        assert word.lower() in result.stderr.lower(), result.stderr
