# ============================================================================
# ofs_sweep.py    Offset array correction per code and its steps
# ============================================================================

from bridgeadc import post
from bridgeadc.offset import correction_per_code, step_figures

X1P    = "v(x1p)"
X1N    = "v(x1n)"
ENABLE = "v(ofs_en)"
CODE   = ["v(ofs_c3)", "v(ofs_c2)", "v(ofs_c1)", "v(ofs_c0)"]


def measure(arguments):
    columns = post.load_run(arguments.dir, "ofs.txt", (post.TIME, post.CLK, X1P, X1N, ENABLE, *CODE))
    vddl = post.supply(columns, arguments.vddl)
    difference = columns[X1P] - columns[X1N]
    corrections, disabled = correction_per_code(
        columns[post.TIME], columns[post.CLK], difference, columns[ENABLE],
        [columns[name] for name in CODE], vddl)
    step_min, step_max, span = step_figures(corrections)

    for code in (0, 7, 8, 15):
        post.print_figure(f"corr_code{code}_mv", corrections[code] * 1e3)
    post.print_figure("step_min_mv", step_min * 1e3)
    post.print_figure("step_max_mv", step_max * 1e3)
    post.print_figure("span_mv", span * 1e3)
    post.print_figure("disabled_mv", abs(disabled) * 1e3)


def main(argv=None):
    parser = post.parser("offset", "offset array correction per code and its steps")
    arguments = post.parse(parser, argv)
    return post.run("offset", measure, arguments)
