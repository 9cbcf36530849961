#!/usr/bin/env python3
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "galena-model"
GENERATOR = "bench/model_bench.py"

UI = 100e-12
TERM_CODE = 8
DRAM_SOURCE = 40.0
DRAM_PAD = 200e-15
DRAM_SWING = 0.5
DRAM_EDGE = 20e-12
STEP_HZ = 25e6
POINTS = 4000
CHECK_STRIDE = 100
NOISE_BAND = (0.1e9, 20e9)
SWEEP_SPAN = 0.25
FIT_SPAN = 0.15
FIT_LIMIT = 0.05
TRANSFER_POINTS = 41
TRANSFER_LEAST = 8

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# a singular-matrix warning inside gmin stepping is recovered from, so it is not listed
FAILURES = ("Timestep too small", "simulation(s) aborted", "Error:", "error:", "Transient op failed",
            "Gmin stepping failed", "source stepping failed", "doAnalyses:")


class BenchError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def strip_own_setup(deck_text):
    """Drop a standalone deck's own models, cells and corner parameters."""
    kept = []
    for line in deck_text.splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith((".include", ".inc ", ".lib")) and (".pm" in lowered or "spice/" in lowered):
            continue
        if lowered.startswith(".temp"):
            continue
        if lowered.startswith(".param") and re.search(r"\b(vdd|res_scale|cap_scale|cwire)\s*=", lowered):
            continue
        kept.append(line)
    return "\n".join(kept)


