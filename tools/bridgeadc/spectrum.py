# ============================================================================
# spectrum.py    Windowed spectrum, SNDR, SFDR and ENOB in band
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import fft
from scipy.signal import get_window

from bridgeadc.bitstream import MeasurementError

# Half-width of each window's main lobe in bins, and whether a tone must sit
# exactly on a bin. A coherent tone under the periodic Hann window lands in
# three bins and nowhere else. The 4-term Blackman-Harris window takes a
# tone between bins, but its side lobes summed over the band still hold
# such a measurement under about 87 dB, so the sweeps use coherent tones.
WINDOWS = {
    "rect":           (1, True),
    "hann":           (2, True),
    "blackmanharris": (4, False),
}

SHORTEST = 64
COHERENCE = 1e-6          # of a bin


@dataclass(frozen=True)
class Figures:
    sndr_db:      float
    sfdr_db:      float
    enob:         float
    signal_power: float
    noise_power:  float
    spur_power:   float
    tone_bin:     int
    spur_bin:     int
    band_bins:    int
    bin_width:    float


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def samples_array(samples):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the samples are not a sequence of numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"the samples must be one sequence, got shape {values.shape}")
    if values.size < SHORTEST:
        raise MeasurementError(f"{values.size} samples, at least {SHORTEST} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the samples hold a value that is not finite")
    return values


def window_of(name):
    if name not in WINDOWS:
        raise MeasurementError(f"unknown window {name!r}, known: {', '.join(WINDOWS)}")
    return WINDOWS[name]


def power_spectrum(samples, sample_rate, window="hann"):
    """Frequencies and power of each one-sided bin, scaled so that the bins
    of a tone's main lobe add up to its mean square."""
    values = samples_array(samples)
    window_of(window)
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasurementError(f"sample rate {sample_rate} is not a positive number")

    count = values.size
    weights = get_window("boxcar" if window == "rect" else window, count, fftbins=True)
    spectrum = fft.rfft(values * weights)
    power = np.abs(spectrum) ** 2 / (count * np.sum(weights ** 2))

    # Both halves of the two-sided spectrum, except DC and Nyquist
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return np.arange(power.size) * sample_rate / count, power


def coherent_tone(sample_rate, count, frequency):
    """The frequency nearest to the one asked for with an odd number of
    cycles in the record, so that no sample value repeats early."""
    cycles = max(1, round(frequency * count / sample_rate))
    if cycles % 2 == 0:
        cycles += 1 if frequency * count / sample_rate >= cycles else -1
    return cycles * sample_rate / count


# ----------------------------------------------------------------------------
# Figures in band
# ----------------------------------------------------------------------------

def measure(samples, sample_rate, tone_frequency, band, window="hann"):
    half_width, coherent = window_of(window)
    frequencies, power = power_spectrum(samples, sample_rate, window)
    count = samples_array(samples).size
    width = sample_rate / count

    if not (math.isfinite(band) and 0 < band <= sample_rate / 2):
        raise MeasurementError(f"band {band} Hz is not between 0 and half the sample rate")
    if not (math.isfinite(tone_frequency) and tone_frequency > 0):
        raise MeasurementError(f"tone frequency {tone_frequency} is not a positive number")

    # A bin on the band edge counts as in band
    last = int(math.floor(band / width + 1e-9))

    # The window spreads DC over the bins below its half-width
    first = half_width

    position = tone_frequency / width
    nearest = int(round(position))
    if coherent and abs(position - nearest) > COHERENCE:
        raise MeasurementError(
            f"tone at {tone_frequency:g} Hz is {position:.4f} bins, off a bin, "
            f"which the {window} window needs")

    # The tone's power is every bin inside its main lobe
    low = int(math.floor(position - half_width + 1e-9)) + 1
    high = int(math.ceil(position + half_width - 1e-9)) - 1
    if low < first:
        raise MeasurementError(f"tone at {tone_frequency:g} Hz overlaps the DC bins of the window")
    if high > last:
        raise MeasurementError(f"tone at {tone_frequency:g} Hz is outside the band of {band:g} Hz")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[first:last + 1] = True
    tone = np.zeros(power.size, dtype=bool)
    tone[low:high + 1] = True
    rest = in_band & ~tone
    if not rest.any():
        raise MeasurementError("the band holds no bin besides the tone's")

    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[rest]))
    if signal <= 0:
        raise MeasurementError(f"no tone at {tone_frequency:g} Hz")
    if noise <= 0:
        raise MeasurementError("no noise or distortion in band, so SNDR has no value")

    # The largest spur is the highest bin besides the tone's, with its own
    # main lobe summed as the tone's is
    candidates = np.nonzero(rest)[0]
    peak = int(candidates[np.argmax(power[candidates])])
    lobe = rest & (np.abs(np.arange(power.size) - peak) < half_width)
    spur = float(np.sum(power[lobe]))

    sndr = 10 * math.log10(signal / noise)
    return Figures(
        sndr_db=sndr,
        sfdr_db=10 * math.log10(signal / spur),
        enob=(sndr - 1.76) / 6.02,
        signal_power=signal,
        noise_power=noise,
        spur_power=spur,
        tone_bin=nearest,
        spur_bin=peak,
        band_bins=last - first + 1,
        bin_width=width,
    )
