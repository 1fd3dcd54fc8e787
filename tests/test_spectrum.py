"""In-band figures from records with known answers."""

import numpy as np
import pytest

from snowfield import spectrum
from snowfield.spectrum import SpectrumError

CLOCK = spectrum.CLOCK_HZ
LENGTH = 2 ** 20
SPACING = CLOCK / LENGTH
TONE_BIN = 371
TONE_HZ = TONE_BIN * SPACING
BAND_SHARE = (spectrum.BAND_HZ[1] - spectrum.BAND_HZ[0]) / (CLOCK / 2)


def sine(amplitude, frequency=TONE_HZ, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / CLOCK + phase)


def white(sigma, seed=11, length=LENGTH):
    return sigma * np.random.default_rng(seed).standard_normal(length)


# SNDR
@pytest.mark.parametrize("sigma", [1e-5, 3e-3])
def test_sndr_of_a_tone_in_white_noise(sigma):
    amplitude = 0.7
    theory = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * BAND_SHARE))
    measured = spectrum.sndr_db(sine(amplitude) + white(sigma), TONE_HZ)
    print(f"sigma {sigma:g}: SNDR {measured:.2f} dB, theory {theory:.2f} dB")
    assert measured == pytest.approx(theory, abs=0.3)


def test_the_two_noise_levels_are_far_apart():
    quiet = spectrum.sndr_db(sine(0.7) + white(1e-5), TONE_HZ)
    loud = spectrum.sndr_db(sine(0.7) + white(3e-3), TONE_HZ)
    assert quiet - loud == pytest.approx(20 * np.log10(300), abs=0.3)


def test_twice_the_amplitude_gains_6_db():
    noise = white(1e-4)
    single = spectrum.sndr_db(sine(0.3) + noise, TONE_HZ)
    double = spectrum.sndr_db(sine(0.6) + noise, TONE_HZ)
    assert double - single == pytest.approx(20 * np.log10(2), abs=1e-4)


def test_a_harmonic_counts_as_distortion():
    record = sine(0.5) + sine(0.5e-4, 3 * TONE_HZ) + white(1e-9)
    assert spectrum.sndr_db(record, TONE_HZ) == pytest.approx(80.0, abs=0.01)


def test_dc_and_out_of_band_power_are_left_out():
    base = sine(0.5) + white(1e-5)
    plain = spectrum.sndr_db(base, TONE_HZ)
    assert spectrum.sndr_db(base + 0.3, TONE_HZ) == pytest.approx(plain, abs=0.01)
    assert spectrum.sndr_db(base + sine(0.5, 20000 * SPACING), TONE_HZ) == pytest.approx(plain, abs=0.01)


def test_power_is_normalised_by_the_window():
    power = spectrum.power_spectrum(sine(0.5) + white(1e-3))
    assert np.sum(power[TONE_BIN - 1:TONE_BIN + 2]) == pytest.approx(0.125, rel=1e-3)
    assert np.mean(power[10000:100000]) == pytest.approx(2 * 1e-6 / LENGTH, rel=0.02)


def test_dynamic_range_is_the_sndr_at_minus_60_dbfs_plus_60():
    record = sine(1e-3) + white(1e-7)
    sndr = spectrum.sndr_db(record, TONE_HZ)
    theory = 10 * np.log10(1e-6 / 2 / (1e-14 * BAND_SHARE))
    assert sndr == pytest.approx(theory, abs=0.3)
    assert spectrum.dynamic_range_db(record, TONE_HZ) == pytest.approx(sndr + 60.0, abs=1e-9)


# records that give no SNDR
def test_a_tone_off_every_bin_raises():
    with pytest.raises(SpectrumError, match="not on a bin"):
        spectrum.sndr_db(sine(0.5), TONE_HZ + 0.3 * SPACING)


@pytest.mark.parametrize("frequency", [11146 * SPACING, SPACING, 0.0])
def test_a_tone_outside_the_band_raises(frequency):
    with pytest.raises(SpectrumError, match="inside the band"):
        spectrum.sndr_db(sine(0.5, frequency) + white(1e-5), frequency)


def test_a_missing_tone_raises():
    with pytest.raises(SpectrumError, match="no tone"):
        spectrum.sndr_db(white(1e-3) + sine(1e-3, 2 * TONE_HZ), TONE_HZ)


def test_a_short_record_raises():
    short = 4096
    frequency = 10 * CLOCK / short
    with pytest.raises(SpectrumError, match="fewer than"):
        spectrum.sndr_db(sine(0.5, frequency, short) + white(1e-5, length=short), frequency)


@pytest.mark.parametrize("record", [np.array([0.1, np.nan] * 8192), np.array([np.inf] * 16384), np.array([]),
                                    "garbled"])
def test_a_record_that_is_not_finite_numbers_raises(record):
    with pytest.raises(spectrum.measure.MeasurementError):
        spectrum.sndr_db(record, TONE_HZ)


# error power
def test_error_power_of_a_sine_on_a_bin():
    assert spectrum.band_power(sine(2e-4, 5000 * SPACING)) == pytest.approx(2e-8, rel=1e-9)


def test_error_power_of_a_sine_between_bins():
    assert spectrum.band_power(sine(2e-4, 5000.5 * SPACING)) == pytest.approx(2e-8, rel=0.01)


def test_error_power_leaves_out_a_sine_outside_the_band():
    assert spectrum.band_power(sine(2e-4, 40000 * SPACING)) < 1e-12 * 2e-8
    assert spectrum.band_power(np.full(LENGTH, 0.01)) < 1e-12 * 1e-4


def test_error_power_of_white_noise_is_its_band_share():
    assert spectrum.band_power(white(1e-3)) == pytest.approx(1e-6 * BAND_SHARE, rel=0.05)


def test_error_power_without_the_tone_bins():
    record = sine(0.5) + white(1e-3)
    assert spectrum.band_power(record, tone_hz=TONE_HZ) == pytest.approx(1e-6 * BAND_SHARE, rel=0.05)


def test_error_power_refuses_a_short_record():
    with pytest.raises(SpectrumError, match="fewer than"):
        spectrum.band_power(white(1e-3, length=2048))


# mismatch margin
def test_margin_in_both_orders():
    large = sine(2e-4, 5000 * SPACING) + white(1e-9)
    small = sine(2e-5, 6000 * SPACING) + white(1e-9, seed=12)
    assert spectrum.margin_db(large, small) == pytest.approx(20.0, abs=0.01)
    assert spectrum.margin_db(small, large) == pytest.approx(-20.0, abs=0.01)


def test_margin_refuses_an_error_free_record():
    with pytest.raises(SpectrumError, match="no in-band power"):
        spectrum.margin_db(white(1e-3), np.zeros(LENGTH))


def test_band_must_fit_below_half_the_clock():
    with pytest.raises(SpectrumError, match="does not fit"):
        spectrum.band_power(white(1e-3), band=(20.0, 2e6))
