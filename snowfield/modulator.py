"""Delta-sigma modulator that feeds the DAC its 16-level codes."""

import numpy as np

CLOCK_HZ = 2.8224e6
LEVELS = 16
FULL_SCALE_CODE = LEVELS - 1

# Noise transfer function (z-1)(z^2-2z+1.001)/((z-0.6692)(z^2-1.53z+0.6637))
NTF_ZEROS_POLY = np.polymul([1.0, -1.0], [1.0, -2.0, 1.001])
NTF_POLES_POLY = np.polymul([1.0, -0.6692], [1.0, -1.53, 0.6637])


def ntf_response(frequency_hz, clock_hz=CLOCK_HZ):
    """Complex NTF at the given frequencies."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / clock_hz)
    return np.polyval(NTF_ZEROS_POLY, z) / np.polyval(NTF_POLES_POLY, z)


def quantize(value):
    """Nearest of the 16 levels (2k - 15)/15 of a +/-1 full scale, as the code k."""
    code = np.rint((value * FULL_SCALE_CODE + FULL_SCALE_CODE) / 2.0)
    return int(np.clip(code, 0, FULL_SCALE_CODE))


def level(code):
    """Normalized output level of code k, -1 at code 0 and +1 at code 15."""
    return (2.0 * code - FULL_SCALE_CODE) / FULL_SCALE_CODE


def modulate(signal):
    """Error-feedback modulator: v = u + NTF e, for a signal in units of full scale.

    The loop filter is NTF - 1, whose numerator has no z^3 term, so it uses
    past errors only.
    """
    numerator = NTF_ZEROS_POLY - NTF_POLES_POLY
    denominator = NTF_POLES_POLY
    order = len(denominator) - 1
    errors = np.zeros(order)
    filtered = np.zeros(order)
    codes = []
    for sample in signal:
        # filter output y[n] = sum b[k] e[n-k] - sum a[k] y[n-k], k = 1..order
        feedback = np.dot(numerator[1:], errors) - np.dot(denominator[1:], filtered)
        wanted = sample + feedback
        code = quantize(wanted)
        error = level(code) - wanted
        errors = np.concatenate(([error], errors[:-1]))
        filtered = np.concatenate(([feedback], filtered[:-1]))
        codes.append(code)
    return np.array(codes, dtype=int)


def tone(cycles, frequency_hz=1000.0, amplitude_dbfs=-3.0, clock_hz=CLOCK_HZ):
    """Sine samples at the clock rate, in units of full scale."""
    n = np.arange(cycles)
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    return amplitude * np.sin(2.0 * np.pi * frequency_hz * n / clock_hz)


def thermometer(code):
    """15-bit thermometer word of a code, bit i set for i below the code."""
    return [1 if i < code else 0 for i in range(FULL_SCALE_CODE)]
