# ============================================================================
# transfer.py    sinc2 mean of the transfer bench
# ============================================================================

from bridgeadc import post
from bridgeadc.bitstream import sample_bits, sinc2_mean
from bridgeadc.model import transfer_model_figures
from bridgeadc.windows import TRANSFER_COUNT, TRANSFER_LEAD_IN


def measure(arguments):
    columns = post.load_run(arguments.dir)
    vddl = post.supply(columns, arguments.vddl)
    bits = sample_bits(columns[post.TIME], columns[post.CLK], columns[post.DOUT], vddl)
    counted = post.window(bits, TRANSFER_LEAD_IN, TRANSFER_COUNT, "the transfer count")
    mean = sinc2_mean(counted)

    post.print_figure("mean", mean)
    post.print_figure("mean_error", abs(mean - arguments.vin / arguments.vref))
    post.print_figure("cycles", counted.size)

    for name, value in transfer_model_figures(arguments.dir, arguments.vin, mean).items():
        post.print_figure(name, value)


def main(argv=None):
    parser = post.parser("transfer", "sinc2 mean of a DC input")
    parser.add_argument("--vin", type=float, default=post.environment_value("SIGNOFF_VIN"),
                        help="differential input in V (default $SIGNOFF_VIN)")
    arguments = post.parse(parser, argv, needed=[("vin", "SIGNOFF_VIN")])
    return post.run("transfer", measure, arguments)
