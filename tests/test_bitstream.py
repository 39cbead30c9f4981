# ============================================================================
# test_bitstream.py    Known answers for the bridgeadc measurements
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc.windows import CALIBRATION_LEAD_IN, TRANSFER_LEAD_IN  # noqa: E402
from bridgeadc import (  # noqa: E402
    MeasurementError,
    op_fell_back,
    read_columns,
    sample_bits,
    sinc2_mean,
    sinc2_weights,
    transfer_error,
)

PERIOD = 390.625e-9
VDDL = 1.2


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def first_order(u, count, state=0.0):
    bits = []
    integrator = state
    for _ in range(count):
        bit = 1 if integrator >= 0 else 0
        integrator += u - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def waveform(bits, points=40, vddl=VDDL):
    """CLK high in the first half of each cycle. DOUT holds bits[k] around
    falling edge k and the inverse around the rising edges."""
    bits = np.asarray(bits)
    time = np.arange(bits.size * points) * PERIOD / points
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time / PERIOD - cycle
    clk = np.where(phase < 0.5, vddl, 0.0)
    following = bits[np.minimum(cycle + 1, bits.size - 1)]
    dout = np.where(phase < 0.25, 1 - bits[cycle],
                    np.where(phase < 0.75, bits[cycle], 1 - following)) * vddl
    return time, clk, dout


def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            file.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def run_cli(directory, *arguments, module=False, log=True, **variables):
    # signoff leaves run.log beside the data; a clean one unless a test wrote its own
    if log and not (Path(directory) / "run.log").exists():
        (Path(directory) / "run.log").write_text((CASES / "run_clean.log").read_text())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(directory), **variables)
    if module:
        environment["PYTHONPATH"] = str(ROOT / "tools")
        command = [sys.executable, "-m", "bridgeadc", *arguments]
    else:
        command = [sys.executable, str(ROOT / "tools" / "bridgeadc"), *arguments]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, cwd="/")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# ----------------------------------------------------------------------------
# sinc2 mean
# ----------------------------------------------------------------------------

def test_weights_match_the_logic():
    assert list(sinc2_weights(8)) == [1, 2, 3, 4, 4, 3, 2, 1]
    weights = sinc2_weights(128)
    assert weights[63] == weights[64] == 64
    assert weights[0] == weights[-1] == 1
    assert sinc2_weights(32).sum() == 272


def test_sinc2_known_answer():
    assert sinc2_mean([1, 0, 0, 0]) == pytest.approx((1 - 2 - 2 - 1) / 6)
    assert sinc2_mean([0, 0, 0, 1]) == pytest.approx(-4 / 6)
    assert sinc2_mean([1, 1, 1, 1]) == 1.0
    assert sinc2_mean([0, 0, 0, 0]) == -1.0


@pytest.mark.parametrize("u", [0.25, -0.25, 0.5, 0.05])
def test_first_order_bitstream(u):
    for state in (0.0, 0.7, -0.9):
        bits = first_order(u, 128, state)
        assert sinc2_mean(bits) == pytest.approx(u, abs=0.01)
        assert transfer_error(bits, u) < 0.01
        assert transfer_error(bits, -u) > 0.08


def test_transfer_error_scales_with_reference():
    bits = first_order(0.25, 128)
    assert transfer_error(bits, 0.5, vref=2.0) < 0.01
    assert transfer_error(bits, 0.25, vref=2.0) > 0.1


@pytest.mark.parametrize("bits", [[], [1, 0, 1]])
def test_sinc2_rejects_empty_and_odd(bits):
    with pytest.raises(MeasurementError):
        sinc2_mean(bits)


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

def test_samples_falling_not_rising_edges():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 1])
    time, clk, dout = waveform(bits)
    sampled = sample_bits(time, clk, dout, VDDL)
    assert list(sampled) == list(bits)

    # inverted clock: the same helper now samples at the rising edges
    assert list(sample_bits(time, VDDL - clk, dout, VDDL)) == list(1 - bits[1:])


def test_start_time_skips_earlier_edges():
    bits = np.array([1, 1, 1, 0, 1, 0])
    time, clk, dout = waveform(bits)
    assert list(sample_bits(time, clk, dout, VDDL, start_time=2.6 * PERIOD)) == [0, 1, 0]


def test_mid_level_dout_raises_with_its_time():
    bits = np.array([1, 0, 1, 0, 1, 0])
    time, clk, dout = waveform(bits)
    hold = (time > 3.25 * PERIOD) & (time < 3.75 * PERIOD)
    dout[hold] = 0.5 * VDDL
    with pytest.raises(MeasurementError, match=r"t = 1\.36\d*e-06 s"):
        sample_bits(time, clk, dout, VDDL)

    # the same level on a rising edge is not a sample
    time, clk, dout = waveform(bits)
    dout[(time > 2.9 * PERIOD) & (time < 3.1 * PERIOD)] = 0.5 * VDDL
    assert list(sample_bits(time, clk, dout, VDDL)) == list(bits)


