# ============================================================================
# levels.py    DOUT sample count, failing on a mid-level sample
# ============================================================================

from bridgeadc import post
from bridgeadc.bitstream import sample_bits


def measure(arguments):
    columns = post.load_run(arguments.dir)
    vddl = post.supply(columns, arguments.vddl)
    bits = sample_bits(columns[post.TIME], columns[post.CLK], columns[post.DOUT], vddl)
    post.print_figure("dout_samples", bits.size)


def main(argv=None):
    parser = post.parser("levels", "DOUT samples only: fails on a mid-level sample")
    arguments = post.parse(parser, argv)
    return post.run("levels", measure, arguments)
