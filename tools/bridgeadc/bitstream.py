# ============================================================================
# bitstream.py    wrdata reading, DOUT sampling and sinc2 figures
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

# Printed by ngspice 45 when gmin and source stepping have failed and the
# operating point is replaced by the end of a short transient.
FALLBACK_MESSAGES = re.compile(r"Transient op started|Transient op finished successfully")

LOW_LIMIT  = 0.2
HIGH_LIMIT = 0.8


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def read_columns(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names} (wr_singlescale not set?)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}; found {', '.join(names)}")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

def falling_edges(time, clk, threshold):
    """Times at which clk falls through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    index = np.nonzero((clk[:-1] >= threshold) & (clk[1:] < threshold))[0]
    fraction = (clk[index] - threshold) / (clk[index] - clk[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clk, dout, vddl, start_time=0.0):
    """DOUT as 0/1 at every falling edge of clk after start_time."""
    edges = falling_edges(time, clk, vddl / 2)
    edges = edges[edges >= start_time]
    levels = np.interp(edges, time, dout)

    undecided = np.nonzero((levels > LOW_LIMIT * vddl) & (levels < HIGH_LIMIT * vddl))[0]
    if undecided.size:
        first = undecided[0]
        raise MeasurementError(
            f"DOUT is {levels[first]:.3f} V at the falling edge at t = {edges[first]:.6e} s, "
            f"between {LOW_LIMIT:.0%} and {HIGH_LIMIT:.0%} of VDDL = {vddl} V")
    return (levels > vddl / 2).astype(int)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sinc2_weights(count):
    """Triangular weights 1..count/2, count/2..1, the same shape cal_ctrl uses."""
    if count <= 0 or count % 2:
        raise MeasurementError(f"sinc2 window needs an even, non-zero number of cycles, got {count}")
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def sinc2_mean(bits):
    """sinc2-weighted mean of the bits taken as -1 and +1."""
    bits = np.asarray(bits)
    weights = sinc2_weights(bits.size)
    return float(np.sum(weights * (2.0 * bits - 1.0)) / np.sum(weights))


def transfer_error(bits, vin, vref=1.0):
    return abs(sinc2_mean(bits) - vin / vref)


def op_fell_back(log_text):
    """True when the log shows that the operating point became a transient one."""
    return FALLBACK_MESSAGES.search(log_text) is not None
