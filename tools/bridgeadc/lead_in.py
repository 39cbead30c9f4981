# ============================================================================
# lead_in.py    Shortest lead-in of the transfer window
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bridgeadc import post  # noqa: E402
from bridgeadc.bitstream import MeasurementError, sample_bits, sinc2_mean, sinc2_weights  # noqa: E402

COUNT = 128


def resolution(count=COUNT):
    """Smallest step of a sinc2 mean: one bit of the lightest weight."""
    weights = sinc2_weights(count)
    return 2.0 * weights.min() / weights.sum()


def shifts(bits, reference, count=COUNT):
    """Mean of the window that starts after each lead-in 0..reference,
    minus the mean of the window after the reference lead-in."""
    bits = np.asarray(bits)
    if bits.size < reference + count:
        raise MeasurementError(f"{bits.size} bits, the reference window ends at {reference + count}")
    base = sinc2_mean(bits[reference:reference + count])
    return np.array([sinc2_mean(bits[start:start + count]) - base for start in range(reference + 1)])


def shortest(runs, limit):
    """Shortest lead-in from which no run's window mean moves by more than
    limit, at that lead-in or any longer one."""
    if not runs:
        raise MeasurementError("no runs to judge a lead-in on")
    moved = np.max(np.abs(np.vstack(list(runs.values()))), axis=0)
    beyond = np.nonzero(moved > limit * (1 + 1e-9))[0]
    return 0 if beyond.size == 0 else int(beyond[-1]) + 1


def settled_spread(runs, start):
    """Largest move among the windows that start at or after start, which
    all see a settled loop: how far the mean of a 128-cycle window moves
    with its position alone."""
    if not runs:
        raise MeasurementError("no runs to judge a lead-in on")
    return float(np.max(np.abs(np.vstack(list(runs.values()))[:, start:])))


def run_bits(folder, vddl):
    columns = post.load_run(folder)
    return sample_bits(columns[post.TIME], columns[post.CLK], columns[post.DOUT], vddl)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record(runs, reference, source):
    step = resolution()
    strict = shortest(runs, step)
    spread = settled_spread(runs, reference // 2)
    limit = max(step, spread)
    lead_in = shortest(runs, limit)
    lines = ["Lead-in of the transfer window", "==============================", "",
             f"The sinc2 mean of cycles L+1 to L+{COUNT} is compared with that of cycles "
             f"{reference + 1} to {reference + COUNT} in every run below. {source}", "",
             f"The shortest L from which no mean moves by more than one step of its resolution "
             f"({step:.6f}) is {strict}. The windows that start {reference // 2} or more cycles "
             f"after reset, long after any start-up, already move by up to {spread:.6f} "
             f"({spread / step:.0f} steps) with their position alone. The shortest L from which "
             f"no mean moves by more than that is {lead_in}.", "",
             "The table gives the largest move of each run from each lead-in on.", ""]
    starts = sorted({0, 2, 4, 6, 8, 10, 12, 16, 20, 24, 28, strict, lead_in})
    header = ["run"] + [f"L={start}" for start in starts]
    rows = []
    for name, moved in sorted(runs.items()):
        tail = [float(np.max(np.abs(moved[start:]))) for start in starts]
        rows.append([name] + [f"{value:.5f}" for value in tail])
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    return lead_in, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lead_in", description=__doc__)
    parser.add_argument("runs", nargs="+", help="NAME=FOLDER=VDDL of each run, the folder holding bits.txt")
    parser.add_argument("--reference", type=int, default=32, help="lead-in of the reference window")
    parser.add_argument("--source", default="", help="sentence naming the runs")
    parser.add_argument("--out", type=Path, help="record to write (printed when absent)")
    arguments = parser.parse_args(argv)

    runs = {}
    for item in arguments.runs:
        try:
            name, folder, vddl = item.split("=")
            runs[name] = shifts(run_bits(Path(folder), float(vddl)), arguments.reference)
        except ValueError:
            parser.error(f"run '{item}' is not NAME=FOLDER=VDDL")
        except MeasurementError as error:
            print(f"lead_in: {name}: {error}", file=sys.stderr)
            return 1
    lead_in, text = record(runs, arguments.reference, arguments.source)
    if arguments.out:
        arguments.out.write_text(".. Generated by tools/bridgeadc/lead_in.py from the runs it names.\n\n" + text)
    print(text)
    print(f"lead_in = {lead_in}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
