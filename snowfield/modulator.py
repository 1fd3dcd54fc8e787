"""Delta-sigma modulator that feeds the DAC its 16-level codes.

The loop is an error-feedback modulator with the noise transfer function
(z-1)(z^2-2z+1.001)/((z-0.6692)(z^2-1.53z+0.6637)) and a 16-level quantizer
whose levels (2k - 15)/15 span a +/-1 full scale.

It is stable for an input whose peak is at most 0.95 of full scale
(-0.45 dBFS), DC or a tone anywhere in the 20 Hz to 20 kHz band. Stable means
that the quantizer input stays within +/-16/15, so the quantization error never
exceeds half a step, and that the in-band noise is no more than 10 dB above the
linear theory. The sweep (python3 -m snowfield.modulator) finds the edge at
0.980 for DC, where 0.985 overloads the quantizer and 0.990 runs away, at 0.977
for tones at 200 Hz, 1 kHz and 10 kHz, and at 0.966 at 19.96 kHz. Inside the
range a tone's in-band noise lies from 10.6 dB below to 4.6 dB above theory,
and a DC input's at most 1.6 dB above, because an undithered multi-bit loop
falls into periodic patterns. modulate() and tone() refuse a record outside
the range with a RecordError.
"""

import argparse

import numpy as np

from snowfield import spectrum
from snowfield.clock import BAND_HZ, CLOCK_HZ

LEVELS = 16
FULL_SCALE_CODE = LEVELS - 1
STEP = 2.0 / FULL_SCALE_CODE

# Noise transfer function (z-1)(z^2-2z+1.001)/((z-0.6692)(z^2-1.53z+0.6637))
NTF_ZEROS_POLY = np.polymul([1.0, -1.0], [1.0, -2.0, 1.001])
NTF_POLES_POLY = np.polymul([1.0, -0.6692], [1.0, -1.53, 0.6637])

# Loop filter NTF - 1, whose numerator has no z^3 term, so it uses past errors only
LOOP_NUMERATOR = [float(value) for value in (NTF_ZEROS_POLY - NTF_POLES_POLY)[1:]]
LOOP_DENOMINATOR = [float(value) for value in NTF_POLES_POLY[1:]]

STABLE_PEAK = 0.95
QUANTIZER_BOUND = 1.0 + STEP / 2
NOISE_MARGIN_DB = 10.0
RUNAWAY = 1e6


class RecordError(ValueError):
    """Raised for a record that the modulator cannot produce."""


