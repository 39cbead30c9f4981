# ============================================================================
# settling.py    Step settling and start-up settling of the block benches
# ============================================================================

import numpy as np

from .bitstream import MeasurementError, falling_edges


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    return falling_edges(time, -np.asarray(signal, dtype=float), -threshold)


# ----------------------------------------------------------------------------
# int1_step: settling within each phase 2
# ----------------------------------------------------------------------------

def step_settling(time, phi2, diff, tolerance=5e-4, skip=2, guard=1e-9, min_step=0.05,
                  flat=10e-9):
    """Worst settling time over the phases 2 after the first `skip`.

    Each phase 2 runs from a rise of phi2 to the next fall. Its final value
    is the differential output `guard` before the fall, its step the final
    value less the value at the rise. The settling time is the last time in
    the phase at which the output is more than `tolerance` times the step
    away from the final value, counted from the rise. An output that still
    moves by more than the band over the last `flat` seconds has not
    settled, and its time is the whole phase. Returns
    (worst time in s, list of (rise, step, time)).
    """
    time = np.asarray(time, dtype=float)
    phi2 = np.asarray(phi2, dtype=float)
    diff = np.asarray(diff, dtype=float)
    threshold = 0.5 * (phi2.max() + phi2.min())
    if phi2.max() - phi2.min() < 0.5:
        raise MeasurementError("phi2 does not switch")

    rises = rising_edges(time, phi2, threshold)
    falls = falling_edges(time, phi2, threshold)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            phases.append((rise, later[0]))
    phases = phases[skip:]
    if not phases:
        raise MeasurementError(f"no complete phase 2 after the first {skip}")

    results = []
    for rise, fall in phases:
        end = fall - guard
        inside = (time >= rise) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"phase 2 at t = {rise:.6e} s has too few points")
        final = float(np.interp(end, time, diff))
        start = float(np.interp(rise, time, diff))
        step = final - start
        if abs(step) < min_step:
            raise MeasurementError(
                f"phase 2 at t = {rise:.6e} s steps only {step * 1e3:.2f} mV (at least "
                f"{min_step * 1e3:.0f} mV expected)")
        band = tolerance * abs(step)
        drift = abs(final - float(np.interp(end - flat, time, diff)))
        if drift > band:
            results.append((rise, step, fall - rise))
            continue
        outside = np.nonzero(inside & (np.abs(diff - final) > band))[0]
        if outside.size == 0:
            settle = 0.0
        else:
            last = outside[-1]
            # interpolate to the crossing of the error band after the last point outside
            settle = float(min(time[last + 1], end) - rise) if last + 1 < time.size else end - rise
        results.append((rise, step, settle))

    return max(result[2] for result in results), results


# ----------------------------------------------------------------------------
# startup: time after which every line stays settled
# ----------------------------------------------------------------------------

def settle_time(sample_times, series, tolerances):
    """First sample time after which every series stays within its tolerance
    of its own last sample. series and tolerances are dicts by name; a
    tolerance is absolute in V. Returns (time, name of the slowest line)."""
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size < 4:
        raise MeasurementError(f"only {sample_times.size} samples")
    missing = [name for name in tolerances if name not in series]
    if missing:
        raise MeasurementError(f"missing series: {', '.join(missing)}")

    worst_time, worst_name = -1.0, None
    for name, tolerance in tolerances.items():
        values = np.asarray(series[name], dtype=float)
        if values.size != sample_times.size:
            raise MeasurementError(f"{name}: {values.size} samples, expected {sample_times.size}")
        final = values[-1]
        unsettled = np.nonzero(np.abs(values - final) > tolerance)[0]
        if unsettled.size and unsettled[-1] >= values.size - 2:
            raise MeasurementError(
                f"{name} still moves at the end of the run: {values[-3:]} V")
        settled_at = sample_times[unsettled[-1] + 1] if unsettled.size else sample_times[0]
        if settled_at > worst_time:
            worst_time, worst_name = settled_at, name
    return worst_time, worst_name