def check_log(text, name, sentinel):
    # a transient ended by the deck's own stop condition is reported as a pause
    text = text.replace("doAnalyses: pause requested", "")
    for bad in FAILURES:
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' on {name}")
    if sentinel not in text:
        raise BenchError(f"{name} did not reach its end ({sentinel})")


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.process = environment("SIGNOFF_PROCESS")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.res_scale = float(environment("SIGNOFF_RES_SCALE"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.cpu = {}
        # the doubled-wire runs scale every local net's wire load from here
        self.wire_scale = float(os.environ.get("GALENA_WIRE_SCALE", "1"))
        if self.wire_scale <= 0:
            raise BenchError(f"GALENA_WIRE_SCALE must be positive, not {self.wire_scale}")
        pdk = environment("PDK_ROOT")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def header_for(self, wire_scale):
        """The corner's header, or a copy of it with the wire load scaled."""
        if wire_scale == 1:
            return self.header
        text = Path(self.header).read_text()
        pattern = re.compile(r"^(\.param\s+cwire\s*=\s*)([-+0-9.eE]+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"{self.header} sets cwire {len(found)} times, not once")
        scaled = pattern.sub(lambda match: f"{match.group(1)}{float(match.group(2)) * wire_scale:.6g}", text)
        path = self.folder / f"header_wires_{wire_scale:g}x.spice"
        path.write_text(scaled)
        return str(path)

    def deck(self, name, title, body, wire_scale=None):
        header = self.header_for(self.wire_scale if wire_scale is None else wire_scale)
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title}\n.include {header}\n.include {self.netlist}\n{body}\n.end\n")
        return path

    def ngspice(self, deck, sentinel):
        logfile = deck.with_suffix(".log")
        with open(logfile, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                       stdout=out, stderr=subprocess.STDOUT)
            # the child's own usage, so that runs in parallel threads are counted apart
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[deck.stem] = usage.ru_utime + usage.ru_stime
        text = logfile.read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"ngspice exited {process.returncode} on {deck.name}; see {logfile}")
        try:
            check_log(text, deck.name, sentinel)
        except BenchError as error:
            raise BenchError(f"{error}; see {logfile}") from None
        return text


# ngspice ascii raw files

def read_raw(path):
    """Vectors of the single plot in an ascii raw file, complex where the plot is."""
    lines = Path(path).read_text(errors="replace").splitlines()
    heading = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        heading[key.strip()] = value.strip()
        index += 1
    try:
        count = int(heading["No. Variables"])
        points = int(heading["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no usable raw heading") from None
    is_complex = "complex" in heading.get("Flags", "")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BenchError(f"{path} has a garbled variable list")
        names.append(fields[1].lower())
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise BenchError(f"{path} has no values")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path} holds {len(tokens)} values for {points} points of {count} vectors")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)[:, 1:]

    def number(token):
        if is_complex:
            real, _, imag = token.partition(",")
            return complex(float(real), float(imag))
        return float(token)

    vectors = {}
    for column, name in enumerate(names):
        vectors[name] = np.array([number(token) for token in table[:, column]])
    return vectors


def grid():
    return STEP_HZ * np.arange(1, POINTS + 1)


def ac_sweep():
    return f"ac lin {POINTS} {STEP_HZ:.10g} {STEP_HZ * POINTS:.10g}"


def check_grid(vectors, name):
    frequency = np.real(vectors["frequency"])
    if len(frequency) != POINTS or np.max(np.abs(frequency / grid() - 1)) > 1e-9:
        raise BenchError(f"{name} is not on the {POINTS}-point grid of {STEP_HZ:g} Hz")


def z_parameters(port1_drive1, port2_drive1, port1_drive2, port2_drive2, current=1.0):
    """Z11, Z12, Z21, Z22 from the port voltages with a current into port 1, then into port 2."""
    return {
        "z11": np.asarray(port1_drive1) / current,
        "z21": np.asarray(port2_drive1) / current,
        "z12": np.asarray(port1_drive2) / current,
        "z22": np.asarray(port2_drive2) / current,
    }


# tanh fit

def tanh_model(parameters, x):
    amplitude, gain, offset = parameters
    return amplitude * np.tanh(gain * (x - offset) / amplitude)


def zero_crossing(x, y):
    """The x where y changes sign, nearest the smallest |y|, by linear interpolation."""
    changes = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    if len(changes) == 0:
        raise BenchError("the transfer never crosses zero")
    k = changes[np.argmin(np.abs(y[changes]) + np.abs(y[changes + 1]))]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_tanh(x, y, span=None, iterations=200):
    """y = A tanh(g (x - offset) / A), with its rms residual over the largest |y| fitted.

    The offset is the measured zero crossing, because the samplers decide on the sign and a
    fitted offset would be pulled by any asymmetry of the compression. A and g come from
    damped Gauss-Newton over the points within span of the offset.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 5 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("tanh fit needs at least five finite points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    offset = zero_crossing(x, y)
    if span is not None:
        kept = np.abs(x - offset) <= span
        x, y = x[kept], y[kept]
        if len(x) < 5:
            raise BenchError("tanh fit has fewer than five points within its span")
    centre = np.argsort(np.abs(x - offset))[:max(3, len(x) // 10)]
    slope = np.polyfit(x[centre] - offset, y[centre], 1)[0]
    if slope == 0:
        raise BenchError("tanh fit: the transfer has no slope")
    parameters = np.array([1.1 * np.max(np.abs(y)), slope])

    def residual(p):
        return tanh_model((p[0], p[1], offset), x) - y

    damping = 1e-3
    error = residual(parameters)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((len(x), 2))
        for k in range(2):
            step = 1e-7 * max(abs(parameters[k]), 1e-6)
            shifted = parameters.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = parameters + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.all(np.isfinite(trial_error)) and trial_cost < cost:
                parameters, error, damping = trial, trial_error, max(damping / 10, 1e-12)
                improved = cost - trial_cost > 1e-15 * cost
                cost = trial_cost
                break
            damping *= 10
        if not improved:
            break
    # the form is even in A
    amplitude = abs(float(parameters[0]))
    rms = math.sqrt(cost / len(x)) / np.max(np.abs(y))
    return (amplitude, float(parameters[1]), offset), rms


def checked_fit(name, x, y, span=None):
    parameters, rms = fit_tanh(x, y, span)
    log(f"{name}: A {parameters[0] * 1e3:.2f} mV, g {parameters[1]:.3f}, "
        f"offset {parameters[2] * 1e3:.3f} mV, rms residual {rms * 100:.2f}% of the peak")
    if rms > FIT_LIMIT:
        raise BenchError(f"{name}: tanh fit residual {rms * 100:.2f}% of the peak, over {FIT_LIMIT * 100:.0f}%")
    return parameters


# buffer loop
#
# The buffer is a transadmittance stage into a transimpedance loop whose pair limits inside
# its own feedback, so it is modelled by its nodes rather than as a filter and a tanh. With
# u = chp - chn, z = s3p - s3n, e = x3p - x3n and w = outp - outn, time constants relative
# to the T network's resistance, and m its middle node (q the switched capacitor in long mode):
#
#   z = Z(u)                                                  transadmittance, static
#   (tau_x + tau_g) de/dt + tau_g dw/dt = a z + (m - e) - gx e    loop input node
#   tau_h de/dt + (tau_o + tau_h) dw/dt = F(e) - w                pair and output node
#   m = (e - w + q / rho) / (2 + 1 / rho)                     long mode; (e - w) / 2 in short mode
#   tau_q dq/dt = (m - q) / rho                               long mode
#
# tau_g and tau_h carry the pair's gate-drain capacitance, which couples the loop input to the
# output. Z and F are tanh fits of the DC sweep and a, gx its linear regression at DC, where
# q = m and (e + w) / 2 = a z - gx e. The time constants come from the AC runs. The buffer's F is
# also kept as measured points (rx_loop_transfer), which the statistical eye maps through,
# because the tanh's gain is a mean over the sweep and not the slope at balance.

LOOP_NAMES = {"long": ("tau_x", "tau_q", "rho", "tau_o", "tau_g", "tau_h"),
              "short": ("tau_x", "tau_o", "tau_g", "tau_h")}
LOOP_START = {"tau_x": 50e-12, "tau_q": 150e-12, "rho": 0.2, "tau_o": 10e-12, "tau_g": 5e-12, "tau_h": 2e-12}
# a long-mode fit that leaves its residual or this range is done again with the zero branch's
# series ratio held where the branch is either a plain capacitor or cut off, and every time
# constant within reach of the model's time step, so that a response with no zero to find cannot
# run to a singular or infinitely stiff network
LOOP_RHO_RANGE = (1e-3, 1e4)
LOOP_TAU_RANGE = (1e-14, 1e-8)
LOOP_FIT_TOP = 20e9
LOOP_FIT_STRIDE = 8
LOOP_FIT_LIMIT = 0.05
LOOP_NODE_FLOOR = 2e-12
# a DC sweep whose z and e columns are this close to parallel cannot split a from gx
DC_SPLIT_LIMIT = 0.02
DC_SPLIT_GX = (0.0, 0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


# the receiver's two loop stages: the second Cherry-Hooper stage, whose feedback is one
# resistor and so has no switched branch in either mode, and the buffer
LOOP_STAGES = {
    "second": {"label": "second Cherry-Hooper stage", "input": ("xrx.y1p", "xrx.y1n"),
               "tas": ("xrx.sa2", "xrx.sb2"), "loop": ("xrx.x2p", "xrx.x2n"), "output": ("xrx.chp", "xrx.chn"),
               "names": ("rx_ch2_tas_tanh", "rx_ch2_dc", "rx_ch2_tanh", "rx_ch2_loop"), "switched": False},
    "buffer": {"label": "buffer loop", "input": ("xrx.chp", "xrx.chn"), "tas": ("xrx.s3p", "xrx.s3n"),
               "loop": ("xrx.x3p", "xrx.x3n"), "output": ("outp", "outn"),
               "names": ("rx_tas_tanh", "rx_loop_dc", "rx_loop_tanh", "rx_loop"), "switched": True,
               "transfer": "rx_loop_transfer"},
}


def node_difference(vectors, pair):
    return vectors[f"v({pair[0]})"] - vectors[f"v({pair[1]})"]


def transfer_table(x, y, points=TRANSFER_POINTS):
    """Measured points of a rising transfer, the nearest to even steps of the output, as x y pairs.

    Even output steps put the points closest together in input where the slope is steepest,
    around balance.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise BenchError("the transfer does not rise strictly, so it cannot be tabulated")
    if not (y[0] < 0 < y[-1]):
        raise BenchError("the transfer's output does not cross 0")
    targets = np.linspace(y[0], y[-1], points)
    kept = np.unique(np.argmin(np.abs(y[:, None] - targets[None, :]), axis=0))
    if len(kept) < TRANSFER_LEAST:
        raise BenchError(f"the transfer gives {len(kept)} points, fewer than {TRANSFER_LEAST}")
    return np.column_stack([x[kept], y[kept]]).ravel()


def balance_slope(table):
    """The slope around the output's zero crossing, as the model takes it."""
    x, y = np.asarray(table[0::2]), np.asarray(table[1::2])
    high = int(np.searchsorted(y, 0.0, side="right"))
    low = high - 1 if y[high - 1] != 0 else high - 2
    return float((y[high] - y[low]) / (x[high] - x[low]))


def loop_statics(stage, sweep, prefix="", keep_transfer=True):
    u = node_difference(sweep, stage["input"])
    z = node_difference(sweep, stage["tas"])
    e = node_difference(sweep, stage["loop"])
    w = node_difference(sweep, stage["output"])
    tas_name, dc_name, pair_name, _ = (prefix + name for name in stage["names"])
    label = f"{prefix.rstrip('_').upper()} {stage['label']}".lstrip()
    columns = np.column_stack([z, -e])
    (a, gx), *_ = np.linalg.lstsq(columns, (e + w) / 2, rcond=None)
    spread = float(np.sqrt(np.mean(((e + w) / 2 - a * z + gx * e) ** 2)) / np.max(np.abs((e + w) / 2)))
    log(f"{label} at DC: a {a:.4f}, gx {gx:.4f}, rms residual {spread * 100:.2f}% of the peak")
    values = {tas_name: checked_fit(tas_name, u, z), pair_name: checked_fit(pair_name, e, w)}
    singular = np.linalg.svd(columns / np.linalg.norm(columns, axis=0), compute_uv=False)
    if singular[-1] < DC_SPLIT_LIMIT * singular[0]:
        # a stage that stays linear over the sweep gives z and e in a fixed ratio, so the sweep
        # fixes only a z - gx e; the AC fits then pick gx on that line (split_on_line)
        line = (float(z @ ((e + w) / 2) / (z @ z)), float(z @ e / (z @ z)))
        log(f"{label} at DC: z and e move together (singular values {singular[-1]:.2e} of "
            f"{singular[0]:.2e}), so a = {line[0]:.4f} + {line[1]:.4f} gx and gx comes from the AC fits")
        values[f"{dc_name}_line"] = line
        return values
    if not (a > 0) or gx < 0 or spread > FIT_LIMIT:
        raise BenchError(f"{label} at DC: a {a:.4g}, gx {gx:.4g} with {spread * 100:.2f}% residual")
    values[dc_name] = (float(a), float(gx))
    if keep_transfer and "transfer" in stage:
        table = transfer_table(e, w)
        values[stage["transfer"]] = table
        mean = (table[-1] - table[1]) / (table[-2] - table[0])
        log(f"{stage['transfer']}: {len(table) // 2} points, slope {balance_slope(table):.3f} at balance, "
            f"{mean:.3f} from end to end")
    return values


def buffer_statics(sweep):
    return loop_statics(LOOP_STAGES["buffer"], sweep)


def loop_response(mode, constants, a, gx, tas_gain, loop_gain, freq):
    """e / u and w / u of the buffer loop, linearised at its balance point."""
    p = dict(zip(LOOP_NAMES[mode], constants))
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    one, zero = np.ones_like(s), np.zeros_like(s)
    input_row = [s * (p["tau_x"] + p["tau_g"]) + 1 + gx, -one, s * p["tau_g"]]
    output_row = [-loop_gain * one + s * p["tau_h"], zero, 1 + s * (p["tau_o"] + p["tau_h"])]
    if mode == "long":
        rho = p["rho"]
        rows = [input_row + [zero],
                [-one, (2 + 1 / rho) * one, one, -one / rho],
                output_row + [zero],
                [zero, -one / rho, zero, s * p["tau_q"] + 1 / rho]]
    else:
        rows = [input_row, [-one, 2 * one, one], output_row]
    drive = [a * tas_gain * one] + [zero] * (len(rows) - 1)
    matrix = np.moveaxis(np.array(rows), -1, 0)
    solution = np.linalg.solve(matrix, np.moveaxis(np.array(drive), -1, 0)[..., None])[..., 0]
    return solution[:, 0], solution[:, 2]


def fit_loop(mode, freq, e_measured, w_measured, a, gx, tas_gain, loop_gain, iterations=100, start=None,
             bounded=False, node_floor=None):
    """Time constants by damped Gauss-Newton on their logarithms, e and w weighted alike."""
    scale = abs(w_measured[0])
    low = np.full(len(LOOP_NAMES[mode]), -np.inf)
    high = np.full(len(LOOP_NAMES[mode]), np.inf)
    if bounded:
        ranges = [LOOP_RHO_RANGE if name == "rho" else LOOP_TAU_RANGE for name in LOOP_NAMES[mode]]
        if node_floor is not None:
            ranges = [(node_floor, LOOP_TAU_RANGE[1]) if name == "tau_x" else bounds
                      for name, bounds in zip(LOOP_NAMES[mode], ranges)]
        low, high = np.log(np.array(ranges)).T

    def residual(logs):
        try:
            with np.errstate(over="ignore", invalid="ignore"):
                e, w = loop_response(mode, np.exp(np.clip(logs, low, high)), a, gx, tas_gain, loop_gain, freq)
        except np.linalg.LinAlgError:
            # a singular network is a step to refuse, like one that overflows
            return np.full(4 * len(freq), np.inf)
        error = np.concatenate([(w - w_measured) / scale, (e - e_measured) / scale])
        return np.concatenate([error.real, error.imag])

    logs = np.log([(start or LOOP_START)[name] for name in LOOP_NAMES[mode]])
    error = residual(logs)
    cost = float(error @ error)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(logs)))
        for k in range(len(logs)):
            shifted = logs.copy()
            shifted[k] += 1e-5
            jacobian[:, k] = (residual(shifted) - error) / 1e-5
        normal = jacobian.T @ jacobian
        improved = False
        while damping < 1e10:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(len(logs)),
                                       -jacobian.T @ error)
            except np.linalg.LinAlgError:
                damping *= 4
                continue
            trial_error = residual(logs + step)
            trial_cost = float(trial_error @ trial_error)
            if np.all(np.isfinite(trial_error)) and trial_cost < cost:
                improved = cost - trial_cost > 1e-10 * cost
                logs, error, cost = logs + step, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return np.exp(np.clip(logs, low, high)), math.sqrt(cost / len(error))


