import random

import numpy as np
import pytest

import rawfile
from conftest import expect_failure
from test_meas_prbs import reference

VDD = 0.7
PERIOD = 200e-12
FIRST_EDGE = 100e-12
RAMP = 10e-12
MAP = "even:00=0,01=1,11=2,10=3;odd:00=0,01=1,11=2,10=3"
SWAPPED = "even:00=1,01=0,11=2,10=3;odd:00=0,01=1,11=2,10=3"
EVEN = "xe.q0,xe.q1,xe.q2,xe.q3"
ODD = "xo.q0,xo.q1,xo.q2,xo.q3"


def parse_map(text):
    slots = {}
    for group in text.split(";"):
        label, entries = group.split(":")
        slots[label] = {entry[:2]: int(entry[3]) for entry in entries.split(",")}
    return slots


class Digital:
    def __init__(self):
        self.points = [(0.0, 0.0)]
        self.level = 0

    def set(self, when, level):
        if level != self.level:
            self.points += [(when, self.level * VDD), (when + RAMP, level * VDD)]
            self.level = level

    def on(self, grid, end):
        t, v = rawfile.pwl(self.points + [(end, self.level * VDD)])
        return np.interp(grid, t, v)


def write_demux(path, wire, cycles, end, flip=None, slot_map=MAP, binary=True, count_on_fall=False):
    # clk crosses vdd/2 at FIRST_EDGE + n * PERIOD (rising) and half a period later (falling);
    # div2 and div4 move 20 ps after each rising edge, a slot 40 ps after the edge it samples
    slots = parse_map(slot_map)
    clk, div2, div4 = Digital(), Digital(), Digital()
    even = [Digital() for _ in range(4)]
    odd = [Digital() for _ in range(4)]
    high_div2 = high_div4 = 0
    for n in range(cycles):
        rise = FIRST_EDGE + n * PERIOD
        fall = rise + PERIOD / 2
        clk.set(rise - RAMP / 2, 1)
        clk.set(fall - RAMP / 2, 0)
        if not count_on_fall:
            high_div2 ^= 1
            if high_div2:
                high_div4 ^= 1
            div2.set(rise + 20e-12, high_div2)
            div4.set(rise + 20e-12, high_div4)
        key = f"{high_div4}{high_div2}"
        for phase, outputs, when, label in ((0, even, rise, "even"), (1, odd, fall, "odd")):
            index = 2 * n + phase
            if index >= len(wire):
                continue
            bit = wire[index] ^ (1 if index == flip else 0)
            outputs[slots[label][key]].set(when + 40e-12, bit)
        # a divider that counts on the falling edge moves 40 ps after it, so the odd bit of the
        # cycle sees the state held through its own edge
        if count_on_fall:
            high_div2 ^= 1
            if high_div2:
                high_div4 ^= 1
            div2.set(fall + 40e-12, high_div2)
            div4.set(fall + 40e-12, high_div4)

    signals = {"v(clk)": clk, "v(div2)": div2, "v(div4)": div4}
    for k in range(4):
        signals[f"v(xe.q{k})"] = even[k]
        signals[f"v(xo.q{k})"] = odd[k]
    grid = np.unique(np.concatenate([[p[0] for p in s.points] + [end] for s in signals.values()]))
    grid = np.union1d(grid[grid <= end], np.arange(0.0, end, 3.7e-12))
    vectors = {"time": grid}
    vectors.update({name: signal.on(grid, end) for name, signal in signals.items()})
    return rawfile.write(path, vectors, binary=binary)


def bits(meas, path, sent, slot_map=MAP, even=EVEN, odd=ODD, *extra):
    return meas("bits", "--raw", path, "--clk", "clk", "--div2", "div2", "--div4", "div4", "--even", even,
                "--odd", odd, "--slot-map", slot_map, "--sent", "".join(map(str, sent)), *extra)


SENT = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0] + reference(127) + [0] * 8
START = 11
CYCLES = 40
LAST_FALL = FIRST_EDGE + (CYCLES - 1) * PERIOD + PERIOD / 2


@pytest.mark.parametrize("binary", [True, False])
def test_clean_run(meas, tmp_path, binary):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12, binary=binary)
    result = bits(meas, path, SENT)
    assert result.status == 0, result.stderr
    assert result.figures() == {"errors": 0, "bits": 2 * CYCLES, "first_bit": START}


