# ============================================================================
# records.py    Mismatch and crossing records of the block benches
# ============================================================================

import argparse
import copy
import csv
import io
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bridgeadc.bitstream import MeasurementError  # noqa: E402
from bridgeadc.calibration import figures as calibration_figures  # noqa: E402
from bridgeadc.windows import CALIBRATION_CYCLES  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED   = re.compile(r"^\.options?\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
ROW    = re.compile(r"^row (\w+), ([^:]+): (\S+) ?(\S*) \((.+?)\) at (\S+)")

# Whole-modulator benches stay out of the records: one of their runs costs
# as much as every block bench together.
WHOLE_MODULATOR = {"transfer", "calibration", "startup", "power", "stress"}

LIMITS = Path("signoff/modulator.limits.toml")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"figure {name} is not a number: {value!r}") from None
    return figures


def read_seed(deck):
    match = SEED.search(deck)
    if not match:
        raise MeasurementError("the sample's deck sets no seed")
    return int(match.group(1))


def read_list_tables(text):
    """Rows of each list-table in a record, as lists of cell texts."""
    tables = []
    rows = None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif rows is not None and line.startswith("     - "):
            if not rows:
                raise MeasurementError(f"list-table cell before its row: {line!r}")
            rows[-1].append(line[len("     - "):].strip())
        elif rows is not None and line.strip() and not line.startswith("   :"):
            rows = None
    return tables


def read_values(path):
    """Rows of a signoff spec/values.csv, each once, in file order."""
    path = Path(path)
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasurementError(f"{path}: not a signoff values table")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {value!r} is not a number") from None
        entry = {"row": row, "where": where, "value": number_value, "unit": unit, "netlist": netlist}
        if entry not in rows:
            rows.append(entry)
    return rows


def split_where(where):
    """Corner, parameters and sample of a values.csv place such as
    'tt vin=0.0 sample 2'."""
    words = where.split()
    if not words:
        raise MeasurementError("empty place in a values table")
    corner, parameters, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            name, _, value = word.partition("=")
            try:
                parameters[name] = float(value)
            except ValueError:
                raise MeasurementError(f"parameter {word!r} is not a number") from None
        else:
            raise MeasurementError(f"unparsed place {where!r}")
    return corner, parameters, sample


def read_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise MeasurementError(f"unparsed row line: {line!r}")
        name, status, value, unit, limit, corner = match.groups()
        rows.append({"row": name, "status": status, "value": value, "unit": unit,
                     "limit": limit, "corner": corner})
    return rows


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def summary(values):
    if not values:
        raise MeasurementError("no sample has a value")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else 0.0
    return {"count": count, "mean": mean, "sigma": sigma,
            "least": min(values), "greatest": max(values)}


def worst_sample(samples, row):
    """The seed and value that sit worst against the row's bound."""
    if not samples:
        raise MeasurementError(f"row {row['name']}: no sample has a value")
    if "max" in row and "min" not in row:
        return max(samples, key=lambda item: item[1])
    if "min" in row and "max" not in row:
        return min(samples, key=lambda item: item[1])
    low, high = row["min"], row["max"]
    return max(samples, key=lambda item: max(low - item[1], item[1] - high))