def split_on_line(stage, runs, tas_gain, loop_gain, line, label=None):
    """a and gx on the DC line a = line[0] + line[1] gx, at the gx whose AC fits are closest.

    runs holds (form, freq, e, w) of each mode; the worse of their residuals is minimised.
    """
    best = None
    for gx in DC_SPLIT_GX:
        a = line[0] + line[1] * gx
        if not a > 0:
            continue
        rms = max(fit_loop(form, freq, e, w, a, gx, tas_gain, loop_gain)[1] for form, freq, e, w in runs)
        if best is None or rms < best[2]:
            best = (a, gx, rms)
    if best is None:
        raise BenchError(f"{label or stage['label']} at DC: no positive a on the line a = {line[0]:.4g} + {line[1]:.4g} gx")
    log(f"{label or stage['label']} at DC: a {best[0]:.4f}, gx {best[1]:.4f} from the AC fits "
        f"({best[2] * 100:.2f}% residual in the worse mode)")
    return float(best[0]), float(best[1])


def ac_runs(stage, runs):
    """(form, freq, e / u, w / u) of a stage in each mode's AC run, at the frequencies fitted."""
    kept_runs = []
    for mode, vectors in runs.items():
        form = mode if stage["switched"] else "short"
        freq = np.real(vectors["frequency"])
        u = node_difference(vectors, stage["input"])
        kept = np.nonzero(freq <= LOOP_FIT_TOP)[0][::LOOP_FIT_STRIDE]
        kept_runs.append((form, freq[kept], (node_difference(vectors, stage["loop"]) / u)[kept],
                          (node_difference(vectors, stage["output"]) / u)[kept]))
    return kept_runs


def loop_dynamics(stage, mode, vectors, values, prefix="", start=None):
    """The stage's time constants in a mode; a stage with no switched branch takes the short form.

    start gives other time constants of the same form to fit from as well, and the closer fit is kept.
    """
    form = mode if stage["switched"] else "short"
    freq = np.real(vectors["frequency"])
    u = node_difference(vectors, stage["input"])
    e = node_difference(vectors, stage["loop"]) / u
    w = node_difference(vectors, stage["output"]) / u
    kept = np.nonzero(freq <= LOOP_FIT_TOP)[0][::LOOP_FIT_STRIDE]
    tas_name, dc_name, pair_name, _ = (prefix + name for name in stage["names"])
    label = f"{prefix.rstrip('_').upper()} {stage['label']}".lstrip()
    tas_gain, loop_gain = values[tas_name][1], values[pair_name][1]
    a, gx = values[dc_name]
    fit = (form, freq[kept], e[kept], w[kept], a, gx, tas_gain, loop_gain)
    constants, rms = fit_loop(*fit)
    if start is not None:
        # a coupling fitted to nothing sits far below the range, where its logarithm cannot move
        low, high = LOOP_TAU_RANGE
        seed = {name: min(max(value, low), high) if name != "rho" else value
                for name, value in zip(LOOP_NAMES[form], start)}
        seeded = fit_loop(*fit, start=seed)
        if seeded[1] < rms:
            constants, rms = seeded
    rho = dict(zip(LOOP_NAMES[form], constants)).get("rho", 1.0)
    if form == "long" and (rms > LOOP_FIT_LIMIT or not LOOP_RHO_RANGE[0] <= rho <= LOOP_RHO_RANGE[1]):
        # a response with no zero to find: fit again within bounds, from the usual start and from
        # the short form with the branch cut off, and keep the closer
        short, _ = fit_loop("short", *fit[1:])
        cut = dict(zip(LOOP_NAMES["short"], short), tau_q=LOOP_START["tau_q"], rho=LOOP_RHO_RANGE[1] / 10)
        tries = [fit_loop(*fit, bounded=True), fit_loop(*fit, start=cut, bounded=True)]
        log(f"{label}, {mode} mode: rho {rho:.3g} with {rms * 100:.2f}% unbounded, "
            f"{tries[0][1] * 100:.2f}% and {tries[1][1] * 100:.2f}% within bounds")
        constants, rms = min(tries, key=lambda item: item[1])
    names = LOOP_NAMES[form]
    if any(value < LOOP_NODE_FLOOR for name, value in zip(names, constants) if name == "tau_x"):
        # a loop node that fits towards no time constant of its own makes the model's loop too
        # stiff for its step, so the fit is made again with the node's time constant held at a
        # floor that the model steps in a few substeps
        low, high = LOOP_TAU_RANGE
        seed = {name: min(max(value, low), high) if name != "rho" else value for name, value in zip(names, constants)}
        seed["tau_x"] = LOOP_NODE_FLOOR
        unbounded = rms
        constants, rms = fit_loop(*fit, start=seed, bounded=True, node_floor=LOOP_NODE_FLOOR)
        log(f"{label}, {mode} mode: tau_x under {LOOP_NODE_FLOOR:.0e} s with {unbounded * 100:.2f}% unbounded, "
            f"{rms * 100:.2f}% with it held at or above")
    named = ", ".join(f"{name} {value:.4g}" for name, value in zip(names, constants))
    log(f"{label}, {mode} mode: {named}; rms residual {rms * 100:.2f}% of the DC gain")
    if rms > LOOP_FIT_LIMIT or not np.all(np.isfinite(constants)):
        raise BenchError(f"{label}, {mode} mode: fit residual {rms * 100:.2f}% of the DC gain, "
                         f"over {LOOP_FIT_LIMIT * 100:.0f}%")
    return constants


