# ============================================================================
# post.py    Arguments, inputs and printing shared by the post scripts
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bridgeadc.bitstream import MeasurementError, op_fell_back, read_columns

TIME  = "time"
CLK   = "v(clk)"
DOUT  = "v(dout)"
VDDL  = "v(vddl)"

DEFAULT_VDDL = 1.2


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


def supply(columns, vddl):
    if vddl is not None:
        return vddl
    if VDDL in columns:
        return float(np.median(columns[VDDL]))
    return DEFAULT_VDDL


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
# Command line
# ----------------------------------------------------------------------------

def parser(command, description):
    """The options that every post script takes, under the command's name."""
    result = argparse.ArgumentParser(prog=f"bridgeadc {command}", description=description)
    result.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with the run's data and run.log (default $SIGNOFF_DIR)")
    result.add_argument("--vddl", type=float, default=environment_value("SIGNOFF_VDDL"),
                        help="logic supply in V (default $SIGNOFF_VDDL, else v(vddl), else 1.2)")
    result.add_argument("--vref", type=float, default=1.0, help="differential reference in V")
    return result


def parse(parser, argv, needed=()):
    """Arguments, with each (option, variable) of needed required in one or
    the other, as the folder always is."""
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("SIGNOFF_DIR is not set and --dir is not given")
    for option, variable in needed:
        if getattr(arguments, option) is None:
            parser.error(f"{variable} is not set and --{option} is not given")
    return arguments


def run(command, measurement, arguments):
    """Exit status of one measurement: 1 on a missing or garbled input."""
    try:
        measurement(arguments)
    except (MeasurementError, OSError) as error:
        print(f"bridgeadc {command}: {error}", file=sys.stderr)
        return 1
    return 0