def ntf_response(frequency_hz, clock_hz=CLOCK_HZ):
    """Complex NTF at the given frequencies."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / clock_hz)
    return np.polyval(NTF_ZEROS_POLY, z) / np.polyval(NTF_POLES_POLY, z)


def ntf_zeros():
    return np.roots(NTF_ZEROS_POLY)


def ntf_poles():
    return np.roots(NTF_POLES_POLY)


def ntf_impulse(taps):
    """First taps of the NTF's impulse response, from the loop's own recursion.

    An error of one in the first cycle and none after it is fed through the
    loop filter, and the output is the filter's output plus that error.
    """
    b1, b2, b3 = LOOP_NUMERATOR
    a1, a2, a3 = LOOP_DENOMINATOR
    e1 = e2 = e3 = 0.0
    y1 = y2 = y3 = 0.0
    response = []
    for n in range(taps):
        feedback = (b1 * e1 + b2 * e2 + b3 * e3) - (a1 * y1 + a2 * y2 + a3 * y3)
        error = 1.0 if n == 0 else 0.0
        response.append(feedback + error)
        e1, e2, e3 = error, e1, e2
        y1, y2, y3 = feedback, y1, y2
    return np.array(response)


def in_band_noise(band=BAND_HZ, clock_hz=CLOCK_HZ, points=20001):
    """Theoretical in-band quantization noise power, in units of full scale squared.

    The quantizer's error is taken as white, STEP^2/12 spread evenly over
    0 to half the clock, and shaped by |NTF|^2.
    """
    frequency = np.linspace(band[0], band[1], points)
    shaped = np.trapezoid(np.abs(ntf_response(frequency, clock_hz)) ** 2, frequency)
    return STEP ** 2 / 12.0 * shaped / (clock_hz / 2.0)


def quantize(value):
    """Nearest of the 16 levels (2k - 15)/15 of a +/-1 full scale, as the code k."""
    code = np.rint((value * FULL_SCALE_CODE + FULL_SCALE_CODE) / 2.0)
    return int(np.clip(code, 0, FULL_SCALE_CODE))


def level(code):
    """Normalized output level of code k, -1 at code 0 and +1 at code 15."""
    return (2.0 * code - FULL_SCALE_CODE) / FULL_SCALE_CODE


def run(signal):
    """Codes of the loop v = u + NTF e, unchecked, and the largest quantizer input.

    The loop runs on plain floats, about ten times faster than with numpy
    calls per sample, in the same order of operations, so the codes are the same.
    """
    b1, b2, b3 = LOOP_NUMERATOR
    a1, a2, a3 = LOOP_DENOMINATOR
    top = FULL_SCALE_CODE
    e1 = e2 = e3 = 0.0
    y1 = y2 = y3 = 0.0
    peak = 0.0
    codes = []
    for sample in np.asarray(signal, dtype=float).tolist():
        feedback = (b1 * e1 + b2 * e2 + b3 * e3) - (a1 * y1 + a2 * y2 + a3 * y3)
        wanted = sample + feedback
        if abs(wanted) > peak:
            peak = abs(wanted)
            if not peak < RUNAWAY:
                raise RecordError(f"the loop ran away, quantizer input {peak:.3g}")
        code = min(max(round((wanted * top + top) / 2.0), 0), top)
        error = (2.0 * code - top) / top - wanted
        e1, e2, e3 = error, e1, e2
        y1, y2, y3 = feedback, y1, y2
        codes.append(code)
    return np.array(codes, dtype=int), peak


def modulate(signal):
    """Codes for a signal in units of full scale, refusing one outside the stable range."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0:
        raise RecordError("the signal must be a non-empty list of samples")
    if not np.all(np.isfinite(signal)):
        raise RecordError("the signal holds a sample that is not finite")
    largest = float(np.max(np.abs(signal)))
    if largest > STABLE_PEAK:
        raise RecordError(f"signal peak {largest:.4g} of full scale is beyond the stable {STABLE_PEAK}")
    codes, peak = run(signal)
    if peak > QUANTIZER_BOUND:
        raise RecordError(f"the quantizer input reached {peak:.4g}, beyond {QUANTIZER_BOUND:.4g}")
    return codes


def tone(cycles, frequency_hz=1000.0, amplitude_dbfs=-3.0, clock_hz=CLOCK_HZ, bin_of=None):
    """Sine samples at the clock rate, in units of full scale.

    With bin_of, the tone must fall exactly on an FFT bin of a record of that
    many cycles.
    """
    if int(cycles) != cycles or cycles <= 0:
        raise RecordError(f"a record of {cycles} cycles cannot be made")
    low, high = BAND_HZ
    if not low <= frequency_hz <= high:
        raise RecordError(f"{frequency_hz:g} Hz lies outside the band, {low:g} Hz to {high:g} Hz")
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    if not amplitude <= STABLE_PEAK:
        raise RecordError(f"{amplitude_dbfs:g} dBFS is beyond the stable range "
                          f"({20 * np.log10(STABLE_PEAK):.2f} dBFS)")
    if bin_of is not None:
        if int(bin_of) != bin_of or bin_of <= 0:
            raise RecordError(f"an FFT of {bin_of} cycles cannot be made")
        position = frequency_hz * bin_of / clock_hz
        if abs(position - round(position)) > 1e-9:
            raise RecordError(f"{frequency_hz:g} Hz is not on a bin of {bin_of} cycles "
                              f"({clock_hz / bin_of:g} Hz a bin)")
    n = np.arange(int(cycles))
    return amplitude * np.sin(2.0 * np.pi * frequency_hz * n / clock_hz)


