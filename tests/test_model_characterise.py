# ============================================================================
# test_model_characterise.py    Known answers for the model's block figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.characterise import (  # noqa: E402
    branch_instances,
    run_deck,
    comparator_thresholds,
    held_points,
    noise_fit,
    ota_transfer,
    printed_rows,
    read_sweeps,
    step_fit,
    subcircuits,
    summing_node_capacitance,
)

# ----------------------------------------------------------------------------
# OTA transfer
# ----------------------------------------------------------------------------


def sweep_rows(gain_db, offset=0.0, span=1.4, step=0.05, sign=1.0):
    """DC sweep rows as the deck prints them: index, target, output, input,
    from zero to each end."""
    gain = 10 ** (gain_db / 20)
    rows = []
    for direction in (1, -1):
        for index, target in enumerate(np.arange(0, span + step / 2, step)):
            output = direction * target
            rows.append([index, output, output, sign * output / gain + offset])
    return np.array(rows)[:, 1:]


def test_ota_transfer_known_gain():
    output, needed, gain = ota_transfer(sweep_rows(80.0, offset=30e-6))
    assert gain == pytest.approx(np.full(gain.size, 80.0), abs=0.01)
    assert np.interp(0.0, output, needed) == pytest.approx(30e-6, rel=1e-6)
    assert output[0] == pytest.approx(-1.4) and output[-1] == pytest.approx(1.4)


def test_ota_transfer_catches_half_the_gain():
    _, _, gain = ota_transfer(sweep_rows(80.0 - 20 * math.log10(2)))
    assert np.all(np.abs(gain - 80.0) > 5)


def test_ota_transfer_follows_a_gain_that_falls_with_swing():
    # gain A0 / (1 + x^2) needs the input (x + x^3 / 3) / A0
    rows = sweep_rows(80.0)
    output = rows[:, 1]
    needed = (output + output ** 3 / 3) / 1e4
    found_output, _, found = ota_transfer(np.column_stack([output, output, needed]))
    for level in (-1.0, 0.0, 0.5, 1.0):
        index = int(np.argmin(np.abs(found_output - level)))
        assert found[index] == pytest.approx(80.0 - 20 * math.log10(1 + level ** 2), abs=0.05)


def test_ota_transfer_refuses_a_swapped_sign():
    with pytest.raises(MeasurementError):
        ota_transfer(sweep_rows(80.0, sign=-1.0))


def test_ota_transfer_refuses_no_points():
    with pytest.raises(MeasurementError):
        ota_transfer(np.zeros((0, 3)))


def test_printed_rows_skips_other_lines():
    text = "Index   v-sweep  out  in\n-----\n0\t0.0\t1e-3\t2e-3\t\n1\t0.1\tgarbled\t3\t\nnote\n"
    rows = printed_rows(text, 3)
    assert rows.shape == (1, 3)


# ----------------------------------------------------------------------------
# OTA output range
# ----------------------------------------------------------------------------


def saturating_rows(gain_db=60.0, edges=(-1.7, 2.2), offset=0.0, sign=1.0, span=3.0, step=0.05):
    """DC sweep rows of an OTA whose input x / A0 / (1 - (x / edge)^2)
    grows without bound towards the edge of each side, beyond which the
    output rests just short of the edge."""
    gain = 10 ** (gain_db / 20)
    rows = []
    for direction, edge in ((1.0, edges[1]), (-1.0, -edges[0])):
        for target in np.arange(0, span + step / 2, step):
            if target < 0.999 * edge:
                output = direction * target
                needed = output / gain / (1 - (target / edge) ** 2)
            else:
                output, needed = direction * 0.999 * edge, direction * 1.0
            rows.append([direction * target, output, sign * needed + offset])
    return np.array(rows)


