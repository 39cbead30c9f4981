# ============================================================================
# model.py    Build and runs of the real-number modulator model
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .bitstream import MeasurementError, sinc2_mean
from .characterise import ROOT, characterise, summary, unit_sigmas
from .windows import CALIBRATION_LEAD_IN, SEARCH, TRANSFER_COUNT, TRANSFER_LEAD_IN, UNTRIMMED

SOURCES = [ROOT / "model" / "modulator_model.sv", ROOT / "model" / "model_bench.sv",
           ROOT / "rtl" / "cal_ctrl.sv"]

CLOCK_PERIOD = 390.625e-9
SAMPLE_RATE  = 1.0 / CLOCK_PERIOD

# Calibration as on the transistors, ended 8 cycles after the search
CALIBRATION_CYCLES = CALIBRATION_LEAD_IN + UNTRIMMED + SEARCH + 8

# Tone records of 2^17 samples after a lead-in that lets the loop settle.
# The tone has the odd number of cycles nearest to 1 kHz (51, 996.1 Hz),
# so that it sits on a bin and no sample value repeats within the record.
TONE_SAMPLES   = 1 << 17
TONE_LEAD_IN   = 1024
BAND           = 10e3


def odd_cycles(count, frequency):
    nearest = round(frequency * count * CLOCK_PERIOD)
    if nearest % 2 == 0:
        nearest += 1 if frequency * count * CLOCK_PERIOD >= nearest else -1
    return nearest


TONE_FREQUENCY = odd_cycles(TONE_SAMPLES, 1000.0) / (TONE_SAMPLES * CLOCK_PERIOD)

# Amplitude sweep in dBFS (0 dBFS is a 1 V differential peak), then a
# finer one about the best point
COARSE_LEVELS = [-40.0, -30.0, -20.0, -16.0, -12.0] + [-10.0 + step for step in range(10)]
FINE_STEP     = 0.25
REPEAT_SEEDS  = (2, 3, 4, 5)


# ----------------------------------------------------------------------------
# Build and parameters
# ----------------------------------------------------------------------------

def build(folder, simulator="verilator"):
    """Compile the model, its bench and cal_ctrl into folder. Returns the
    command that runs it. Verilator takes about 12 CPU-s to build and runs
    65536 cycles in 0.2 s; Icarus builds at once and takes 27 s for the
    same run, so it serves the short runs."""
    folder = Path(folder)
    if simulator == "verilator":
        objects = folder / "verilator"
        command = ["verilator", "--binary", "--timing", "-O3", "--build-jobs", "1", "-Wno-fatal",
                   "--top-module", "model_bench", "-Mdir", str(objects), "-o", "model_bench",
                   *map(str, SOURCES)]
        program = objects / "model_bench"
        runner = [str(program)]
    elif simulator == "icarus":
        program = folder / "model_bench.vvp"
        command = ["iverilog", "-g2012", "-s", "model_bench", "-o", str(program), *map(str, SOURCES)]
        runner = ["vvp", "-n", str(program)]
    else:
        raise MeasurementError(f"unknown simulator {simulator}")
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not program.is_file():
        raise MeasurementError(f"the model did not build with {simulator} (see {folder / 'build.log'})")
    return runner


def parameter_lines(parameters, noise_seed=1, mismatch_seed=0, noise=True):
    """The model's parameter file as text."""
    capacitors, sides = parameters["capacitors"], parameters["capacitor_sides"]
    noise_figures, steps = parameters["ota1_noise"], parameters["steps"]
    comparator = parameters["comparator"]
    unit_sigma, array_sigma = unit_sigmas(parameters)
    ci, cp = capacitors["ci"], noise_figures["cp"]
    values = [
        ("vref",                  1.0),
        ("period",                CLOCK_PERIOD),
        ("temperature",           parameters["corner"]["temp"] + 273.15),
        ("noise_on",              1.0 if noise else 0.0),
        ("cs",                    capacitors["cs"]),
        ("cd",                    capacitors["cd"]),
        ("ci",                    ci),
        ("ca_unit",               capacitors["ca_unit"]),
        ("cp",                    cp),
        ("cs2",                   capacitors["cs2"]),
        ("cd2",                   capacitors["cd2"]),
        ("ci2",                   capacitors["ci2"]),
        ("cs_units",              sides["cs_p"]["units"]),
        ("cd_units",              sides["cd_p"]["units"]),
        ("ci_units",              sides["ci_p"]["units"]),
        ("unit_sigma",            unit_sigma),
        ("ca_unit_sigma",         array_sigma),
        ("ota1_white",            noise_figures["white"]),
        ("ota1_flicker",          noise_figures["flicker"]),
        ("ota1_slew",             steps["x1"]["slew"]),
        ("ota1_tau",              steps["x1"]["tau"]),
        ("ota1_delay",            steps["x1"]["delay"]),
        ("ota2_slew",             steps["x2"]["slew"]),
        ("ota2_tau",              steps["x2"]["tau"]),
        ("ota2_delay",            steps["x2"]["delay"]),
        ("phase1_time",           steps["phase1_time"]),
        ("phase2_time",           steps["phase2_time"]),
        ("ota1_output_c",         ci * cp / (ci + cp)),
        ("comparator_offset",     comparator["offset"]),
        ("comparator_hysteresis", comparator["hysteresis"]),
        ("noise_seed",            noise_seed),
        ("mismatch_seed",         mismatch_seed),
    ]
    lines = [f"{name:<22} {value:.12e}" for name, value in values]
    for ota in ("ota1", "ota2"):
        lines += [f"{ota}_point {output:.12e} {needed:.12e}"
                  for output, needed in zip(parameters[ota]["output"], parameters[ota]["input"])]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_summary(path):
    if not path.is_file():
        raise MeasurementError(f"the model wrote no summary {path}")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            figures[words[0]] = float(words[1])
    return figures


