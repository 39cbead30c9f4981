# ============================================================================
# test_lead_in.py    Known answers for the lead-in of the transfer window
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.lead_in import main, record, resolution, settled_spread, shifts, shortest  # noqa: E402

STEP = 1 / 2080


def settling(ones, cycles=160):
    """Alternating bits, whose sinc2 mean is 0 from any start, after a
    run of ones."""
    bits = np.arange(cycles) % 2 == 0
    bits[:ones] = True
    return bits.astype(int)


def test_resolution_is_one_bit_of_the_lightest_weight():
    assert resolution() == pytest.approx(STEP)


def test_moves_of_a_known_start():
    moved = shifts(settling(6), 32)
    assert moved[0] == pytest.approx(24 / 4160)
    assert moved[4] == pytest.approx(4 / 4160)
    assert moved[5] == pytest.approx(2 / 4160)
    assert np.all(moved[6:] == 0)


def test_shortest_lead_in_at_one_and_two_steps():
    runs = {"a": shifts(settling(6), 32)}
    assert shortest(runs, STEP) == 5
    assert shortest(runs, 2 * STEP) == 4


def test_worst_run_decides_in_either_order():
    short, long = shifts(settling(2), 32), shifts(settling(10), 32)
    assert shortest({"a": short, "b": long}, STEP) == 9
    assert shortest({"a": long, "b": short}, STEP) == 9


def test_a_late_move_keeps_the_lead_in_long():
    bits = settling(0)
    bits[20] = 1 - bits[20]
    moved = shifts(bits, 32)
    assert shortest({"a": moved}, STEP) == 20


def test_settled_spread_reads_only_late_starts():
    early, late = settling(6), settling(0)
    late[40] = 1 - late[40]
    runs = {"a": shifts(early, 32), "b": shifts(late, 32)}
    # one flipped bit at cycle 41 moves the window at start s by 2 (s - 32) / 4160
    assert settled_spread(runs, 16) == pytest.approx(32 / 4160)
    assert settled_spread({"b": runs["b"], "a": runs["a"]}, 16) == pytest.approx(32 / 4160)
    assert settled_spread(runs, 0) == pytest.approx(64 / 4160)


def test_record_judges_against_the_settled_spread():
    late = settling(0)
    late[40] = 1 - late[40]
    lead_in, text = record({"a": shifts(settling(6), 32), "b": shifts(late, 32)}, 32, "")
    assert lead_in == 16
    assert "resolution (0.000481) is 31" in text


def test_too_few_bits_fail():
    with pytest.raises(MeasurementError, match="reference window"):
        shifts(settling(0, cycles=150), 32)


def test_no_runs_fail():
    with pytest.raises(MeasurementError):
        shortest({}, STEP)


def test_missing_run_folder_fails(tmp_path):
    assert main([f"tt={tmp_path / 'none'}=1.2"]) == 1


def test_garbled_run_argument_fails():
    with pytest.raises(SystemExit):
        main(["tt-without-folder"])
