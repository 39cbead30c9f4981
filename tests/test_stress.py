# ============================================================================
# test_stress.py    Known answers for the peak terminal voltages
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.stress import (  # noqa: E402
    flatten,
    over_supply,
    peak_terminal_voltages,
    read_raw,
    read_subcircuits,
    top_instance,
)
from test_bitstream import run_cli  # noqa: E402

CELLS = """
.subckt inv VDD VSS A Y
XMP  Y A VDD VDD sg13_hv_pmos w=2u l=0.5u   $ pull-up
XMN  Y A VSS VSS sg13_hv_nmos w=1u
+ l=0.5u
XC   Y VSS cap_cmim w=5u l=5u
.ends inv
"""

DECK = """* title
.subckt top VDD VSS IN OUT
XI1 VDD VSS IN MID inv
XI2 VDD VSS MID OUT inv
.ends top
xdut vdd 0 in out top
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def vectors(mid_peak=3.0, out_low=0.0):
    time = np.linspace(0, 1e-6, 5)
    return {
        "time": time,
        "v(vdd)": np.full(5, 3.3),
        "v(in)": np.array([0, 3.3, 0, 3.3, 0]),
        "v(xdut.mid)": np.array([3.3, 0, mid_peak, 0, 3.3]),
        "v(out)": np.array([out_low, 3.3, 0, 3.3, 0]),
    }


def devices():
    subcircuits = read_subcircuits(DECK, CELLS)
    cell, nets = top_instance(DECK, "xdut")
    return flatten(subcircuits, cell, nets, "xdut")


def test_flatten_names_nets_as_ngspice_does():
    found = {name: nets for name, _, *nets in devices()}
    assert set(found) == {"xdut.xi1.xmp", "xdut.xi1.xmn", "xdut.xi2.xmp", "xdut.xi2.xmn"}
    assert found["xdut.xi1.xmp"] == ["xdut.mid", "in", "vdd", "vdd"]
    assert found["xdut.xi2.xmn"] == ["out", "xdut.mid", "0", "0"]


def test_peaks_known_answer():
    peaks = peak_terminal_voltages(vectors(), devices())
    assert peaks["vgs"][0] == pytest.approx(3.3)
    assert peaks["vds"][0] == pytest.approx(3.3)
    # the second inverter's nmos sees 3.3 V from gate to drain when out is low
    assert peaks["vgd"][0] == pytest.approx(3.3)


@pytest.mark.parametrize("mid_peak, out_low, device", [(3.6, 0.0, "xdut.xi2"), (3.3, -0.5, "xdut.xi2")])
def test_peaks_pick_the_worst_device(mid_peak, out_low, device):
    peaks = peak_terminal_voltages(vectors(mid_peak, out_low), devices())
    worst = max(3.3, mid_peak, 3.3 - out_low)
    assert max(value for value, _ in peaks.values()) == pytest.approx(worst)
    assert any(name.startswith(device) for _, name in peaks.values())


def test_peaks_in_both_orders():
    values = vectors(3.6)
    reordered = dict(reversed(list(values.items())))
    first = peak_terminal_voltages(values, devices())
    second = peak_terminal_voltages(reordered, devices())
    assert first == second
    assert first["vgs"][0] == pytest.approx(3.6)


def test_missing_vector_fails():
    values = vectors()
    del values["v(xdut.mid)"]
    with pytest.raises(MeasurementError):
        peak_terminal_voltages(values, devices())


def test_unknown_subcircuit_fails():
    subcircuits = read_subcircuits(DECK.replace("inv\nXI2", "buf\nXI2"), CELLS)
    with pytest.raises(MeasurementError):
        flatten(subcircuits, "top", ["vdd", "0", "in", "out"], "xdut")


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "run.raw", vectors())
    read = read_raw(tmp_path / "run.raw")
    assert np.allclose(read["v(xdut.mid)"], vectors()["v(xdut.mid)"])


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "run.raw")


def test_stress_command(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    write_raw(tmp_path / "stress.raw", vectors(3.6))
    result, figures = run_cli(tmp_path, "stress", SIGNOFF_VDD="3.3")
    assert result.returncode == 0, result.stderr
    assert figures["peak_vgs_v"] == pytest.approx(3.6)
    assert figures["over_supply_v"] == pytest.approx(0.3)
    assert figures["devices"] == 4


def test_stress_command_without_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    write_raw(tmp_path / "stress.raw", vectors(3.6))
    result, _ = run_cli(tmp_path, "stress")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("mid_peak, out_low, over", [(3.6, 0.0, 0.3), (3.3, -0.5, 0.5), (3.3, 0.0, 0.0)])
def test_over_supply_takes_the_worst_terminal(mid_peak, out_low, over):
    peaks = peak_terminal_voltages(vectors(mid_peak, out_low), devices())
    assert over_supply(peaks, 3.3) == pytest.approx(over)


def test_over_supply_below_the_rails_is_negative():
    peaks = peak_terminal_voltages(vectors(), devices())
    assert over_supply(peaks, 3.6) == pytest.approx(-0.3)


@pytest.mark.parametrize("vdd", [None, 0.0, -3.3])
def test_over_supply_without_a_supply_fails(vdd):
    peaks = peak_terminal_voltages(vectors(), devices())
    with pytest.raises(MeasurementError):
        over_supply(peaks, vdd)


def test_stress_command_without_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    result, _ = run_cli(tmp_path, "stress", SIGNOFF_VDD="3.3")
    assert result.returncode != 0


def test_stress_command_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text("")
    write_raw(tmp_path / "stress.raw", vectors(3.6))
    result, _ = run_cli(tmp_path, "stress", SIGNOFF_VDD="3.3")
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
