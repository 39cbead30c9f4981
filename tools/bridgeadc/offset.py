# ============================================================================
# offset.py    Offset array correction per code from one swept run
# ============================================================================

import numpy as np

from .bitstream import MeasurementError, falling_edges
from .settling import rising_edges

# Segment settings in run order: None is OFS_EN low with code 15
SCHEDULE = [None, 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]

LEAD_IN_PHASES  = 1        # phases 1 before the first sample of x1
SEGMENT_CYCLES  = 2
INTEGRATOR_GAIN = 0.25     # g1, charge gain of the DAC and input branches


def phase1_windows(time, clk, threshold):
    """(rise, fall) of every complete phase 1, which is CLK high."""
    rises = rising_edges(time, clk, threshold)
    falls = falling_edges(time, clk, threshold)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    return windows


def setting_at(time, enable, bits, moment, vddl):
    """(enabled, code) of the level-shifter inputs at one moment; a line
    between 20 % and 80 % of VDDL is an error."""
    levels = [float(np.interp(moment, time, line)) for line in [enable] + list(bits)]
    if any(0.2 * vddl < level < 0.8 * vddl for level in levels):
        raise MeasurementError(f"enable or code line at mid-level at t = {moment:.6e} s: {levels}")
    high = [level > vddl / 2 for level in levels]
    code = sum(8 >> bit for bit, value in enumerate(high[1:]) if value)
    return high[0], code


def correction_per_code(time, clk, diff, enable, bits, vddl, schedule=SCHEDULE,
                        gain=INTEGRATOR_GAIN, cycles=SEGMENT_CYCLES, lead_in=LEAD_IN_PHASES):
    """Input-referred correction in V of each code, and of the disabled
    array, from the drift of the differential x1 over each segment.

    x1 is sampled at the middle of each phase 1. Segment k runs from the
    sample of phase lead_in + k cycles to the one `cycles` later, and the
    enable and code lines must hold the scheduled setting in both of its
    sampling phases. Returns (dict code -> V, disabled V)."""
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if clk.max() - clk.min() < 0.5 * vddl:
        raise MeasurementError("CLK does not switch")

    windows = phase1_windows(time, clk, vddl / 2)
    needed = lead_in + cycles * len(schedule) + 1
    if len(windows) < needed:
        raise MeasurementError(f"only {len(windows)} complete phases 1, the schedule needs {needed}")
    middles = np.array([(rise + fall) / 2 for rise, fall in windows])
    samples = np.interp(middles, time, diff)

    corrections = {}
    disabled = None
    for segment, setting in enumerate(schedule):
        first = lead_in + cycles * segment
        for phase in range(first, first + cycles):
            enabled, code = setting_at(time, enable, bits, middles[phase], vddl)
            expected = (False, 15) if setting is None else (True, setting)
            if (enabled, code) != expected:
                raise MeasurementError(
                    f"segment {segment}: lines give enable {enabled} and code {code} at "
                    f"t = {middles[phase]:.6e} s, the schedule {expected[0]} and {expected[1]}")
        drift = (samples[first + cycles] - samples[first]) / cycles
        correction = -drift / gain
        if setting is None:
            disabled = correction
        else:
            corrections[setting] = correction

    missing = sorted(set(range(16)) - set(corrections))
    if missing:
        raise MeasurementError(f"the schedule leaves out codes {missing}")
    return corrections, disabled


def step_figures(corrections):
    """Smallest and largest step between adjacent codes, and the span."""
    values = np.array([corrections[code] for code in range(16)])
    steps = np.diff(values)
    return float(steps.min()), float(steps.max()), float(values[-1] - values[0])