def misses(samples, row):
    return [(seed, value) for seed, value in samples
            if ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(config, bench, corner, samples, log, out=None):
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", str(samples)] + (["--out", str(out)] if out else [])
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    log.flush()
    return result


def sample_figures(run_folder, bench, corner, samples):
    """Seed and figures of each sample, or the reason it has none."""
    found = []
    for index in range(1, samples + 1):
        folder = run_folder / bench / f"{corner}_sample_{index}"
        deck = folder / "run.sp"
        if not deck.is_file():
            raise MeasurementError(f"sample {index} of {bench} left no deck in {folder}")
        seed = read_seed(deck.read_text())
        figures = {}
        for log in (folder / "run.log", folder / "post.log"):
            if log.is_file():
                figures.update(read_figures(log.read_text()))
        found.append((index, seed, figures))
    return found


def mismatch_rows(config):
    rows = [row for row in config.get("spec", []) if row.get("samples")]
    if not rows:
        raise MeasurementError("the configuration has no mismatch rows")
    return [row for row in rows if row["figure"].split(".")[0] not in WHOLE_MODULATOR]


def substitutes(items):
    """{bench: (configuration, bench)} from BENCH=CONFIG:OTHER items, for a
    row whose samples are taken on a cheaper bench of another configuration
    that prints the same figures."""
    found = {}
    for item in items or []:
        match = re.fullmatch(r"(\w+)=([^:=]+\.toml):(\w+)", item)
        if not match:
            raise MeasurementError(f"substitute '{item}' is not BENCH=CONFIG.toml:BENCH")
        found[match.group(1)] = (Path(match.group(2)), match.group(3))
    return found


def drawn_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    parents = subprocess.run(["git", "rev-parse", "--short", "HEAD^@"],
                             capture_output=True, text=True).stdout.split()
    name = result.stdout.strip() or "unknown"
    if len(parents) > 1:
        name += f" (merge of {' and '.join(parents)})"
    return f"{name} with uncommitted changes" if dirty.stdout.strip() else name


def values_run(path):
    """Commit and date of the sign-off run that wrote a values table. The
    table sits in build/signoff/NAME/spec/ of the checkout that ran it."""
    path = Path(path).resolve()
    made = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    checkout = path.parents[4] if len(path.parents) > 4 else path.parent
    result = subprocess.run(["git", "-C", str(checkout), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    name = result.stdout.strip() if result.returncode == 0 else "unknown"
    return f"checkout at commit {name}, written {made:%Y-%m-%d %H:%M} UTC"


# ----------------------------------------------------------------------------
# Mismatch record
# ----------------------------------------------------------------------------

def mismatch(arguments):
    config_path = Path(arguments.config)
    config = tomllib.loads(config_path.read_text())
    rows = mismatch_rows(config)
    if arguments.benches:
        rows = [row for row in rows if row["figure"].split(".")[0] in arguments.benches]
        if not rows:
            raise MeasurementError("no mismatch row reads the listed benches")
    drawn = drawn_cells(config)
    benches = sorted({row["figure"].split(".")[0] for row in rows})
    replaced = substitutes(arguments.substitute)
    build = Path("build")
    build.mkdir(exist_ok=True)

    results = {}
    started = datetime.now(timezone.utc)
    with open(build / "mismatch.log", "a" if arguments.from_runs else "w") as log:
        for bench in benches:
            run_config, run_bench_name = replaced.get(bench, (config_path, bench))
            run_name = tomllib.loads(run_config.read_text()).get("name", run_config.stem)
            folder = build / "signoff" / f"{run_name}.sim.{run_bench_name}" / "spec"
            if arguments.from_runs:
                deck = folder / run_bench_name / "tt_sample_1" / "run.sp"
                if not deck.is_file():
                    raise MeasurementError(f"no earlier run of {run_bench_name} in {folder}")
                made = datetime.fromtimestamp(deck.stat().st_mtime, timezone.utc)
                started = min(started, made)
            else:
                run_bench(run_config, run_bench_name, "tt", arguments.samples, log)
            results[bench] = sample_figures(folder, run_bench_name, "tt", arguments.samples)

    lines = [
        "Mismatch at typical",
        "===================",
        "",
        "Generated by ``make mismatch`` (tools/bridgeadc/records.py). Do not edit.",
        "",
        f"Run of commit {commit()} started on {started:%Y-%m-%d %H:%M} UTC:",
        f"{arguments.samples} samples of each block bench at tt with signoff's fixed seeds "
        "(``signoff sim ... --samples``), on the netlists that the configuration names "
        "(extracted for a drawn cell, else the schematic).",
        "",
        "1 Figures",
        "---------",
        "",
        "The table gives each mismatch row of the configuration over all samples. A row "
        "judged on its sigma is met when the sigma is inside the limit. Every other row "
        "needs every sample inside the limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Netlist",
        "     - Limit",
        "     - Samples with a value",
        "     - Mean",
        "     - Sigma",
        "     - Worst (seed)",
        "     - Met",
    ]
    failures = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        samples = [(seed, figures[figure]) for _, seed, figures in results[bench]
                   if figure in figures]
        missing = [seed for _, seed, figures in results[bench] if figure not in figures]
        stats = summary([value for _, value in samples]) if samples else None
        if stats is None:
            met = "no"
            worst = "none"
        elif row.get("statistic") == "sigma":
            met = "yes" if stats["sigma"] <= row["max"] and not missing else "no"
            worst_seed, worst_value = max(samples, key=lambda item: abs(item[1] - stats["mean"]))
            worst = f"{worst_value:.4g} ({worst_seed})"
        else:
            worst_seed, worst_value = worst_sample(samples, row)
            worst = f"{worst_value:.4g} ({worst_seed})"
            bad = misses(samples, row)
            met = "yes" if not bad and not missing else "no"
            failures += [(row["name"], seed, f"{value:.4g}") for seed, value in bad]
        failures += [(row["name"], seed, "no value (run failed)") for seed in missing]
        limit = ("sigma " if row.get("statistic") == "sigma" else "") + limit_text(row)
        netlist = "extracted" if row.get("cell") in drawn else "schematic"
        if bench in replaced:
            netlist += f", {replaced[bench][1]} bench of {replaced[bench][0].name}"
        lines += [
            f"   * - {row['name']}",
            f"     - {netlist}",
            f"     - {limit} {row.get('unit', '')}".rstrip(),
            f"     - {len(samples)} of {len(results[bench])}",
            f"     - {stats['mean']:.4g}" if stats else "     - ",
            f"     - {stats['sigma']:.4g}" if stats else "     - ",
            f"     - {worst}",
            f"     - {met}",
        ]

    lines += ["", "2 Failing samples", "-----------------", ""]
    if failures:
        lines += ["Each sample outside its row's limit, or without a value, is kept here.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Seed", "     - Value"]
        for row_name, seed, value in failures:
            lines += [f"   * - {row_name}", f"     - {seed}", f"     - {value}"]
    else:
        lines += ["No sample fell outside its row's limit."]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"mismatch: {len(rows)} rows, {len(failures)} failing samples, written to {arguments.out}")
    return 0


# ----------------------------------------------------------------------------
# Crossing record
# ----------------------------------------------------------------------------

def crossings(arguments):
    config_path = Path(arguments.config)
    config = tomllib.loads(config_path.read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = arguments.benches
    if not corners or not benches:
        raise MeasurementError(f"{config_path} names no corner or no bench")
    described = {corner["name"]: corner for corner in config["corner"]}

    # Each run writes a folder of its own, so the runs can share the cores.
    # The log and the record keep the bench and corner order.
    pairs = [(bench, corner) for bench in benches for corner in corners]
    logs = [io.StringIO() for _ in pairs]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(
            lambda index: run_bench(config_path, *pairs[index], 0, logs[index],
                                    Path("build") / "crossings" / "-".join(pairs[index])),
            range(len(pairs))))
    (Path("build") / "crossings.log").write_text("".join(log.getvalue() for log in logs))

    found = []
    for (bench, corner), result in zip(pairs, results):
        rows = read_rows(result.stdout)
        if not rows:
            last = (result.stdout + result.stderr).strip().splitlines()
            found.append((bench, corner, None, last[-1] if last else "no output"))
        for row in rows:
            found.append((bench, corner, row, None))

    lines = [
        "Crossings of the operating ranges",
        "=================================",
        "",
        "Generated by ``make crossings`` (tools/bridgeadc/records.py). Do not edit.",
        "",
        f"Run of commit {commit()} on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC: "
        f"each listed block bench once at each corner of {config_path} "
        "(``signoff sim CONFIG BENCH --corner NAME``), with the statuses that signoff printed.",
        "",
        "1 Corners",
        "---------",
        "",
        "The crossings are the combinations of the specification's ranges that the four "
        "sign-off corners do not hold.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for name in corners:
        corner = described[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']:g}",
                  f"     - {corner['temp']:g}", f"     - {corner.get('res', 'typical')}"]
    lines += ["", "2 Figures", "---------", "",
              "Each row of the block benches at each crossing follows.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Corner", "     - Row", "     - Value", "     - Limit",
              "     - Status"]
    missed = 0
    for bench, corner, row, reason in found:
        if row is None:
            missed += 1
            lines += [f"   * - {bench}", f"     - {corner}", "     - (no row)", "     - ",
                      "     - ", f"     - did not run: {reason}"]
            continue
        if not row["status"].startswith("met"):
            missed += 1
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {row['row']}",
                  f"     - {row['value']} {row['unit']}".rstrip(), f"     - {row['limit']}",
                  f"     - {row['status']}"]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(found)} results, {missed} missed or not run, written to {arguments.out}")
    return 0


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

# Levels of the SNDR sweep in dBFS, finer towards full scale where the
# loop overloads
SWEEP_LEVELS = [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -16.0, -12.0] + \
               [-10.0 + 0.5 * step for step in range(21)]

# Levels about the nominal peak at which each mismatch seed is run
SEED_STEPS = [-1.5, -1.0, -0.5, 0.0, 0.5, 1.0]

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def offsets(step):
    """Bridge offsets over the array's range, with -0.4, 0 and +0.4 V among them."""
    count = round(0.4 / step)
    if count < 1 or abs(count * step - 0.4) > 1e-9:
        raise MeasurementError(f"offset step {step} V does not divide 0.4 V")
    return [round(index * step, 6) for index in range(-count, count + 1)]


def peak_figures(model, modulator, results, code, measure):
    """The sndr bench's peak figures over the levels that ran: the power
    mean of the best level's run and its repeats with other noise seeds."""
    if not results:
        raise MeasurementError("no level has an SNDR")
    return model.sndr_figures(results, model.peak_repeats(modulator, results, code, measure))


def tones(modulator, levels, code, measure):
    """Figures of each level that ran, and the reason of each that failed."""
    results, failures = {}, {}
    for level in levels:
        try:
            results[level] = modulator.tone(level, code, measure)
        except MeasurementError as error:
            failures[level] = str(error)
    return results, failures


def corner_parameters(config_path, corner, from_runs, log):
    """Parameters that the sndr bench characterised at the corner, and
    their file. Without from_runs the bench is run first."""
    config = tomllib.loads(Path(config_path).read_text())
    name = config.get("name", Path(config_path).stem)
    folder = Path("build") / "signoff" / f"{name}.sim.sndr" / "spec" / "sndr" / corner
    started = datetime.now(timezone.utc).timestamp()
    if not from_runs:
        # The exit status of signoff sim follows the rows as well as the
        # run, so the bench counts as run when it leaves new parameters.
        run_bench(config_path, "sndr", corner, 0, log)
    found = sorted(folder.rglob("parameters.json"))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} parameter files in {folder}, one expected")
    if not from_runs and found[0].stat().st_mtime < started:
        raise MeasurementError(f"the sndr bench at {corner} wrote no new parameters ({log.name})")
    return json.loads(found[0].read_text()), found[0]


