"""Modulator, its stable range and its committed records."""

import numpy as np
import pytest

from snowfield import clock, modulator, spectrum, stimulus, stream
from snowfield.modulator import RecordError

CASES = stimulus.STREAM_FILE.parent
WARM_UP = stream.MODEL_WARM_UP
JUDGED = stream.MODEL_RECORD


def reference_modulate(signal):
    """The loop with per-sample numpy calls, as it was first written."""
    numerator = modulator.NTF_ZEROS_POLY - modulator.NTF_POLES_POLY
    denominator = modulator.NTF_POLES_POLY
    errors = np.zeros(3)
    filtered = np.zeros(3)
    codes = []
    for sample in signal:
        feedback = np.dot(numerator[1:], errors) - np.dot(denominator[1:], filtered)
        wanted = sample + feedback
        code = modulator.quantize(wanted)
        errors = np.concatenate(([modulator.level(code) - wanted], errors[:-1]))
        filtered = np.concatenate(([feedback], filtered[:-1]))
        codes.append(code)
    return np.array(codes)


# noise transfer function
def test_impulse_response_is_the_polynomial_division():
    taps = 12
    # divide z^3 N(z) z^taps by D(z); the quotient holds the first taps in order
    dividend = np.concatenate([modulator.NTF_ZEROS_POLY, np.zeros(taps - 1)])
    quotient, _ = np.polydiv(dividend, modulator.NTF_POLES_POLY)
    response = modulator.ntf_impulse(taps)
    assert response[0] == 1.0
    assert response[1] == pytest.approx(-3.0 + 2.1992)
    assert response == pytest.approx(quotient, abs=1e-12)


def test_impulse_response_sums_to_the_dc_gain_of_zero():
    assert np.sum(modulator.ntf_impulse(400)) == pytest.approx(0.0, abs=1e-9)


def test_zeros_are_the_roots_of_the_numerator():
    zeros = sorted(modulator.ntf_zeros(), key=lambda zero: zero.imag)
    assert zeros[1] == pytest.approx(1.0, abs=1e-5)
    assert zeros[2] == pytest.approx(1.0 + 1j * np.sqrt(0.001), abs=1e-9)
    assert zeros[0] == pytest.approx(np.conj(zeros[2]), abs=1e-9)
    assert np.polyval(modulator.NTF_ZEROS_POLY, zeros) == pytest.approx(0.0, abs=1e-12)

    # the complex pair notches the band near 14.2 kHz
    notch = np.angle(zeros[2]) / (2 * np.pi) * clock.CLOCK_HZ
    assert notch == pytest.approx(14.2e3, rel=0.01)
    assert abs(modulator.ntf_response(notch)) < 1e-3
    assert abs(modulator.ntf_response(0.0)) == pytest.approx(0.0, abs=1e-12)


def test_poles_are_the_roots_of_the_denominator_inside_the_unit_circle():
    poles = sorted(modulator.ntf_poles(), key=lambda pole: pole.imag)
    assert poles[1] == pytest.approx(0.6692, abs=1e-9)
    assert poles[2] == pytest.approx(0.765 + 1j * np.sqrt(0.6637 - 0.765 ** 2), abs=1e-9)
    assert np.polyval(modulator.NTF_POLES_POLY, poles) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(poles)) == pytest.approx(np.sqrt(0.6637), abs=1e-9)
    assert np.all(np.abs(poles) < 1.0)


def test_ntf_at_half_the_clock():
    nyquist = np.polyval(modulator.NTF_ZEROS_POLY, -1) / np.polyval(modulator.NTF_POLES_POLY, -1)
    assert abs(modulator.ntf_response(clock.CLOCK_HZ / 2)) == pytest.approx(abs(nyquist))
    assert abs(nyquist) == pytest.approx(8.002 / (1.6692 * 3.1937), rel=1e-6)


def test_noise_theory_over_the_whole_band_is_parseval():
    # over 0 to fs/2 the integral of |NTF|^2 is the energy of the impulse response
    whole = modulator.in_band_noise(band=(0.0, clock.CLOCK_HZ / 2), points=200001)
    energy = np.sum(modulator.ntf_impulse(2000) ** 2)
    assert whole == pytest.approx(modulator.STEP ** 2 / 12 * energy, rel=1e-4)
    assert modulator.STEP == pytest.approx(2 / 15)


# quantizer and loop
def test_quantizer_levels():
    assert modulator.quantize(-1.0) == 0
    assert modulator.quantize(1.0) == 15
    assert modulator.quantize(0.0) in (7, 8)
    assert modulator.quantize(5.0) == 15
    assert modulator.level(0) == -1 and modulator.level(15) == 1


def test_fast_loop_gives_the_codes_of_the_numpy_loop():
    signal = modulator.tone(20000, frequency_hz=7000.0, amplitude_dbfs=-1.0)
    assert np.array_equal(modulator.modulate(signal), reference_modulate(signal))


def test_modulator_tracks_a_slow_input():
    codes = modulator.modulate(np.full(4096, 0.3))
    assert np.mean(modulator.level(codes[256:])) == pytest.approx(0.3, abs=2e-3)


