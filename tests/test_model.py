# ============================================================================
# test_model.py    The model against the loop equations and its noise
# ============================================================================

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.model import (  # noqa: E402
    CLOCK_PERIOD,
    Model,
    build,
    deck_header,
    parameter_lines,
    run,
    sndr_figures,
    transfer_model_figures,
)

BOLTZMANN = 1.380649e-23
BAND = 10e3
CYCLES = 1 << 15


def ideal_parameters():
    """Parameters of the ideal loop: every capacitor nominal, OTAs of 300 dB,
    settling within picoseconds, an ideal comparator."""
    line = {"output": [-20.0, 20.0], "input": [-2e-14, 2e-14]}
    sides = {}
    for name, units in (("cs", 2), ("cd", 2), ("ci", 8)):
        for side in "pn":
            sides[f"{name}_{side}"] = {"value": units * 1e-12, "units": units, "unit_sigma": 3.9e-4}
    for bit in range(4):
        for side in "pn":
            sides[f"array{bit}_{side}"] = {"value": (1 << bit) * 53e-15, "units": 1 << bit,
                                           "unit_sigma": 1.7e-3}
    step = {"slew": 1e15, "tau": 1e-12, "delay": 0.0}
    return {
        "corner": {"vdd": 3.3, "temp": 27.0},
        "capacitors": {"cs": 2e-12, "cd": 2e-12, "ci": 8e-12, "ca_unit": 53e-15, "ca": 15 * 53e-15,
                       "cs2": 0.5e-12, "cd2": 0.25e-12, "ci2": 1e-12},
        "capacitor_sides": sides,
        "ota1": dict(line),
        "ota2": dict(line),
        "ota1_noise": {"white": 0.0, "flicker": 0.0, "cp": 0.0},
        "steps": {"x1": dict(step), "x2": dict(step), "phase1_time": 180e-9, "phase2_time": 180e-9},
        "comparator": {"offset": 0.0, "hysteresis": 0.0},
    }


def ideal_loop(inputs, correction=0.0, ranges=((-math.inf, math.inf), (-math.inf, math.inf))):
    """The loop equations: x1 += 0.25 (u - v), x2 += 0.5 x1 - 0.25 v,
    v = sign(x2) taken at the start of each cycle, D low at zero, each
    integrator clipped to its (low, high) range."""
    (low1, high1), (low2, high2) = ranges
    x1 = x2 = 0.0
    bits = []
    for u in inputs:
        v = 1.0 if x2 > 0 else -1.0
        bits.append(int(v > 0))
        x1, x2 = x1 + 0.25 * (u - correction - v), x2 + 0.5 * x1 - 0.25 * v
        x1, x2 = min(max(x1, low1), high1), min(max(x2, low2), high2)
    return np.array(bits)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return build(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory, binary):
    return Model(ideal_parameters(), tmp_path_factory.mktemp("ideal"), noise=False, runner=binary)


def in_band_power(bits):
    """Mean square of the +-1 stream between the window's DC bins and BAND."""
    samples = 2.0 * bits - 1.0
    window = np.hanning(samples.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    power = 2 * spectrum / (samples.size * np.sum(window ** 2))
    last = int(BAND * samples.size * CLOCK_PERIOD)
    return float(np.sum(power[3:last + 1]))


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.3137, -0.6021])
def test_model_is_the_ideal_loop_on_dc(ideal_model, offset):
    bits, _ = ideal_model.run("dc", 4000, offset=offset)
    assert np.array_equal(bits, ideal_loop(np.full(4000, offset)))


def test_model_is_the_ideal_loop_on_a_tone(ideal_model):
    bits, figures = ideal_model.run("tone", 4000, amplitude=0.6, frequency=1000.0)
    inputs = 0.6 * np.sin(2 * np.pi * 1000.0 * np.arange(4000) * CLOCK_PERIOD)
    assert np.array_equal(bits, ideal_loop(inputs))
    assert figures["x1_peak"] == pytest.approx(0.74, abs=0.05)


@pytest.mark.parametrize("code", [3, 12])
def test_array_subtracts_its_code(ideal_model, code):
    bits, _ = ideal_model.run("array", 4000, offset=0.2, code=code, enable=True)
    assert np.array_equal(bits, ideal_loop(np.full(4000, 0.2), correction=(2 * code - 15) * 0.0265))