def range_edge(gain_db, edge, hold=10e-3):
    """Output at which x / A0 / (1 - (x / edge)^2) equals hold."""
    ratio = 1 / (10 ** (gain_db / 20) * hold)
    return edge ** 2 * (-ratio + math.sqrt(ratio ** 2 + 4 / edge ** 2)) / 2


@pytest.mark.parametrize("offset", [0.0, 0.3e-3])
def test_held_points_known_range(offset):
    points, (low, high) = held_points(saturating_rows(offset=offset))
    assert high == pytest.approx(range_edge(60.0, 2.2), abs=5e-3)
    assert low == pytest.approx(-range_edge(60.0, 1.7), abs=5e-3)
    assert points[0, 0] == low and points[-1, 0] == high
    assert points[0, 1] == pytest.approx(offset - 10e-3) and points[-1, 1] == pytest.approx(offset + 10e-3)
    assert np.all(np.abs(points[:, 1] - offset) <= 10e-3 + 1e-12)


def test_held_points_keep_each_side_its_own():
    _, (low, high) = held_points(saturating_rows(edges=(-2.2, 1.7)))
    assert high == pytest.approx(range_edge(60.0, 1.7), abs=5e-3)
    assert low == pytest.approx(-range_edge(60.0, 2.2), abs=5e-3)


def test_held_points_catch_half_the_gain():
    _, (_, high) = held_points(saturating_rows(gain_db=60.0 - 20 * math.log10(2)))
    assert high == pytest.approx(range_edge(60.0 - 20 * math.log10(2), 2.2), abs=5e-3)
    assert range_edge(60.0, 2.2) - high > 0.1


def test_held_points_feed_the_gain_table():
    points, _ = held_points(saturating_rows())
    output, _, gain = ota_transfer(points)
    assert gain[np.argmin(np.abs(output))] == pytest.approx(60.0, abs=0.1)
    assert gain[-1] < 40.0


def test_range_under_the_span_is_a_measurement():
    _, (low, high) = held_points(saturating_rows(edges=(-0.9, 0.9)))
    assert 0.5 < high < 0.9 and -0.9 < low < -0.5


@pytest.mark.parametrize("rows", [
    saturating_rows(sign=-1.0),
    saturating_rows(edges=(-0.45, 2.2)),
    saturating_rows(edges=(-30.0, 30.0), gain_db=120.0),
    saturating_rows()[saturating_rows()[:, 0] >= 0],
    np.where(np.arange(3) == 2, np.nan, saturating_rows()),
    np.zeros((0, 3)),
])
def test_held_points_refuse_bad_sweeps(rows):
    with pytest.raises(MeasurementError):
        held_points(rows)


def test_sweeps_read_from_the_deck_files():
    rows = read_sweeps(CASES, "ota_sweep", span=3.0, step=0.25)
    assert rows.shape == (26, 3)
    _, (low, high) = held_points(rows)
    assert high == pytest.approx(2.02, abs=1e-9)
    assert low == pytest.approx(-1.62, abs=1e-9)


def test_short_sweep_file_fails():
    with pytest.raises(MeasurementError):
        read_sweeps(CASES, "ota_short", span=3.0, step=0.25)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_sweeps(tmp_path, "ota_sweep", span=3.0, step=0.25)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

FREQUENCY = 10 ** np.arange(1, 8.01, 0.2)


@pytest.mark.parametrize("white, flicker", [(8e-9 ** 2, 3.3e-12), (16e-9 ** 2, 1.6e-12)])
def test_noise_fit_known_answer(white, flicker):
    density = np.sqrt(white + flicker / FREQUENCY)
    found_white, found_flicker = noise_fit(FREQUENCY, density)
    assert found_white == pytest.approx(white, rel=0.01)
    assert found_flicker == pytest.approx(flicker, rel=0.01)


def test_noise_fit_refuses_an_empty_band():
    with pytest.raises(MeasurementError):
        noise_fit(FREQUENCY[FREQUENCY > 2e6], np.full(np.count_nonzero(FREQUENCY > 2e6), 1e-8))


