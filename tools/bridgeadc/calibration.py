# ============================================================================
# calibration.py    Untrimmed offset, residual and final code
# ============================================================================

import numpy as np

from bridgeadc import post
from bridgeadc.bitstream import MeasurementError, falling_edges, sample_bits, sinc2_mean
from bridgeadc.windows import CALIBRATION_LEAD_IN, READOUT, READOUT_START, UNTRIMMED

RST_N = "v(rst_n)"
CODE  = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def figures(bits, vref=1.0):
    """Untrimmed offset (signed) and residual (a magnitude) in mV, the
    sinc2 means of the bench's windows, from bits counted from the
    modulator's reset. The transistor post and the model's records both
    read them here."""
    bits = np.asarray(bits)
    untrimmed = post.window(bits, CALIBRATION_LEAD_IN, UNTRIMMED, "the untrimmed window")
    readout = post.window(bits, READOUT_START, READOUT, "the read-out window")
    return sinc2_mean(untrimmed) * vref * 1e3, abs(sinc2_mean(readout)) * vref * 1e3


def measure(arguments):
    columns = post.load_run(arguments.dir)
    vddl = post.supply(columns, arguments.vddl)
    time = columns[post.TIME]

    if RST_N in columns:
        rising = falling_edges(time, -columns[RST_N], -vddl / 2)
        if rising.size == 0:
            raise MeasurementError("RST_N never rises")
        release = rising[-1]
    else:
        release = arguments.reset_release

    edges = falling_edges(time, columns[post.CLK], vddl / 2)
    edges = edges[edges >= release]
    bits = sample_bits(time, columns[post.CLK], columns[post.DOUT], vddl, start_time=release)

    untrimmed_mv, residual_mv = figures(bits, arguments.vref)
    post.print_figure("untrimmed_mv", untrimmed_mv)
    post.print_figure("residual_mv", residual_mv)

    # Final code, when the run saved the code lines
    present = [name for name in CODE if name in columns]
    if present and len(present) < len(CODE):
        raise MeasurementError(f"code columns incomplete: found {', '.join(present)}")
    if present:
        end = edges[READOUT_START + READOUT - 1]
        levels = [float(np.interp(end, time, columns[name])) for name in CODE]
        if any(0.2 * vddl < level < 0.8 * vddl for level in levels):
            raise MeasurementError(f"code lines at mid-level at t = {end:.6e} s: {levels}")
        post.print_figure("final_code",
                          sum(8 >> bit for bit, level in enumerate(levels) if level > vddl / 2))


def main(argv=None):
    parser = post.parser("calibration", "untrimmed offset, residual and final code")
    parser.add_argument("--reset-release", type=float, default=0.0,
                        help="reset release in s when bits.txt has no v(rst_n)")
    arguments = post.parse(parser, argv)
    return post.run("calibration", measure, arguments)
