# ============================================================================
# startup.py    Time to settled bias lines and common modes
# ============================================================================

import sys

import numpy as np

from bridgeadc import post
from bridgeadc.bitstream import MeasurementError, falling_edges
from bridgeadc.settling import settle_time

# Bias lines and common modes, sampled at the end of phase 1
LINES = {
    "vbn": "v(xdut.vbn)",
    "vbp": "v(xdut.vbp)",
    "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)",
    "x2p": "v(xdut.x2p)", "x2n": "v(xdut.x2n)",
    "s1p": "v(xdut.xint1.sump)", "s1n": "v(xdut.xint1.sumn)",
}
BIAS_TOLERANCE = 0.01      # of the gate drive from its rail
CM_TOLERANCE   = 0.010     # V


def measure(arguments):
    columns = post.load_run(arguments.dir, "startup.txt", (post.TIME, post.CLK, *LINES.values()))
    if arguments.vdd is None:
        raise MeasurementError("the supply is unknown: set SIGNOFF_VDD or give --vdd")
    vddl = post.supply(columns, arguments.vddl)
    time = columns[post.TIME]
    edges = falling_edges(time, columns[post.CLK], vddl / 2)
    if edges.size < 8:
        raise MeasurementError(f"only {edges.size} falling clock edges")

    sample = {name: np.interp(edges, time, columns[LINES[name]]) for name in LINES}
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

    post.print_figure("settle_us", settled * 1e6)
    print(f"bridgeadc startup: the last line to settle is {slowest}", file=sys.stderr)
    for name in series:
        post.print_figure(name.replace(" ", "_").replace("-", "_minus_") + "_v", series[name][-1])


def main(argv=None):
    parser = post.parser("startup", "time to settled bias lines and common modes")
    parser.add_argument("--vdd", type=float, default=post.environment_value("SIGNOFF_VDD"),
                        help="analog supply in V (default $SIGNOFF_VDD)")
    arguments = post.parse(parser, argv)
    return post.run("startup", measure, arguments)