def test_summing_node_capacitance_known_answer():
    capacitors = {"cs": 2e-12, "cd": 2e-12, "ca": 0.8e-12, "ci": 8e-12}
    parasitic = 1.5e-12
    alone = np.full(FREQUENCY.size, 9e-9)
    integrator = alone * (8 + 2 + 2 + 0.8 + 1.5) / 2 * 2 / 8
    found = summing_node_capacitance(FREQUENCY, alone, integrator, capacitors)
    assert found == pytest.approx(parasitic, rel=1e-6)


def test_summing_node_capacitance_refuses_a_ratio_below_the_capacitors():
    capacitors = {"cs": 2e-12, "cd": 2e-12, "ca": 0.8e-12, "ci": 8e-12}
    alone = np.full(FREQUENCY.size, 9e-9)
    with pytest.raises(MeasurementError):
        summing_node_capacitance(FREQUENCY, alone, alone, capacitors)


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def step_waveform(step, slew, tau, delay, start=100e-9, length=180e-9):
    """Flat for delay, then slewing at slew until the error is slew * tau,
    then exponential with tau."""
    time = np.arange(0, start + length, 0.05e-9)
    into = np.clip(time - start - delay, 0, None)
    magnitude = abs(step)
    slewing = max(0.0, magnitude / slew - tau)
    error = np.where(into < slewing, magnitude - slew * into,
                     min(magnitude, slew * tau) * np.exp(-(into - slewing) / tau))
    return time, math.copysign(1, step) * (magnitude - error), start, start + length


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_step_fit_known_answer(step):
    slew, tau, delay = 20e6, 10e-9, 5e-9
    time, signal, start, end = step_waveform(step, slew, tau, delay)
    figures = step_fit(time, signal, start, end)
    assert figures["step"] == pytest.approx(step, rel=1e-3)
    assert figures["slew"] == pytest.approx(slew, rel=0.01)
    assert figures["tau"] == pytest.approx(tau, rel=0.02)
    # the tail lags an exponential from the start by the delay, the
    # slewing, and less the part of the step that slewing covered
    lag = delay + (0.5 / slew - tau) + tau * math.log(slew * tau / 0.5)
    assert figures["delay"] == pytest.approx(lag, abs=0.3e-9)


def test_step_fit_tells_twice_the_time_constant():
    time, signal, start, end = step_waveform(0.5, slew=100e6, tau=20e-9, delay=0.0)
    assert step_fit(time, signal, start, end)["tau"] == pytest.approx(20e-9, rel=0.02)


def test_step_fit_refuses_a_flat_phase():
    time = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        step_fit(time, np.zeros_like(time), 100e-9, 280e-9)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

PERIOD = 390.625e-9
SUPPLY = 3.0


def comparator_run(rising, falling, span=2e-3, steps=20, start=50e-9 + PERIOD):
    """A comparator that goes high above rising and low below falling, on a
    triangle from -span to +span and back, one strobe a period at 50 ns."""
    time = np.arange(0, start + (2 * steps + 1) * PERIOD, 0.5e-9)
    ramp = np.interp(time, [0, start, start + steps * PERIOD, start + 2 * steps * PERIOD],
                     [-span, -span, span, -span])
    strobe = np.where(((time - 50e-9) % PERIOD < PERIOD / 2) & (time >= 50e-9), SUPPLY, 0.0)
    d = np.zeros_like(time)
    state = 1.0
    for number in range(int(time[-1] / PERIOD) + 1):
        at = 50e-9 + number * PERIOD
        level = np.interp(at, time, ramp)
        if at > 300e-9:
            state = 1.0 if level > rising else (0.0 if level < falling else state)
        d[(time >= at + 5e-9)] = state * SUPPLY
    return time, strobe, d, ramp