def test_array_disabled_moves_nothing(ideal_model):
    bits, _ = ideal_model.run("disabled", 4000, offset=0.2, code=15, enable=False)
    assert np.array_equal(bits, ideal_loop(np.full(4000, 0.2)))


@pytest.mark.parametrize("offset, code", [(0.35, 14), (-0.35, 1), (0.0, 7)])
def test_calibration_on_the_model(ideal_model, offset, code):
    assert ideal_model.calibrate(offset) == code


def test_transfer_mean_of_the_ideal_loop(ideal_model):
    assert ideal_model.transfer_mean(0.5) == pytest.approx(0.5, abs=0.002)
    assert ideal_model.transfer_mean(-0.5) == pytest.approx(-0.5, abs=0.002)


# ----------------------------------------------------------------------------
# Finite gain and settling
# ----------------------------------------------------------------------------

def test_low_gain_leaks_the_first_integrator(tmp_path, binary):
    # A 40 dB OTA A leaks the first integrator by (Cs + Cd + Ca) / (Ci A)
    # a cycle, which the loop sees as a small error at DC, of the sign of
    # the input.
    parameters = ideal_parameters()
    parameters["ota1"] = {"output": [-2.0, 2.0], "input": [-0.02, 0.02]}
    model = Model(parameters, tmp_path, noise=False, runner=binary)
    bits, _ = model.run("leak", 20000, offset=0.5)
    assert np.mean(2.0 * bits[1000:] - 1.0) < 0.5 - 1e-3


def test_slow_settling_changes_the_bits(tmp_path, binary):
    parameters = ideal_parameters()
    parameters["steps"]["x1"] = {"slew": 5e6, "tau": 40e-9, "delay": 20e-9}
    model = Model(parameters, tmp_path, noise=False, runner=binary)
    bits, _ = model.run("slow", 4000, offset=0.3137)
    assert not np.array_equal(bits, ideal_loop(np.full(4000, 0.3137)))


# ----------------------------------------------------------------------------
# Output range
# ----------------------------------------------------------------------------

def ranged_parameters(first, second):
    """Ideal parameters with each OTA's table ending at its (low, high)."""
    parameters = ideal_parameters()
    for name, (low, high) in (("ota1", first), ("ota2", second)):
        parameters[name] = {"output": [low, 0.0, high], "input": [low * 1e-15, 0.0, high * 1e-15]}
    return parameters


def test_outputs_stop_at_the_range(tmp_path, binary):
    ranges = ((-0.5, 0.45), (-0.3, 0.4))
    model = Model(ranged_parameters(*ranges), tmp_path, noise=False, runner=binary)
    inputs = 0.9 * np.sin(2 * np.pi * 1000.0 * np.arange(4000) * CLOCK_PERIOD)
    bits, figures = model.run("clipped", 4000, amplitude=0.9, frequency=1000.0)
    assert np.array_equal(bits, ideal_loop(inputs, ranges=ranges))
    assert not np.array_equal(bits, ideal_loop(inputs))
    assert figures["x1_peak"] == pytest.approx(0.5, abs=1e-9)
    assert figures["x2_peak"] == pytest.approx(0.4, abs=1e-9)
    assert figures["beyond_table"] > 0


def test_range_ends_are_not_swapped(tmp_path, binary):
    ranges = ((-0.9, 0.35), (-1.0, 0.25))
    model = Model(ranged_parameters(*ranges), tmp_path, noise=False, runner=binary)
    bits, _ = model.run("uneven", 4000, offset=0.3137)
    swapped = tuple((-high, -low) for low, high in ranges)
    assert np.array_equal(bits, ideal_loop(np.full(4000, 0.3137), ranges=ranges))
    assert not np.array_equal(bits, ideal_loop(np.full(4000, 0.3137), ranges=swapped))


def test_wide_range_clips_nothing(ideal_model):
    _, figures = ideal_model.run("unclipped", 4000, amplitude=0.9, frequency=1000.0)
    assert figures["beyond_table"] == 0
    assert figures["x2_peak"] > 0.5


