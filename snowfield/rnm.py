"""Real-number model runner."""

import math
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "snowfield_model"
ELEMENTS = 15
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

ARRAYS = ("units_p", "units_n", "gain_levels_v", "gain_db")
SCALARS = ("feedback_p", "feedback_n", "reference_v", "offset_v",
           "settle_residue", "opamp_noise_v", "opamp_sampled_v", "temperature_c")
NAMES = ARRAYS + SCALARS


class ModelError(RuntimeError):
    """Raised when the model cannot run or its input or output is wrong."""


def number(value, name):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: '{value}' is not a number") from None
    if not math.isfinite(result):
        raise ModelError(f"{name}: {value} is not finite")
    return result


def numbers(values, name, length=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name}: expected a list of numbers")
    result = [number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if not result:
        raise ModelError(f"{name}: expected at least one value")
    if length is not None and len(result) != length:
        raise ModelError(f"{name}: expected {length} values, got {len(result)}")
    return result


def write_parameters(parameters, path):
    """Write the parameter file the model reads, one 'name value' or 'name index value' a line."""
    missing = [name for name in NAMES if name not in parameters]
    unknown = sorted(set(parameters) - set(NAMES))
    if missing or unknown:
        raise ModelError(f"model parameters: missing {missing or 'none'}, unknown {unknown or 'none'}")

    # check the lists before writing anything
    arrays = {name: numbers(parameters[name], name, ELEMENTS if name.startswith("units") else None)
              for name in ARRAYS}
    if len(arrays["gain_db"]) != len(arrays["gain_levels_v"]):
        raise ModelError(f"gain_db holds {len(arrays['gain_db'])} points "
                         f"and gain_levels_v {len(arrays['gain_levels_v'])}")
    if any(b <= a for a, b in zip(arrays["gain_levels_v"], arrays["gain_levels_v"][1:])):
        raise ModelError("gain_levels_v must ascend")

    lines = ["# snowfield-dac model parameters, written by snowfield.rnm.write_parameters"]
    for name in ARRAYS:
        lines += [f"{name} {index} {value!r}" for index, value in enumerate(arrays[name])]
    lines += [f"{name} {number(parameters[name], name)!r}" for name in SCALARS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_codes(codes, path):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("codes: expected a non-empty list of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ModelError("codes: every code must be a whole number")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > ELEMENTS:
        raise ModelError(f"codes: every code must lie in 0 to {ELEMENTS}")
    lines = ["# snowfield-dac model codes, written by snowfield.rnm.write_codes"]
    lines += [str(int(code)) for code in codes]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return codes.size


def convert(parameter_path, code_path, output_path, count, fixed_order=False, thermal=True, seed=1,
            binary=BINARY):
    """Run the model binary on written files and return its differential outputs."""
    binary = pathlib.Path(binary)
    if not binary.is_file():
        raise ModelError(f"no model binary at {binary}; build it with 'make model'")
    if int(seed) != seed or seed < 0:
        raise ModelError(f"seed must be a whole number at or above 0, not {seed}")
    output_path = pathlib.Path(output_path)
    output_path.unlink(missing_ok=True)

    command = [str(binary), f"+parameters={parameter_path}", f"+codes={code_path}",
               f"+output={output_path}", f"+fixed_order={int(bool(fixed_order))}",
               f"+thermal={int(bool(thermal))}", f"+seed={int(seed)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        message = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise ModelError(f"the model exited with {result.returncode}:\n{message}")

    # every code gives one finite line
    try:
        lines = output_path.read_text().split()
    except OSError as error:
        raise ModelError(f"the model wrote no output: {error}") from None
    if len(lines) != count:
        raise ModelError(f"{output_path}: {len(lines)} outputs for {count} codes")
    try:
        outputs = np.array([float(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"{output_path}: {error}") from None
    if not np.all(np.isfinite(outputs)):
        raise ModelError(f"{output_path}: an output is not finite")
    return outputs


def run(parameters, codes, folder, fixed_order=False, thermal=True, seed=1, binary=BINARY):
    """Differential output of the model, one a code, with the run's files kept in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder / "parameters.txt")
    count = write_codes(codes, folder / "codes.txt")
    return convert(folder / "parameters.txt", folder / "codes.txt", folder / "output.txt", count,
                   fixed_order=fixed_order, thermal=thermal, seed=seed, binary=binary)


def ktc_band_power(units_p, units_n, feedback_p, feedback_n, temperature_c, band_fraction):
    """In-band differential power (V^2) of the model's kT/C noise, both phases and both sides.

    The charge phase adds kT/CS and the transfer phase kT CS / (CF (CS + CF)) a side. Both are
    white at the loop's input, and the band lies far below the pole, so the loop's DC gain
    1 / (1 - p) is taken across it.
    """
    kt = BOLTZMANN * (number(temperature_c, "temperature_c") + ZERO_CELSIUS)
    power = 0.0
    for units, feedback in ((units_p, feedback_p), (units_n, feedback_n)):
        sampling = sum(numbers(units, "units", ELEMENTS))
        feedback = number(feedback, "feedback")
        if sampling <= 0 or feedback <= 0:
            raise ModelError("units and feedback capacitors must be positive")
        share = sampling / (sampling + feedback)
        white = share ** 2 * kt / sampling + kt * sampling / (feedback * (sampling + feedback))
        power += white / share ** 2
    return power * number(band_fraction, "band_fraction")
