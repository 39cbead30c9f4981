# ============================================================================
# records.py    Mismatch and crossing records of the block benches
# ============================================================================

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bridgeadc.bitstream import MeasurementError  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED   = re.compile(r"^\.options?\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
ROW    = re.compile(r"^row (\w+), ([^:]+): (\S+) ?(\S*) \((.+?)\) at (\S+)")

# Whole-modulator benches stay out of the records: one of their runs costs
# as much as every block bench together.
WHOLE_MODULATOR = {"transfer", "calibration", "startup", "power", "stress"}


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

def run_bench(config, bench, corner, samples, log):
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", str(samples)]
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


def drawn_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    name = result.stdout.strip() or "unknown"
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
    name = config.get("name", config_path.stem)
    build = Path("build")
    build.mkdir(exist_ok=True)

    results = {}
    started = datetime.now(timezone.utc)
    with open(build / "mismatch.log", "a" if arguments.from_runs else "w") as log:
        for bench in benches:
            folder = build / "signoff" / f"{name}.sim.{bench}" / "spec"
            if arguments.from_runs:
                deck = folder / bench / "tt_sample_1" / "run.sp"
                if not deck.is_file():
                    raise MeasurementError(f"no earlier run of {bench} in {folder}")
                made = datetime.fromtimestamp(deck.stat().st_mtime, timezone.utc)
                started = min(started, made)
            else:
                run_bench(config_path, bench, "tt", arguments.samples, log)
            results[bench] = sample_figures(folder, bench, "tt", arguments.samples)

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

    found = []
    with open(Path("build") / "crossings.log", "w") as log:
        for bench in benches:
            for corner in corners:
                result = run_bench(config_path, bench, corner, 0, log)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("mismatch")
    sweep.add_argument("config")
    sweep.add_argument("--samples", type=int, default=40)
    sweep.add_argument("--benches", nargs="+")
    sweep.add_argument("--from-runs", action="store_true",
                       help="read the samples that the last signoff sim runs left in build/")
    sweep.add_argument("--out", default="doc/mismatch.rst")
    cross = commands.add_parser("crossings")
    cross.add_argument("config")
    cross.add_argument("--benches", nargs="+", required=True)
    cross.add_argument("--out", default="doc/crossings.rst")
    arguments = parser.parse_args(argv)
    try:
        return mismatch(arguments) if arguments.command == "mismatch" else crossings(arguments)
    except (MeasurementError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