def thermometer(code):
    """15-bit thermometer word of a code, bit i set for i below the code."""
    return [1 if i < code else 0 for i in range(FULL_SCALE_CODE)]


SWEEP_WARM_UP = 1024
SWEEP_JUDGED = 70560
SWEEP_DC = [round(0.02 * step, 3) for step in range(45)] + [round(0.9 + 0.005 * step, 3) for step in range(21)]
SWEEP_TONE_DBFS = [float(dbfs) for dbfs in range(-60, -2, 2)] + [round(-2.0 + 0.1 * step, 1) for step in range(21)]
SWEEP_TONE_HZ = [200.0, 1000.0, 10000.0, 19960.0]


def stability(signal, warm_up=SWEEP_WARM_UP, tone_hz=None):
    """Largest quantizer input and in-band noise over theory in dB, the warm-up left out.

    The noise is the in-band power of the output less the input, with the
    tone's bins left out where one is named. A loop that runs away gives
    infinite figures.
    """
    signal = np.asarray(signal, dtype=float)
    try:
        codes, peak = run(signal)
    except RecordError:
        return np.inf, np.inf
    error = level(codes[warm_up:]) - signal[warm_up:]
    power = spectrum.band_power(error, tone_hz=tone_hz)
    if power == 0.0:
        return peak, -np.inf
    return peak, 10.0 * np.log10(power / in_band_noise())


def is_stable(peak, noise_db):
    return peak <= QUANTIZER_BOUND and noise_db <= NOISE_MARGIN_DB


def stable_edge(results):
    """Largest input of an ascending sweep below its first unstable point, None if there is none."""
    edge = None
    for value, stable in results:
        if not stable:
            break
        edge = value
    return edge


def sweep():
    """Print the DC and tone sweeps and the largest stable input of each."""
    n = np.arange(SWEEP_WARM_UP + SWEEP_JUDGED)
    print(f"modulator: quantizer bound {QUANTIZER_BOUND:.4f}, noise at most {NOISE_MARGIN_DB:g} dB over "
          f"theory ({10 * np.log10(in_band_noise()):.2f} dB of full scale squared)")
    edges = {}

    # Sweep DC inputs of both signs
    results = []
    for value in SWEEP_DC:
        verdicts = []
        for sign in (1, -1):
            peak, noise_db = stability(np.full(n.size, sign * value))
            verdicts.append(is_stable(peak, noise_db))
            print(f"modulator: DC {sign * value:+.3f}  quantizer peak {peak:9.4g}  "
                  f"noise {noise_db:+7.2f} dB  {'stable' if verdicts[-1] else 'unstable'}")
        results.append((value, all(verdicts)))
    edges["DC"] = stable_edge(results)

    # Sweep tone amplitudes at each frequency
    for frequency in SWEEP_TONE_HZ:
        results = []
        for dbfs in SWEEP_TONE_DBFS:
            amplitude = 10.0 ** (dbfs / 20.0)
            signal = amplitude * np.sin(2.0 * np.pi * frequency * n / CLOCK_HZ)
            peak, noise_db = stability(signal, tone_hz=frequency)
            results.append((amplitude, is_stable(peak, noise_db)))
            print(f"modulator: {frequency:g} Hz at {dbfs:+.1f} dBFS ({amplitude:.4f})  quantizer peak {peak:9.4g}  "
                  f"noise {noise_db:+7.2f} dB  {'stable' if results[-1][1] else 'unstable'}")
        edges[f"{frequency:g} Hz"] = stable_edge(results)

    for name, edge in edges.items():
        text = "at no input swept" if edge is None else f"up to a peak of {edge:.4f} of full scale"
        print(f"modulator: {name} stable {text}")
    return edges


def main():
    parser = argparse.ArgumentParser(description="Sweep the modulator's input in DC and tone amplitude.")
    parser.parse_args()
    sweep()


if __name__ == "__main__":
    main()
