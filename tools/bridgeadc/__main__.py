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

TIME  = "time"
CLK   = "v(clk)"
DOUT  = "v(dout)"
RST_N = "v(rst_n)"
VDDL  = "v(vddl)"
CODE  = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]

# Cycle windows, in falling edges of CLK
TRANSFER_LEAD_IN = 40
TRANSFER_COUNT   = 128

CAL_LEAD_IN      = 8
CAL_UNTRIMMED    = 32
CAL_SEARCH       = 144
CAL_READOUT      = 64


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_run(directory):
    directory = Path(directory)
    log = directory / "run.log"
    if log.exists() and op_fell_back(log.read_text(errors="replace")):
        raise MeasurementError(f"{log}: operating point fell back to a transient operating point")
    return read_columns(directory / "bits.txt", required=(TIME, CLK, DOUT))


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


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with bits.txt and run.log (default $SIGNOFF_DIR)")
    common.add_argument("--vddl", type=float, default=environment_value("SIGNOFF_VDDL"),
                        help="logic supply in V (default $SIGNOFF_VDDL, else v(vddl), else 1.2)")
    common.add_argument("--vref", type=float, default=1.0, help="differential reference in V")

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

    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("SIGNOFF_DIR is not set and --dir is not given")
    if arguments.command == "transfer" and arguments.vin is None:
        parser.error("SIGNOFF_VIN is not set and --vin is not given")

    try:
        arguments.run(load_run(arguments.dir), arguments)
    except (MeasurementError, OSError) as error:
        print(f"bridgeadc {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
