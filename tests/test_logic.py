import csv
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "bin" / "galena-logic"
SNAPSHOT = Path(os.environ.get("GALENA_LOGIC_SNAPSHOTS", ROOT / "bench" / "logic" / "snapshot")) / "tt.params"

sys.path.insert(0, str(ROOT / "bench"))
import logic_bench  # noqa: E402


@pytest.fixture(scope="session")
def logic_binary():
    built = subprocess.run(["make", "build/bin/galena-logic", "build/logic/reset_tb.vvp"], cwd=ROOT,
                           capture_output=True, text=True)
    if built.returncode != 0 or not LOGIC.exists():
        pytest.fail(f"cannot build {LOGIC}:\n{built.stdout[-2000:]}\n{built.stderr[-2000:]}")
    return LOGIC


def slots(binary, edges, reset=None):
    text = "".join(f"{time} {1 if rising else 0} {bit}\n" for time, rising, bit in edges)
    arguments = [str(binary), "slots"] + (["--reset", str(reset)] if reset is not None else [])
    done = subprocess.run(arguments, input=text, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    events = []
    for line in done.stdout.splitlines():
        time, kind, slot, level = line.split()
        events.append((float(time), kind, int(slot), int(level)))
    return events


def burst_edges(cycles, first=1000.0):
    # a rising edge every 200 ps and the falling edge 100 ps after it; the even bit is the cycle
    # number's lowest bit and the odd bit its second
    edges = []
    for k in range(cycles):
        edges.append((first + 200 * k, True, k & 1))
        edges.append((first + 200 * k + 100, False, (k >> 1) & 1))
    return edges


def test_divider_edges_follow_the_falling_edges(logic_binary):
    events = slots(logic_binary, burst_edges(11), reset=3500)
    divider = [(time, level) for time, kind, _, level in events if kind == "div4"]
    # count 1 to 2 on the falling edge of cycle 2 raises div4, 3 to 0 on cycle 4 drops it,
    # 40 ps after the falling edge; the reset drops it after the postamble
    assert divider == [(1340.0, 1), (1740.0, 0), (2140.0, 1), (2540.0, 0), (2940.0, 1), (3500.0, 0)]


def test_slots_take_the_state_held_at_the_edge(logic_binary):
    events = slots(logic_binary, burst_edges(8))
    even = [(time, slot) for time, kind, slot, _ in events if kind == "even"]
    odd = [(time, slot) for time, kind, slot, _ in events if kind == "odd"]
    # cycle k (from 1) writes slot (k - 1) mod 4 in both instances, 50 ps after its own edge
    assert even == [(1050.0 + 200 * k, k % 4) for k in range(8)]
    assert odd == [(1150.0 + 200 * k, k % 4) for k in range(8)]


def test_slot_values_are_the_sampled_bits(logic_binary):
    edges = burst_edges(4)
    events = slots(logic_binary, edges)
    values = [level for _, kind, _, level in events if kind in ("even", "odd")]
    assert values == [bit for _, _, bit in edges]


def test_falling_edge_before_the_first_rising_edge_does_not_count(logic_binary):
    edges = [(900.0, False, 1)] + burst_edges(2)
    events = slots(logic_binary, edges)
    assert events[0] == (950.0, "odd", 0, 1)
    assert [(time, level) for time, kind, _, level in events if kind == "div4"] == [(1340.0, 1)]


def test_after_the_reset_edges_write_slot_zero_and_do_not_count(logic_binary):
    events = slots(logic_binary, burst_edges(6), reset=1500)
    late = [e for e in events if e[0] > 1500 and e[1] != "div4"]
    assert late and all(slot == 0 for _, _, slot, _ in late)
    assert [(time, level) for time, kind, _, level in events if kind == "div4"] == [(1340.0, 1), (1500.0, 0)]


def test_garbled_edges_fail(logic_binary):
    done = subprocess.run([str(logic_binary), "slots"], input="1000 x 1\n", capture_output=True, text=True)
    assert done.returncode != 0


def impairments(binary, *arguments):
    done = subprocess.run([str(binary), "impairments", *arguments], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [tuple(float(v) for v in line.split()[1:]) for line in done.stdout.splitlines()]


def test_seeded_impairments_repeat(logic_binary):
    first = impairments(logic_binary)
    assert first == impairments(logic_binary)
    assert len(first) == 16
    assert first[0] == (0.0, 0.0)
    skews = [skew for skew, _ in first[1:]]
    offsets = [offset for _, offset in first[1:]]
    assert all(abs(s) <= 10.0 for s in skews) and all(abs(o) <= 5.0 for o in offsets)
    # spread over the range, with both signs
    assert max(skews) > 5.0 and min(skews) < -5.0
    assert max(offsets) > 2.0 and min(offsets) < -2.0
    assert len(set(skews)) == 15


def test_another_seed_gives_other_impairments(logic_binary):
    assert impairments(logic_binary, "--seed", "7") != impairments(logic_binary)


def test_training_trace(logic_binary, tmp_path):
    if not SNAPSHOT.is_file():
        pytest.fail(f"{SNAPSHOT} is missing; run make snapshot")
    trace = tmp_path / "trace.csv"
    done = subprocess.run([str(logic_binary), "train", "--params", str(SNAPSHOT), "--channel", "long",
                           "--mode", "long", "--trace", str(trace)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    for name in ("vref_code", "dqs_vref_code", "quarter_code", "deskew_code", "slip", "training_us", "flags"):
        assert name in figures
    with open(trace, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0].keys()) == ["dwell", "cycle", "step", "field", "code", "quarter", "dqs_vref", "bit",
                                    "pass_even", "pass_odd"]
    dwells = sorted({int(row["dwell"]) for row in rows})
    assert dwells == list(range(len(dwells)))
    assert len(rows) == 16 * len(dwells)
    steps = [int(row["step"]) for row in rows]
    assert steps == sorted(steps) and set(steps) == set(range(7))
    assert all(row["pass_even"] in "01" and row["pass_odd"] in "01" for row in rows)
    assert all(0 <= int(row["code"]) <= 63 for row in rows)
    fields = {int(row["step"]): row["field"] for row in rows}
    assert fields == {0: "dqs_vref", 1: "vref", 2: "deskew", 3: "deskew", 4: "vref", 5: "slip", 6: "vref"}
    # the last dwell's cycle is the training time in clocks, within a clock
    last = max(int(row["cycle"]) for row in rows)
    assert abs(float(figures["training_us"]) * 625 - last) < 200


def test_step_timeout_ends_training(logic_binary):
    if not SNAPSHOT.is_file():
        pytest.fail(f"{SNAPSHOT} is missing; run make snapshot")
    done = subprocess.run([str(logic_binary), "cases", "--snapshots", str(SNAPSHOT.parent), "--case", "step_timeout"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    cases, failed_checks = logic_bench.parse_cases(done.stdout.splitlines())
    assert [case["name"] for case in cases] == ["step_timeout"]
    assert cases[0]["failed"] == 0, failed_checks
    assert cases[0]["cycles"] <= cases[0]["bound"] <= 600


def test_bench_fails_on_a_missing_snapshot(logic_binary, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic_bench.py"), "--snapshots", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "snapshot" in done.stderr
    assert "failures =" not in done.stdout


def fake_binary(tmp_path, body):
    script = tmp_path / "fake-logic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    for corner in ("tt", "ss", "ff"):
        (tmp_path / f"{corner}.params").write_text("corner tt\n")
    return script


def run_bench(tmp_path, script, reset_tb):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "logic_bench.py"), "--snapshots", str(tmp_path),
                           "--binary", str(script), "--reset-tb", str(reset_tb)],
                          cwd=ROOT, capture_output=True, text=True)


def test_bench_fails_on_an_unparsed_line(logic_binary, tmp_path):
    script = fake_binary(tmp_path, "echo 'case a corner=tt cycles=1 bound=2 checks=1 failed=0'\necho 'stray'\n")
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode != 0
    assert "unparsed" in done.stderr


def test_bench_fails_on_a_crash(logic_binary, tmp_path):
    script = fake_binary(tmp_path, "echo 'case a corner=tt cycles=1 bound=2 checks=1 failed=0'\nkill -SEGV $$\n")
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode != 0


CASE_ECHO = """while [ $# -gt 0 ]; do
  if [ "$1" = "--case" ]; then
    if [ "$2" = "duty_trim" ]; then
      echo "case $2 corner=tt cycles=1 bound=2 checks=3 failed=2"
      echo "failed check: $2: one"
      echo "failed check: $2: two"
    elif [ "$2" = "ff_duty_trim_large" ]; then
      echo "case $2 corner=ff cycles=1 bound=2 checks=3 failed=2"
      echo "failed check: $2: bit 0: duty error at the samplers -4.41 ps at the kept codes, limit 4.0 ps"
      echo "failed check: $2: bit 1: duty error at the samplers -4.66 ps at the kept codes, limit 4.0 ps"
    elif [ "$2" != "SKIPPED" ]; then
      echo "case $2 corner=ss cycles=1 bound=2 checks=1 failed=0"
    fi
    shift
  fi
  shift
done
"""


def figures_of(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_bench_counts_failed_checks(logic_binary, tmp_path):
    script = fake_binary(tmp_path, CASE_ECHO)
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode == 0, done.stderr
    count = sum(len(group) for group in logic_bench.CASE_GROUPS)
    assert figures_of(done) == {"failures": "2", "listed_misses": "2", "cases": str(count),
                                "unknown_after_reset": "0"}
    assert "failed case: duty_trim\n" in done.stdout and "failed case: registers" not in done.stdout
    assert "listed miss in ff_duty_trim_large (pending row ff_duty_trim): bit 1: duty error" in done.stdout


def test_bench_counts_other_checks_of_a_listed_case(logic_binary, tmp_path):
    # a listed case whose training stops: only its duty-error checks are the listed miss
    script = fake_binary(tmp_path, CASE_ECHO.replace(
        'corner=ff cycles=1 bound=2 checks=3 failed=2"',
        'corner=ff cycles=1 bound=2 checks=3 failed=3"\n      echo "failed check: $2: training did not end"'))
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode == 0, done.stderr
    assert figures_of(done)["failures"] == "3"
    assert figures_of(done)["listed_misses"] == "2"
    assert "failed check in ff_duty_trim_large: training did not end" in done.stdout


def test_bench_fails_a_listed_miss_that_passes(logic_binary, tmp_path):
    script = fake_binary(tmp_path, CASE_ECHO.replace(
        'corner=ff cycles=1 bound=2 checks=3 failed=2"',
        'corner=ff cycles=1 bound=2 checks=3 failed=1"').replace(
        '      echo "failed check: $2: bit 1: duty error at the samplers -4.66 ps at the kept codes, limit 4.0 ps"\n',
        ''))
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode == 0, done.stderr
    assert figures_of(done)["listed_misses"] == "1"
    assert figures_of(done)["failures"] == "2"

    script = fake_binary(tmp_path, CASE_ECHO.replace(
        'corner=ff cycles=1 bound=2 checks=3 failed=2"', 'corner=ff cycles=1 bound=2 checks=3 failed=0"').replace(
        '      echo "failed check: $2: bit 0: duty error at the samplers -4.41 ps at the kept codes, limit 4.0 ps"\n',
        '').replace(
        '      echo "failed check: $2: bit 1: duty error at the samplers -4.66 ps at the kept codes, limit 4.0 ps"\n',
        ''))
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert figures_of(done)["listed_misses"] == "0"
    assert figures_of(done)["failures"] == "3"
    assert "passed; take it off the list" in done.stdout


def test_bench_fails_when_counts_and_checks_differ(logic_binary, tmp_path):
    script = fake_binary(tmp_path, CASE_ECHO.replace("checks=3 failed=2", "checks=3 failed=1", 1))
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_fails_on_a_case_that_did_not_run(logic_binary, tmp_path):
    script = fake_binary(tmp_path, CASE_ECHO.replace('"$2" != "SKIPPED"', '"$2" != "data_late"'))
    done = run_bench(tmp_path, script, ROOT / "build" / "logic" / "reset_tb.vvp")
    assert done.returncode != 0
    assert "differ" in done.stderr and "failures =" not in done.stdout


def test_case_groups_hold_every_case_once():
    source = (ROOT / "bench" / "logic" / "cases.cpp").read_text()
    names = (set(re.findall(r'wanted\("(\w+)"\)', source)) | set(re.findall(r'\{"(train_\w+)"', source))
             | set(re.findall(r'duty_trim_large\("(\w+)"', source)))
    listed = [name for group in logic_bench.CASE_GROUPS for name in group]
    assert len(listed) == len(set(listed))
    assert set(listed) == names


def test_reset_parse_needs_its_figures():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(["outputs_checked = 5"])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(["unknown_after_reset = 0", "outputs_checked = 5", "noise"])
    assert logic_bench.parse_reset(["outputs_checked = 5", "unknown_after_reset = 2",
                                    "x.sv:1: $finish called at 10 (1ps)"])["unknown_after_reset"] == 2


def test_fifo_takes_each_word_once_after_a_short_reset(logic_binary):
    done = subprocess.run(["vvp", "-n", str(ROOT / "build" / "logic" / "fifo_reset_tb.vvp")],
                          capture_output=True, text=True)
    figures = logic_bench.parse_figures(done.stdout.splitlines(), ("fifo_words_taken", "fifo_words_wrong"), "test")
    assert figures == {"fifo_words_taken": logic_bench.FIFO_WORDS, "fifo_words_wrong": 0}


def test_bench_fails_without_the_fifo_reset_test(logic_binary, tmp_path):
    script = fake_binary(tmp_path, CASE_ECHO)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic_bench.py"), "--snapshots", str(tmp_path),
                           "--binary", str(script), "--fifo-reset-tb", str(tmp_path / "missing.vvp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FIFO reset test" in done.stderr
