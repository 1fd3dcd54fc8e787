"""Op-amp noise figures from the static .noise spectra of the noise bench."""

import math
import pathlib
from typing import NamedTuple

import numpy as np

from snowfield import clock, measure

CHOP_HZ = clock.CLOCK_HZ / 2
BAND = clock.BAND_HZ

# static chopper states of the noise decks, 0 straight and 1 crossed
CHOPPER_STATES = (0, 1)

# instance of the op-amp in the noise decks; the array's switches give the kT/C that the model holds
OPAMP_INSTANCE = "xop"

# Devices between the input chopper and the output choppers, whose flicker moves to the
# chopper's harmonics. The load halves XM9 and XM10 take the names of XM7 and XM8, their
# parallel twins (snowfield/opamp_netlist.py).
CHOPPED = ("xm1", "xm2", "xm7", "xm8")


def read_spectrum(path):
    """Frequency, input-referred and output density (V/rtHz) from the bench's wrdata file."""
    table = measure.read_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency = measure.finite_array(table["frequency"], "frequency")
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasurementError(f"{path}: frequencies must be positive and rise")
    spectra = []
    for name in ("inoise_spectrum", "onoise_spectrum"):
        density = measure.finite_array(table[name], name, frequency.size)
        if np.any(density <= 0):
            raise measure.MeasurementError(f"{path}: {name} holds a density that is not positive")
        spectra.append(density)
    return frequency, spectra[0], spectra[1]


def density_at(frequency, density, at):
    """Density interpolated on log-log axes, inside the spectrum only."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise measure.MeasurementError(
            f"frequency outside the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def chopped_density(frequency, density, chop_hz, at):
    """Input-referred density after square-wave chopping at chop_hz, at the frequencies `at`.

    S_band(f) = sum over odd k of (2/(pi k))^2 (S(k fc - f) + S(k fc + f)), with S the
    power density of the static spectrum. The harmonics reach as far as the spectrum
    does; beyond it the density is taken as flat at its last value, so white noise
    passes unchanged.
    """
    frequency = measure.finite_array(frequency, "frequency")
    density = measure.finite_array(density, "density", frequency.size)
    at = measure.finite_array(np.atleast_1d(at), "frequencies")
    if not chop_hz > 2 * at.max():
        raise measure.MeasurementError(f"chopper at {chop_hz:g} Hz is not above twice the band")
    last = int((frequency[-1] - at.max()) / chop_hz)
    odd = [k for k in range(1, last + 1) if k % 2]
    if not odd or (odd[0] * chop_hz - at.max()) < frequency[0]:
        raise measure.MeasurementError("the spectrum does not reach the chopper frequency")
    power = np.zeros_like(at)
    weights = 0.0
    for k in odd:
        weight = (2.0 / (math.pi * k)) ** 2
        lower = density_at(frequency, density, k * chop_hz - at)
        upper = density_at(frequency, density, k * chop_hz + at)
        power += weight * (lower ** 2 + upper ** 2)
        weights += 2 * weight
    power += (1.0 - weights) * density[-1] ** 2
    return np.sqrt(power)


def band_rms(frequency, density, band=BAND, points=400):
    """RMS over the band of a density given at the frequencies, on a log grid."""
    low, high = band
    grid = np.geomspace(low, high, points)
    return grid_rms(grid, density_at(frequency, density, grid))


def grid_rms(grid, density):
    """RMS of a density over its frequency grid, by the trapezoidal rule on the power density."""
    return float(math.sqrt(np.trapezoid(density ** 2, grid)))


MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_PARTS = {"1overf", "thermal"}

# name prefix of each kind of device line, the separator before a part, and the parts
DEVICE_KINDS = (("onoise_total.m.", ".", MOS_PARTS), ("onoise_total_r.", "_", RESISTOR_PARTS))


def read_contributions(path):
    """In-band output noise of each device (V rms) from ngspice's print of the integrated noise plot.

    The lines read 'onoise_total = 1.2e-05', 'onoise_total.m.xop.xm7_1.msky130_fd_pr__nfet_01v8 = 9.2e-06',
    the same name with a part ('.1overf', '.id', ...), and for resistors
    'onoise_total_r.xop.xrz1_1.x0.rbody' with '_1overf' or '_thermal'. Input-referred
    lines are skipped. Returns the total and {device: {part: value}}, where part '' is
    the device's whole figure; the whole figures must add up to the total.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    total = None
    devices = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("inoise_total"):
            continue
        name, separator, value = (field.strip() for field in text.partition("="))
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not separator or not math.isfinite(value) or value < 0:
            raise measure.MeasurementError(f"{path}:{number}: unparsed line {text!r}")
        if name == "onoise_total":
            total = value
            continue
        for prefix, separator, parts in DEVICE_KINDS:
            if name.startswith(prefix):
                stem, _, part = name[len(prefix):].rpartition(separator)
                device, part = (stem, part) if part in parts else (name[len(prefix):], "")
                break
        else:
            raise measure.MeasurementError(f"{path}:{number}: unparsed line {text!r}")
        devices.setdefault(device, {})[part] = value
    if total is None or not devices:
        raise measure.MeasurementError(f"{path}: no total or no device contributions")
    whole = math.sqrt(sum(parts.get("", 0.0) ** 2 for parts in devices.values()))
    if abs(whole - total) > 0.02 * total:
        raise measure.MeasurementError(
            f"{path}: device contributions add up to {whole:g} V, the total is {total:g} V")
    return total, devices