@pytest.mark.parametrize("level", [0.21, 0.79])
def test_limits_are_20_and_80_percent(level):
    time, clk, dout = waveform(np.array([1, 0, 1, 0]))
    dout[(time > 1.25 * PERIOD) & (time < 1.75 * PERIOD)] = level * VDDL
    with pytest.raises(MeasurementError):
        sample_bits(time, clk, dout, VDDL)

    dout[(time > 1.25 * PERIOD) & (time < 1.75 * PERIOD)] = (0.19 if level < 0.5 else 0.81) * VDDL
    assert sample_bits(time, clk, dout, VDDL).size == 4


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_reads_ngspice_wrdata():
    columns = read_columns(CASES / "wrdata_clock.txt", required=("time", "v(clk)", "v(dout)"))
    assert set(columns) == {"time", "v(clk)", "v(dout)"}
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(820e-9)

    # the deck holds 1,0,1,1,0,0,1,0 at the falling edges and the inverse at the rising ones
    sampled = sample_bits(columns["time"], columns["v(clk)"], columns["v(dout)"], VDDL)
    assert list(sampled) == [1, 0, 1, 1, 0, 0, 1, 0]


def test_missing_column_raises():
    with pytest.raises(MeasurementError, match=r"v\(rst_n\)"):
        read_columns(CASES / "wrdata_clock.txt", required=("time", "v(rst_n)"))


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_columns(CASES / "no_such_file.txt")


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_garbled.txt", "wrdata_no_header.txt"])
def test_bad_file_raises(name):
    with pytest.raises(MeasurementError):
        read_columns(CASES / name)


def test_fallback_found_in_log():
    assert op_fell_back((CASES / "run_fallback.log").read_text())
    assert not op_fell_back((CASES / "run_clean.log").read_text())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def transfer_run(tmp_path, counted, lead_in=None, trailing=20):
    lead_in = np.ones(TRANSFER_LEAD_IN, dtype=int) if lead_in is None else lead_in
    bits = np.concatenate([lead_in, counted, np.zeros(trailing, dtype=int)])
    time, clk, dout = waveform(bits)
    write_columns(tmp_path / "bits.txt", {"time": time, "v(clk)": clk, "v(dout)": dout})
    return bits


def test_transfer_counts_the_right_window(tmp_path):
    counted = first_order(0.25, 128, state=0.3)
    transfer_run(tmp_path, counted)
    result, figures = run_cli(tmp_path, "transfer", "--vin", "0.25")
    assert result.returncode == 0, result.stderr
    assert figures["cycles"] == 128
    assert figures["mean"] == pytest.approx(sinc2_mean(counted), abs=1e-5)
    assert figures["mean"] == pytest.approx(0.25, abs=0.01)
    assert figures["mean_error"] == pytest.approx(abs(sinc2_mean(counted) - 0.25), abs=1e-5)

    result, figures = run_cli(tmp_path, "transfer", "--vin", "-0.25", module=True)
    assert result.returncode == 0, result.stderr
    assert figures["mean_error"] == pytest.approx(0.5, abs=0.01)


def test_transfer_window_edges(tmp_path):
    bits = np.concatenate([np.ones(TRANSFER_LEAD_IN, dtype=int), np.zeros(128, dtype=int),
                           np.ones(1, dtype=int)])
    time, clk, dout = waveform(bits)
    write_columns(tmp_path / "bits.txt", {"time": time, "v(clk)": clk, "v(dout)": dout})
    result, figures = run_cli(tmp_path, "transfer", "--vin", "0")
    assert result.returncode == 0, result.stderr
    assert figures["mean"] == -1.0


def test_transfer_takes_vin_from_signoff(tmp_path):
    transfer_run(tmp_path, first_order(-0.25, 128))
    result, figures = run_cli(tmp_path, "transfer", SIGNOFF_VIN="-0.25", SIGNOFF_VDDL="1.2")
    assert result.returncode == 0, result.stderr
    assert figures["mean_error"] < 0.01

    result, _ = run_cli(tmp_path, "transfer")
    assert result.returncode != 0
    assert "SIGNOFF_VIN" in result.stderr


def test_transfer_too_few_cycles(tmp_path):
    transfer_run(tmp_path, first_order(0.25, 120), trailing=0)
    result, _ = run_cli(tmp_path, "transfer", "--vin", "0.25")
    assert result.returncode != 0
    assert "too few cycles" in result.stderr


def test_transfer_fails_on_fallback_log(tmp_path):
    transfer_run(tmp_path, first_order(0.25, 128))
    (tmp_path / "run.log").write_text((CASES / "run_fallback.log").read_text())
    result, figures = run_cli(tmp_path, "transfer", "--vin", "0.25")
    assert result.returncode != 0
    assert "fell back" in result.stderr
    assert not figures


