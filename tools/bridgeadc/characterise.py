# ============================================================================
# characterise.py    Block figures of the modulator model from SPICE
# ============================================================================

import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .bitstream import MeasurementError, falling_edges, read_columns

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SPICE   = ROOT / "spice"

# OTA output sweep, V differential: the whole swing about the 1.5 V
# common mode, in 50 mV steps. The servo's drive levels off at 50 mV.
OTA_SPAN, OTA_STEP, OTA_DRIVE = 3.0, 0.05, 0.05

# An OTA holds an output while the input it needs stays within 10 mV of
# its offset. There its incremental gain has fallen to about 20 dB and
# the output barely moves further, so the model clips each integrator at
# that level. A range under 0.5 V leaves no room for the loop's swing
# and is taken as a failed characterisation.
HOLD_INPUT, LEAST_RANGE = 10e-3, 0.5

# Comparator ramp, each way
COMPARATOR_SPAN, COMPARATOR_STEPS = 2e-3, 20

# cap_cmim matching, 1 % um over the square root of the area, as the
# kit's mismatch model draws it for every instance: agauss(1, 0.01, 1)
# scaled by 1 / sqrt(w l in um^2), in
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib
CAP_MATCHING = 0.01

# Band of the noise fits and of the summing-node ratio, Hz
NOISE_FIT_BAND = (10.0, 1e6)
RATIO_BAND     = (1e5, 1e6)

# Step fit: the tail between these fractions of the step
TAIL_TOP, TAIL_BOTTOM = 0.2, 0.002
SLOPE_WINDOW = 2e-9

LOG_ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                        r".*transient op started.*|.*no such vector.*|.*unknown model.*|"
                        r".*is not available or has zero length.*)$")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Lines of every subcircuit by lower-case name, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def _size(word):
    match = re.fullmatch(r"([-+0-9.eE]+)\s*(u|um)?", word, re.I)
    if not match:
        raise MeasurementError(f"unreadable cap_cmim size {word!r}")
    return float(match[1]) * (1 if match[2] else 1e6)


def capacitors(lines):
    """cap_cmim instances as (net, net, w um, l um) and plain C elements as
    (net, net, farad), nets in lower case."""
    mim, plain = [], []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and any(word.lower() == "cap_cmim" for word in words):
            nets = [word.lower() for word in words[1:3]]
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise MeasurementError(f"cap_cmim without w and l: {line.strip()}")
            if any(key in settings for key in ("m", "mult")):
                raise MeasurementError(f"cap_cmim with a multiplier is not read: {line.strip()}")
            mim.append((nets[0], nets[1], _size(settings["w"]), _size(settings["l"])))
        elif name.startswith("c") and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                continue
            plain.append((words[1].lower(), words[2].lower(), value))
    return mim, plain


# Branches: cell, name, the two nets of each side (P then N)
BRANCHES = [
    ("int1_sc",   "cs",  (("cstp", "csbp"), ("cstn", "csbn"))),
    ("int1_sc",   "cd",  (("topp", "cdbp"), ("topn", "cdbn"))),
    ("int1_sc",   "ci",  (("sump", "outp"), ("sumn", "outn"))),
    ("int2_sc",   "cs2", (("cstp", "csbp"), ("cstn", "csbn"))),
    ("int2_sc",   "cd2", (("cdtp", "cdbp"), ("cdtn", "cdbn"))),
    ("int2_sc",   "ci2", (("sump", "outp"), ("sumn", "outn"))),
]
ARRAY_CELL = "ofs_array"
ARRAY_BITS = {"p": "topp", "n": "topn"}