def run(runner, parameter_file, folder, name, cycles, amplitude=0.0, frequency=1000.0,
        offset=0.0, calibrate=False, code=0, enable=False, noise_seed=None):
    """One model run; returns DOUT at every falling edge (0 or 1) and the
    run's summary."""
    folder = Path(folder)
    bits_path, summary_path = folder / f"{name}.bits", folder / f"{name}.summary"
    for path in (bits_path, summary_path):
        path.unlink(missing_ok=True)
    command = [*runner, f"+parameters={parameter_file}", f"+cycles={int(cycles)}",
               f"+bits={bits_path}", f"+summary={summary_path}", f"+amplitude={amplitude:.12e}",
               f"+frequency={frequency:.12e}", f"+offset={offset:.12e}",
               f"+calibrate={int(calibrate)}", f"+code={int(code)}", f"+enable={int(enable)}",
               f"+period={CLOCK_PERIOD * 1e9:.9f}", f"+lead_in={CALIBRATION_LEAD_IN}"]
    if noise_seed is not None:
        command.append(f"+noise_seed={int(noise_seed)}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    text = bits_path.read_text() if bits_path.is_file() else ""
    if len(text) != cycles or set(text) - {"0", "1"}:
        raise MeasurementError(f"model run {name}: {len(text)} bits written, {cycles} expected")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0"), read_summary(summary_path)


class Model:
    """The model built and parameterised in one folder."""

    def __init__(self, parameters, folder, noise_seed=1, mismatch_seed=0, noise=True, runner=None,
                 simulator="verilator"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = parameters
        self.parameter_file = self.folder / "model_parameters.txt"
        self.parameter_file.write_text(parameter_lines(parameters, noise_seed, mismatch_seed, noise))
        self.runner = runner or build(self.folder, simulator)

    def run(self, name, cycles, **settings):
        return run(self.runner, self.parameter_file, self.folder, name, cycles, **settings)

    def calibrate(self, offset=0.0):
        """Code that cal_ctrl picks on the model for a bridge offset."""
        _, figures = self.run("calibration", CALIBRATION_CYCLES, offset=offset, calibrate=True)
        if figures.get("done") != 1 or figures.get("enable") != 1:
            raise MeasurementError(f"the calibration on the model did not finish: {figures}")
        return int(figures["code"])

    def transfer_mean(self, vin):
        """sinc2 mean of the transfer bench's count window for a DC input,
        with the offset array disabled."""
        bits, _ = self.run("transfer", TRANSFER_LEAD_IN + TRANSFER_COUNT, offset=vin)
        return sinc2_mean(bits[TRANSFER_LEAD_IN:TRANSFER_LEAD_IN + TRANSFER_COUNT])

    def tone(self, level_dbfs, code, measure, noise_seed=None):
        amplitude = 10 ** (level_dbfs / 20)
        name = f"tone_{level_dbfs:+.2f}" + (f"_seed{noise_seed}" if noise_seed is not None else "")
        bits, figures = self.run(name, TONE_LEAD_IN + TONE_SAMPLES, amplitude=amplitude,
                                 frequency=TONE_FREQUENCY, code=code, enable=True, noise_seed=noise_seed)
        samples = 2.0 * bits[TONE_LEAD_IN:].astype(float) - 1.0
        return measure(samples, SAMPLE_RATE, TONE_FREQUENCY, BAND), figures


# ----------------------------------------------------------------------------
# SNDR sweep
# ----------------------------------------------------------------------------

def sndr_sweep(model, code, measure):
    """Figures at every level of the sweep, by level in dBFS."""
    results = {level: model.tone(level, code, measure) for level in COARSE_LEVELS}
    best = max(results, key=lambda level: results[level][0].sndr_db)
    for level in np.arange(best - 1.0, best + 1.0 + FINE_STEP / 2, FINE_STEP):
        level = round(float(level), 2)
        if level not in results and level < 0:
            results[level] = model.tone(level, code, measure)
    return results


def sndr_figures(results, repeats=()):
    """Figures at the level with the best SNDR. The best of many noisy
    estimates reads high, so the SNDR printed is the power mean over the
    sweep's run and the repeats at that level with other noise seeds, and
    the SFDR is the lowest of them."""
    best = max(results, key=lambda level: results[level][0].sndr_db)
    runs = [results[best]] + list(repeats)
    signal = np.mean([figures.signal_power for figures, _ in runs])
    noise = np.mean([figures.noise_power for figures, _ in runs])
    sndr = 10 * math.log10(signal / noise)
    return {
        "peak_sndr_db": sndr,
        "sfdr_db": min(figures.sfdr_db for figures, _ in runs),
        "peak_enob_bits": (sndr - 1.76) / 6.02,
        "peak_amplitude_dbfs": best,
        "best_single_sndr_db": results[best][0].sndr_db,
        "x1_peak_v": max(run_figures["x1_peak"] for _, run_figures in runs),
        "x2_peak_v": max(run_figures["x2_peak"] for _, run_figures in runs),
        "levels": len(results),
        "repeats": len(runs),
    }


def peak_repeats(model, results, code, measure):
    best = max(results, key=lambda level: results[level][0].sndr_db)
    return [model.tone(best, code, measure, noise_seed=seed) for seed in REPEAT_SEEDS]


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return Path(value)


def sndr_bench(header, netlist, folder, measure):
    """Characterise at the header's corner, calibrate on the model at zero
    bridge offset and sweep a 1 kHz tone. Returns the figures to print."""
    folder = Path(folder)
    parameters = characterise(header, netlist, folder / "characterisation")
    model = Model(parameters, folder / "model")
    code = model.calibrate(0.0)
    results = sndr_sweep(model, code, measure)
    figures = sndr_figures(results, peak_repeats(model, results, code, measure))
    figures["calibration_code"] = code
    figures.update(summary(parameters))

    lines = [f"{level:+7.2f} dBFS  SNDR {result.sndr_db:6.2f} dB  SFDR {result.sfdr_db:6.2f} dB"
             for level, (result, _) in sorted(results.items())]
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    return figures


# ----------------------------------------------------------------------------
# Agreement with the transfer bench
# ----------------------------------------------------------------------------

def deck_header(deck_text):
    """Lines of a signoff run deck before its cells: models, options, params."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".include cells.spice"):
            return "\n".join(lines[:index]) + "\n"
    raise MeasurementError("run.sp has no '.include cells.spice' line")


def model_difference(directory, vin, transistor_mean):
    """Model's sinc2 mean minus the transistors' for the transfer bench's
    input and windows, with the blocks characterised from the same run's
    header and cells."""
    directory = Path(directory)
    deck, cells = directory / "run.sp", directory / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasurementError(f"missing input {path}")
    folder = directory / "model"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(deck_header(deck.read_text()))
    parameters = characterise(header, cells, folder / "characterisation")
    model = Model(parameters, folder / "model", simulator="icarus")
    if not math.isfinite(vin):
        raise MeasurementError(f"input {vin} is not a number")
    return model.transfer_mean(vin) - transistor_mean


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def sndr_command():
    """The sndr bench: every figure printed as 'name = number'. Returns the
    exit status."""
    try:
        from .spectrum import measure

        figures = sndr_bench(environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
                             environment_path("SIGNOFF_DIR"), measure)
    except (MeasurementError, OSError, ImportError) as error:
        print(f"bridgeadc sndr: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def transfer_model_figures(directory, vin, transistor_mean):
    """model_difference for a nominal transfer run under signoff. A
    mismatch sample (SIGNOFF_SEED a number) runs no model, since no model
    row reads one. Nor does a run outside signoff (no SIGNOFF_CORNER),
    where no model row waits for the figure."""
    if not os.environ.get("SIGNOFF_CORNER") or os.environ.get("SIGNOFF_SEED"):
        return {}
    # A magnitude, as transfer.mean_error is, because the row holds it
    # under a lone maximum
    return {"model_difference": abs(model_difference(directory, vin, transistor_mean))}
