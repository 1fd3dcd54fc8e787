"""Modulator and its committed record."""

import numpy as np
import pytest

from snowfield import modulator, stimulus, stream


def test_ntf_has_its_zeros_and_poles():
    assert abs(modulator.ntf_response(0.0)) == pytest.approx(0.0, abs=1e-12)
    # the complex zero pair sits at angle atan(0.0316) near 14.2 kHz
    notch = np.arctan2(np.sqrt(0.001), 1.0) / (2 * np.pi) * modulator.CLOCK_HZ
    assert notch == pytest.approx(14.2e3, rel=0.01)
    assert abs(modulator.ntf_response(notch)) < 1e-3
    nyquist = np.polyval(modulator.NTF_ZEROS_POLY, -1) / np.polyval(modulator.NTF_POLES_POLY, -1)
    assert abs(modulator.ntf_response(modulator.CLOCK_HZ / 2)) == pytest.approx(abs(nyquist))


def test_quantizer_levels():
    assert modulator.quantize(-1.0) == 0
    assert modulator.quantize(1.0) == 15
    assert modulator.quantize(0.0) in (7, 8)
    assert modulator.quantize(5.0) == 15
    assert modulator.level(0) == -1 and modulator.level(15) == 1


def test_modulator_tracks_a_slow_input():
    codes = modulator.modulate(np.full(4096, 0.3))
    assert np.mean(modulator.level(codes[256:])) == pytest.approx(0.3, abs=2e-3)


def test_in_band_quantization_noise_is_far_below_the_tone():
    cycles = 16384
    frequency = modulator.CLOCK_HZ * 7 / cycles
    output = modulator.level(modulator.modulate(modulator.tone(cycles, frequency_hz=frequency)))
    spectrum = np.abs(np.fft.rfft(output * np.hanning(cycles))) ** 2
    band = int(20e3 / modulator.CLOCK_HZ * cycles)
    signal = spectrum[5:10].sum()
    noise = spectrum[:band].sum() - signal - spectrum[:3].sum()
    assert 10 * np.log10(signal / noise) > 95


def test_committed_record_is_what_the_generator_writes(tmp_path):
    fresh = tmp_path / "stream.txt"
    codes = modulator.modulate(modulator.tone(stream.WARM_UP + stream.RECORD))
    fresh.write_text(stream.HEADER.format(warm=stream.WARM_UP, record=stream.RECORD)
                     + "".join(f"{code}\n" for code in codes))
    assert stimulus.STREAM_FILE.read_text() == fresh.read_text()
    assert len(stimulus.read_stream()) == stream.WARM_UP + stream.RECORD


def test_record_reader_refuses_a_bad_code(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("# header\n3\n16\n")
    with pytest.raises(ValueError):
        stimulus.read_stream(path)