def branch_instances(cells):
    """cap_cmim geometry and parallel wiring of each branch side, and the
    array's units by side and bit, from the cell netlists."""
    branches = {}
    for cell, name, sides in BRANCHES:
        if cell not in cells:
            raise MeasurementError(f"the netlist has no subcircuit {cell}")
        mim, plain = capacitors(cells[cell])
        for side, nets in zip("pn", sides):
            pair = set(nets)
            units = [(w, l) for a, b, w, l in mim if {a, b} == pair]
            if not units:
                raise MeasurementError(f"{cell}: no cap_cmim between {nets[0]} and {nets[1]} ({name})")
            wiring = sum(value for a, b, value in plain if {a, b} == pair)
            branches[f"{name}_{side}"] = {"units": units, "wiring": wiring}

    if ARRAY_CELL not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {ARRAY_CELL}")
    mim, _ = capacitors(cells[ARRAY_CELL])
    for side, top in ARRAY_BITS.items():
        for bit in range(4):
            plate = f"b{side}{bit}"
            units = [(w, l) for a, b, w, l in mim if {a, b} == {top, plate}]
            if len(units) != 1 << bit:
                raise MeasurementError(
                    f"{ARRAY_CELL}: bit {bit} side {side.upper()} has {len(units)} units, {1 << bit} expected")
            branches[f"array{bit}_{side}"] = {"units": units, "wiring": 0.0}
    return branches


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, values):
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    # the deck's title line makes way for the header's
    return text.split("\n", 1)[1]


