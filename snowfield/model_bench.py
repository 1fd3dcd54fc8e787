"""Model benches: block simulations, the real-number model and its figures."""

import pathlib
import sys

import numpy as np

from snowfield import blocks, clock, measure, modulator, post, rnm, spectrum, stimulus, stream

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FULL_SCALE = 1.6
MODEL_SEED = 1
WIDE_SIGMA = 0.0021
WIDE_SEED = 21

# op-amp of the mismatch bench, which judges the array alone
IDEAL_OPAMP = dict(gain_levels_v=[-0.8, 0.8], gain_db=[200.0, 200.0], offset_v=0.0,
                   settle_residue=0.0, opamp_noise_v=0.0, opamp_sampled_v=0.0)


def model_record(dbfs):
    """Judged codes of a committed model record and the warm-up before them."""
    codes = stimulus.read_stream(CASES / stream.model_name(dbfs))
    if len(codes) != stream.MODEL_WARM_UP + stream.MODEL_RECORD:
        raise measure.MeasurementError(f"{stream.model_name(dbfs)}: {len(codes)} codes, expected "
                                       f"{stream.MODEL_WARM_UP + stream.MODEL_RECORD}")
    return codes


def convert(parameters, codes, folder, **settings):
    """Model output of a record with its warm-up cut off."""
    output = rnm.run(parameters, codes, folder, **settings)
    return output[stream.MODEL_WARM_UP:]


def block_figures(parameters, details):
    """Figures of the block runs, and the in-band kT/C that the model draws from them."""
    yield from blocks.summary(parameters, details)
    fraction = (clock.BAND_HZ[1] - clock.BAND_HZ[0]) / (clock.CLOCK_HZ / 2)
    ktc = rnm.ktc_band_power(parameters["units_p"], parameters["units_n"], parameters["feedback_p"],
                             parameters["feedback_n"], parameters["temperature_c"], fraction)
    yield "ktc_estimate_uv", 1e6 * float(np.sqrt(ktc))


def widened(parameters, sigma, seed):
    """Parameters with every unit drawn again about its value at a relative sigma, CF's units too."""
    generator = np.random.default_rng(seed)
    result = dict(parameters)
    for side in ("p", "n"):
        units = np.asarray(parameters[f"units_{side}"], dtype=float)
        result[f"units_{side}"] = list(units * (1 + sigma * generator.standard_normal(units.size)))
        feedback_units = parameters[f"feedback_{side}"] / rnm.ELEMENTS
        drawn = feedback_units * (1 + sigma * generator.standard_normal(rnm.ELEMENTS))
        result[f"feedback_{side}"] = float(drawn.sum())
    return result


def equalised(parameters):
    """Parameters with each side's units replaced by their mean, so only mismatch is taken away."""
    result = dict(parameters)
    for side in ("p", "n"):
        units = np.asarray(parameters[f"units_{side}"], dtype=float)
        result[f"units_{side}"] = [float(units.mean())] * units.size
    return result


def model(header, netlist, folder):
    parameters, details = blocks.measure_blocks(header, netlist, folder, jobs=1)
    yield from block_figures(parameters, details)
    tone = stream.MODEL_TONE_HZ
    record = model_record(-3.0)

    # Convert the -3 dBFS tone with the thermal noise of the block runs
    print("model: -3 dBFS tone, DWA, thermal noise estimated from .noise", flush=True)
    output = convert(parameters, record, folder / "tone_m3dbfs", seed=MODEL_SEED)
    yield "sndr_db", spectrum.sndr_db(output, tone)

    # Convert the -60 dBFS tone for the dynamic range
    print("model: -60 dBFS tone for the dynamic range", flush=True)
    output = convert(parameters, model_record(-60.0), folder / "tone_m60dbfs", seed=MODEL_SEED)
    yield "dr_db", spectrum.dynamic_range_db(output, tone)

    # Draw the units at 0.21 % and convert without thermal noise
    print(f"model: units drawn at {100 * WIDE_SIGMA:g} % sigma, thermal noise off", flush=True)
    output = convert(widened(parameters, WIDE_SIGMA, WIDE_SEED), record,
                     folder / "tone_sigma021", thermal=False)
    yield "sndr_sigma021_db", spectrum.sndr_db(output, tone)


def mismatch(header, netlist, folder):
    units = blocks.array_capacitances(header, netlist, folder)
    parameters = {**units, **IDEAL_OPAMP, "reference_v": blocks.REFP - blocks.REFN, "temperature_c": 27.0}
    ideal = equalised(parameters)
    codes = model_record(-3.0)
    tone = stream.MODEL_TONE_HZ
    sampled = np.concatenate([units["units_p"], units["units_n"]])
    yield "unit_sigma_pct", 100 * float(np.std(sampled) / np.mean(sampled))

    # Take the mismatch error in each order against equal units, which give one output in any order
    matched = convert(ideal, codes, folder / "equal", thermal=False)
    errors = {}
    for name, fixed in (("fixed", True), ("dwa", False)):
        print(f"model_mismatch: {name} element order, thermal noise off", flush=True)
        mismatched = convert(parameters, codes, folder / name, fixed_order=fixed, thermal=False)
        errors[name] = mismatched - matched
        power = spectrum.band_power(errors[name], tone_hz=tone)
        yield f"{name}_error_dbfs", 10 * np.log10(power / (FULL_SCALE / 2) ** 2 * 2)
    yield "margin_db", spectrum.margin_db(errors["fixed"], errors["dwa"], tone_hz=tone)


def run_sweep(header, netlist, folder):
    """Whole-core code sweep on transistors, run as the codes bench runs its own."""
    (folder / "sweep.sp").write_text(blocks.fill(blocks.DECKS / "sweep.sp", header, netlist))
    blocks.run("sweep.sp", folder)
    return post.code_levels(folder / "codes.txt")


def sweep_levels(parameters, folder):
    """Model levels of the code sweep, code 0 to 15, read in the cycles that the codes bench reads.

    The model starts where reset leaves the core, at zero output with the
    pointer at element 0, and its line n is the transfer of the n-th code
    after reset.
    """
    schedule = stimulus.codes_schedule()
    codes = [state["code"] for state in schedule.states][stimulus.RESET_CYCLES:]
    output = rnm.run(parameters, codes, folder, thermal=False)
    cycles = stimulus.code_level_cycles(schedule)
    return output[[cycle - stimulus.RESET_CYCLES for cycle in cycles]]


def agreement(header, netlist, folder):
    parameters, details = blocks.measure_blocks(header, netlist, folder, jobs=1)
    yield from block_figures(parameters, details)

    # Run the transistors through the sixteen codes
    print("agreement: whole-core code sweep on transistors", flush=True)
    measured, _, _ = run_sweep(header, netlist, folder)

    print("agreement: the same codes in the model, thermal noise off", flush=True)
    modelled = sweep_levels(parameters, folder / "sweep")
    for code, (level, estimate) in enumerate(zip(measured, modelled)):
        yield f"difference{code}_mv", 1e3 * (estimate - level)
    yield "max_error_pct", measure.agreement_pct(measured, modelled, FULL_SCALE)


BENCHES = {"model": model, "mismatch": mismatch, "agreement": agreement}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m snowfield.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = blocks.environment()
        for name, value in BENCHES[argv[1]](header, netlist, folder):
            print(measure.figure_line(name, value), flush=True)
    except (measure.MeasurementError, rnm.ModelError, modulator.RecordError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