def run_stamp(source):
    return f"Run of commit {commit()} on {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, source {source}"


def list_table(introduction, headings, rows):
    lines = [introduction, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def heading(text, rule="-"):
    return [text, rule * len(text), ""]


def model_log(name):
    build = Path("build")
    build.mkdir(exist_ok=True)
    return open(build / f"{name}.log", "w")


def sndr_sweep(arguments):
    from bridgeadc import model
    from bridgeadc.spectrum import measure

    limit = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}["sndr"]["min"]
    stamp = run_stamp("model")
    peaks, sweep, runner = [], [], None
    with model_log("sndr_sweep") as log:
        for corner in arguments.corners:
            parameters, source = corner_parameters(arguments.config, corner, arguments.from_runs, log)
            modulator = model.Model(parameters, Path("build").resolve() / "records" / "sndr_sweep" / corner,
                                    runner=runner)
            runner = modulator.runner
            code = modulator.calibrate(0.0)
            results, failures = tones(modulator, SWEEP_LEVELS, code, measure)
            peak = peak_figures(model, modulator, results, code, measure)
            best = peak["peak_amplitude_dbfs"]
            peaks.append([corner, f"{peak['peak_sndr_db']:.2f}", f"{best:+.1f}", f"{peak['sfdr_db']:.2f}",
                          f"{peak['best_single_sndr_db']:.2f}", str(code),
                          "yes" if peak["peak_sndr_db"] >= limit else "no", str(source)])
            for level in SWEEP_LEVELS:
                if level in failures:
                    sweep.append([corner, f"{level:+.1f}", "", "", "", "", "", "",
                                  f"failed: {failures[level]}"])
                    continue
                result, swing = results[level]
                sweep.append([corner, f"{level:+.1f}", f"{result.sndr_db:.2f}", f"{result.sfdr_db:.2f}",
                              f"{result.enob:.2f}", f"{swing['x1_peak']:.3f}", f"{swing['x2_peak']:.3f}",
                              f"{swing['beyond_table']:.0f}", "ok"])

            # Bits of the best level for the datasheet's spectrum
            bits, _ = modulator.run("peak", model.TONE_LEAD_IN + model.TONE_SAMPLES,
                                    amplitude=10 ** (best / 20), frequency=model.TONE_FREQUENCY,
                                    code=code, enable=True)
            text = "".join(str(bit) for bit in bits[model.TONE_LEAD_IN:])
            (modulator.folder / "peak.txt").write_text(f"{stamp}, {corner}, {best:+.2f} dBFS\n{text}\n")

    lines = ["SNDR against input amplitude", "============================", "",
             "Generated by ``make sndr-sweep`` (tools/bridgeadc/records.py). Do not edit.", "",
             f"{stamp}: the modulator's model with each corner's parameters from "
             "``signoff sim signoff/modulator.toml sndr --corner NAME``, the offset code that the "
             "calibration logic picks on the model for a zero bridge offset, and a "
             f"{model.TONE_FREQUENCY:g} Hz tone over {model.TONE_SAMPLES} samples at "
             f"{model.SAMPLE_RATE / 1e6:g} MHz after {model.TONE_LEAD_IN} cycles of lead-in. "
             f"SNDR, SFDR and ENOB are taken in the {model.BAND / 1e3:g} kHz band with a Hann window. "
             "The OTA noise is an estimate from .noise. 0 dBFS is a 1 V differential peak.", ""]
    lines += heading("1 Peak")
    lines += list_table("The peak of each corner is taken as the sndr bench takes it. The best level "
                        "of the sweep is run again with four other noise seeds, the peak SNDR is the "
                        "power mean of the five runs and the SFDR the lowest of them. Each is held "
                        f"against the specification's {limit:g} dB.",
                        ["Corner", "Peak SNDR (dB)", "At (dBFS)", "SFDR there (dB)",
                         "Sweep run there (dB)", "Code", "Met", "Parameters"], peaks)
    lines += heading("2 Sweep")
    lines += list_table("Every level of the sweep follows, failed runs included. An integrator "
                        "output is clipped at its OTA's characterised output range, the end of the "
                        "gain table, and the count of clipped steps is given.",
                        ["Corner", "Input (dBFS)", "SNDR (dB)", "SFDR (dB)", "ENOB (bits)",
                         "Largest x1 (V)", "Largest x2 (V)", "Clipped steps",
                         "Status"], sweep)
    Path(arguments.out).write_text("\n".join(lines))
    failed = sum(1 for row in sweep if row[-1] != "ok")
    print(f"sndr-sweep: {len(sweep)} levels, {failed} failed, written to {arguments.out}")
    return 0


