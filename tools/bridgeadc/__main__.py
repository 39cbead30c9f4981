# ============================================================================
# __main__.py    Figures of the transfer and calibration benches
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Run as "python3 tools/bridgeadc" without tools/ on the path
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bridgeadc.bitstream import (  # noqa: E402
    MeasurementError,
    falling_edges,
    op_fell_back,
    read_columns,
    sample_bits,
    sinc2_mean,
)
from bridgeadc.model import sndr_command, transfer_model_figures  # noqa: E402
from bridgeadc.offset import correction_per_code, step_figures  # noqa: E402
from bridgeadc.settling import settle_time, step_settling  # noqa: E402
from bridgeadc.stress import (  # noqa: E402
    flatten,
    over_supply,
    peak_terminal_voltages,
    read_raw,
    read_subcircuits,
    top_instance,
)

TIME  = "time"
CLK   = "v(clk)"
DOUT  = "v(dout)"
RST_N = "v(rst_n)"
VDDL  = "v(vddl)"
CODE  = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]

# Cycle windows, in falling edges of CLK
TRANSFER_LEAD_IN = 32
TRANSFER_COUNT   = 128

CAL_LEAD_IN      = 32
CAL_UNTRIMMED    = 32
CAL_SEARCH       = 144
CAL_READOUT      = 64


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------



def input_file(directory, name):
    path = Path(directory) / name
    if not path.is_file():
        raise MeasurementError(f"missing input {path}")
    return path


def check_log(directory):
    log = input_file(directory, "run.log")
    if op_fell_back(log.read_text(errors="replace")):
        raise MeasurementError(f"{log}: operating point fell back to a transient operating point")


def load_run(directory, name="bits.txt", required=(TIME, CLK, DOUT)):
    check_log(directory)
    return read_columns(input_file(directory, name), required=required)


def load_columns(arguments):
    return load_run(arguments.dir, arguments.data, arguments.required)


def load_stress(arguments):
    """The deck, its cell netlist and the binary raw file of the stress bench."""
    directory = arguments.dir
    check_log(directory)
    return {
        "deck":  input_file(directory, "run.sp").read_text(),
        "cells": input_file(directory, "cells.spice").read_text(),
        "raw":   read_raw(input_file(directory, "stress.raw")),
    }


def supply(columns, vddl):
    if vddl is not None:
        return vddl
    if VDDL in columns:
        return float(np.median(columns[VDDL]))
    return 1.2


def environment_value(name):
    value = os.environ.get(name)
    return float(value) if value else None


def window(bits, start, count, name):
    if bits.size < start + count:
        raise MeasurementError(
            f"too few cycles: {name} needs falling edges {start + 1}..{start + count}, "
            f"the run has {bits.size}")
    return bits[start:start + count]


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def transfer(columns, arguments):
    vddl = supply(columns, arguments.vddl)
    bits = sample_bits(columns[TIME], columns[CLK], columns[DOUT], vddl)
    counted = window(bits, TRANSFER_LEAD_IN, TRANSFER_COUNT, "the transfer count")
    mean = sinc2_mean(counted)

    print_figure("mean", mean)
    print_figure("mean_error", abs(mean - arguments.vin / arguments.vref))
    print_figure("cycles", counted.size)
    for name, value in transfer_model_figures(arguments.dir, arguments.vin, mean).items():
        print_figure(name, value)


def calibration(columns, arguments):
    vddl = supply(columns, arguments.vddl)
    time = columns[TIME]

    if RST_N in columns:
        rising = falling_edges(time, -columns[RST_N], -vddl / 2)
        if rising.size == 0:
            raise MeasurementError("RST_N never rises")
        release = rising[-1]
    else:
        release = arguments.reset_release

    edges = falling_edges(time, columns[CLK], vddl / 2)
    edges = edges[edges >= release]
    bits = sample_bits(time, columns[CLK], columns[DOUT], vddl, start_time=release)

    untrimmed_start = CAL_LEAD_IN
    readout_start = CAL_LEAD_IN + CAL_UNTRIMMED + CAL_SEARCH
    untrimmed = window(bits, untrimmed_start, CAL_UNTRIMMED, "the untrimmed window")
    readout = window(bits, readout_start, CAL_READOUT, "the read-out window")

    print_figure("untrimmed_mv", sinc2_mean(untrimmed) * arguments.vref * 1e3)
    print_figure("residual_mv", abs(sinc2_mean(readout)) * arguments.vref * 1e3)

    present = [name for name in CODE if name in columns]
    if present and len(present) < len(CODE):
        raise MeasurementError(f"code columns incomplete: found {', '.join(present)}")
    if present:
        end = edges[readout_start + CAL_READOUT - 1]
        levels = [float(np.interp(end, time, columns[name])) for name in CODE]
        if any(0.2 * vddl < level < 0.8 * vddl for level in levels):
            raise MeasurementError(f"code lines at mid-level at t = {end:.6e} s: {levels}")
        print_figure("final_code", sum(8 >> bit for bit, level in enumerate(levels) if level > vddl / 2))


