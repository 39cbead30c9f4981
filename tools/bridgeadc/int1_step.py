# ============================================================================
# int1_step.py    Worst phase-2 settling of the first integrator
# ============================================================================

from bridgeadc import post
from bridgeadc.settling import step_settling

PHI2 = "v(phi2)"
X1P  = "v(x1p)"
X1N  = "v(x1n)"

TOLERANCE = 5e-4


def measure(arguments):
    columns = post.load_run(arguments.dir, "step.txt", (post.TIME, PHI2, X1P, X1N))
    difference = columns[X1P] - columns[X1N]
    worst, phases = step_settling(columns[post.TIME], columns[PHI2], difference, tolerance=TOLERANCE)
    post.print_figure("settle_ns", worst * 1e9)
    post.print_figure("step_mv", min(abs(step) for _, step, _ in phases) * 1e3)
    post.print_figure("phases", len(phases))


def main(argv=None):
    parser = post.parser("settling", "worst phase-2 settling of the first integrator")
    arguments = post.parse(parser, argv)
    return post.run("settling", measure, arguments)