def test_transfer_passes_with_clean_log(tmp_path):
    transfer_run(tmp_path, first_order(0.25, 128))
    (tmp_path / "run.log").write_text((CASES / "run_clean.log").read_text())
    result, _ = run_cli(tmp_path, "transfer", "--vin", "0.25")
    assert result.returncode == 0, result.stderr


def test_transfer_fails_on_mid_level_dout(tmp_path):
    transfer_run(tmp_path, first_order(0.0, 128))
    columns = read_columns(tmp_path / "bits.txt")
    window = (columns["time"] > 100.3 * PERIOD) & (columns["time"] < 100.7 * PERIOD)
    columns["v(dout)"][window] = 0.5 * VDDL
    write_columns(tmp_path / "bits.txt", columns)
    result, _ = run_cli(tmp_path, "transfer", "--vin", "0")
    assert result.returncode != 0
    assert "between 20% and 80%" in result.stderr


def test_missing_run_log_fails(tmp_path):
    transfer_run(tmp_path, first_order(0.25, 128))
    result, figures = run_cli(tmp_path, "transfer", "--vin", "0.25", log=False)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert not figures


def test_missing_bits_file_fails(tmp_path):
    result, _ = run_cli(tmp_path, "calibration")
    assert result.returncode != 0
    assert "bits.txt" in result.stderr


def calibration_run(tmp_path, untrimmed, readout, code=None, release_cycles=3):
    before = np.zeros(release_cycles, dtype=int)
    lead_in = np.ones(CALIBRATION_LEAD_IN, dtype=int)
    search = np.zeros(144, dtype=int)
    bits = np.concatenate([before, lead_in, untrimmed, search, readout, np.ones(4, dtype=int)])
    time, clk, dout = waveform(bits)
    columns = {"time": time, "v(clk)": clk, "v(dout)": dout,
               "v(rst_n)": np.where(time > (release_cycles - 0.3) * PERIOD, VDDL, 0.0)}
    if code is not None:
        for bit in range(4):
            columns[f"v(code{bit})"] = np.full(time.size, VDDL * ((code >> bit) & 1))
    write_columns(tmp_path / "bits.txt", columns)


@pytest.mark.parametrize("order", ["plus_first", "minus_first"])
def test_calibration_windows_in_both_orders(tmp_path, order):
    plus = first_order(0.25, 32)
    minus = first_order(-0.05, 64)
    if order == "plus_first":
        untrimmed, readout = plus, minus
    else:
        untrimmed, readout = first_order(-0.05, 32), first_order(0.25, 64)
    calibration_run(tmp_path, untrimmed, readout, code=10)

    result, figures = run_cli(tmp_path, "calibration")
    assert result.returncode == 0, result.stderr
    assert figures["untrimmed_mv"] == pytest.approx(sinc2_mean(untrimmed) * 1e3, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(abs(sinc2_mean(readout)) * 1e3, abs=1e-3)
    assert figures["final_code"] == 10
    if order == "plus_first":
        assert figures["untrimmed_mv"] == pytest.approx(250, abs=20)
        assert figures["residual_mv"] == pytest.approx(50, abs=15)
    else:
        assert figures["untrimmed_mv"] == pytest.approx(-50, abs=20)
        assert figures["residual_mv"] == pytest.approx(250, abs=15)


def test_calibration_window_edges(tmp_path):
    bits = np.concatenate([np.zeros(CALIBRATION_LEAD_IN, dtype=int), np.ones(32, dtype=int),
                           np.zeros(144, dtype=int), np.ones(64, dtype=int), np.zeros(1, dtype=int)])
    time, clk, dout = waveform(bits)
    write_columns(tmp_path / "bits.txt", {"time": time, "v(clk)": clk, "v(dout)": dout})
    result, figures = run_cli(tmp_path, "calibration")
    assert result.returncode == 0, result.stderr
    assert figures["untrimmed_mv"] == 1000.0
    assert figures["residual_mv"] == 1000.0


def test_calibration_code_bits_in_order(tmp_path):
    calibration_run(tmp_path, first_order(0.0, 32), first_order(0.0, 64), code=1)
    result, figures = run_cli(tmp_path, "calibration")
    assert result.returncode == 0, result.stderr
    assert figures["final_code"] == 1


def test_calibration_without_code_columns(tmp_path):
    calibration_run(tmp_path, first_order(0.1, 32), first_order(0.0, 64))
    result, figures = run_cli(tmp_path, "calibration")
    assert result.returncode == 0, result.stderr
    assert "final_code" not in figures
    assert set(figures) == {"untrimmed_mv", "residual_mv"}


def test_calibration_too_few_cycles(tmp_path):
    calibration_run(tmp_path, first_order(0.0, 32), first_order(0.0, 56))
    result, _ = run_cli(tmp_path, "calibration")
    assert result.returncode != 0
    assert "too few cycles" in result.stderr
