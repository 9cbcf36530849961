#!/usr/bin/env python3
"""The results table of the model's block-run note, from the committed parameter snapshots."""

import argparse
import hashlib
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from model_bench import BenchError, read_params  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def spectrum(values, name):
    pairs = values[name]
    return pairs[0::2] + 1j * pairs[1::2]


def at(values, name, hertz):
    k = int(np.argmin(np.abs(values["freq_hz"] - hertz)))
    return spectrum(values, name)[k]


def decibels(value):
    return 20 * np.log10(abs(value))


def rows(values):
    mean = values["pad_mean_v"][0]
    dac = values["dac_v"]
    code = int(np.argmin(np.abs(dac - mean)))
    long_mode = spectrum(values, "rx_out_long")
    peak = values["freq_hz"][int(np.argmax(np.abs(long_mode)))]
    ch1, ch2, tas, pair = (values[name] for name in ("rx_ch1_tanh", "rx_ch2_tanh", "rx_tas_tanh", "rx_loop_tanh"))
    loop_long = values["rx_loop_long"]
    return [
        ("pad mean (mV)", f"{mean * 1e3:.1f}"),
        ("VREF code nearest the pad mean (level, mV)", f"{code} ({dac[code] * 1e3:.1f})"),
        ("pad impedance at 100 MHz and 5 GHz (ohm)",
         f"{abs(at(values, 'pad_z', 100e6)):.1f}, {abs(at(values, 'pad_z', 5e9)):.1f}"),
        ("receiver gain at 25 MHz, inp - inn to outp - outn (dB)", f"{decibels(long_mode[0]):.2f}"),
        ("long mode, 5 GHz over 25 MHz (dB)", f"{decibels(at(values, 'rx_out_long', 5e9) / long_mode[0]):.2f}"),
        ("long mode, frequency of the peak (GHz)", f"{peak / 1e9:.2f}"),
        ("short mode, 5 GHz over 25 MHz (dB)",
         f"{decibels(at(values, 'rx_out_short', 5e9) / spectrum(values, 'rx_out_short')[0]):.2f}"),
        ("rx_ch1_tanh, A (mV) and g", f"{ch1[0] * 1e3:.0f}, {ch1[1]:.3f}"),
        ("rx_ch2_tanh, A (mV) and g", f"{ch2[0] * 1e3:.0f}, {ch2[1]:.2f}"),
        ("rx_tas_tanh, A (mV) and g", f"{tas[0] * 1e3:.0f}, {tas[1]:.3f}"),
        ("rx_loop_dc, a and gx", f"{values['rx_loop_dc'][0]:.2f}, {values['rx_loop_dc'][1]:.3f}"),
        ("rx_loop_tanh, A (mV) and g", f"{pair[0] * 1e3:.0f}, {pair[1]:.2f}"),
        ("rx_loop_long, tau_x, tau_q and tau_o (ps), rho",
         f"{loop_long[0] * 1e12:.1f}, {loop_long[1] * 1e12:.0f}, {loop_long[3] * 1e12:.1f}, {loop_long[2]:.3f}"),
        ("output noise, 0.1 to 20 GHz (mV rms)", f"{values['rx_noise_v'][0] * 1e3:.1f}"),
        *strobe_receiver_rows(values),
        ("sampler offset (mV)", f"{values['sampler_offset_v'][0] * 1e3:.2f}"),
        ("sampler delay after the clk crossing (ps)", f"{values['sampler_delay_s'][0] * 1e12:.2f}"),
        ("sampler aperture, 10 to 90% (ps)", f"{values['sampler_aperture_s'][0] * 1e12:.2f}"),
        ("quarter_s at q = 0 and q = 7 (ps)",
         f"{values['quarter_s'][0] * 1e12:.1f}, {values['quarter_s'][7] * 1e12:.1f}"),
        ("deskew range, code 0 to 63 (ps)", f"{(values['deskew_s'][-1] - values['deskew_s'][0]) * 1e12:.1f}"),
        ("DAC span (mV)", f"{dac[0] * 1e3:.1f} to {dac[-1] * 1e3:.1f}"),
    ]


def strobe_receiver_rows(values):
    """The DQS receiver on the strobe gate, which snapshots written before its run lack."""
    names = ("DQS receiver on the strobe gate, 5 GHz over 25 MHz (dB)",
             "dqs_rx_loop_long, tau_x, tau_q and tau_o (ps), rho")
    if "dqs_rx_out_long" not in values:
        return [(name, "not in the snapshot") for name in names]
    response = spectrum(values, "dqs_rx_out_long")
    loop_long = values["dqs_rx_loop_long"]
    return [
        (names[0], f"{decibels(at(values, 'dqs_rx_out_long', 5e9) / response[0]):.2f}"),
        (names[1], f"{loop_long[0] * 1e12:.1f}, {loop_long[1] * 1e12:.0f}, {loop_long[3] * 1e12:.1f}, "
                   f"{loop_long[2]:.3f}"),
    ]


def netlists_changed(path):
    """Blocks whose netlist in spice/ differs from the one that the snapshot names."""
    named = re.search(r"^# blocks: (.*)$", path.read_text(), re.MULTILINE)
    if not named:
        raise BenchError(f"{path} names no block netlists")
    changed = []
    for item in named.group(1).split(", "):
        cell, blob = item.split()
        data = (ROOT / "spice" / f"{cell}.sp").read_bytes()
        if not hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest().startswith(blob):
            changed.append(cell)
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--snapshots", default=str(ROOT / "bench" / "logic" / "snapshot"))
    folder = Path(parser.parse_args().snapshots)
    tables = {}
    for corner in CORNERS:
        path = folder / f"{corner}.params"
        values = read_params(path)
        if values["corner"] != corner:
            raise BenchError(f"{path} holds corner {values['corner']}")
        tables[corner] = (f"{corner}, {values['temp_c'][0]:g} C", rows(values), netlists_changed(path))

    print("| Figure | " + " | ".join(title for title, _, _ in tables.values()) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    names = [name for name, _ in tables[CORNERS[0]][1]]
    for k, name in enumerate(names):
        print(f"| {name} | " + " | ".join(table[k][1] for _, table, _ in tables.values()) + " |")
    print()
    for corner, (_, _, changed) in tables.items():
        listed = ", ".join(changed) if changed else "none"
        print(f"{corner}: netlists in spice/ that differ from those the snapshot names: {listed}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model_block_runs: {error}", file=sys.stderr)
        sys.exit(1)