def run_deck(folder, name, header, netlist, body, parents=()):
    """Write header, cells, parents and body as NAME.sp in folder, run
    ngspice there on one thread and return its output."""
    lines = [f"* {name}: model characterisation", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{SPICE / parent}"' for parent in parents]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    problems = LOG_ERRORS.findall(text)
    if done.returncode != 0 or problems:
        cause = problems[0].strip() if problems else f"exit status {done.returncode}"
        raise MeasurementError(f"{deck}: ngspice failed: {cause} (see {log})")
    return text


def printed_rows(text, columns):
    """Numbered rows of ngspice print output with the given number of values."""
    pattern = re.compile(r"^\d+\s+" + r"\s+".join([r"(\S+)"] * columns) + r"\s*$")
    rows = []
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                rows.append([float(value) for value in match.groups()])
            except ValueError:
                continue
    return np.array(rows)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def measure_capacitors(folder, header, netlist, branches):
    """Value of every distinct cap_cmim geometry at the corner, from a 1 MHz
    AC current, and the branch totals a side."""
    shapes = sorted({shape for branch in branches.values() for shape in branch["units"]})
    body = ["VAC n0 0 DC 0 AC 1"]
    for index, (w, l) in enumerate(shapes):
        body.append(f"V{index} n0 m{index} DC 0")
        body.append(f"XC{index} m{index} 0 cap_cmim w={w}u l={l}u")
    body += [".control", "set noaskquit", "set num_threads=1", "ac lin 1 1e6 1e6",
             "print " + " ".join(f"mag(i(v{index}))" for index in range(len(shapes))), ".endc", ".end"]
    text = run_deck(folder, "capacitors", header, netlist, "\n".join(body) + "\n")

    values = {}
    for index, shape in enumerate(shapes):
        match = re.search(rf"(?im)^mag\(i\(v{index}\)\)\s*=\s*(\S+)", text)
        if not match:
            raise MeasurementError(f"capacitors: no current printed for shape {shape}")
        values[shape] = float(match[1]) / (2 * math.pi * 1e6)
    return values


def branch_values(branches, shapes):
    """Each branch side in F, and its units' count and matching sigma."""
    result = {}
    for name, branch in branches.items():
        units = branch["units"]
        result[name] = {
            "value": sum(shapes[shape] for shape in units) + branch["wiring"],
            "units": len(units),
            "unit_sigma": max(CAP_MATCHING / math.sqrt(w * l) for w, l in units),
        }
    return result


# ----------------------------------------------------------------------------
# OTA transfer
# ----------------------------------------------------------------------------

def held_points(rows, hold=HOLD_INPUT, least=LEAST_RANGE):
    """(target, output, input) rows of the DC sweeps cut where the OTA
    stops holding its output on each side, each side ending in the point
    interpolated at exactly hold from the offset. Returns those points as
    (output, input) rows and the range (low, high) in V."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 3:
        raise MeasurementError("no DC sweep points")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError("the DC sweep gave a value that is not a number")
    zero = rows[np.abs(rows[:, 0]) < 1e-12]
    if zero.shape[0] == 0:
        raise MeasurementError("the DC sweep has no point at zero output")
    centre = (float(np.mean(zero[:, 1])), float(np.mean(zero[:, 2])))
    offset = centre[1]

    points, limits = [centre], []
    for sign in (1.0, -1.0):
        side = rows[sign * rows[:, 0] > 0]
        side = side[np.argsort(sign * side[:, 0])]
        if side.shape[0] < 2:
            raise MeasurementError("the DC sweep has too few points on one side")
        previous = centre
        for _, output, needed in side:
            if abs(needed - offset) < hold:
                points.append((output, needed))
                previous = (output, needed)
                continue
            if sign * (needed - offset) <= 0:
                raise MeasurementError(f"the OTA needs {(needed - offset) * 1e3:+.2f} mV from its offset "
                                       f"to hold {output:+.3f} V (input of the wrong sign)")
            before = abs(previous[1] - offset)
            share = (hold - before) / (abs(needed - offset) - before)
            limit = previous[0] + share * (output - previous[0])
            points.append((limit, previous[1] + share * (needed - previous[1])))
            limits.append(limit)
            break
        else:
            raise MeasurementError(f"the OTA held {side[-1, 1]:+.3f} V, the end of the sweep, "
                                   f"within {hold * 1e3:g} mV, so its range was not reached")

    high, low = limits
    if not low < 0 < high:
        raise MeasurementError(f"the OTA's output range {low:+.3f} to {high:+.3f} V does not "
                               f"hold zero (output against input of the wrong sign)")
    if min(-low, high) < least:
        raise MeasurementError(f"the OTA holds only {low:+.3f} to {high:+.3f} V, under "
                               f"{least:g} V each way")
    return np.array(sorted(points)), (low, high)


def ota_transfer(rows):
    """Sorted (output, input) points of the DC sweeps and the gain in dB at
    each, from the slope between its neighbours."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] not in (2, 3):
        raise MeasurementError("no DC sweep points")
    points = {}
    for output, needed in rows[:, -2:]:
        points[round(output, 6)] = (output, needed)
    ordered = np.array(sorted(points.values()))
    if ordered.shape[0] < 5:
        raise MeasurementError(f"only {ordered.shape[0]} DC points")
    output, needed = ordered[:, 0], ordered[:, 1]
    if np.any(np.diff(needed) <= 0):
        raise MeasurementError("the OTA's output does not rise with its input over the sweep")
    slope = np.gradient(output, needed)
    if np.any(slope <= 0):
        raise MeasurementError("the OTA's output does not rise with its input over the sweep")
    return output, needed, 20 * np.log10(slope)


def read_sweeps(folder, cell, span=OTA_SPAN, step=OTA_STEP):
    """(target, output, input) rows of both DC sweeps that the deck wrote."""
    halves = []
    for half, sign in (("rise", 1.0), ("fall", -1.0)):
        path = Path(folder) / f"{cell}_{half}.txt"
        if not path.is_file():
            raise MeasurementError(f"the DC deck wrote no {path}")
        columns = read_columns(path, required=("output", "needed"))
        target = next(iter(columns.values()))
        expected = np.arange(round(span / step) + 1) * step * sign
        if target.size != expected.size or np.max(np.abs(target - expected)) > step / 100:
            raise MeasurementError(f"{cell}_{half}.txt: {target.size} sweep points, "
                                   f"{expected.size} expected from 0 to {sign * span:+g} V")
        halves.append(np.column_stack([target, columns["output"], columns["needed"]]))
    return np.vstack(halves)


def characterise_ota(folder, header, netlist, cell):
    body = fill("model_ota_dc.sp", {"OTA": cell, "SPAN": OTA_SPAN, "STEP": OTA_STEP, "DRIVE": OTA_DRIVE})
    run_deck(folder, f"{cell}_dc", header, netlist, body)
    rows = read_sweeps(folder, cell)
    try:
        points, (low, high) = held_points(rows)
        output, needed, gain = ota_transfer(points)
    except MeasurementError as error:
        raise MeasurementError(f"{cell}: {error}") from None
    return {"output": output.tolist(), "input": needed.tolist(), "gain_db": gain.tolist(),
            "range": [low, high]}


def gain_at(transfer, level):
    return float(np.interp(level, transfer["output"], transfer["gain_db"]))


# ----------------------------------------------------------------------------
# Noise of OTA A
# ----------------------------------------------------------------------------

def noise_fit(frequency, density, band=NOISE_FIT_BAND):
    """White density W (V^2/Hz) and flicker K (V^2) of S = W + K / f, fitted
    with equal weight on the relative error of every point in band."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4 or np.any(power[inside] <= 0):
        raise MeasurementError("too few positive noise points to fit")
    f, s = frequency[inside], power[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"noise fit gave white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


def summing_node_capacitance(frequency, alone, integrator, capacitors):
    """Parasitic capacitance of the summing node, from the ratio of the
    integrator's output noise referred through Ci/Cs to OTA A's own input
    noise, which is (Ci + Cs + Cd + Ca + Cp) / Cs where both are white."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= RATIO_BAND[0]) & (frequency <= RATIO_BAND[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no noise points in the ratio band")
    referred = np.asarray(integrator)[inside] * capacitors["ci"] / capacitors["cs"]
    ratio = float(np.exp(np.mean(np.log(referred / np.asarray(alone)[inside]))))
    parasitic = ratio * capacitors["cs"] - capacitors["ci"] - capacitors["cs"] - capacitors["cd"] - capacitors["ca"]
    if parasitic < 0:
        raise MeasurementError(f"summing-node noise ratio {ratio:.3f} is below the capacitors' own")
    return parasitic