def test_in_band_noise_of_a_minus_3_dbfs_tone_is_theory():
    signal = modulator.tone(WARM_UP + JUDGED, 1000.0, -3.0, bin_of=JUDGED)
    output = modulator.level(modulator.modulate(signal))[WARM_UP:]
    tone, noise = spectrum.tone_and_noise(output, 1000.0)
    theory = modulator.in_band_noise()
    print(f"noise {10 * np.log10(noise / theory):+.2f} dB from theory, {10 * np.log10(theory):.2f} dB")
    assert 10 * np.log10(noise / theory) == pytest.approx(0.0, abs=1.0)
    assert tone == pytest.approx(10 ** (-3 / 10) / 2, rel=1e-3)


# stable range
@pytest.mark.parametrize("value", [modulator.STABLE_PEAK, -modulator.STABLE_PEAK])
def test_dc_at_the_edge_of_the_range_is_stable(value):
    peak, noise_db = modulator.stability(np.full(WARM_UP + JUDGED, value))
    assert modulator.is_stable(peak, noise_db)
    assert np.mean(modulator.level(modulator.modulate(np.full(4096, value))[256:])) == pytest.approx(value, abs=2e-3)


@pytest.mark.parametrize("frequency", [1000.0, 19960.0])
def test_tone_at_the_edge_of_the_range_is_stable(frequency):
    signal = modulator.tone(WARM_UP + JUDGED, frequency, 20 * np.log10(modulator.STABLE_PEAK), bin_of=JUDGED)
    peak, noise_db = modulator.stability(signal, tone_hz=frequency)
    assert peak <= modulator.QUANTIZER_BOUND
    assert modulator.is_stable(peak, noise_db)


def test_dc_past_the_edge_runs_away():
    with pytest.raises(RecordError, match="ran away"):
        modulator.run(np.full(WARM_UP + JUDGED, 0.99))
    peak, noise_db = modulator.stability(np.full(WARM_UP + JUDGED, 0.985))
    assert peak > modulator.QUANTIZER_BOUND
    assert not modulator.is_stable(peak, noise_db)


def test_stability_verdict_needs_both_bounds():
    assert modulator.is_stable(1.0, 0.0)
    assert not modulator.is_stable(1.07, 0.0)
    assert not modulator.is_stable(1.0, 10.5)


def test_stable_edge_stops_at_the_first_unstable_point():
    assert modulator.stable_edge([(0.5, True), (0.9, True), (0.95, False), (1.0, True)]) == 0.9
    assert modulator.stable_edge([(0.5, False), (0.9, True)]) is None


# records the modulator refuses
@pytest.mark.parametrize("options, message", [
    (dict(amplitude_dbfs=-0.3), "stable range"),
    (dict(amplitude_dbfs=0.0), "stable range"),
    (dict(frequency_hz=25e3), "outside the band"),
    (dict(frequency_hz=10.0), "outside the band"),
    (dict(frequency_hz=1010.0, bin_of=JUDGED), "not on a bin"),
    (dict(bin_of=0), "FFT"),
])
def test_tone_refuses_what_it_cannot_make(options, message):
    with pytest.raises(RecordError, match=message):
        modulator.tone(WARM_UP + JUDGED, **options)


@pytest.mark.parametrize("cycles", [0, -5, 2.5])
def test_tone_refuses_a_length_that_is_not_positive_whole(cycles):
    with pytest.raises(RecordError, match="cycles"):
        modulator.tone(cycles)


@pytest.mark.parametrize("signal", [np.full(100, 0.96), np.full(100, -0.96), [], [0.1, np.nan], [[0.1, 0.2]]])
def test_modulate_refuses_a_signal_outside_the_range(signal):
    with pytest.raises(RecordError):
        modulator.modulate(signal)


# committed records
def test_committed_record_is_what_the_generator_writes():
    assert stimulus.STREAM_FILE.name == stream.STREAM_NAME
    assert stimulus.STREAM_FILE.read_text() == stream.stream_text()
    assert len(stimulus.read_stream()) == stream.WARM_UP + stream.RECORD


@pytest.mark.parametrize("dbfs", stream.MODEL_LEVELS_DBFS)
def test_committed_model_records_are_what_the_generator_writes(dbfs):
    path = CASES / stream.model_name(dbfs)
    assert path.read_text() == stream.model_text(dbfs)
    assert stimulus.stream_title(path) == f"a 1 kHz tone at {dbfs:g} dBFS, 2.8224 MHz clock"
    codes = stimulus.read_stream(path)
    assert len(codes) == WARM_UP + JUDGED >= WARM_UP + 2 ** 16


def test_model_records_hold_their_tones_on_bin_25():
    assert clock.CLOCK_HZ / JUDGED == pytest.approx(40.0)
    levels = {}
    for dbfs in stream.MODEL_LEVELS_DBFS:
        output = modulator.level(np.array(stimulus.read_stream(CASES / stream.model_name(dbfs))))[WARM_UP:]
        levels[dbfs], _ = spectrum.tone_and_noise(output, 1000.0)
    assert 10 * np.log10(levels[-3.0] / levels[-60.0]) == pytest.approx(57.0, abs=0.01)


def test_record_reader_refuses_a_bad_code(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("# header\n3\n16\n")
    with pytest.raises(ValueError):
        stimulus.read_stream(path)