@pytest.mark.parametrize("table", [
    {"output": [0.4, -0.4], "input": [4e-16, -4e-16]},
    {"output": [-0.4, 0.4], "input": [4e-16, -4e-16]},
    {"output": [0.1, 0.4], "input": [1e-16, 4e-16]},
])
def test_table_out_of_order_fails(tmp_path, binary, table):
    parameters = ideal_parameters()
    parameters["ota2"] = table
    model = Model(parameters, tmp_path, noise=False, runner=binary)
    with pytest.raises(MeasurementError):
        model.run("disordered", 100)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noisy_model(folder, binary, **changes):
    parameters = ideal_parameters()
    for key, value in changes.items():
        group, name = key.split("__")
        parameters[group][name] = value
    return Model(parameters, folder, runner=binary)


def test_ktc_noise_known_answer(tmp_path, binary):
    # At 1.2e5 K the kT/C noise of Cs, Cd and the array is about 100 times
    # the quantization noise in band.
    kelvin = 1.2e5
    model = noisy_model(tmp_path, binary, corner__temp=kelvin - 273.15)
    bits, _ = model.run("ktc", CYCLES)
    expected = 4 * BOLTZMANN * kelvin * (2e-12 + 2e-12 + 15 * 53e-15) / 2e-12 ** 2 * BAND * 2 * CLOCK_PERIOD
    assert 10 * math.log10(in_band_power(bits) / expected) == pytest.approx(0.0, abs=1.0)


def test_ota_white_noise_known_answer(tmp_path, binary):
    # White noise of 2 uV/rtHz sampled with a 1 ns time constant reaches
    # the input times (Cs + Cd + Ca + Cp) / Cs.
    white, tau, parasitic = (2e-6) ** 2, 1e-9, 1.5e-12
    parameters = ideal_parameters()
    parameters["corner"]["temp"] = -273.15
    parameters["ota1_noise"].update(white=white, cp=parasitic)
    parameters["steps"]["x1"]["tau"] = tau
    model = Model(parameters, tmp_path, runner=binary)
    bits, _ = model.run("white", CYCLES)
    factor = (2e-12 + 2e-12 + 15 * 53e-15 + parasitic) / 2e-12
    expected = white / (4 * tau) * factor ** 2 * BAND * 2 * CLOCK_PERIOD
    assert 10 * math.log10(in_band_power(bits) / expected) == pytest.approx(0.0, abs=1.0)


def test_ota_flicker_noise_known_answer(tmp_path, binary):
    flicker = 2e-9
    model = noisy_model(tmp_path, binary, corner__temp=-273.15, ota1_noise__flicker=flicker)
    bits, _ = model.run("flicker", CYCLES)
    lowest = 3 / (CYCLES * CLOCK_PERIOD)
    factor = (2e-12 + 2e-12 + 15 * 53e-15) / 2e-12
    expected = flicker * factor ** 2 * math.log(BAND / lowest)
    assert 10 * math.log10(in_band_power(bits) / expected) == pytest.approx(0.0, abs=1.5)


def test_noise_repeats_with_its_seed(tmp_path, binary):
    model = noisy_model(tmp_path, binary, corner__temp=1e5)
    first, _ = model.run("first", 4000, offset=0.1)
    second, _ = model.run("second", 4000, offset=0.1)
    other, _ = model.run("other", 4000, offset=0.1, noise_seed=7)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_mismatch_draw_moves_the_loop(tmp_path, binary):
    parameters = ideal_parameters()
    for branch in parameters["capacitor_sides"].values():
        branch["unit_sigma"] = 0.05
    nominal = Model(parameters, tmp_path / "nominal", noise=False, runner=binary)
    drawn = Model(parameters, tmp_path / "drawn", noise=False, mismatch_seed=3, runner=binary)
    assert np.array_equal(nominal.run("dc", 4000, offset=0.3137)[0], ideal_loop(np.full(4000, 0.3137)))
    assert not np.array_equal(drawn.run("dc", 4000, offset=0.3137)[0], ideal_loop(np.full(4000, 0.3137)))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda text: text + "gain 80\n",
    lambda text: text.replace("ci2                    1", "ci2"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ota2_point")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cd2 ")),
    lambda text: text + "cd2 1e-12\n",
])
def test_garbled_parameters_fail(ideal_model, tmp_path, change):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(change(parameter_lines(ideal_parameters(), noise=False)))
    with pytest.raises(MeasurementError):
        run(ideal_model.runner, garbled, tmp_path, "garbled", 100)


