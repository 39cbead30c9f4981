# ============================================================================
# overstress.py    Peak MOS terminal voltages of the stress bench
# ============================================================================

import sys

from bridgeadc import post
from bridgeadc.stress import (
    flatten,
    over_supply,
    peak_terminal_voltages,
    read_raw,
    read_subcircuits,
    top_instance,
)

# Every MOS device of the modulator instance
INSTANCE = "xdut"


def measure(arguments):
    directory = arguments.dir
    post.check_log(directory)
    deck = post.input_file(directory, "run.sp").read_text()
    cells = post.input_file(directory, "cells.spice").read_text()
    raw = read_raw(post.input_file(directory, "stress.raw"))

    subcircuits = read_subcircuits(deck, cells)
    cell, nets = top_instance(deck, INSTANCE)
    devices = flatten(subcircuits, cell, nets, INSTANCE)
    peaks = peak_terminal_voltages(raw, devices)

    for key, (value, name) in peaks.items():
        post.print_figure(f"peak_{key}_v", value)
        print(f"bridgeadc stress: peak |{key.upper()}| of {value:.3f} V on {name}", file=sys.stderr)
    post.print_figure("over_supply_v", over_supply(peaks, arguments.vdd))
    post.print_figure("devices", len(devices))


def main(argv=None):
    parser = post.parser("stress", "peak MOS terminal voltages of the modulator")
    parser.add_argument("--vdd", type=float, default=post.environment_value("SIGNOFF_VDD"),
                        help="analog supply in V (default $SIGNOFF_VDD)")
    arguments = post.parse(parser, argv, needed=[("vdd", "SIGNOFF_VDD")])
    return post.run("stress", measure, arguments)
