# ============================================================================
# test_settling.py    Known answers for the settling and start-up figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.settling import settle_time, step_settling  # noqa: E402
from test_bitstream import run_cli, write_columns  # noqa: E402

PERIOD = 390.625e-9
HALF = PERIOD / 2
VDD = 3.3
STEP = 0.25


def phase2_steps(taus, points=4000, step=STEP):
    """phi2 high in the second half of each cycle; in each phase 2 the
    differential output moves by +-step with the phase's time constant."""
    time = np.arange(len(taus) * points) * PERIOD / points
    cycle = np.floor(time / PERIOD).astype(int)
    into = time - cycle * PERIOD
    phi2 = np.where(into >= HALF, VDD, 0.0)
    diff = np.zeros_like(time)
    level = 0.0
    for number, tau in enumerate(taus):
        sign = 1 if number % 2 == 0 else -1
        here = cycle == number
        moving = here & (into >= HALF)
        diff[here & (into < HALF)] = level
        diff[moving] = level + sign * step * (1 - np.exp(-(into[moving] - HALF) / tau))
        level = level + sign * step * (1 - np.exp(-(HALF) / tau))
    return time, phi2, diff


def expected(tau):
    # the band is 0.05 % of the step taken at the end of the phase
    return tau * np.log(1 / 5e-4)


def test_settling_known_answer():
    time, phi2, diff = phase2_steps([10e-9] * 6)
    worst, phases = step_settling(time, phi2, diff)
    assert worst == pytest.approx(expected(10e-9), rel=0.02)
    assert len(phases) == 3


@pytest.mark.parametrize("order", [[10e-9, 20e-9] * 3, [20e-9, 10e-9] * 3])
def test_settling_takes_the_worst_in_both_orders(order):
    time, phi2, diff = phase2_steps(order)
    worst, _ = step_settling(time, phi2, diff)
    assert worst == pytest.approx(expected(20e-9), rel=0.02)


def test_settling_counts_from_the_rise_of_phi2():
    time, phi2, diff = phase2_steps([10e-9] * 6)
    # with the phase inverted, the "phase" is phase 1, where nothing steps
    with pytest.raises(MeasurementError):
        step_settling(time, VDD - phi2, diff)


def test_settling_same_for_either_sign():
    time, phi2, diff = phase2_steps([15e-9] * 6)
    assert step_settling(time, phi2, -diff)[0] == pytest.approx(step_settling(time, phi2, diff)[0])


def test_settling_unsettled_phase_counts_whole():
    time, phi2, diff = phase2_steps([10e-9, 40e-9] * 3)
    worst, _ = step_settling(time, phi2, diff)
    assert worst == pytest.approx(HALF, rel=0.02)


def test_settling_without_a_step_fails():
    time, phi2, diff = phase2_steps([10e-9] * 6)
    with pytest.raises(MeasurementError):
        step_settling(time, phi2, 0 * diff)


def test_settling_with_a_still_phi2_fails():
    time, phi2, diff = phase2_steps([10e-9] * 6)
    with pytest.raises(MeasurementError):
        step_settling(time, 0 * phi2, diff)


def test_settling_command(tmp_path):
    time, phi2, diff = phase2_steps([10e-9, 20e-9] * 4)
    write_columns(tmp_path / "step.txt", {"time": time, "v(phi2)": phi2,
                                          "v(x1p)": 1.5 + diff / 2, "v(x1n)": 1.5 - diff / 2})
    result, figures = run_cli(tmp_path, "settling")
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(expected(20e-9) * 1e9, rel=0.02)
    assert figures["step_mv"] == pytest.approx(250, rel=0.01)


def test_settling_command_fails_without_x1n(tmp_path):
    time, phi2, diff = phase2_steps([10e-9] * 4)
    write_columns(tmp_path / "step.txt", {"time": time, "v(phi2)": phi2, "v(x1p)": diff})
    result, _ = run_cli(tmp_path, "settling")
    assert result.returncode != 0
    assert "v(x1n)" in result.stderr


def test_settling_command_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "step.txt").write_text("time v(phi2) v(x1p) v(x1n)\n0 0 1.5 zz\n")
    result, _ = run_cli(tmp_path, "settling")
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# start-up
# ----------------------------------------------------------------------------

def test_settle_time_known_answer():
    times = np.arange(40) * PERIOD
    slow = 1.5 + 0.2 * np.exp(-times / 2e-6)      # within 10 mV after 2 us * ln(20)
    fast = 0.7 * (1 - np.exp(-times / 0.5e-6))
    settled, name = settle_time(times, {"cm": slow, "vbn": fast}, {"cm": 0.010, "vbn": 0.007})
    assert name == "cm"
    assert settled == pytest.approx(2e-6 * np.log(20), abs=PERIOD)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_settle_time_takes_the_latest_in_both_orders(names):
    times = np.arange(40) * PERIOD
    early = np.where(times < 2e-6, 1.0, 0.0)
    late = np.where(times < 6e-6, 1.0, 0.0)
    series = {names[0]: early, names[1]: late}
    settled, name = settle_time(times, series, {names[0]: 0.01, names[1]: 0.01})
    assert name == names[1]
    assert settled == pytest.approx(times[times >= 6e-6][0])


def test_settle_time_fails_while_still_moving():
    times = np.arange(40) * PERIOD
    ramp = times * 1e5
    with pytest.raises(MeasurementError):
        settle_time(times, {"cm": ramp}, {"cm": 0.01})


def test_settle_time_fails_on_a_missing_line():
    times = np.arange(40) * PERIOD
    with pytest.raises(MeasurementError):
        settle_time(times, {"cm": times}, {"cm": 0.01, "vbn": 0.01})


def startup_file(path, delay=3e-6, cycles=50):
    time = np.arange(cycles * 40) * PERIOD / 40
    clk = np.where((time % PERIOD) < HALF, 1.2, 0.0)
    settle = 1 - np.exp(-time / 0.3e-6)
    cm = 1.5 + 0.3 * np.where(time < delay, 1.0, 0.0)
    write_columns(path, {
        "time": time, "v(clk)": clk,
        "v(xdut.vbn)": 0.7 * settle, "v(xdut.vbp)": VDD - 0.9 * settle,
        "v(xdut.x1p)": cm, "v(xdut.x1n)": cm, "v(xdut.x2p)": 1.5 + 0 * time,
        "v(xdut.x2n)": 1.5 + 0 * time, "v(xdut.xint1.sump)": cm, "v(xdut.xint1.sumn)": cm,
    })


def test_startup_command(tmp_path):
    startup_file(tmp_path / "startup.txt", delay=5e-6)
    result, figures = run_cli(tmp_path, "startup", SIGNOFF_VDD=str(VDD))
    assert result.returncode == 0, result.stderr
    assert 5.0 <= figures["settle_us"] <= 5.0 + PERIOD * 1e6 + 1e-9


def test_startup_command_needs_the_supply(tmp_path):
    startup_file(tmp_path / "startup.txt")
    result, _ = run_cli(tmp_path, "startup")
    assert result.returncode != 0
