# ============================================================================
# datasheet_plots.py    Datasheet curves drawn from the records
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bridgeadc.bitstream import MeasurementError, read_columns  # noqa: E402
from bridgeadc.records import (  # noqa: E402
    read_list_tables,
    read_values,
    split_where,
    values_run,
)
from bridgeadc.figures import SOURCES  # noqa: E402
from bridgeadc.spectrum import power_spectrum  # noqa: E402

SIZE        = (5.0, 3.4)
DPI         = 110
LIMITS      = Path("signoff/modulator.limits.toml")
CORNERS     = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLE_RATE = 2.56e6
BAND        = 10e3

RUN = re.compile(r"^Run of (commit .+?) (?:started )?on (\d{4}-\d\d-\d\d)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def record(path):
    """Text, tables and run of a generated record."""
    text = Path(path).read_text()
    match = RUN.search(text)
    if not match:
        raise MeasurementError(f"{path} names no run")
    return text, read_list_tables(text), f"{match.group(1)}, {match.group(2)}"


def find_table(tables, headings):
    """The named columns, in the order given, of the first table that holds
    them all, or None."""
    for rows in tables:
        if rows and all(heading in rows[0] for heading in headings):
            places = [rows[0].index(heading) for heading in headings]
            return [[row[place] for place in places] for row in rows[1:]]
    return None


def table(tables, headings, path):
    rows = find_table(tables, headings)
    if rows is None:
        raise MeasurementError(f"{path} has no table with the columns {', '.join(headings)}")
    return rows


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def limit(row_name, bound):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row["name"] == row_name:
            return row[bound]
    raise MeasurementError(f"{LIMITS} has no row {row_name}")


def finish(figure, axes, title, source, path):
    axes.set_title(f"{title}\n{source}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def sndr_against_amplitude(sources, out):
    path = sources.sndr_sweep
    _, tables, run = record(path)
    rows = table(tables, ["Corner", "Input (dBFS)", "SNDR (dB)"], path)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(number(row[1]), number(row[2])) for row in rows if row[0] == corner]
        points = [(amplitude, sndr) for amplitude, sndr in points if sndr is not None]
        if points:
            amplitudes, sndrs = zip(*points)
            axes.plot(amplitudes, sndrs, marker=".", label=corner)
    if not axes.lines:
        raise MeasurementError(f"{path} holds no SNDR value")
    axes.axhline(limit("sndr", "min"), color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    finish(figure, axes, "SNDR against amplitude, model", run, out / "sndr_amplitude.png")


def spectrum_at_peak(sources, out):
    path = sources.sndr_sweep
    text, _, run = record(path)
    bits_file = Path(sources.peak_bits or f"build/records/sndr_sweep/{sources.peak_corner}/peak.txt")
    stamp, _, bits = bits_file.read_text().partition("\n")
    run_line, _, label = stamp.rpartition(f", {sources.peak_corner}, ")
    if not label or run_line not in text:
        raise MeasurementError(f"{bits_file} is not from the run of {path}")
    samples = 2.0 * (np.frombuffer(bits.strip().encode(), dtype=np.uint8) - ord("0")) - 1.0
    frequencies, power = power_spectrum(samples, SAMPLE_RATE, "hann")

    # A full-scale sine (1 V peak) has a mean square of 0.5
    figure, axes = plt.subplots(figsize=SIZE)
    floor = 1e-16
    axes.semilogx(frequencies[1:], 10 * np.log10(np.maximum(power[1:], floor) / 0.5), linewidth=0.5)
    axes.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS, Hann)")
    finish(figure, axes, f"Spectrum at the peak, {sources.peak_corner}, {label}, model", run,
           out / "spectrum_peak.png")


def residual_against_offset(sources, out):
    path = sources.cal_sweep
    _, tables, run = record(path)
    rows = table(tables, ["Corner", "Bridge offset (V)", "Untrimmed (mV)", "Residual (mV)"], path)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(number(row[1]), number(row[3])) for row in rows if row[0] == corner]
        points = [(offset, residual) for offset, residual in points if residual is not None]
        if points:
            offsets, residuals = zip(*points)
            axes.plot(np.array(offsets) * 1e3, residuals, linewidth=0.8, label=f"{corner}, model")
    if not axes.lines:
        raise MeasurementError(f"{path} holds no residual")

    # Transistor points beside the model, when the record has them
    headings = ["Corner", "Bridge offset (V)", "Untrimmed, transistors (mV)", "Residual, transistors (mV)"]
    transistor_rows = find_table(tables, headings)
    if transistor_rows:
        points = [(number(row[1]), number(row[3])) for row in transistor_rows]
        points = [point for point in points if None not in point]
        if points:
            offsets, residuals = zip(*points)
            axes.plot(np.array(offsets) * 1e3, residuals, "k*", label="transistors")
    axes.axhline(limit("calibration", "max"), color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("bridge offset (mV)")
    axes.set_ylabel("residual offset (mV)")
    finish(figure, axes, "Calibration residual against bridge offset", run, out / "cal_residual.png")


def transfer_error(sources, out):
    path = sources.values
    rows = [row for row in read_values(path) if row["row"] == "transfer"]
    if not rows:
        raise MeasurementError(f"{path} has no transfer row")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for row in rows:
            place, parameters, sample = split_where(row["where"])
            if place == corner and sample is None:
                points.append((parameters["vin"], row["value"]))
        if points:
            inputs, errors = zip(*sorted(points))
            axes.plot(inputs, errors, marker="o", label=corner)
    axes.axhline(limit("transfer", "max"), color="black", linestyle="--", linewidth=0.8)
    axes.axhline(limit("transfer_typical", "max"), color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("|sinc2 mean - vin/vref|")
    finish(figure, axes, f"Transfer error, {SOURCES['transfer']}",
           f"sign-off run, {values_run(path)}", out / "transfer_error.png")


def model_mismatch(sources, out):
    path = sources.mismatch_model
    _, tables, run = record(path)
    rows = table(tables, ["Seed", "Peak SNDR (dB)", "sinc2 mean at 0 V"], path)
    peaks = [value for value in (number(row[1]) for row in rows) if value is not None]
    means = [value for value in (number(row[2]) for row in rows) if value is not None]
    if not peaks or not means:
        raise MeasurementError(f"{path} holds no sample with a value")
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.hist(peaks, bins=12)
    left.set_xlabel("peak SNDR (dB)")
    left.set_ylabel("seeds")
    right.hist(np.array(means) * 1e3, bins=12)
    right.set_xlabel("sinc2 mean at zero input (x 1e-3)")
    right.grid(True, linewidth=0.3)
    finish(figure, left, f"Model mismatch, {len(peaks)} seeds at tt", run, out / "mismatch_model.png")


def transistor_mismatch(sources, out):
    # The record keeps each row's mean, sigma and worst sample, not every
    # sample, so the offset rows are drawn as sigma against limit.
    path = sources.mismatch
    _, tables, run = record(path)
    rows = [row for row in table(tables, ["Row", "Netlist", "Limit", "Samples with a value", "Mean", "Sigma"], path)
            if row[2].startswith("sigma")]
    names, sigmas, limits, counts = [], [], [], set()
    for row in rows:
        counts.add(row[3].split()[-1])
        sigma, bound = number(row[5]), re.search(r"at most (\S+)", row[2])
        if sigma is not None and bound:
            names.append(row[0].removesuffix("_offset"))
            sigmas.append(sigma)
            limits.append(float(bound.group(1)))
    if not names:
        raise MeasurementError(f"{path} has no row judged on its sigma")
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(names))
    axes.bar(positions - 0.2, sigmas, width=0.4, label="sigma")
    axes.bar(positions + 0.2, limits, width=0.4, label="limit", color="lightgrey")
    axes.set_xticks(positions, names)
    axes.set_ylabel("input offset sigma (mV)")
    finish(figure, axes, f"Block offsets, transistors, {'/'.join(sorted(counts))} seeds at tt", run,
           out / "mismatch_sigma.png")


def loop_gain(sources, out):
    folder = Path(sources.loop_run)
    columns = read_columns(folder / "loop.txt", required=("frequency", "ta_db", "ta_ph"))
    figure, gain = plt.subplots(figsize=SIZE)
    phase = gain.twinx()
    gain.semilogx(columns["frequency"], columns["ta_db"], label="gain")
    phase.semilogx(columns["frequency"], columns["ta_ph"], color="tab:orange")

    # The phase sits on the twin axes, so its legend entry is drawn on the gain axes
    gain.plot([], [], color="tab:orange", label="phase")
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)", color="tab:orange")
    finish(figure, gain, "OTA A loop gain with its integrator load, phase 1, extracted",
           sources.loop_label, out / "ota1_loop.png")