def characterise_noise(folder, header, netlist, capacitors):
    body = fill("model_ota1_noise.sp", {})
    text = run_deck(folder, "ota1_noise", header, netlist, body, parents=("integrator1.spice",))
    sections = re.split(r"(?m)^Index\s", text)
    if len(sections) < 3:
        raise MeasurementError("ota1_noise: two noise listings expected")
    alone = printed_rows(sections[1], 2)
    integrator = printed_rows(sections[2], 3)
    if alone.size == 0 or integrator.size == 0 or alone.shape[0] != integrator.shape[0]:
        raise MeasurementError("ota1_noise: noise listings missing or of unequal length")
    frequency = alone[:, 0]
    white, flicker = noise_fit(frequency, alone[:, 1])
    parasitic = summing_node_capacitance(frequency, alone[:, 1], integrator[:, 1], capacitors)
    return {"white": white, "flicker": flicker, "cp": parasitic,
            "density_1k": float(np.interp(1e3, frequency, alone[:, 1]))}


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def phase_windows(time, phase):
    """(rise, fall) of every complete high phase, at half swing."""
    threshold = 0.5 * (np.max(phase) + np.min(phase))
    if np.max(phase) - np.min(phase) < 0.5:
        raise MeasurementError("a phase line does not switch")
    rises = falling_edges(time, -np.asarray(phase), -threshold)
    falls = falling_edges(time, phase, threshold)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    return windows


def step_fit(time, signal, start, end, guard=1e-9, resolution=0.1e-9):
    """Slew rate (V/s), time constant (s) and delay (s) of one settling
    step between start and end. The rate is the steepest mean slope over
    SLOPE_WINDOW; the time constant comes from an exponential fit of the
    tail, and the delay is the time by which that tail lags an exponential
    starting at the step's own start."""
    grid = np.arange(start, end - guard, resolution)
    if grid.size < 100:
        raise MeasurementError(f"phase at {start:.4e} s is too short to fit")
    values = np.interp(grid, time, signal)
    step = values[-1] - values[0]
    if abs(step) < 0.05:
        raise MeasurementError(f"phase at {start:.4e} s steps only {step * 1e3:.1f} mV")
    span = int(round(SLOPE_WINDOW / resolution))
    slew = float(np.max(np.abs(values[span:] - values[:-span])) / (span * resolution))

    error = np.abs(values - values[-1])
    above = np.nonzero(error >= TAIL_TOP * abs(step))[0]
    if above.size == 0:
        raise MeasurementError(f"phase at {start:.4e} s has no tail to fit")
    tail = np.arange(grid.size) > above[-1]
    tail &= error > TAIL_BOTTOM * abs(step)
    if np.count_nonzero(tail) < 20:
        raise MeasurementError(f"phase at {start:.4e} s: too few tail points")
    slope, intercept = np.polyfit(grid[tail] - start, np.log(error[tail]), 1)
    if slope >= 0:
        raise MeasurementError(f"phase at {start:.4e} s does not settle")
    tau = -1.0 / slope
    delay = max(0.0, tau * (intercept - math.log(abs(step))))
    return {"step": float(step), "slew": slew, "tau": float(tau), "delay": float(delay)}