def transistor_calibration(values_path):
    """Residual and untrimmed offset of the calibration rows of a sign-off
    run, by corner and offset."""
    points = {}
    for row in read_values(values_path):
        kind = {"calibration": "residual", "calibration_typical": "residual",
                "untrimmed": "untrimmed", "untrimmed_typical": "untrimmed"}.get(row["row"])
        if kind is None:
            continue
        corner, parameters, sample = split_where(row["where"])
        if sample is None:
            key = (corner, parameters["offset"])
            points.setdefault(key, {"netlist": row["netlist"]})[kind] = row["value"]
    return points


def cal_sweep(arguments):
    from bridgeadc import model

    limit = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}["calibration"]["max"]
    stamp = run_stamp("model")
    worst, sweep, model_points, runner = [], [], {}, None
    with model_log("cal_sweep") as log:
        for corner in arguments.corners:
            parameters, source = corner_parameters(arguments.config, corner, arguments.from_runs, log)
            modulator = model.Model(parameters, Path("build").resolve() / "records" / "cal_sweep" / corner,
                                    runner=runner)
            runner = modulator.runner
            residuals = []
            for offset in offsets(arguments.step):
                try:
                    bits, figures = modulator.run("calibration", CALIBRATION_CYCLES,
                                                  offset=offset, calibrate=True)
                    if figures.get("done") != 1:
                        raise MeasurementError("the search did not finish")
                    untrimmed, residual = calibration_figures(bits)
                except MeasurementError as error:
                    sweep.append([corner, f"{offset:+.3f}", "", "", "", f"failed: {error}"])
                    residuals.append((offset, math.inf))
                    continue
                residuals.append((offset, residual))
                model_points[corner, offset] = (untrimmed, residual)
                sweep.append([corner, f"{offset:+.3f}", f"{untrimmed:.1f}", f"{residual:.1f}",
                              str(int(figures["code"])), "ok" if residual <= limit else "missed"])
            offset, residual = max(residuals, key=lambda item: item[1])
            worst.append([corner, f"{residual:.1f}", f"{offset:+.3f}",
                          "yes" if residual <= limit else "no", str(source)])

    lines = ["Calibration against bridge offset", "=================================", "",
             "Generated by ``make cal-sweep`` (tools/bridgeadc/records.py). Do not edit.", "",
             f"{stamp}: the modulator's model with the calibration logic (rtl/cal_ctrl.sv) at each "
             "corner, each with its own parameters from "
             "``signoff sim signoff/modulator.toml sndr --corner NAME``. The untrimmed offset and "
             "the residual are read in the transistor bench's windows (32 lead-in, 32 untrimmed, "
             f"144 search and 64 read-out cycles). Bridge offsets run in {arguments.step * 1e3:g} mV "
             "steps.", ""]
    lines += heading("1 Worst residual")
    lines += list_table(f"The worst residual of each corner is held against the specification's "
                        f"{limit:g} mV.", ["Corner", "Worst residual (mV)", "At offset (V)", "Met",
                                           "Parameters"], worst)
    lines += heading("2 Transistors")
    values = Path(arguments.values)
    if values.is_file():
        points = transistor_calibration(values)
        order = {corner: index for index, corner in enumerate(CORNER_ORDER)}
        rows = []
        for corner, offset in sorted(points, key=lambda key: (order.get(key[0], len(order)), key[1])):
            point = points[corner, offset]
            untrimmed, residual = model_points.get((corner, round(offset, 6)), (math.nan, math.nan))
            rows.append([corner, f"{offset:+.3f}", f"{point.get('untrimmed', math.nan):.1f}",
                         f"{point.get('residual', math.nan):.1f}", point["netlist"],
                         f"{untrimmed:.1f}", f"{residual:.1f}"])
        lines += list_table(f"The calibration rows of the sign-off run ({values_run(values)}) "
                            "give these transistor points, beside the model's at the same offset.",
                            ["Corner", "Bridge offset (V)", "Untrimmed, transistors (mV)",
                             "Residual, transistors (mV)", "Netlist", "Untrimmed, model (mV)",
                             "Residual, model (mV)"], rows)
    else:
        lines += ["No sign-off run's values table was available, so the transistor points are "
                  "not given here.", ""]
    lines += heading("3 Sweep")
    lines += list_table("Every point of the sweep follows, failed runs included.",
                        ["Corner", "Bridge offset (V)", "Untrimmed (mV)", "Residual (mV)",
                         "Final code", "Status"], sweep)
    Path(arguments.out).write_text("\n".join(lines))
    missed = sum(1 for row in sweep if row[-1] != "ok")
    print(f"cal-sweep: {len(sweep)} points, {missed} missed or failed, written to {arguments.out}")
    return 0