def integrator_step(sources, out):
    folder = Path(sources.step_run)
    columns = read_columns(folder / "step.txt", required=("time", "v(x1p)", "v(x1n)", "v(phi2)"))
    figure, axes = plt.subplots(figsize=SIZE)
    time = columns["time"] * 1e9
    axes.plot(time, columns["v(x1p)"] - columns["v(x1n)"], label="x1, differential")
    axes.plot(time, columns["v(phi2)"] / np.max(columns["v(phi2)"]), linewidth=0.6,
              label="phi2, scaled")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    finish(figure, axes, "First integrator full-reference steps, extracted",
           sources.step_label, out / "int1_step.png")


PLOTS = {
    "ota1_loop.png":       loop_gain,
    "int1_step.png":       integrator_step,
    "sndr_amplitude.png":  sndr_against_amplitude,
    "spectrum_peak.png":   spectrum_at_peak,
    "cal_residual.png":    residual_against_offset,
    "transfer_error.png":  transfer_error,
    "mismatch_model.png":  model_mismatch,
    "mismatch_sigma.png":  transistor_mismatch,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots")
    parser.add_argument("--sndr-sweep", default="doc/sndr_sweep.rst")
    parser.add_argument("--peak-corner", default="ss_hot")
    parser.add_argument("--peak-bits", help="bits of the peak that make sndr-sweep left in build/records")
    parser.add_argument("--cal-sweep", default="doc/cal_sweep.rst")
    parser.add_argument("--mismatch", default="doc/mismatch.rst")
    parser.add_argument("--mismatch-model", default="doc/mismatch_model.rst")
    parser.add_argument("--values", default="build/signoff/modulator/spec/values.csv",
                        help="spec/values.csv of a sign-off run")
    parser.add_argument("--loop-run", default="build/signoff/modulator.sim.ota1_loop/spec/ota1_loop/tt",
                        help="run folder of the ota1_loop bench")
    parser.add_argument("--loop-label", default="signoff sim of ota1_loop at tt")
    parser.add_argument("--step-run", default="build/signoff/modulator.sim.int1_step/spec/int1_step/tt",
                        help="run folder of the int1_step bench")
    parser.add_argument("--step-label", default="signoff sim of int1_step at tt")
    parser.add_argument("--out", default="doc/datasheet")
    sources = parser.parse_args(argv)
    out = Path(sources.out)
    out.mkdir(parents=True, exist_ok=True)

    missing = 0
    for name, plot in PLOTS.items():
        try:
            plot(sources, out)
            print(f"datasheet_plots: wrote {out / name}")
        except (MeasurementError, OSError, KeyError, ValueError) as error:
            missing += 1
            print(f"datasheet_plots: {name} not made: {error}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
