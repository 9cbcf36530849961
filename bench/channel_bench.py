#!/usr/bin/env python3
"""Channel bench: S21, far-end crosstalk and pulse response of both channels."""

import argparse
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import channel  # noqa: E402

PORT = 40
AC_SWEEP = "lin 801 0 100e9"
PULSE = "pwl(0 0 50p 0 70p 1 150p 1 170p 0)"
TRAN = "0.5p 3n 0 0.5p"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


def terminated(name, kind, driven, source):
    """A coupled channel with one near port driven and every other port in 40 ohm.

    The driving source is {name}_src and the victim's far end is {name}_far.
    """
    near = {line: f"{name}_near_{line}" for line in channel.LINES}
    far = {line: f"{name}_far_{line}" for line in channel.LINES}
    far["dq"] = f"{name}_far"
    out = [f"V{name} {name}_src 0 {source}", f"R{name}_src {name}_src {near[driven]} {PORT}"]
    for line in channel.LINES:
        if line != driven:
            out.append(f"R{name}_near_{line} {near[line]} 0 {PORT}")
        out.append(f"R{name}_far_{line} {far[line]} 0 {PORT}")
    ports = [near[line] for line in channel.LINES] + [far[line] for line in channel.LINES]
    out.append(f"X{name} {' '.join(ports)} 0 channel_{kind}")
    return out


def ac_deck(folder):
    body = [
        "channel ac",
        ".options klu",
        f".include {folder / 'channels.sp'}",
        *terminated("long", "long", "dq", "dc 0 ac 1"),
        *terminated("short", "short", "dq", "dc 0 ac 1"),
        *terminated("fext1", "long", "n1", "dc 0 ac 1"),
        *terminated("fext2", "long", "n2", "dc 0 ac 1"),
    ]

    # single lines for the strobe, logged beside the coupled ones
    for kind in ("long", "short"):
        body += [
            f"V{kind}_single {kind}_single_src 0 dc 0 ac 1",
            f"R{kind}_single_src {kind}_single_src {kind}_single_near {PORT}",
            f"R{kind}_single_far {kind}_single_far 0 {PORT}",
            f"X{kind}_single {kind}_single_near {kind}_single_far 0 channel_{kind}_single",
        ]

    saved = " ".join(f"v({name}_{end})" for name in ("long", "short", "fext1", "fext2",
                                                      "long_single", "short_single")
                     for end in ("src", "far"))
    body += [
        ".control",
        "set filetype=binary",
        f"ac {AC_SWEEP}",
        f"write ac.raw frequency {saved}",
        "meas ac single_long find vdb(long_single_far) at=5e9",
        "meas ac single_short find vdb(short_single_far) at=5e9",
        "let single_long_loss_db = -6.0206 - single_long",
        "let single_short_loss_db = -6.0206 - single_short",
        "print single_long_loss_db single_short_loss_db",
        "echo channel ac done",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def tran_deck(folder):
    body = [
        "channel pulse",
        ".options klu noinit",
        f".include {folder / 'channels.sp'}",
        *terminated("long", "long", "dq", PULSE),
        *terminated("short", "short", "dq", PULSE),
        ".control",
        "set filetype=binary",
        f"tran {TRAN}",
        "write tran.raw time v(long_src) v(long_far) v(short_src) v(short_far)",
        "echo channel tran done",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def simulate(folder, deck, text, marker):
    (folder / deck).write_text(text)
    log = folder / deck.replace(".sp", ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=1200)
    output = log.read_text()
    failed = [line for line in output.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or failed or marker not in output:
        sys.exit(f"channel bench: {deck} failed (see {log})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "channel")))
    parser.add_argument("--meas", default=str(ROOT / "build" / "bin" / "galena-meas"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    channel.write(folder)

    simulate(folder, "ac.sp", ac_deck(folder), "channel ac done")
    simulate(folder, "tran.sp", tran_deck(folder), "channel tran done")

    if not pathlib.Path(args.meas).exists():
        sys.exit(f"channel bench: {args.meas} is missing; build it with make")
    done = subprocess.run([args.meas, "channel", "--ac", str(folder / "ac.raw"),
                           "--tran", str(folder / "tran.raw"), "--freq", "5e9"],
                          capture_output=True, text=True)
    (folder / "meas.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"channel bench: galena-meas channel failed: {done.stderr.strip()}")
    sys.stdout.write(done.stdout)
    return 0


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    sys.exit(main())