@pytest.mark.parametrize("rising, falling", [(0.55e-3, -0.25e-3), (-0.25e-3, -0.85e-3)])
def test_comparator_thresholds_known_answer(rising, falling):
    found_rising, found_falling = comparator_thresholds(*comparator_run(rising, falling), SUPPLY)
    resolution = 2 * 2e-3 / 20
    assert found_rising == pytest.approx(rising, abs=resolution / 2 + 1e-9)
    assert found_falling == pytest.approx(falling, abs=resolution / 2 + 1e-9)
    assert found_rising > found_falling


def test_comparator_without_hysteresis_reads_none():
    found_rising, found_falling = comparator_thresholds(*comparator_run(0.13e-3, 0.13e-3), SUPPLY)
    assert found_rising - found_falling == pytest.approx(0.0, abs=1e-9)
    assert found_rising == pytest.approx(0.13e-3, abs=0.1e-3)


def test_comparator_thresholds_refuse_a_threshold_beyond_the_ramp():
    with pytest.raises(MeasurementError):
        comparator_thresholds(*comparator_run(3e-3, 2.5e-3), SUPPLY)


# ----------------------------------------------------------------------------
# Capacitors from the netlist
# ----------------------------------------------------------------------------

def test_branch_instances_read_every_branch():
    branches = branch_instances(subcircuits((CASES / "model_cells.spice").read_text()))
    assert len(branches["cs_p"]["units"]) == 2
    assert len(branches["cd_n"]["units"]) == 2
    assert branches["ci_p"]["wiring"] == pytest.approx(1.5e-15)
    assert branches["ci_n"]["wiring"] == 0.0
    assert branches["cs2_p"]["units"] == [(12.86, 12.86)]
    assert [len(branches[f"array{bit}_n"]["units"]) for bit in range(4)] == [1, 2, 4, 8]


def test_branch_instances_follow_a_wrong_size():
    text = (CASES / "model_cells.spice").read_text().replace(
        "X10 SUMP OUTP cap_cmim l=25.77u w=25.77u", "X10 SUMP OUTP cap_cmim l=12.86u w=25.77u")
    branches = branch_instances(subcircuits(text))
    assert (25.77, 12.86) in branches["ci_p"]["units"]


def test_branch_instances_refuse_a_missing_branch():
    text = (CASES / "model_cells.spice").read_text().replace("CDTN CDBN", "CDTN VSS")
    with pytest.raises(MeasurementError, match="cdtn"):
        branch_instances(subcircuits(text))


def test_branch_instances_refuse_a_short_array_bit():
    text = (CASES / "model_cells.spice").read_text().replace("X29 TOPN bn1", "X29 TOPN bn0")
    with pytest.raises(MeasurementError, match="bit"):
        branch_instances(subcircuits(text))


def test_branch_instances_refuse_a_missing_cell():
    text = (CASES / "model_cells.spice").read_text().replace("int2_sc", "other")
    with pytest.raises(MeasurementError, match="int2_sc"):
        branch_instances(subcircuits(text))


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

RC_DECK = """vin in 0 DC 0 AC 1
r1 in out 1k
c1 out 0 1n
.control
set noaskquit
ac lin 1 159.155e3 159.155e3
print mag(v(out))
.endc
.end
"""


def deck_inputs(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    netlist.write_text("* no cells\n")
    return header, netlist


def test_run_deck_returns_the_output(tmp_path):
    header, netlist = deck_inputs(tmp_path)
    text = run_deck(tmp_path, "rc", header, netlist, RC_DECK)
    value = float(text.split("mag(v(out)) =")[1].split()[0])
    assert value == pytest.approx(1 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace("r1 in out 1k", "r1 in out"),
    lambda deck: deck.replace("print mag(v(out))", "print mag(v(absent))"),
])
def test_run_deck_fails_on_a_broken_deck(tmp_path, change):
    header, netlist = deck_inputs(tmp_path)
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "broken", header, netlist, change(RC_DECK))