def is_chopped(device):
    """True for a first-stage device inside the chopper, e.g. finger 2 of XM7, 'xop.xm7_2.msky130_fd_pr__nfet_01v8'."""
    parts = device.split(".")
    return len(parts) >= 2 and parts[0] == OPAMP_INSTANCE and parts[1].rpartition("_")[0] in CHOPPED


def unchopped_flicker(devices):
    """In-band flicker noise (V rms) of the devices outside the chopper, which it leaves in place."""
    power = sum(parts.get("1overf", 0.0) ** 2 for device, parts in devices.items() if not is_chopped(device))
    return math.sqrt(power)


def largest_contribution(devices):
    """Device with the largest in-band output noise in the static state, and that noise (V rms)."""
    device = max(devices, key=lambda name: devices[name].get("", 0.0))
    return device, devices[device].get("", 0.0)


def chopped_band_noise(frequency, input_density, output_density, devices, chop_hz=CHOP_HZ, band=BAND):
    """Estimated in-band output noise (V rms) of the chopped op-amp.

    The input-referred static spectrum is chopped, brought to the output through
    the static noise gain, and the in-band flicker of the devices outside the
    chopper is added unchanged.
    """
    grid = np.geomspace(band[0], band[1], 400)
    gain = density_at(frequency, output_density, grid) / density_at(frequency, input_density, grid)
    chopped = chopped_density(frequency, input_density, chop_hz, grid) * gain
    moved = grid_rms(grid, chopped)
    return math.hypot(moved, unchopped_flicker(devices))


def opamp_devices(devices):
    """The op-amp's own devices among the contributions, those of its core and its CMFB."""
    chosen = {device: parts for device, parts in devices.items() if device.split(".")[0] == OPAMP_INSTANCE}
    if not chosen:
        raise measure.MeasurementError(f"no op-amp device ({OPAMP_INSTANCE}) among the contributions")
    return chosen


def sampled_rms(devices):
    """RMS (V) of the op-amp's devices in the island voltage that P2 samples, one sample."""
    power = sum(parts.get("", 0.0) ** 2 for parts in opamp_devices(devices).values())
    if not power > 0:
        raise measure.MeasurementError("the op-amp's devices give no sampled noise")
    return math.sqrt(power)


def sampled_band_rms(per_sample, pole, band=BAND, clock_hz=clock.CLOCK_HZ):
    """In-band rms (V) of a white noise of per_sample rms trapped on CF once a cycle.

    The noise spreads evenly up to half the clock, and the recursion's DC gain
    1 / (1 - pole), with pole = CF / (CF + CS), carries it to the output across the band.
    """
    per_sample = float(per_sample)
    if not (math.isfinite(per_sample) and per_sample >= 0):
        raise measure.MeasurementError(f"per-sample noise {per_sample!r} must be finite and not negative")
    if not 0 <= pole < 1:
        raise measure.MeasurementError(f"pole {pole!r} must lie in 0 to 1")
    fraction = (band[1] - band[0]) / (clock_hz / 2)
    return per_sample * math.sqrt(fraction) / (1 - pole)


class StateNoise(NamedTuple):
    """One static chopper state of a noise run: its spectra, its devices and both estimates (V)."""

    frequency: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray
    static: float
    devices: dict
    chopped: float
    sampled: float


def read_state(folder, state):
    """Read one chopper state's spectrum, in-band contributions and island contributions from a noise run."""
    folder = pathlib.Path(folder)
    frequency, input_density, output_density = read_spectrum(folder / f"spectrum{state}.txt")
    static, devices = read_contributions(folder / f"contributions{state}.txt")
    _, island = read_contributions(folder / f"sampled{state}.txt")
    return StateNoise(frequency, input_density, output_density, static, devices,
                      chopped_band_noise(frequency, input_density, output_density, devices), sampled_rms(island))