def levels(columns, arguments):
    vddl = supply(columns, arguments.vddl)
    bits = sample_bits(columns[TIME], columns[CLK], columns[DOUT], vddl)
    print_figure("dout_samples", bits.size)


# Step bench: the first integrator's outputs and phase 2
PHI2 = "v(phi2)"
X1P  = "v(x1p)"
X1N  = "v(x1n)"
STEP_TOLERANCE = 5e-4


def settling(columns, arguments):
    diff = columns[X1P] - columns[X1N]
    worst, phases = step_settling(columns[TIME], columns[PHI2], diff, tolerance=STEP_TOLERANCE)
    print_figure("settle_ns", worst * 1e9)
    print_figure("step_mv", min(abs(step) for _, step, _ in phases) * 1e3)
    print_figure("phases", len(phases))


# Offset sweep: x1 and the level-shifter inputs of enable and code
OFS_EN   = "v(ofs_en)"
OFS_CODE = ["v(ofs_c3)", "v(ofs_c2)", "v(ofs_c1)", "v(ofs_c0)"]


def offset(columns, arguments):
    vddl = supply(columns, arguments.vddl)
    diff = columns[X1P] - columns[X1N]
    corrections, disabled = correction_per_code(
        columns[TIME], columns[CLK], diff, columns[OFS_EN], [columns[name] for name in OFS_CODE], vddl)
    step_min, step_max, span = step_figures(corrections)
    for code in (0, 7, 8, 15):
        print_figure(f"corr_code{code}_mv", corrections[code] * 1e3)
    print_figure("step_min_mv", step_min * 1e3)
    print_figure("step_max_mv", step_max * 1e3)
    print_figure("span_mv", span * 1e3)
    print_figure("disabled_mv", abs(disabled) * 1e3)


# Start-up bench: bias lines and common modes, sampled at the end of phase 1
STARTUP_LINES = {
    "vbn": "v(xdut.vbn)",
    "vbp": "v(xdut.vbp)",
    "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)",
    "x2p": "v(xdut.x2p)", "x2n": "v(xdut.x2n)",
    "s1p": "v(xdut.xint1.sump)", "s1n": "v(xdut.xint1.sumn)",
}
BIAS_TOLERANCE = 0.01      # of the gate drive from its rail
CM_TOLERANCE   = 0.010     # V


def startup(columns, arguments):
    if arguments.vdd is None:
        raise MeasurementError("the supply is unknown: set SIGNOFF_VDD or give --vdd")
    vddl = supply(columns, arguments.vddl)
    time = columns[TIME]
    edges = falling_edges(time, columns[CLK], vddl / 2)
    if edges.size < 8:
        raise MeasurementError(f"only {edges.size} falling clock edges")
    sample = {name: np.interp(edges, time, columns[STARTUP_LINES[name]]) for name in STARTUP_LINES}
    series = {
        "vbn": sample["vbn"],
        "vdd-vbp": arguments.vdd - sample["vbp"],
        "x1 common mode": 0.5 * (sample["x1p"] + sample["x1n"]),
        "x2 common mode": 0.5 * (sample["x2p"] + sample["x2n"]),
        "int1 summing common mode": 0.5 * (sample["s1p"] + sample["s1n"]),
    }
    tolerances = {
        "vbn": BIAS_TOLERANCE * abs(series["vbn"][-1]),
        "vdd-vbp": BIAS_TOLERANCE * abs(series["vdd-vbp"][-1]),
        "x1 common mode": CM_TOLERANCE,
        "x2 common mode": CM_TOLERANCE,
        "int1 summing common mode": CM_TOLERANCE,
    }
    settled, slowest = settle_time(edges, series, tolerances)
    print_figure("settle_us", settled * 1e6)
    print(f"bridgeadc startup: the last line to settle is {slowest}", file=sys.stderr)
    for name in series:
        print_figure(name.replace(" ", "_").replace("-", "_minus_") + "_v", series[name][-1])


