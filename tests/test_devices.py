# ============================================================================
# test_devices.py    MOS sizes inside the kit model's valid range
# ============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.devices import kit_range, mos_devices, out_of_range  # noqa: E402

KIT_LIB = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_header_range():
    ranges = kit_range(CASES / "kit_range_header.lib")
    assert ranges["nmos"] == {"l": (0.45, 10.0), "w": (0.30, 10.0)}
    assert ranges["pmos"] == {"l": (0.40, 10.0), "w": (0.30, 10.0)}


def test_widths_are_per_finger():
    devices = {instance: (width, length) for _, instance, _, width, length
               in mos_devices(CASES / "devices_range.spice")}
    assert devices["xinside"] == pytest.approx((10.0, 0.45))
    assert devices["xwide"] == pytest.approx((20.0, 1.0))
    assert devices["xsplit"] == pytest.approx((9.375, 1.5))
    assert "xcap" not in devices


def test_misses_name_file_line_and_device():
    ranges = kit_range(CASES / "kit_range_header.lib")
    misses = out_of_range(CASES / "devices_range.spice", ranges)
    named = sorted(message.split(": ")[1].split()[0] for message in misses)
    assert named == ["xlong", "xnarrow", "xshortn", "xwide"]
    assert any(message.endswith("devices_range.spice:4: xwide (nmos) W a finger 20 um outside 0.3 to 10 um")
               for message in misses)


def test_pmos_and_nmos_minimum_lengths_differ():
    ranges = kit_range(CASES / "kit_range_header.lib")
    misses = out_of_range(CASES / "devices_range.spice", ranges)
    assert any("xshortn (nmos) L 0.4 um" in message for message in misses)
    assert not any("xshortp" in message for message in misses)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_header_without_range_fails(tmp_path):
    lib = tmp_path / "corner.lib"
    lib.write_text("* Device: SG13G2\n* Model: PSP 103.6\n")
    with pytest.raises(MeasurementError, match="Valid range"):
        kit_range(lib)


def test_header_without_width_fails(tmp_path):
    lib = tmp_path / "corner.lib"
    lib.write_text("* Valid range for model:   L = (0.45 - 10)um   nmos\n"
                   "*                          L = (0.40 - 10)um   pmos\n")
    with pytest.raises(MeasurementError, match="no W and L"):
        kit_range(lib)


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_range(tmp_path / "nokit.lib")


@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sg13_hv_nmos w=2x l=1u", "unreadable size"),
    ("XM1 d g s b sg13_hv_nmos w=2u", "has no l"),
    ("XM1 d g s b sg13_hv_nmos w=2u l=1u ng=two", "unreadable finger count"),
])
def test_garbled_device_fails(tmp_path, line, message):
    cell = tmp_path / "cell.spice"
    cell.write_text(f".subckt cell d g s b\n{line}\n.ends cell\n")
    with pytest.raises(MeasurementError, match=message):
        mos_devices(cell)


# ----------------------------------------------------------------------------
# The project's cells
# ----------------------------------------------------------------------------

def test_every_cell_inside_the_kit_range():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's valid range cannot be read"
    ranges = kit_range(Path(pdk) / KIT_LIB)
    cells = sorted((ROOT / "spice").glob("*.spice"))
    assert cells
    misses = [message for cell in cells for message in out_of_range(cell, ranges)]
    assert not misses, "\n".join(misses)
