"""In-band figures of sampled output and error records."""

import numpy as np

from snowfield import measure
from snowfield.clock import BAND_HZ, CLOCK_HZ

DC_BINS = 2
TONE_SIDE_BINS = 1
MIN_NOISE_BINS = 64
BIN_TOLERANCE = 1e-6
DR_LEVEL_DBFS = -60.0


class SpectrumError(measure.MeasurementError):
    """Raised when a record cannot give an in-band figure."""


def power_spectrum(record):
    """One-sided power of each bin under a periodic Hann window.

    The power is scaled by the window's noise bandwidth, so white noise of
    variance s2 reads 2 s2 / N a bin and a sine of amplitude A reads A^2 / 2
    summed over its main lobe.
    """
    record = measure.finite_array(record, "record")
    length = record.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2
    return 2.0 * spectrum / (length * np.sum(window ** 2))


def band_bins(length, clock_hz=CLOCK_HZ, band=BAND_HZ):
    """Bins inside the band, the DC bins left out."""
    low, high = band
    if not 0.0 <= low < high <= clock_hz / 2:
        raise SpectrumError(f"band {low:g} to {high:g} Hz does not fit below half the clock, {clock_hz / 2:g} Hz")
    spacing = clock_hz / length
    bins = np.arange(length // 2 + 1)
    frequency = bins * spacing
    return bins[(frequency >= low) & (frequency <= high) & (bins >= DC_BINS)]


def tone_bin(length, tone_hz, clock_hz=CLOCK_HZ, band=BAND_HZ):
    """The bin that holds the tone, which must sit exactly on a bin inside the band."""
    position = tone_hz * length / clock_hz
    centre = int(round(position))
    if abs(position - centre) > BIN_TOLERANCE:
        raise SpectrumError(f"{tone_hz:g} Hz is not on a bin of a {length}-sample record "
                            f"({clock_hz / length:g} Hz a bin)")
    inside = band_bins(length, clock_hz, band)
    if centre - TONE_SIDE_BINS not in inside or centre + TONE_SIDE_BINS not in inside:
        raise SpectrumError(f"the tone's bins around {tone_hz:g} Hz are not all inside the band")
    return centre


def checked_bins(length, clock_hz, band, tone_hz):
    """Band bins and, with a tone, its main lobe, which is left out of the noise."""
    bins = band_bins(length, clock_hz, band)
    lobe = np.array([], dtype=int)
    if tone_hz is not None:
        centre = tone_bin(length, tone_hz, clock_hz, band)
        lobe = np.arange(centre - TONE_SIDE_BINS, centre + TONE_SIDE_BINS + 1)
    noise = np.setdiff1d(bins, lobe)
    if noise.size < MIN_NOISE_BINS:
        raise SpectrumError(f"a {length}-sample record leaves {noise.size} noise bins in the band, "
                            f"fewer than {MIN_NOISE_BINS}")
    return noise, lobe


def tone_and_noise(record, tone_hz, clock_hz=CLOCK_HZ, band=BAND_HZ):
    """Power of the tone and of everything else in the band, DC left out."""
    record = measure.finite_array(record, "record")
    power = power_spectrum(record)
    noise, lobe = checked_bins(record.size, clock_hz, band, tone_hz)
    centre = lobe[TONE_SIDE_BINS]
    if power[centre] <= np.max(power[noise]):
        raise SpectrumError(f"no tone at {tone_hz:g} Hz: bin {centre} is not the strongest in the band")
    return float(np.sum(power[lobe])), float(np.sum(power[noise]))


def sndr_db(record, tone_hz, clock_hz=CLOCK_HZ, band=BAND_HZ):
    """In-band signal to noise and distortion ratio of a record that holds one tone."""
    signal, noise = tone_and_noise(record, tone_hz, clock_hz, band)
    if not noise > 0:
        raise SpectrumError("the record holds no in-band noise, so its SNDR is not finite")
    return 10.0 * np.log10(signal / noise)


def dynamic_range_db(record, tone_hz, clock_hz=CLOCK_HZ, band=BAND_HZ, level_dbfs=DR_LEVEL_DBFS):
    """Dynamic range by the -60 dBFS method: the SNDR of a tone at that level, less the level."""
    return sndr_db(record, tone_hz, clock_hz, band) - level_dbfs


def band_power(record, clock_hz=CLOCK_HZ, band=BAND_HZ, tone_hz=None):
    """In-band power of a record, DC and, where a tone is named, its bins left out."""
    record = measure.finite_array(record, "record")
    power = power_spectrum(record)
    noise, _ = checked_bins(record.size, clock_hz, band, tone_hz)
    return float(np.sum(power[noise]))


def margin_db(fixed_error, dwa_error, clock_hz=CLOCK_HZ, band=BAND_HZ, tone_hz=None):
    """In-band error power of fixed element order over that of DWA, in dB."""
    fixed = band_power(fixed_error, clock_hz, band, tone_hz)
    rotated = band_power(dwa_error, clock_hz, band, tone_hz)
    if not fixed > 0 or not rotated > 0:
        raise SpectrumError(f"an error record holds no in-band power (fixed {fixed:g}, DWA {rotated:g})")
    return 10.0 * np.log10(fixed / rotated)
