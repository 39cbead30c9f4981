# ============================================================================
# test_offset.py    Known answers for the offset array sweep figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.offset import SCHEDULE, correction_per_code, step_figures  # noqa: E402
from test_bitstream import run_cli, write_columns  # noqa: E402

PERIOD = 390.625e-9
VDDL = 1.2
GAIN = 0.25
DAC_STEP = 0.25
CODE_NAMES = ["v(ofs_c3)", "v(ofs_c2)", "v(ofs_c1)", "v(ofs_c0)"]


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def ladder(steps):
    """Correction of codes 0..15 in V, centred, from the 15 steps."""
    values = np.concatenate([[0.0], np.cumsum(steps)])
    return values - values.mean()


def synthetic_run(corrections, offset, points=200, cycles=37, schedule=SCHEDULE,
                  change=20e-9):
    """CLK high in the second half of each cycle, as in the bench. Each
    phase 2 moves x1 by the DAC step, alternating in sign, less g1 times
    the correction of the setting sampled in the phase 1 before it. The
    setting of segment k applies from 20 ns after the fall of CLK at
    (1 + 2k) periods."""
    time = np.arange(cycles * points) * PERIOD / points
    cycle = np.floor(time / PERIOD).astype(int)
    into = time / PERIOD - cycle
    clk = np.where(into >= 0.5, VDDL, 0.0)

    starts = [(1 + 2 * segment) * PERIOD + change for segment in range(len(schedule))]
    starts[0] = 0.0
    segment_of = np.searchsorted(starts, time, side="right") - 1
    settings = [schedule[index] for index in segment_of]
    enable = np.array([0.0 if setting is None else VDDL for setting in settings])
    code = np.array([15 if setting is None else setting for setting in settings])
    bits = {name: ((code >> (3 - bit)) & 1) * VDDL for bit, name in enumerate(CODE_NAMES)}

    def drift(setting):
        value = offset if setting is None else corrections[setting] + offset
        return -GAIN * value

    # x1 moves over the first 50 ns of the phase 2 of cycle k, with the
    # setting of the phase 1 of cycle k - 1
    level = np.zeros(cycles)
    for number in range(1, cycles):
        sampled = (number - 1 + 0.75) * PERIOD
        setting = schedule[np.searchsorted(starts, sampled, side="right") - 1]
        sign = 1 if number % 2 else -1
        level[number] = level[number - 1] + sign * DAC_STEP + drift(setting)
    ramp = np.clip(into / (50e-9 / PERIOD), 0.0, 1.0)
    before = level[np.maximum(cycle - 1, 0)]
    x1 = before + (level[cycle] - before) * ramp

    columns = {"time": time, "v(clk)": clk, "v(x1p)": 1.5 + x1 / 2, "v(x1n)": 1.5 - x1 / 2,
               "v(ofs_en)": enable}
    columns.update(bits)
    return columns


STEPS = np.full(15, 0.053)
STEPS[3] = 0.048
STEPS[10] = 0.058
CORRECTIONS = ladder(STEPS)
OFFSET = 0.6e-3


def measure(columns):
    return correction_per_code(columns["time"], columns["v(clk)"],
                               columns["v(x1p)"] - columns["v(x1n)"], columns["v(ofs_en)"],
                               [columns[name] for name in CODE_NAMES], VDDL)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_corrections_known_answer():
    corrections, disabled = measure(synthetic_run(CORRECTIONS, OFFSET))
    for code in range(16):
        assert corrections[code] == pytest.approx(CORRECTIONS[code] + OFFSET, abs=1e-6)
    assert disabled == pytest.approx(OFFSET, abs=1e-6)


def test_steps_known_answer():
    corrections, _ = measure(synthetic_run(CORRECTIONS, OFFSET))
    step_min, step_max, span = step_figures(corrections)
    assert step_min == pytest.approx(0.048, abs=1e-6)
    assert step_max == pytest.approx(0.058, abs=1e-6)
    assert span == pytest.approx(STEPS.sum(), abs=1e-6)


def test_sign_follows_the_outputs():
    columns = synthetic_run(CORRECTIONS, -OFFSET)
    columns["v(x1p)"], columns["v(x1n)"] = columns["v(x1n)"], columns["v(x1p)"]
    corrections, disabled = measure(columns)
    assert corrections[15] == pytest.approx(-(CORRECTIONS[15] - OFFSET), abs=1e-6)
    assert disabled == pytest.approx(OFFSET, abs=1e-6)
    assert step_figures(corrections)[1] < 0


@pytest.mark.parametrize("low, high", [(2, 12), (12, 2)])
def test_steps_in_both_orders(low, high):
    steps = np.full(15, 0.053)
    steps[low] = 0.050
    steps[high] = 0.056
    corrections = dict(enumerate(ladder(steps)))
    step_min, step_max, _ = step_figures(corrections)
    assert step_min == pytest.approx(0.050)
    assert step_max == pytest.approx(0.056)


def test_cli_prints_millivolts(tmp_path):
    write_columns(tmp_path / "ofs.txt", synthetic_run(CORRECTIONS, OFFSET))
    result, figures = run_cli(tmp_path, "offset", SIGNOFF_VDDL=str(VDDL))
    assert result.returncode == 0, result.stderr
    assert figures["step_min_mv"] == pytest.approx(48.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(58.0, abs=1e-3)
    assert figures["disabled_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["corr_code0_mv"] == pytest.approx((CORRECTIONS[0] + OFFSET) * 1e3, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_code_lines_out_of_order_fail():
    columns = synthetic_run(CORRECTIONS, OFFSET)
    columns["v(ofs_c3)"], columns["v(ofs_c0)"] = columns["v(ofs_c0)"], columns["v(ofs_c3)"]
    with pytest.raises(MeasurementError, match="segment"):
        measure(columns)


def test_late_code_change_fails():
    # a setting that arrives after the sampling phase has begun
    with pytest.raises(MeasurementError):
        measure(synthetic_run(CORRECTIONS, OFFSET, change=0.8 * PERIOD))


def test_mid_level_code_line_fails():
    columns = synthetic_run(CORRECTIONS, OFFSET)
    columns["v(ofs_c1)"] = np.full_like(columns["time"], VDDL / 2)
    with pytest.raises(MeasurementError, match="mid-level"):
        measure(columns)


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="phases 1"):
        measure(synthetic_run(CORRECTIONS, OFFSET, cycles=30))


def test_cli_missing_column_fails(tmp_path):
    columns = synthetic_run(CORRECTIONS, OFFSET)
    del columns["v(ofs_en)"]
    write_columns(tmp_path / "ofs.txt", columns)
    result, _ = run_cli(tmp_path, "offset", SIGNOFF_VDDL=str(VDDL))
    assert result.returncode != 0
    assert "v(ofs_en)" in result.stderr


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "ofs.txt").write_text("time v(clk)\n0.0 oops\n")
    result, _ = run_cli(tmp_path, "offset", SIGNOFF_VDDL=str(VDDL))
    assert result.returncode != 0


def test_cli_missing_file_fails(tmp_path):
    result, _ = run_cli(tmp_path, "offset", SIGNOFF_VDDL=str(VDDL))
    assert result.returncode != 0
