# ============================================================================
# test_spectrum.py    Known answers for the spectrum and SNDR figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.spectrum import coherent_tone, measure, power_spectrum  # noqa: E402

RATE = 2.56e6
COUNT = 2 ** 14
WIDTH = RATE / COUNT            # 156.25 Hz
BAND = 10e3                     # bin 64 exactly
BAND_BIN = 64
TONE_BIN = 7
AMPLITUDE = 0.5


def tone(bin_number, amplitude, phase=0.0, count=COUNT):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count + phase)


def db(ratio):
    return 10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Power scale
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("window", ["rect", "hann", "blackmanharris"])
def test_tone_power_is_its_mean_square(window):
    samples = tone(TONE_BIN, AMPLITUDE, 0.3) + tone(40, 1e-3)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND, window=window)
    assert figures.signal_power == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-9)
    assert figures.noise_power == pytest.approx(1e-6 / 2, rel=1e-9)
    assert figures.tone_bin == TONE_BIN


def test_white_noise_known_sndr():
    # Noise of variance s^2 puts s^2 / (COUNT / 2) in each one-sided bin.
    # A wide band keeps the estimate within 0.1 dB.
    band_bin = COUNT // 8
    noise_bins = band_bin - 1 - 3
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** 6 * (COUNT / 2) / noise_bins)
    random = np.random.default_rng(20240101)
    samples = tone(TONE_BIN, AMPLITUDE) + sigma * random.standard_normal(COUNT)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, band_bin * WIDTH)
    assert figures.sndr_db == pytest.approx(60.0, abs=0.3)
    assert figures.enob == pytest.approx((60.0 - 1.76) / 6.02, abs=0.05)
    assert figures.band_bins == band_bin - 1


def test_spectrum_bins_add_up_to_the_mean_square():
    random = np.random.default_rng(7)
    samples = random.standard_normal(COUNT)
    _, power = power_spectrum(samples, RATE, "rect")
    assert power.sum() == pytest.approx(np.mean(samples ** 2), rel=1e-12)


# ----------------------------------------------------------------------------
# Harmonics, spurs and band edges
# ----------------------------------------------------------------------------

def test_harmonics_are_distortion():
    second, third = 2e-3, 1e-3
    samples = tone(TONE_BIN, AMPLITUDE) + tone(2 * TONE_BIN, second) + tone(3 * TONE_BIN, third, 1.0)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND)
    assert figures.sndr_db == pytest.approx(db(AMPLITUDE ** 2 / (second ** 2 + third ** 2)), abs=1e-6)
    assert figures.sfdr_db == pytest.approx(db(AMPLITUDE ** 2 / second ** 2), abs=1e-6)


@pytest.mark.parametrize("second, third", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_takes_the_larger_spur(second, third):
    samples = tone(TONE_BIN, AMPLITUDE) + tone(2 * TONE_BIN, second) + tone(3 * TONE_BIN, third)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND)
    larger = max(second, third)
    assert figures.sfdr_db == pytest.approx(db(AMPLITUDE ** 2 / larger ** 2), abs=1e-6)
    assert figures.spur_bin == (2 if second > third else 3) * TONE_BIN
    assert figures.spur_power == pytest.approx(larger ** 2 / 2, rel=1e-9)


def test_band_edge_rect():
    # A spur on the edge bin is in band, one a bin above is not
    inside, outside = 1e-3, 5e-3
    samples = tone(TONE_BIN, AMPLITUDE) + tone(BAND_BIN, inside) + tone(BAND_BIN + 1, outside)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND, window="rect")
    assert figures.noise_power == pytest.approx(inside ** 2 / 2, rel=1e-9)
    assert figures.spur_bin == BAND_BIN


def test_band_edge_hann():
    # Hann spreads each spur over three bins: the one below the edge keeps
    # all three in band, the one two bins above keeps all three out.
    inside, outside = 1e-3, 5e-3
    samples = tone(TONE_BIN, AMPLITUDE) + tone(BAND_BIN - 1, inside) + tone(BAND_BIN + 2, outside)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND)
    assert figures.noise_power == pytest.approx(inside ** 2 / 2, rel=1e-9)
    assert figures.sfdr_db == pytest.approx(db(AMPLITUDE ** 2 / inside ** 2), abs=1e-6)


def test_band_between_bins_rounds_down():
    spur = 1e-3
    samples = tone(TONE_BIN, AMPLITUDE) + tone(BAND_BIN, spur) + tone(20, 1e-4)
    figures = measure(samples, RATE, TONE_BIN * WIDTH, BAND - WIDTH / 2, window="rect")
    assert figures.noise_power == pytest.approx(1e-8 / 2, rel=1e-9)
    assert figures.band_bins == BAND_BIN - 1