# Comparator mismatch samples that the model's seeds take in turn. One
# sample of the comparator bench costs about a CPU-minute, so 40 would
# take over 40 CPU-minutes, and 16 keep the runs near 17.
COMPARATOR_SAMPLES = 16


def comparator_sample(seed, samples):
    """Comparator sample that a model seed takes, both counted from 1.
    Seed k takes sample k, and after the last sample the seeds start
    again at the first."""
    if seed < 1 or samples < 1:
        raise MeasurementError(f"no comparator sample for seed {seed} of {samples} samples")
    return (seed - 1) % samples + 1


def comparator_offsets(config_path, samples, from_runs, log):
    """Offset in V of each mismatch sample of the comparator bench at tt,
    by sample number (None where a sample has none), and the CPU-s of the
    run. Without from_runs the bench is run first, on two cores."""
    config = tomllib.loads(Path(config_path).read_text())
    name = config.get("name", Path(config_path).stem)
    folder = Path("build") / "signoff" / f"{name}.sim.comparator" / "spec"
    started = datetime.now(timezone.utc).timestamp()
    seconds = None
    if not from_runs:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        command = ["signoff", "sim", str(config_path), "comparator", "--corner", "tt",
                   "--samples", str(samples), "-j", "2"]
        result = subprocess.run(command, capture_output=True, text=True)
        log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
        log.flush()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # The exit status of signoff sim follows the rows as well as the runs,
    # so each sample counts as run when its deck is new.
    offsets = {}
    for index, _, figures in sample_figures(folder, "comparator", "tt", samples):
        deck = folder / "comparator" / f"tt_sample_{index}" / "run.sp"
        if not from_runs and deck.stat().st_mtime < started:
            raise MeasurementError(f"comparator sample {index} was not run again ({log.name})")
        value = figures.get("offset_mv")
        offsets[index] = value * 1e-3 if value is not None and math.isfinite(value) else None
    return offsets, seconds