def step_figures(columns):
    time = columns["time"]
    phase1 = phase_windows(time, columns["v(phi1)"])
    phase2 = phase_windows(time, columns["v(phi2)"])
    if not phase1 or not phase2:
        raise MeasurementError("the step run has no complete phase 1 and phase 2")
    start, end = phase2[0]
    figures = {"phase1_time": phase1[0][1] - phase1[0][0], "phase2_time": end - start}
    for name in ("x1", "x2"):
        diff = columns[f"v({name}p)"] - columns[f"v({name}n)"]
        figures[name] = step_fit(time, diff, start, end)
    return figures


def characterise_steps(folder, header, netlist):
    body = fill("model_step.sp", {"ROOT": ROOT})
    run_deck(folder, "step", header, netlist, body, parents=("integrator1.spice", "integrator2.spice"))
    columns = read_columns(folder / "step.txt",
                           required=("time", "v(phi1)", "v(phi2)", "v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"))
    return step_figures(columns)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def comparator_thresholds(time, strobe, d, ramp, supply):
    """Up and down thresholds (V) of a comparator driven by a triangle: the
    mean of the ramp levels at the strobes either side of each change of
    D, with D read just before the next strobe."""
    rises = falling_edges(time, -np.asarray(strobe), -supply / 2)
    if rises.size < 8:
        raise MeasurementError(f"only {rises.size} strobes")
    levels = np.interp(rises[:-1], time, ramp)
    decided = np.interp(rises[1:] - 2e-9, time, d) > supply / 2
    turn = int(np.argmax(levels))
    up, down = decided[:turn + 1], decided[turn:]
    up_levels, down_levels = levels[:turn + 1], levels[turn:]

    # skip the decisions before the ramp has set D low once
    low = np.nonzero(~up)[0]
    if low.size == 0:
        raise MeasurementError("D never goes low on the rising ramp")
    flips_up = np.nonzero(~up[:-1] & up[1:])[0]
    flips_up = flips_up[flips_up >= low[0]]
    flips_down = np.nonzero(down[:-1] & ~down[1:])[0]
    if flips_up.size != 1 or flips_down.size != 1:
        raise MeasurementError(f"D changed {flips_up.size} times on the rising ramp and "
                               f"{flips_down.size} on the falling one, once each expected "
                               f"(threshold beyond the ramp or noisy decisions)")
    rising = 0.5 * (up_levels[flips_up[0]] + up_levels[flips_up[0] + 1])
    falling = 0.5 * (down_levels[flips_down[0]] + down_levels[flips_down[0] + 1])
    return float(rising), float(falling)


def characterise_comparator(folder, header, netlist, supply):
    body = fill("model_comparator.sp", {"SPAN": COMPARATOR_SPAN, "STEPS": COMPARATOR_STEPS})
    run_deck(folder, "comparator", header, netlist, body)
    columns = read_columns(folder / "comparator.txt", required=("time", "v(strb)", "v(d)", "v(vd)"))
    rising, falling = comparator_thresholds(columns["time"], columns["v(strb)"], columns["v(d)"],
                                            columns["v(vd)"], supply)
    return {"offset": 0.5 * (rising + falling), "hysteresis": rising - falling,
            "resolution": 2 * COMPARATOR_SPAN / COMPARATOR_STEPS}


# ----------------------------------------------------------------------------
# Whole characterisation
# ----------------------------------------------------------------------------

def supply_of(header_text):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header_text)
    if not match:
        raise MeasurementError("the header sets no .param vdd")
    return float(match[1])


def temperature_of(header_text):
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header_text)
    if not match:
        raise MeasurementError("the header sets no .temp")
    return float(match[1])


