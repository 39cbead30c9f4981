# ============================================================================
# test_windows.py    Deck cycle counts against the measurement windows
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import windows  # noqa: E402


def deck_parameters(name):
    text = (ROOT / "benches" / name).read_text()
    return {key.lower(): int(value)
            for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", text, re.MULTILINE)}


def test_transfer_deck_runs_the_windows():
    assert deck_parameters("transfer.sp")["ncycles"] == windows.TRANSFER_CYCLES


def test_calibration_deck_runs_the_windows():
    parameters = deck_parameters("calibration.sp")
    assert parameters["lead_in"] == windows.CALIBRATION_LEAD_IN
    assert parameters["ncycles"] == windows.CALIBRATION_CYCLES


def test_calibration_logic_leaves_reset_after_the_lead_in():
    text = (ROOT / "benches" / "calibration.sp").read_text()
    assert re.search(r"^vlrst\s.*\{\(lead_in\s*\+\s*0\.25\)\s*\*\s*per\}", text, re.MULTILINE)


def test_windows_follow_each_other():
    assert windows.READOUT_START == windows.CALIBRATION_LEAD_IN + windows.UNTRIMMED + windows.SEARCH
    assert windows.CALIBRATION_CYCLES == windows.READOUT_START + windows.READOUT
    assert windows.TRANSFER_COUNT == 128