def test_planted_error(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    for flip in (17, 50):
        path = write_demux(tmp_path / f"flip{flip}.raw", wire, CYCLES, LAST_FALL + 300e-12, flip=flip)
        assert bits(meas, path, SENT).figures() == {"errors": 1, "bits": 2 * CYCLES, "first_bit": START}


def test_swapped_slot_map(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12)
    assert bits(meas, path, SENT).figures()["errors"] == 0
    assert bits(meas, path, SENT, SWAPPED).figures()["errors"] >= 8
    swapped = write_demux(tmp_path / "swapped.raw", wire, CYCLES, LAST_FALL + 300e-12, slot_map=SWAPPED)
    assert bits(meas, swapped, SENT, SWAPPED).figures()["errors"] == 0
    assert bits(meas, swapped, SENT).figures()["errors"] >= 8


def test_swapped_demuxes(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12)
    assert bits(meas, path, SENT, MAP, ODD, EVEN).figures()["errors"] >= 10


def test_last_bits_after_the_strobe_stops(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    written = write_demux(tmp_path / "written.raw", wire, CYCLES, LAST_FALL + 130e-12)
    assert bits(meas, written, SENT).figures() == {"errors": 0, "bits": 2 * CYCLES, "first_bit": START}
    early = write_demux(tmp_path / "early.raw", wire, CYCLES, LAST_FALL + 120e-12)
    assert bits(meas, early, SENT).figures() == {"errors": 0, "bits": 2 * CYCLES - 1, "first_bit": START}


def test_start_time(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12)
    result = bits(meas, path, SENT, MAP, EVEN, ODD, "--from", FIRST_EDGE + 3 * PERIOD - 1e-12)
    assert result.figures() == {"errors": 0, "bits": 2 * CYCLES - 6, "first_bit": START + 6}


def test_read_delay_matters(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12)
    assert bits(meas, path, SENT, MAP, EVEN, ODD, "--read-delay", 700e-12).figures()["errors"] == 0
    # read before the write, each slot still holds the bit of the word before
    assert bits(meas, path, SENT, MAP, EVEN, ODD, "--read-delay", 20e-12).figures()["first_bit"] == START - 8
    expect_failure(bits(meas, path, SENT, MAP, EVEN, ODD, "--read-delay", 850e-12), "next write")


@pytest.mark.parametrize("order", ["two_first", "one_first"])
def test_fewest_mismatches_win(meas, tmp_path, order):
    wire = reference(127)[20:60]
    cycles = len(wire) // 2
    path = write_demux(tmp_path / "demux.raw", wire, cycles, FIRST_EDGE + cycles * PERIOD + 300e-12)
    two = list(wire)
    two[5] ^= 1
    two[30] ^= 1
    one = list(wire)
    one[12] ^= 1
    filler = random.Random(7)
    pad = [[filler.randint(0, 1) for _ in range(n)] for n in (9, 13, 5)]
    first, second = (two, one) if order == "two_first" else (one, two)
    sent = pad[0] + first + pad[1] + second + pad[2]
    expected = len(pad[0]) + (len(first) + len(pad[1]) if order == "two_first" else 0)
    assert bits(meas, path, sent).figures() == {"errors": 1, "bits": len(wire), "first_bit": expected}


def test_too_few_bits(meas, tmp_path):
    wire = SENT[START:START + 14]
    path = write_demux(tmp_path / "short.raw", wire, 7, FIRST_EDGE + 7 * PERIOD + 300e-12)
    expect_failure(bits(meas, path, SENT), "fewer than 16")


def test_bad_inputs(meas, tmp_path):
    wire = SENT[START:START + 2 * CYCLES]
    path = write_demux(tmp_path / "demux.raw", wire, CYCLES, LAST_FALL + 300e-12)
    expect_failure(bits(meas, path, SENT[:40]), "more than the 40 sent")
    expect_failure(bits(meas, path, SENT, MAP, "xe.q0,xe.q1,xe.q2,xe.q9"), "no vector 'xe.q9'")
    expect_failure(bits(meas, path, SENT, MAP, "xe.q0,xe.q1,xe.q2"), "four outputs")
    expect_failure(bits(meas, path, SENT, "even:00=0,01=1,11=2,10=2;" + MAP.split(";")[1]), "repeats")
    expect_failure(bits(meas, path, SENT, MAP.split(";")[0]), "both an even and an odd")
    expect_failure(bits(meas, path, SENT, MAP, EVEN, ODD, "--vdd", "0.7V"), "not a number")
    expect_failure(bits(meas, tmp_path / "none.raw", SENT), "cannot open")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    expect_failure(bits(meas, garbled, SENT), "point count")


def test_state_read_ahead_of_the_edge(meas, tmp_path):
    wire = reference(64)
    path = write_demux(tmp_path / "fall.raw", wire, 32, 32 * PERIOD + 1e-9, count_on_fall=True)
    ahead = meas("bits", "--raw", path, "--clk", "clk", "--div2", "div2", "--div4", "div4", "--even", EVEN,
                 "--odd", ODD, "--slot-map", MAP, "--sent", "".join(map(str, wire)), "--state-delay", -5e-12)
    assert ahead.status == 0, ahead.stderr
    assert ahead.figures()["errors"] == 0
    after = meas("bits", "--raw", path, "--clk", "clk", "--div2", "div2", "--div4", "div4", "--even", EVEN,
                 "--odd", ODD, "--slot-map", MAP, "--sent", "".join(map(str, wire)), "--state-delay", 60e-12)
    assert after.status == 0, after.stderr
    assert after.figures()["errors"] > 10


def test_state_delay_out_of_range_fails(meas, tmp_path):
    wire = reference(64)
    path = write_demux(tmp_path / "range.raw", wire, 32, 32 * PERIOD + 1e-9)
    result = meas("bits", "--raw", path, "--clk", "clk", "--div2", "div2", "--div4", "div4", "--even", EVEN,
                  "--odd", ODD, "--slot-map", MAP, "--sent", "".join(map(str, wire)), "--state-delay", -80e-12)
    expect_failure(result, "state delay")