def test_missing_parameters_fail(ideal_model, tmp_path):
    with pytest.raises(MeasurementError):
        run(ideal_model.runner, tmp_path / "absent.txt", tmp_path, "absent", 100)


def test_icarus_gives_the_same_bits(tmp_path, binary):
    parameters = ideal_parameters()
    parameters["corner"]["temp"] = 1e4
    parameters["ota1_noise"].update(white=(20e-9) ** 2, flicker=1e-11, cp=1.5e-12)
    parameters["steps"]["x1"] = {"slew": 100e6, "tau": 15e-9, "delay": 20e-9}
    verilator = Model(parameters, tmp_path / "verilator", runner=binary)
    icarus = Model(parameters, tmp_path / "icarus", simulator="icarus")
    settings = {"amplitude": 0.5, "frequency": 1000.0, "code": 9, "enable": True}
    assert np.array_equal(verilator.run("tone", 3000, **settings)[0], icarus.run("tone", 3000, **settings)[0])
    assert verilator.calibrate(0.2) == icarus.calibrate(0.2)


@pytest.mark.parametrize("corner, seed", [(None, None), ("tt", "2")])
def test_no_model_outside_a_nominal_signoff_run(monkeypatch, tmp_path, corner, seed):
    for name, value in (("SIGNOFF_CORNER", corner), ("SIGNOFF_SEED", seed)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert transfer_model_figures(tmp_path, 0.5, 0.5) == {}


def test_nominal_signoff_run_without_its_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(MeasurementError, match="run.sp"):
        transfer_model_figures(tmp_path, 0.5, 0.5)


def test_deck_header_takes_the_lines_before_the_cells():
    deck = "* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.include cells.spice\nx1 a b c\n"
    assert deck_header(deck) == "* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    with pytest.raises(MeasurementError):
        deck_header(deck.replace(".include cells.spice", ".include other.spice"))


# ----------------------------------------------------------------------------
# Peak of the sweep
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, sndr, sfdr, signal=1.0):
        self.sndr_db, self.sfdr_db = sndr, sfdr
        self.signal_power, self.noise_power = signal, signal / 10 ** (sndr / 10)
        self.enob = (sndr - 1.76) / 6.02


@pytest.mark.parametrize("levels", [(-6.0, -4.0), (-4.0, -6.0)])
def test_sndr_figures_take_the_best_level_in_both_orders(levels):
    run_figures = {"x1_peak": 0.7, "x2_peak": 0.6}
    results = {levels[0]: (Result(80.0, 95.0), run_figures), levels[1]: (Result(83.0, 97.0), run_figures)}
    repeats = [(Result(81.0, 92.0), run_figures)]
    figures = sndr_figures(copy.deepcopy(results), repeats)
    assert figures["peak_amplitude_dbfs"] == levels[1]
    assert figures["best_single_sndr_db"] == pytest.approx(83.0)
    assert figures["peak_sndr_db"] == pytest.approx(10 * math.log10(2 / (10 ** -8.3 + 10 ** -8.1)))
    assert figures["sfdr_db"] == pytest.approx(92.0)


# ----------------------------------------------------------------------------
# Transfer post's model figure
# ----------------------------------------------------------------------------

def test_model_difference_is_a_magnitude(monkeypatch, tmp_path):
    from bridgeadc import model

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(model, "model_difference", lambda directory, vin, mean: -0.003)
    assert model.transfer_model_figures(tmp_path, 0.5, 0.5) == {"model_difference": 0.003}
    monkeypatch.setattr(model, "model_difference", lambda directory, vin, mean: 0.002)
    assert model.transfer_model_figures(tmp_path, 0.5, 0.5) == {"model_difference": 0.002}


def test_no_model_in_a_mismatch_sample(monkeypatch, tmp_path):
    from bridgeadc import model

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setattr(model, "model_difference", lambda directory, vin, mean: 1.0)
    assert model.transfer_model_figures(tmp_path, 0.0, 0.0) == {}