# Stress bench: every MOS device of the modulator instance
STRESS_INSTANCE = "xdut"


def stress(inputs, arguments):
    subcircuits = read_subcircuits(inputs["deck"], inputs["cells"])
    cell, nets = top_instance(inputs["deck"], STRESS_INSTANCE)
    devices = flatten(subcircuits, cell, nets, STRESS_INSTANCE)
    peaks = peak_terminal_voltages(inputs["raw"], devices)
    for key, (value, name) in peaks.items():
        print_figure(f"peak_{key}_v", value)
        print(f"bridgeadc stress: peak |{key.upper()}| of {value:.3f} V on {name}", file=sys.stderr)
    print_figure("over_supply_v", over_supply(peaks, arguments.vdd))
    print_figure("devices", len(devices))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    # The model's bench reads only its environment.
    if (argv if argv is not None else sys.argv[1:])[:1] == ["sndr"]:
        return sndr_command()

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with bits.txt and run.log (default $SIGNOFF_DIR)")
    common.add_argument("--vddl", type=float, default=environment_value("SIGNOFF_VDDL"),
                        help="logic supply in V (default $SIGNOFF_VDDL, else v(vddl), else 1.2)")
    common.add_argument("--vref", type=float, default=1.0, help="differential reference in V")

    # Every command reads its inputs through arguments.load; the default is
    # bits.txt with the clock and DOUT columns.
    common.set_defaults(load=load_columns, data="bits.txt", required=(TIME, CLK, DOUT))

    parser = argparse.ArgumentParser(prog="bridgeadc")
    commands = parser.add_subparsers(dest="command", required=True)

    transfer_parser = commands.add_parser("transfer", parents=[common], help="sinc2 mean of a DC input")
    transfer_parser.add_argument("--vin", type=float, default=environment_value("SIGNOFF_VIN"),
                                 help="differential input in V (default $SIGNOFF_VIN)")
    transfer_parser.set_defaults(run=transfer)

    calibration_parser = commands.add_parser("calibration", parents=[common],
                                             help="untrimmed offset, residual and final code")
    calibration_parser.add_argument("--reset-release", type=float, default=0.0,
                                    help="reset release in s when bits.txt has no v(rst_n)")
    calibration_parser.set_defaults(run=calibration)

    levels_parser = commands.add_parser("levels", parents=[common],
                                        help="DOUT samples only: fails on a mid-level sample")
    levels_parser.set_defaults(run=levels)

    settling_parser = commands.add_parser("settling", parents=[common],
                                          help="worst phase-2 settling of the first integrator")
    settling_parser.set_defaults(run=settling, data="step.txt", required=(TIME, PHI2, X1P, X1N))

    offset_parser = commands.add_parser("offset", parents=[common],
                                        help="offset array correction per code and its steps")
    offset_parser.set_defaults(run=offset, data="ofs.txt",
                               required=(TIME, CLK, X1P, X1N, OFS_EN) + tuple(OFS_CODE))

    startup_parser = commands.add_parser("startup", parents=[common],
                                         help="time to settled bias lines and common modes")
    startup_parser.add_argument("--vdd", type=float, default=environment_value("SIGNOFF_VDD"),
                                help="analog supply in V (default $SIGNOFF_VDD)")
    startup_parser.set_defaults(run=startup, data="startup.txt",
                                required=(TIME, CLK) + tuple(STARTUP_LINES.values()))

    stress_parser = commands.add_parser("stress", parents=[common],
                                        help="peak MOS terminal voltages of the modulator")
    stress_parser.add_argument("--vdd", type=float, default=environment_value("SIGNOFF_VDD"),
                               help="analog supply in V (default $SIGNOFF_VDD)")
    stress_parser.set_defaults(run=stress, load=load_stress)

    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("SIGNOFF_DIR is not set and --dir is not given")
    if arguments.command == "stress" and arguments.vdd is None:
        parser.error("SIGNOFF_VDD is not set and --vdd is not given")
    if arguments.command == "transfer" and arguments.vin is None:
        parser.error("SIGNOFF_VIN is not set and --vin is not given")

    try:
        arguments.run(arguments.load(arguments), arguments)
    except (MeasurementError, OSError) as error:
        print(f"bridgeadc {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