def buffer_dynamics(mode, vectors, values):
    return loop_dynamics(LOOP_STAGES["buffer"], mode, vectors, values)


# parameter file

# the DQS receiver's long-mode entries, which snapshots written before its own run lack; the
# strobe path then runs on the DQ receiver's
STROBE_RECEIVER = [
    ("dqs_rx_ch1_long", "2N"), ("dqs_rx_out_long", "2N"),
    ("dqs_rx_ch1_tanh", 3), ("dqs_rx_ch2_tas_tanh", 3), ("dqs_rx_ch2_dc", 2), ("dqs_rx_ch2_tanh", 3),
    ("dqs_rx_ch2_loop_long", 4),
    ("dqs_rx_tas_tanh", 3), ("dqs_rx_loop_dc", 2), ("dqs_rx_loop_tanh", 3), ("dqs_rx_loop_long", 6),
]

ENTRIES = [
    ("corner", 1), ("vdd_v", 1), ("temp_c", 1), ("ui_s", 1),
    ("dram_source_ohm", 1), ("dram_pad_f", 1), ("dram_swing_v", 1), ("dram_edge_s", 1),
    ("freq_hz", "N"),
    *[(f"channel_{kind}_{z}", "2N") for kind in ("long", "short") for z in ("z11", "z12", "z21", "z22")],
    ("fext_long", "2N"), ("fext_short", "2N"),
    ("pad_z", "2N"),
    ("rx_ch1_long", "2N"), ("rx_ch1_short", "2N"), ("rx_out_long", "2N"), ("rx_out_short", "2N"),
    ("rx_ch1_tanh", 3), ("rx_ch2_tas_tanh", 3), ("rx_ch2_dc", 2), ("rx_ch2_tanh", 3),
    ("rx_ch2_loop_long", 4), ("rx_ch2_loop_short", 4),
    ("rx_tas_tanh", 3), ("rx_loop_dc", 2), ("rx_loop_tanh", 3), ("rx_loop_transfer", "pairs"),
    ("rx_loop_long", 6), ("rx_loop_short", 4),
    ("rx_noise_v", 1),
    *STROBE_RECEIVER,
    ("sampler_offset_v", 1), ("sampler_delay_s", 1), ("sampler_aperture_s", 1),
    ("quarter_s", 8), ("quarter_fall_s", 8), ("deskew_code", "M"), ("deskew_s", "M"), ("deskew_fall_s", "M"),
    ("dac_v", 64), ("pad_mean_v", 1),
]


def expected_count(rule, points, codes):
    return {"N": points, "2N": 2 * points, "M": codes}.get(rule, rule)


def format_values(value):
    if isinstance(value, str):
        return value
    array = np.atleast_1d(np.asarray(value))
    if np.iscomplexobj(array):
        array = np.column_stack([array.real, array.imag]).ravel()
    return " ".join(format(float(item), ".12g") for item in array)


def write_params(path, values, comment):
    """The parameter file: a comment line, then one entry a line in the fixed order."""
    lines = [f"# {comment}"]
    for name, _ in ENTRIES:
        if name not in values:
            raise BenchError(f"parameter {name} was not measured")
        text = format_values(values[name])
        if "nan" in text.lower() or "inf" in text.lower():
            raise BenchError(f"parameter {name} is not finite")
        lines.append(f"{name} {text}")
    unknown = set(values) - {name for name, _ in ENTRIES}
    if unknown:
        raise BenchError(f"unknown parameters {', '.join(sorted(unknown))}")
    Path(path).write_text("\n".join(lines) + "\n")
    read_params(path)
    return Path(path)