def characterise(header, netlist, folder):
    """Characterise the blocks at the corner of header (a file of .lib,
    .temp, .option and .param lines) from the cells in netlist, in folder.
    Returns the model's parameters and writes them to parameters.json."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"missing input {path}")
    folder.mkdir(parents=True, exist_ok=True)
    header_text = header.read_text()
    supply, celsius = supply_of(header_text), temperature_of(header_text)

    branches = branch_instances(subcircuits(netlist.read_text()))
    shapes = measure_capacitors(folder, header, netlist, branches)
    sides = branch_values(branches, shapes)

    def mean(name):
        return 0.5 * (sides[f"{name}_p"]["value"] + sides[f"{name}_n"]["value"])

    array_unit = np.mean([sides[f"array{bit}_{side}"]["value"] / (1 << bit)
                          for bit in range(4) for side in "pn"])
    capacitors = {name: mean(name) for name in ("cs", "cd", "ci", "cs2", "cd2", "ci2")}
    capacitors["ca_unit"] = float(array_unit)
    capacitors["ca"] = 15 * float(array_unit)

    ota1 = characterise_ota(folder, header, netlist, "ota1")
    ota2 = characterise_ota(folder, header, netlist, "ota2")
    noise = characterise_noise(folder, header, netlist, capacitors)
    steps = characterise_steps(folder, header, netlist)
    comparator = characterise_comparator(folder, header, netlist, supply)

    parameters = {
        "corner": {"vdd": supply, "temp": celsius},
        "capacitors": capacitors,
        "capacitor_sides": sides,
        "ota1": ota1,
        "ota2": ota2,
        "ota1_noise": noise,
        "steps": steps,
        "comparator": comparator,
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    return parameters


def unit_sigmas(parameters):
    sides = parameters["capacitor_sides"]
    unit = max(sides[f"{name}_{side}"]["unit_sigma"] for name in ("cs", "cd", "ci") for side in "pn")
    array = max(sides[f"array{bit}_{side}"]["unit_sigma"] for bit in range(4) for side in "pn")
    return unit, array


def summary(parameters):
    """Characterised figures by printed name, each with its unit in the name."""
    capacitors, noise = parameters["capacitors"], parameters["ota1_noise"]
    steps, comparator = parameters["steps"], parameters["comparator"]
    ota1, ota2 = parameters["ota1"], parameters["ota2"]
    figures = {
        "ota1_gain_0v_db": gain_at(ota1, 0.0),
        "ota1_gain_min_0v8_db": min(gain_at(ota1, -0.8), gain_at(ota1, 0.8)),
        "ota1_offset_uv": float(np.interp(0.0, ota1["output"], ota1["input"])) * 1e6,
        "ota2_gain_0v_db": gain_at(ota2, 0.0),
        "ota2_gain_min_1v2_db": min(gain_at(ota2, -1.2), gain_at(ota2, 1.2)),
        "ota1_range_v": min(-ota1["range"][0], ota1["range"][1]),
        "ota2_range_v": min(-ota2["range"][0], ota2["range"][1]),
        "ota1_white_noise_estimate_nv": math.sqrt(noise["white"]) * 1e9,
        "ota1_flicker_1k_estimate_nv": math.sqrt(noise["flicker"] / 1e3) * 1e9,
        "ota1_noise_1k_estimate_nv": noise["density_1k"] * 1e9,
        "summing_node_parasitic_ff": noise["cp"] * 1e15,
        "ota1_noise_factor": (capacitors["cs"] + capacitors["cd"] + capacitors["ca"] + noise["cp"])
                             / capacitors["cs"],
        "int1_slew_v_per_us": steps["x1"]["slew"] * 1e-6,
        "int1_tau_ns": steps["x1"]["tau"] * 1e9,
        "int1_delay_ns": steps["x1"]["delay"] * 1e9,
        "int2_slew_v_per_us": steps["x2"]["slew"] * 1e-6,
        "int2_tau_ns": steps["x2"]["tau"] * 1e9,
        "int2_delay_ns": steps["x2"]["delay"] * 1e9,
        "phase1_ns": steps["phase1_time"] * 1e9,
        "phase2_ns": steps["phase2_time"] * 1e9,
        "comparator_offset_mv": comparator["offset"] * 1e3,
        "comparator_hysteresis_mv": comparator["hysteresis"] * 1e3,
    }
    for name in ("cs", "cd", "ci", "cs2", "cd2", "ci2"):
        figures[f"{name}_ff"] = capacitors[name] * 1e15
    figures["ca_unit_ff"] = capacitors["ca_unit"] * 1e15
    return figures