def test_dc_is_left_out():
    samples = tone(TONE_BIN, AMPLITUDE) + tone(30, 1e-3)
    plain = measure(samples, RATE, TONE_BIN * WIDTH, BAND)
    shifted = measure(samples + 0.3, RATE, TONE_BIN * WIDTH, BAND)
    assert shifted.noise_power == pytest.approx(plain.noise_power, rel=1e-6)


def test_off_bin_tone_with_blackman_harris():
    random = np.random.default_rng(11)
    position = TONE_BIN + 0.37
    band_bin = COUNT // 8
    sigma = 1e-3
    samples = tone(position, AMPLITUDE) + sigma * random.standard_normal(COUNT)
    figures = measure(samples, RATE, position * WIDTH, band_bin * WIDTH, window="blackmanharris")
    noise_bins = band_bin - 3 - 8
    expected = db(AMPLITUDE ** 2 / 2 / (sigma ** 2 * noise_bins / (COUNT / 2)))
    assert figures.signal_power == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-3)
    assert figures.sndr_db == pytest.approx(expected, abs=0.3)


# ----------------------------------------------------------------------------
# Second-order loop
# ----------------------------------------------------------------------------

def second_order(inputs):
    """The loop equations with g1 = 0.25, g2 = 0.5 and g2' = 0.25."""
    first = second = 0.0
    bits = np.empty(inputs.size)
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        first, second = first + 0.25 * (value - bit), second + 0.5 * first - 0.25 * bit
    return bits


def test_bitstream_of_the_ideal_loop():
    count = 2 ** 16
    frequency = coherent_tone(RATE, count, 1000)
    inputs = 0.5 * np.sin(2 * np.pi * frequency * np.arange(count) / RATE)
    figures = measure(second_order(inputs), RATE, frequency, BAND)
    assert 84.0 < figures.sndr_db < 87.5
    assert figures.signal_power == pytest.approx(0.125, rel=1e-3)


def test_coherent_tone_has_odd_cycles():
    assert coherent_tone(RATE, 2 ** 16, 1000) == pytest.approx(25 * RATE / 2 ** 16)
    assert coherent_tone(RATE, 2 ** 16, 1080) == pytest.approx(27 * RATE / 2 ** 16)
    assert coherent_tone(RATE, 2 ** 16, 10) == pytest.approx(RATE / 2 ** 16)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

GOOD = tone(TONE_BIN, AMPLITUDE) + tone(30, 1e-3)


@pytest.mark.parametrize("samples", [
    [],
    None,
    ["1", "-1", "x"] * 40,
    np.ones((2, COUNT // 2)),
    GOOD[:63],
    np.where(np.arange(COUNT) == 100, np.nan, GOOD),
    np.where(np.arange(COUNT) == 5, np.inf, GOOD),
], ids=["empty", "none", "text", "two_dimensional", "too_short", "nan", "inf"])
def test_bad_samples_fail(samples):
    with pytest.raises(MeasurementError):
        measure(samples, RATE, TONE_BIN * WIDTH, BAND)


@pytest.mark.parametrize("rate, frequency, band, window", [
    (RATE, (BAND_BIN + 5) * WIDTH, BAND, "hann"),
    (RATE, BAND_BIN * WIDTH, BAND, "hann"),
    (RATE, (TONE_BIN + 0.4) * WIDTH, BAND, "hann"),
    (RATE, (TONE_BIN + 0.4) * WIDTH, BAND, "rect"),
    (RATE, 1 * WIDTH, BAND, "hann"),
    (RATE, 0.0, BAND, "hann"),
    (RATE, TONE_BIN * WIDTH, 0.0, "hann"),
    (RATE, TONE_BIN * WIDTH, RATE, "hann"),
    (-RATE, TONE_BIN * WIDTH, BAND, "hann"),
    (float("nan"), TONE_BIN * WIDTH, BAND, "hann"),
    (RATE, TONE_BIN * WIDTH, BAND, "kaiser"),
], ids=["tone_above_band", "tone_lobe_past_edge", "off_bin_hann", "off_bin_rect", "tone_at_dc",
        "zero_tone", "zero_band", "band_past_nyquist", "negative_rate", "nan_rate", "unknown_window"])
def test_bad_settings_fail(rate, frequency, band, window):
    with pytest.raises(MeasurementError):
        measure(GOOD, rate, frequency, band, window=window)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError):
        measure(np.zeros(COUNT), RATE, TONE_BIN * WIDTH, BAND)