def seed_row(seed):
    if seed["error"] is not None:
        return [str(seed["seed"]), str(seed["sample"]), seed["offset"], "", "", "", "",
                f"failed: {seed['error']}"]
    return [str(seed["seed"]), str(seed["sample"]), seed["offset"], f"{seed['peak']:.2f}",
            f"{seed['mean']:.5f}", f"{seed['best']:+.1f}", str(seed["code"]), "ok"]


def mismatch_model(arguments):
    from bridgeadc import model
    from bridgeadc.spectrum import measure

    stamp = run_stamp("model")
    samples = arguments.comparator_samples
    seeds = []
    with model_log("mismatch_model") as log:
        parameters, source = corner_parameters(arguments.config, "tt", arguments.from_runs, log)
        offsets, comparator_seconds = comparator_offsets(arguments.config, samples, arguments.from_runs, log)
        folder = Path("build").resolve() / "records" / "mismatch_model"
        nominal = model.Model(parameters, folder / "nominal")
        code = nominal.calibrate(0.0)
        results, _ = tones(nominal, [level for level in SWEEP_LEVELS if level >= -12], code, measure)
        if not results:
            raise MeasurementError("no level of the nominal model has an SNDR")
        centre = max(results, key=lambda level: results[level][0].sndr_db)
        levels = [centre + step for step in SEED_STEPS]
        nominal_mean = nominal.transfer_mean(0.0)

        for number in range(1, arguments.seeds + 1):
            seed = {"seed": number, "sample": comparator_sample(number, samples), "offset": "",
                    "error": None}
            offset = offsets[seed["sample"]]
            if offset is None:
                seed["error"] = f"comparator sample {seed['sample']} printed no offset_mv"
                seeds.append(seed)
                continue
            seed["offset"] = f"{offset * 1e3:+.3f}"
            drawn = copy.deepcopy(parameters)
            drawn["comparator"]["offset"] = offset
            try:
                sample = model.Model(drawn, folder / f"seed_{number}", mismatch_seed=number,
                                     runner=nominal.runner)
                chosen = sample.calibrate(0.0)
                results, _ = tones(sample, levels, chosen, measure)
                peak = peak_figures(model, sample, results, chosen, measure)
                mean = sample.transfer_mean(0.0)
            except MeasurementError as error:
                seed["error"] = str(error)
                seeds.append(seed)
                continue
            seed.update(peak=peak["peak_sndr_db"], best=peak["peak_amplitude_dbfs"], mean=mean, code=chosen)
            seeds.append(seed)

    done = [seed for seed in seeds if seed["error"] is None]
    peaks = [seed["peak"] for seed in done]
    means = [seed["mean"] for seed in done]
    drawn_offsets = [value * 1e3 for value in offsets.values() if value is not None]
    rows = []
    for name, values, unit, count in (("Peak SNDR", peaks, "dB", f"of {len(seeds)} seeds"),
                                      ("sinc2 mean at 0 V", means, "", f"of {len(seeds)} seeds"),
                                      ("Comparator offset", drawn_offsets, "mV", f"of {samples} samples")):
        if not values:
            rows.append([name, f"0 {count}", "", "", "", "", unit])
            continue
        stats = summary(values)
        rows.append([name, f"{stats['count']} {count}", f"{stats['mean']:.4g}",
                     f"{stats['sigma']:.4g}", f"{stats['least']:.4g}", f"{stats['greatest']:.4g}", unit])
    limit = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}["sndr"]["min"]
    under = sum(1 for peak in peaks if peak < limit)

    command = f"``signoff sim signoff/modulator.toml comparator --corner tt --samples {samples}``"
    if arguments.seeds > samples:
        reuse = (f"Seeds {samples + 1} to {arguments.seeds} take the samples again in the same order "
                 f"(seed k takes sample k - {samples} and so on), since a sample of the comparator "
                 "bench costs about a CPU-minute and 40 of them would take the record over 40 CPU-minutes.")
    else:
        reuse = "Every seed has a sample of its own."
    cost = (f"The comparator runs took {comparator_seconds:.0f} CPU-s." if comparator_seconds is not None
            else "The comparator samples were read from an earlier run of that command.")
    lines = ["Model mismatch at typical", "=========================", "",
             "Generated by ``make mismatch-model`` (tools/bridgeadc/records.py). Do not edit.", "",
             f"{stamp}: the modulator's model at tt with its parameters from "
             f"``signoff sim signoff/modulator.toml sndr --corner tt`` ({source}), drawn with "
             f"{arguments.seeds} mismatch seeds and the same noise seeds for each. Each seed draws "
             "every unit capacitor with the relative sigma of the kit's cap_cmim mismatch model, "
             "1 % over the square root of the unit's area in square micrometres. Its comparator "
             f"offset comes from a block simulation: seed k takes the offset_mv of mismatch sample "
             f"k of {command}, in place of the nominal characterised offset. {reuse} {cost} "
             "Each seed is calibrated on the model at zero bridge offset. Its peak SNDR is taken as "
             "the sndr bench takes it (the power mean of five noise seeds at the best level) over "
             f"the levels {', '.join(f'{level:+.1f}' for level in levels)} dBFS about the nominal "
             f"peak at {centre:+.1f} dBFS. Its sinc2 mean is taken over the transfer bench's 128 "
             "cycles at zero input with the offset array disabled.", ""]
    lines += heading("1 Summary")
    lines += list_table("The table gives each figure over the seeds that have a value, and the "
                        "comparator offset over its samples.",
                        ["Figure", "Count", "Mean", "Sigma", "Least", "Greatest", "Unit"], rows)
    moved = sum(1 for mean in means if mean != nominal_mean)
    lines += [f"{under} of {len(peaks)} seeds with a peak fall under the specification's {limit:g} dB, "
              "a row that is held at ss_hot.", "",
              f"{moved} of {len(means)} seeds give a sinc2 mean at 0 V other than the nominal model's "
              f"{nominal_mean:.5f}. The model draws no OTA offset, so the comparator's offset is the "
              "only one in these seeds, and the loop shapes it away from DC.", ""]
    lines += heading("2 Seeds")
    lines += list_table("Every seed follows, failed runs included.",
                        ["Seed", "Comparator sample", "Comparator offset (mV)", "Peak SNDR (dB)",
                         "sinc2 mean at 0 V", "Peak at (dBFS)", "Code", "Status"],
                        [seed_row(seed) for seed in seeds])
    Path(arguments.out).write_text("\n".join(lines))
    failed = len(seeds) - len(done)
    print(f"mismatch-model: {len(seeds)} seeds, {failed} failed, written to {arguments.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("mismatch")
    sweep.add_argument("config")
    sweep.add_argument("--samples", type=int, default=40)
    sweep.add_argument("--benches", nargs="+")
    sweep.add_argument("--substitute", nargs="+", metavar="BENCH=CONFIG:BENCH",
                       help="take a bench's samples on another configuration's bench")
    sweep.add_argument("--from-runs", action="store_true",
                       help="read the samples that the last signoff sim runs left in build/")
    sweep.add_argument("--out", default="doc/mismatch.rst")
    sweep.set_defaults(run=mismatch)
    cross = commands.add_parser("crossings")
    cross.add_argument("config")
    cross.add_argument("--benches", nargs="+", required=True)
    cross.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                       help="signoff sim runs at once")
    cross.add_argument("--out", default="doc/crossings.rst")
    cross.set_defaults(run=crossings)

    # Model sweeps, each on the parameters of the sndr bench at its corners
    for name, run, corners, out in (
            ("sndr-sweep", sndr_sweep, ["tt", "ss_hot"], "doc/sndr_sweep.rst"),
            ("cal-sweep", cal_sweep, CORNER_ORDER, "doc/cal_sweep.rst"),
            ("mismatch-model", mismatch_model, ["tt"], "doc/mismatch_model.rst")):
        model_sweep = commands.add_parser(name)
        model_sweep.add_argument("config")
        model_sweep.add_argument("--corners", nargs="+", default=corners)
        model_sweep.add_argument("--from-runs", action="store_true",
                                 help="read the parameters that the last sndr runs left in build/")
        model_sweep.add_argument("--out", default=out)
        model_sweep.set_defaults(run=run)
        if name == "cal-sweep":
            model_sweep.add_argument("--step", type=float, default=0.005, help="offset step in V")
            model_sweep.add_argument("--values", default="build/signoff/modulator/spec/values.csv",
                                     help="spec/values.csv of a sign-off run, for the transistor points")
        if name == "mismatch-model":
            model_sweep.add_argument("--seeds", type=int, default=40)
            model_sweep.add_argument("--comparator-samples", type=int, default=COMPARATOR_SAMPLES,
                                     help="comparator mismatch samples, reused in order by the seeds")

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (MeasurementError, OSError, KeyError, ValueError, ImportError,
            tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