def read_params(path):
    """Read a parameter file back as the model does, failing on the first bad entry."""
    rules = dict(ENTRIES)
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, *fields = line.split()
        where = f"{path}:{number}: {name}"
        if name not in rules:
            raise BenchError(f"{where}: unknown entry")
        if name in found:
            raise BenchError(f"{where}: duplicate entry")
        if not fields:
            raise BenchError(f"{where}: no values")
        if name == "corner":
            if len(fields) != 1:
                raise BenchError(f"{where}: expected one word")
            found[name] = fields[0]
            continue
        try:
            numbers = np.array([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{where}: unparsable number") from None
        if not np.all(np.isfinite(numbers)):
            raise BenchError(f"{where}: non-finite number")
        found[name] = numbers
    # snapshots written before the measured transfer or the DQS receiver's run still serve the
    # link, as in the model's reader, but the DQS receiver's entries come all or none
    strobe = [name for name, _ in STROBE_RECEIVER]
    optional = {"rx_loop_transfer"} | (set(strobe) if not any(name in found for name in strobe) else set())
    missing = [name for name in rules if name not in found and name not in optional]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    points = len(found["freq_hz"])
    codes = len(found["deskew_code"])
    for name, rule in ENTRIES:
        if name == "corner" or name not in found:
            continue
        if rule == "pairs":
            table = found[name]
            if len(table) % 2 or len(table) < 2 * TRANSFER_LEAST:
                raise BenchError(f"{path}: {name} has {len(table)} values, expected input and output pairs "
                                 f"for at least {TRANSFER_LEAST} points")
            if np.any(np.diff(table[0::2]) <= 0) or np.any(np.diff(table[1::2]) <= 0) \
                    or not table[1] < 0 < table[-1]:
                raise BenchError(f"{path}: {name} must rise strictly and cross 0 at its output")
            continue
        if len(found[name]) != expected_count(rule, points, codes):
            raise BenchError(f"{path}: {name} has {len(found[name])} values, "
                             f"expected {expected_count(rule, points, codes)}")
    if len(found["deskew_s"]) != codes or found["deskew_code"][0] != 0 or found["deskew_code"][-1] != 63 \
            or np.any(np.diff(found["deskew_code"]) <= 0):
        raise BenchError(f"{path}: deskew_code must rise from 0 to 63")
    return found


# block runs

def block_figures(corner, bench, names):
    source = (ROOT / "bench" / bench).read_text()
    deck = corner.deck(Path(bench).stem, f"{bench} at {corner.name}",
                       strip_own_setup(source) + "\n.control\necho block_run_complete\n.endc")
    text = corner.ngspice(deck, "block_run_complete")
    values = figures(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    return values


def code_sources(prefix, value, width, resistance=1000):
    """Static code bits, each from a driver's resistance to vdd or to ground."""
    lines = []
    for bit in range(width):
        rail = "vdd" if (value >> bit) & 1 else "0"
        lines.append(f"R{prefix}{bit} {prefix}{bit} {rail} {resistance}")
    return "\n".join(lines)


def code_pins(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def pad_mean(corner):
    """Mean pad level: half the high level of a DRAM driving the long channel into term at code 8."""
    body = f"""
.include {corner.folder}/channels.sp
Vsupply vdd 0 {{vdd}}
Vdram src 0 {DRAM_SWING}
Rdram src near {DRAM_SOURCE}
xchannel near pad 0 channel_long_single
xterm pad {code_pins("t", 4)} vdd 0 term
{code_sources("t", TERM_CODE, 4)}
.control
op
print v(pad)
echo pad_run_complete
.endc"""
    text = corner.ngspice(corner.deck("pad_level", "pad level at mid-scale termination", body),
                          "pad_run_complete")
    match = re.search(r"v\(pad\)\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("pad level run printed no v(pad)")
    return float(match.group(1)) / 2


def channel_z(corner):
    """Z-parameters of the DQ line of both channels, neighbours in 40 ohm at both ends.

    Only port 1 is driven over the whole grid. The ladders are symmetric end to end and
    reciprocal, so Z22 and Z12 are taken from Z11 and Z21 after a drive at port 2 has
    confirmed both on every hundredth point of the grid; this halves the run.
    """
    parts = []
    for kind in ("long", "short"):
        parts.append(f"""* {kind} channel
I{kind}1 0 {kind}_near dc 0 ac 1
I{kind}2 0 {kind}_far dc 0 ac 0
x{kind} {kind}_n1a {kind}_near {kind}_n2a {kind}_n1b {kind}_far {kind}_n2b 0 channel_{kind}
R{kind}_n1a {kind}_n1a 0 {DRAM_SOURCE}
R{kind}_n2a {kind}_n2a 0 {DRAM_SOURCE}
R{kind}_n1b {kind}_n1b 0 {DRAM_SOURCE}
R{kind}_n2b {kind}_n2b 0 {DRAM_SOURCE}
Rleak{kind}a {kind}_near 0 1e12
Rleak{kind}b {kind}_far 0 1e12""")
    probes = "v(long_near) v(long_far) v(short_near) v(short_far)"
    check = STEP_HZ * CHECK_STRIDE
    body = f"""
.include {corner.folder}/channels.sp
* the DQ line has no DC path of its own, so each port leaks 1 Tohm to ground
{chr(10).join(parts)}
.options klu
.save {probes}
.control
set filetype=ascii
{ac_sweep()}
write {corner.folder}/channel_z.raw {probes}
alter @ilong1[acmag] = 0
alter @ishort1[acmag] = 0
alter @ilong2[acmag] = 1
alter @ishort2[acmag] = 1
ac lin {POINTS // CHECK_STRIDE} {check:.10g} {STEP_HZ * POINTS:.10g}
write {corner.folder}/channel_z_port2.raw {probes}
echo channel_run_complete
.endc"""
    corner.ngspice(corner.deck("channel_z", "channel Z-parameters", body), "channel_run_complete")
    vectors = read_raw(corner.folder / "channel_z.raw")
    check_grid(vectors, "channel_z.raw")
    reverse = read_raw(corner.folder / "channel_z_port2.raw")
    picked = np.arange(CHECK_STRIDE - 1, POINTS, CHECK_STRIDE)
    if len(reverse["frequency"]) != len(picked) or \
            np.max(np.abs(np.real(reverse["frequency"]) / grid()[picked] - 1)) > 1e-9:
        raise BenchError("channel_z_port2.raw is not on every hundredth point of the grid")
    values = {}
    for kind in ("long", "short"):
        z11 = vectors[f"v({kind}_near)"]
        z21 = vectors[f"v({kind}_far)"]
        mismatch = max(np.max(np.abs(reverse[f"v({kind}_far)"] - z11[picked]) / np.abs(z11[picked])),
                       np.max(np.abs(reverse[f"v({kind}_near)"] - z21[picked]) / np.abs(z21[picked])))
        if mismatch > 1e-5:
            raise BenchError(f"channel {kind} is not symmetric and reciprocal (error {mismatch:.1e})")
        z = z_parameters(z11, z21, z21, z11)
        for key, response in z.items():
            values[f"channel_{kind}_{key}"] = response
        log(f"channel {kind}: |z21| at 5 GHz {abs(z21[199]):.2f} ohm, port 2 against port 1 {mismatch:.1e}")
    return values


def channel_fext(corner):
    """Far-end crosstalk of a neighbour at the DQ pad: V(pad) over the neighbour DRAM's
    open-circuit voltage, with every DRAM end a 40 ohm source and its pad, the neighbours' far
    ends in 40 ohm, and the DQ pad in the termination at code 8 at the pad mean.

    n1 is driven over the whole grid. The ladders are symmetric about the DQ line, so n2 is
    driven only on every hundredth point to confirm that it couples alike; this halves the run
    and keeps one spectrum for both."""
    parts = []
    for kind in ("long", "short"):
        parts.append(f"""* {kind} channel
V{kind}n1 {kind}_src1 0 dc 0 ac 1
V{kind}n2 {kind}_src2 0 dc 0 ac 0
V{kind}dq {kind}_srcq 0 dc {DRAM_SWING / 2}
R{kind}n1 {kind}_src1 {kind}_n1a {DRAM_SOURCE}
R{kind}n2 {kind}_src2 {kind}_n2a {DRAM_SOURCE}
R{kind}dq {kind}_srcq {kind}_near {DRAM_SOURCE}
C{kind}n1 {kind}_n1a 0 {DRAM_PAD}
C{kind}n2 {kind}_n2a 0 {DRAM_PAD}
C{kind}dq {kind}_near 0 {DRAM_PAD}
x{kind} {kind}_n1a {kind}_near {kind}_n2a {kind}_n1b {kind}_pad {kind}_n2b 0 channel_{kind}
R{kind}_n1b {kind}_n1b 0 {DRAM_SOURCE}
R{kind}_n2b {kind}_n2b 0 {DRAM_SOURCE}
xterm{kind} {kind}_pad {code_pins("t", 4)} vdd 0 term""")
    probes = "v(long_pad) v(short_pad)"
    body = f"""
.include {corner.folder}/channels.sp
Vsupply vdd 0 {{vdd}}
{code_sources("t", TERM_CODE, 4)}
{chr(10).join(parts)}
.options klu
.save {probes}
.control
set filetype=ascii
{ac_sweep()}
write {corner.folder}/channel_fext_n1.raw {probes}
alter @vlongn1[acmag] = 0
alter @vshortn1[acmag] = 0
alter @vlongn2[acmag] = 1
alter @vshortn2[acmag] = 1
ac lin {POINTS // CHECK_STRIDE} {STEP_HZ * CHECK_STRIDE:.10g} {STEP_HZ * POINTS:.10g}
write {corner.folder}/channel_fext_n2.raw {probes}
echo channel_run_complete
.endc"""
    corner.ngspice(corner.deck("channel_fext", "far-end crosstalk at the DQ pad", body), "channel_run_complete")
    vectors = read_raw(corner.folder / "channel_fext_n1.raw")
    check_grid(vectors, "channel_fext_n1.raw")
    other = read_raw(corner.folder / "channel_fext_n2.raw")
    picked = np.arange(CHECK_STRIDE - 1, POINTS, CHECK_STRIDE)
    if len(other["frequency"]) != len(picked) or \
            np.max(np.abs(np.real(other["frequency"]) / grid()[picked] - 1)) > 1e-9:
        raise BenchError("channel_fext_n2.raw is not on every hundredth point of the grid")
    values = {}
    for kind in ("long", "short"):
        fext = vectors[f"v({kind}_pad)"]
        mismatch = np.max(np.abs(other[f"v({kind}_pad)"] - fext[picked]) / np.abs(fext[picked]))
        if mismatch > 1e-5:
            raise BenchError(f"the {kind} channel's neighbours do not couple alike (difference {mismatch:.1e})")
        values[f"fext_{kind}"] = fext
        log(f"crosstalk of a neighbour on the {kind} channel: {20 * np.log10(abs(fext[199])):.1f} dB at 5 GHz, "
            f"n2 against n1 {mismatch:.1e}")
    return values


RECEIVER_PROBES = " ".join(f"v({node})" for node in ("pad", "vref", "xrx.y1p", "xrx.y1n", "xrx.sa2", "xrx.sb2",
                                                        "xrx.x2p", "xrx.x2n", "xrx.chp", "xrx.chn", "xrx.s3p",
                                                        "xrx.s3n", "xrx.x3p", "xrx.x3n", "outp", "outn"))

# the loads on the receiver outputs as lane_top wires them
RECEIVER_LOADS = {
    "samplers": """
* both samplers as lane_top wires them. The lane's clocks are complementary, so one sampler is always
* evaluating with its input pair on: clk_even is held high and clk_odd low
xs_even outp outn clk_even q_even qb_even vdd 0 sampler
xs_odd outp outn clk_odd q_odd qb_odd vdd 0 sampler
Rclk_even clk_even vdd 100
Rclk_odd clk_odd 0 100
Cq_even q_even 0 {1.5e-15*cap_scale}
Cq_odd q_odd 0 {1.5e-15*cap_scale}
""",
    "strobe_gate": """
* the strobe gate as lane_top wires it, held open through 200 ohm as the lane's gate_en drive
xgate outp outn gate_en gated open vdd 0 strobe_gate
Rgate_en gate_en vdd 200
Cw_gated gated 0 {cwire*cap_scale}
Cw_open open 0 {cwire*cap_scale}
""",
}


def receiver_netlist(vref_code, dram_dc, load="samplers"):
    # the DQ receiver's mode pin is switched through 100 ohm, the DQS receiver's is tied to its supply
    mode_pin = "Vlong long_source 0 {vdd}\nRlong long_source long 100" if load == "samplers" \
        else "Vlong long 0 {vdd}"
    return f"""
Vsupply vdd 0 {{vdd}}

* bench DRAM straight at the pad, termination at code 8
Vdram src 0 dc {dram_dc:.6f} ac 1
Rdram src pad {DRAM_SOURCE}
xterm pad {code_pins("t", 4)} vdd 0 term
{code_sources("t", TERM_CODE, 4)}

* VREF from the DAC at the code nearest the pad mean
xdac {code_pins("r", 6)} vref vdd 0 vref_dac
{code_sources("r", vref_code, 6)}

{mode_pin}
xbias nbias pbias vdd 0 rx_bias
xrx pad vref outp outn long nbias pbias vdd 0 rx
{RECEIVER_LOADS[load]}"""


def receiver_balance(folder, stem, division, level):
    """Control lines that trim the DRAM level onto VREF and run the long-mode AC there."""
    return f"""
.options keepopinfo
.control
set filetype=ascii

* the DRAM level that puts the pad on VREF, so both inputs sit at the pad mean
let level = {level:.6f}
let pass = 0
while pass < 3
  alter vdram dc = $&level
  op
  let level = level + (v(vref) - v(pad))/{division:.6f}
  let pass = pass + 1
end
alter vdram dc = $&level

* the operating point is read from the one that the AC run keeps, to avoid solving it twice
{ac_sweep()}
write {folder}/{stem}_ac_long.raw {RECEIVER_PROBES}
setplot previous
let input_dc = v(pad) - v(vref)
let output_cm = (v(outp) + v(outn))/2
echo receiver_input_dc = $&input_dc
echo receiver_output_cm = $&output_cm
echo receiver_pad_dc = $&level
"""


def receiver_sweep(folder, stem, vref_level, division):
    sweep_from = (vref_level - SWEEP_SPAN - 0.05) / division
    sweep_to = (vref_level + SWEEP_SPAN + 0.05) / division
    return f"""dc vdram {sweep_from:.4f} {sweep_to:.4f} 0.002
write {folder}/{stem}_dc_long.raw {RECEIVER_PROBES}
echo receiver_run_complete
.endc"""


def receiver_printed(text, names):
    printed = figures(text)
    for name in names:
        if name not in printed:
            raise BenchError(f"receiver run printed no {name}")
    if abs(printed["receiver_input_dc"]) > 1e-4:
        raise BenchError(f"receiver inputs left {printed['receiver_input_dc'] * 1e3:.2f} mV apart")
    return printed


def receiver_fits(folder, stem, modes, prefix="", keep_transfer=True, starts=None):
    """Responses, tanh fits and loop stages from a receiver run's AC and DC raw files.

    starts gives each loop entry's time constants from another fit of the same cell, to fit from as well.
    """
    values = {}
    label = f"{prefix.rstrip('_').upper()} receiver".lstrip()
    for mode in modes:
        vectors = read_raw(folder / f"{stem}_ac_{mode}.raw")
        check_grid(vectors, f"{stem}_ac_{mode}.raw")
        differential = vectors["v(pad)"] - vectors["v(vref)"]
        values[f"{prefix}rx_ch1_{mode}"] = (vectors["v(xrx.y1p)"] - vectors["v(xrx.y1n)"]) / differential
        values[f"{prefix}rx_out_{mode}"] = (vectors["v(outp)"] - vectors["v(outn)"]) / differential
        out = values[f"{prefix}rx_out_{mode}"]
        log(f"{label} {mode} mode: DC gain {20 * np.log10(abs(out[0])):.2f} dB, "
            f"5 GHz over DC {20 * np.log10(abs(out[199]) / abs(out[0])):.2f} dB")

    # the DC transfers are those of long mode, whose switch carries no DC current
    sweep = read_raw(folder / f"{stem}_dc_long.raw")
    v = sweep["v(pad)"] - sweep["v(vref)"]
    if v.min() > -SWEEP_SPAN or v.max() < SWEEP_SPAN:
        raise BenchError(f"{label} DC sweep covers {v.min() * 1e3:.0f} to {v.max() * 1e3:.0f} mV only")
    # the pad stays between ground and its high level, so only that span of v is fitted
    y1 = sweep["v(xrx.y1p)"] - sweep["v(xrx.y1n)"]
    values[f"{prefix}rx_ch1_tanh"] = checked_fit(f"{prefix}rx_ch1_tanh", v, y1, FIT_SPAN)
    reached = np.abs(v - values[f"{prefix}rx_ch1_tanh"][2]) <= FIT_SPAN
    for stage in LOOP_STAGES.values():
        values.update(loop_statics(stage, {name: vector[reached] for name, vector in sweep.items()}, prefix,
                                   keep_transfer))
    runs = {mode: read_raw(folder / f"{stem}_ac_{mode}.raw") for mode in modes}
    for stage in LOOP_STAGES.values():
        tas_name, dc_name, pair_name, _ = (prefix + name for name in stage["names"])
        if f"{dc_name}_line" in values:
            values[dc_name] = split_on_line(stage, ac_runs(stage, runs), values[tas_name][1], values[pair_name][1],
                                            values.pop(f"{dc_name}_line"),
                                            f"{prefix.rstrip('_').upper()} {stage['label']}".lstrip())
    for mode, vectors in runs.items():
        for stage in LOOP_STAGES.values():
            name = f"{stage['names'][3]}_{mode}"
            values[prefix + name] = loop_dynamics(stage, mode, vectors, values, prefix, (starts or {}).get(name))
    return values


def receiver(corner, vref_code, vref_level, division):
    """Small-signal responses, DC transfers and output noise of the DQ receiver.

    division is the pad level over the DRAM's open-circuit level, from the pad level run.
    """
    noise_points = round((NOISE_BAND[1] - NOISE_BAND[0]) / STEP_HZ) + 1
    folder = corner.folder
    body = receiver_netlist(vref_code, vref_level / division) \
        + receiver_balance(folder, "rx", division, vref_level / division) + f"""
* output noise without KLU, long mode. The bench integrates the spectrum itself and logs ngspice's own
* total beside it: with the zero switch off at zero bias (its gate held low), that total came out as
* NaN at 400 and 797 points from 0.1 to 20 GHz and as a number at 200, and as a number with the
* switch taken out, while the spectrum held no NaN
noise v(outp,outn) vdram lin {noise_points} {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g}
* the plots are numbered across analyses, so the spectrum is found as the one before the total
let total = onoise_total
echo receiver_noise_total = $&total
setplot previous
write {folder}/rx_noise.raw onoise_spectrum

* the sweeps come last, so that every small-signal run keeps the trimmed DRAM level
alter vlong dc = 0
{ac_sweep()}
write {folder}/rx_ac_short.raw {RECEIVER_PROBES}
alter vlong dc = {corner.vdd}
""" + receiver_sweep(folder, "rx", vref_level, division)
    text = corner.ngspice(corner.deck("receiver", "DQ receiver, both modes, sampler loads", body),
                          "receiver_run_complete")
    printed = receiver_printed(text, ("receiver_input_dc", "receiver_output_cm"))

    # 1 V behind the DRAM's 40 ohm, so the pad takes (1 - v(pad)) / 40
    pad = read_raw(folder / "rx_ac_long.raw")["v(pad)"]
    values = {"pad_z": DRAM_SOURCE * pad / (1 - pad)}
    log(f"pad impedance {abs(values['pad_z'][3]):.2f} ohm at 100 MHz, {abs(values['pad_z'][199]):.2f} ohm at 5 GHz")
    values.update(receiver_fits(folder, "rx", ("long", "short")))

    spectrum = np.real(read_raw(folder / "rx_noise.raw")["onoise_spectrum"])
    if len(spectrum) != noise_points:
        raise BenchError("receiver noise run gave a short spectrum")
    if not np.all(np.isfinite(spectrum)):
        raise BenchError("receiver noise spectrum holds a value that is not a number")
    values["rx_noise_v"] = math.sqrt(np.trapezoid(spectrum ** 2, dx=STEP_HZ))
    own = printed.get("receiver_noise_total")
    own_text = f"{own * 1e3:.3f} mV" if own is not None and own >= 0 \
        else "printed as not a number"
    log(f"receiver noise {values['rx_noise_v'] * 1e3:.3f} mV rms from the spectrum (ngspice's own total {own_text})")
    return values, printed["receiver_output_cm"]


def strobe_receiver(corner, vref_code, vref_level, division, data):
    """The DQS receiver's long-mode responses and DC transfers, driving the strobe gate.

    The pad level run has the strobe's own single line, so its VREF code serves the DQS pad. The
    loops are also fitted from the DQ receiver's long-mode constants (data), the same cell's.
    """
    folder = corner.folder
    body = receiver_netlist(vref_code, vref_level / division, "strobe_gate") \
        + receiver_balance(folder, "dqs_rx", division, vref_level / division) \
        + receiver_sweep(folder, "dqs_rx", vref_level, division)
    text = corner.ngspice(corner.deck("strobe_receiver", "DQS receiver, long mode, strobe gate load", body),
                          "receiver_run_complete")
    printed = receiver_printed(text, ("receiver_input_dc", "receiver_output_cm"))
    log(f"DQS receiver output common mode {printed['receiver_output_cm'] * 1e3:.1f} mV")
    starts = {name: data[name] for name in ("rx_ch2_loop_long", "rx_loop_long")}
    return receiver_fits(folder, "dqs_rx", ("long",), "dqs_", keep_transfer=False, starts=starts)


# sampler

SAMPLER_PERIOD = 200e-12
SAMPLER_FIRST_EDGE = 300e-12
SAMPLER_STEP_EDGE = 2e-12
SAMPLER_SWING = 20e-3
OFFSET_RANGE = 1e-3
OFFSET_STEP = 0.125e-3


def sampler_run(corner, name, cycles, common_mode):
    """One transient with a cycle for each (before, after, at) input step; returns its decisions.

    The differential input sits at `before` from 80 ps ahead of the square wave's rising edge,
    and steps to `after` at `at` seconds from that edge. The decision of each cycle is read just
    ahead of the next edge, and the clock crossings are measured at the sampler's own pin.
    """
    points = [(0.0, 0.0)]
    for k, (before, after, at) in enumerate(cycles):
        edge = SAMPLER_FIRST_EDGE + k * SAMPLER_PERIOD
        start = edge - 80e-12
        step = edge + at
        points += [(start - SAMPLER_STEP_EDGE / 2, points[-1][1]), (start + SAMPLER_STEP_EDGE / 2, before),
                   (step - SAMPLER_STEP_EDGE / 2, before), (step + SAMPLER_STEP_EDGE / 2, after)]
    stop = SAMPLER_FIRST_EDGE + len(cycles) * SAMPLER_PERIOD

    def source(sign):
        pairs = " ".join(f"{time:.5e} {common_mode + sign * level / 2:.7f}" for time, level in points)
        return f"PWL({pairs})"

    body = f"""
Vsupply vdd 0 {{vdd}}

* clock through two inverters, rising edges from {SAMPLER_FIRST_EDGE * 1e12:.0f} ps
Vsquare square 0 pulse(0 {{vdd}} {SAMPLER_FIRST_EDGE - 7.5e-12:.4e} 15p 15p 85p {SAMPLER_PERIOD:.4e})
Ndrvap clkd square vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvan clkd square 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvbp clk clkd vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndrvbn clk clkd 0 0 nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_clkd clkd 0 {{cwire*cap_scale}}
Cw_clk clk 0 {{cwire*cap_scale}}

* differential input through 40 ohm each side
Vsourcep sourcep 0 {source(1)}
Vsourcen sourcen 0 {source(-1)}
Rsourcep sourcep inp {{40*res_scale}}
Rsourcen sourcen inn {{40*res_scale}}

xsampler inp inn clk q qb vdd 0 sampler
Cq q 0 {{1.5e-15*cap_scale}}
Cqb qb 0 {{cwire*cap_scale}}
.control
set filetype=ascii
tran 1p {stop:.5e} 0 1p
write {corner.folder}/{name}.raw v(clk) v(q) v(sourcep) v(sourcen)
let last = time[length(time) - 1]
echo sampler_end $&last
.endc"""
    text = corner.ngspice(corner.deck(name, f"sampler {name}", body), "sampler_end")
    reached = float(re.search(r"sampler_end\s+([-+0-9.eE]+)", text).group(1))
    if reached < stop * 0.999:
        raise BenchError(f"{name} stopped at {reached:.3e} s of {stop:.3e} s")

    wave = read_raw(corner.folder / f"{name}.raw")
    time = np.real(wave["time"])
    half = corner.vdd / 2
    clock = np.real(wave["v(clk)"])
    q = np.real(wave["v(q)"])
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    crossings = time[rising] + (half - clock[rising]) * (time[rising + 1] - time[rising]) \
        / (clock[rising + 1] - clock[rising])
    crossings = crossings[crossings > SAMPLER_FIRST_EDGE - 50e-12]
    if len(crossings) < len(cycles):
        raise BenchError(f"{name}: {len(crossings)} clock edges for {len(cycles)} cycles")
    reads = SAMPLER_FIRST_EDGE + (np.arange(len(cycles)) + 1) * SAMPLER_PERIOD - 10e-12
    decisions = np.interp(reads, time, q) > half
    return decisions, crossings[:len(cycles)]


def flip_point(levels, decisions):
    """Where a swept decision changes, placed by counting the decisions on each side.

    Near the trip point a decision can follow the previous one, so one or two may fall out of
    order; the count still places the flip. None when the ends agree or the order is scattered.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if len(decisions) < 2 or decisions[0] == decisions[-1]:
        return None
    k = int(np.sum(decisions == decisions[0]))
    ordered = np.arange(len(decisions)) < k
    if np.sum(ordered != (decisions == decisions[0])) > 4:
        return None
    return (levels[k - 1] + levels[k]) / 2


def sampler(corner, common_mode):
    """Trip point, effective sampling instant and aperture of one sampler with nominal devices."""
    # trip point, swept up then down, with a polarity check ahead of it
    ramp = np.arange(-OFFSET_RANGE, OFFSET_RANGE + OFFSET_STEP / 2, OFFSET_STEP)
    levels = np.concatenate([[SAMPLER_SWING, -SAMPLER_SWING], ramp, ramp[::-1]])
    decisions, _ = sampler_run(corner, "sampler_trip", [(level, level, 0.0) for level in levels], common_mode)
    if decisions[0] == decisions[1]:
        raise BenchError(f"sampler gave the same decision for {SAMPLER_SWING * 1e3:.0f} mV either way")
    positive = decisions[0]
    decisions = decisions == positive
    up = flip_point(ramp, decisions[2:2 + len(ramp)])
    down = flip_point(ramp[::-1], decisions[2 + len(ramp):])
    if up is None or down is None:
        raise BenchError(f"sampler trip point is not within {OFFSET_RANGE * 1e3:.1f} mV or not single")
    offset = round((up + down) / 2, 9)
    log(f"sampler trip {up * 1e3:.3f} mV rising, {down * 1e3:.3f} mV falling")

    # the step time at which the decision flips, for 10, 50 and 90% of the sensitivity ahead of it
    shares = (0.1, 0.5, 0.9)
    coarse = np.arange(-30e-12, 45.1e-12, 5e-12)

    def plan(times):
        return [(offset - (1 - share) * SAMPLER_SWING, offset + share * SAMPLER_SWING, at)
                for share in shares for at in times[share]]

    def flips(name, times):
        result, crossings = sampler_run(corner, name, plan(times), common_mode)
        result = result == positive
        edges = SAMPLER_FIRST_EDGE + np.arange(len(result)) * SAMPLER_PERIOD
        lag = float(np.mean(crossings - edges))
        found = {}
        k = 0
        for share in shares:
            steps = np.asarray(times[share])
            delays = edges[k:k + len(steps)] + steps - crossings[k:k + len(steps)]
            found[share] = flip_point(delays, result[k:k + len(steps)])
            if found[share] is None:
                pattern = "".join("1" if bit else "0" for bit in result[k:k + len(steps)])
                raise BenchError(f"{name}: no clean flip of the decision at {share:.0%} ({pattern})")
            k += len(steps)
        return found, lag

    rough, lag = flips("sampler_coarse", {share: coarse for share in shares})
    fine_steps = np.arange(-3e-12, 3.1e-12, 0.5e-12)
    found, _ = flips("sampler_fine", {share: rough[share] + lag + fine_steps for share in shares})
    log("sampler flips at " + ", ".join(f"{share:.0%} {found[share] * 1e12:.2f} ps" for share in shares)
        + f" after the clk crossing (coarse {', '.join(f'{rough[s] * 1e12:.1f}' for s in shares)} ps)")
    return {
        "sampler_offset_v": offset,
        "sampler_delay_s": found[0.5],
        "sampler_aperture_s": found[0.9] - found[0.1],
    }


# the whole set

CELLS = ("term", "vref_dac", "rx", "rx_bias", "strobe_gate", "delay_quarter", "delay_deskew",
         "sampler", "strobe_div", "demux4")


def block_versions():
    """Git blob ids of the block netlists, so that a parameter file names what it ran on."""
    versions = []
    for cell in CELLS:
        data = (ROOT / "spice" / f"{cell}.sp").read_bytes()
        blob = hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()
        versions.append(f"{cell} {blob[:10]}")
    return ", ".join(versions)


# the twelve settings of bench/strobe_delays.sp (q 0 to 7, then deskew codes 16, 32, 48 and 63),
# in parts that run side by side, and the figures that each part measures; deskew code 0 is the
# setting q = 0
STROBE_PARTS = [(0, 4, [f"tq{edge}{q}" for edge in ("", "f") for q in range(4)]),
                (4, 8, [f"tq{edge}{q}" for edge in ("", "f") for q in range(4, 8)]),
                (8, 12, [f"td{edge}{code}" for edge in ("", "f") for code in (16, 32, 48, 63)])]


def strobe_delays(corner, vref_code):
    source = (ROOT / "bench" / "strobe_delays.sp").read_text()
    bounds = "let first_setting = 0\nlet end_setting = 12\n"
    code_line = ".param dqs_vref=29\n"
    if source.count(bounds) != 1 or source.count(code_line) != 1:
        raise BenchError("bench/strobe_delays.sp no longer sets its setting bounds and VREF code as the bench expects")
    source = source.replace(code_line, f".param dqs_vref={vref_code}\n")

    def part(first, end, names):
        text = source.replace(bounds, f"let first_setting = {first}\nlet end_setting = {end}\n")
        deck = corner.deck(f"strobe_delays_{first}", f"bench/strobe_delays.sp, settings {first} to {end - 1}, "
                           f"at {corner.name}", strip_own_setup(text) + "\n.control\necho block_run_complete\n.endc")
        values = figures(corner.ngspice(deck, "block_run_complete"))
        if values.get("problems") != 0:
            raise BenchError(f"strobe delays, settings {first} to {end - 1}: a delay was not measured")
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"strobe delays printed no {', '.join(missing)}")
        return {name: values[name] for name in names}

    printed = {}
    with ThreadPoolExecutor(max_workers=len(STROBE_PARTS)) as pool:
        for result in [pool.submit(part, *item) for item in STROBE_PARTS]:
            printed.update(result.result())
    printed["td0"], printed["tdf0"] = printed["tq0"], printed["tqf0"]
    codes = sorted(int(name[2:]) for name in printed if re.fullmatch(r"td\d+", name))
    if codes[0] != 0 or codes[-1] != 63:
        raise BenchError("strobe delays do not span deskew codes 0 to 63")
    return {
        "quarter_s": [printed[f"tq{q}"] for q in range(8)],
        "quarter_fall_s": [printed[f"tqf{q}"] for q in range(8)],
        "deskew_code": codes,
        "deskew_s": [printed[f"td{code}"] for code in codes],
        "deskew_fall_s": [printed[f"tdf{code}"] for code in codes],
    }


def block_runs(corner):
    folder = corner.folder
    versions = block_versions()
    subprocess.run([sys.executable, str(ROOT / "bench" / "channel.py"), "--out", str(folder)],
                   check=True, stdout=sys.stderr)

    values = {
        "corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp, "ui_s": UI,
        "dram_source_ohm": DRAM_SOURCE, "dram_pad_f": DRAM_PAD, "dram_swing_v": DRAM_SWING,
        "dram_edge_s": DRAM_EDGE, "freq_hz": grid(),
    }

    # the strobe delays take most of the time and need only the VREF code, so they run beside
    # the rest
    references = reference_runs(corner)
    values["dac_v"], values["pad_mean_v"] = references["dac_v"], references["pad_mean_v"]
    pool = ThreadPoolExecutor(max_workers=1)
    delays = pool.submit(strobe_delays, corner, references["vref_code"])
    try:
        values.update(other_block_runs(corner, references))
        values.update(delays.result())
    finally:
        pool.shutdown(wait=True)

    log("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in corner.cpu.items())
        + f", total {sum(corner.cpu.values()):.1f}")

    source = (f"block runs at {corner.name} ({corner.process} models, {corner.vdd:g} V, {corner.temp:g} C, "
              f"res_scale {corner.res_scale:g})")
    path = write_params(folder / f"{corner.name}.params", values,
                        f"written by {GENERATOR} from {source}; generated, do not edit")
    with open(path, "a") as out:
        out.write(f"# blocks: {versions}\n")

    snapshot = os.environ.get("GALENA_SNAPSHOT")
    if snapshot:
        write_snapshot(path, snapshot, source)
    return path


def reference_runs(corner):
    """DAC levels, pad mean and the VREF code nearest it, which both receiver runs use."""
    levels = block_figures(corner, "vref_dac_levels.sp", [f"level{code}" for code in range(64)])
    dac = [levels[f"level{code}"] for code in range(64)]
    mean = pad_mean(corner)
    vref_code = min(range(64), key=lambda code: abs(dac[code] - mean))
    log(f"pad mean {mean * 1e3:.2f} mV, VREF code {vref_code} at {dac[vref_code] * 1e3:.2f} mV")
    return {"dac_v": dac, "pad_mean_v": mean, "vref_code": vref_code}


def other_block_runs(corner, references):
    values = {}
    mean = references["pad_mean_v"]
    vref_code = references["vref_code"]
    vref_level = references["dac_v"][vref_code]

    values.update(channel_z(corner))
    values.update(channel_fext(corner))
    responses, common_mode = receiver(corner, vref_code, vref_level, 2 * mean / DRAM_SWING)
    values.update(responses)
    log(f"receiver output common mode {common_mode * 1e3:.1f} mV")
    values.update(strobe_receiver(corner, vref_code, vref_level, 2 * mean / DRAM_SWING, responses))
    values.update(sampler(corner, common_mode))
    return values


def write_snapshot(path, snapshot, source):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[0] = f"# generated by make snapshot with {GENERATOR} from {source}; do not edit\n"
    Path(snapshot).parent.mkdir(parents=True, exist_ok=True)
    Path(snapshot).write_text("".join(lines))
    read_params(snapshot)


def main():
    corner = Corner()
    path = block_runs(corner)
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing; run make first ({path} was written)")
    result = subprocess.run([str(MODEL), "figures", "--params", str(path),
                             "--bathtub-csv", str(corner.folder / "bathtub.csv")],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"galena-model figures exited {result.returncode}")
    relayed = figures(result.stdout)
    if not relayed:
        raise BenchError("galena-model figures printed no figures")
    for name, value in relayed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        log(f"model: {error}")
        sys.exit(1)
