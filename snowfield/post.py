"""Figures of the whole-core benches, from the waveforms each deck writes in its run folder."""

import math
import os
import pathlib
import sys

import numpy as np

from snowfield import dwa, measure, noise as opamp_noise, procedure, stimulus
from snowfield.waves import WAVES, element_levels, outputs

POLE = 0.5
VCM = 0.9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def references(table, instants):
    """Mean REFP and REFN at the core's pins at the instants the output is read.

    The reset cycles are left out this way: in reset the references carry
    whatever the reset state draws, which they never carry in conversion.
    """
    refp = measure.sample(table["time"], table["v(refp)"], instants)
    refn = measure.sample(table["time"], table["v(refn)"], instants)
    return float(np.mean(refp)), float(np.mean(refn))


PLATES = [f"v(xcore.xarray.bp{element})" for element in range(dwa.ELEMENTS)]


def code_levels(path):
    """Held differential output at the end of each code's hold, code 0 to 15, and the mean references."""
    table = measure.read_table(path, WAVES)
    schedule = stimulus.codes_schedule()
    instants = [schedule.held_after(cycle) for cycle in stimulus.code_level_cycles(schedule)]
    levels, _ = outputs(table, instants)
    refp, refn = references(table, instants)
    return levels, refp, refn


def codes(folder):
    levels, refp, refn = code_levels(folder / "codes.txt")
    inl, lsb, offset = measure.least_squares_inl(levels)
    gain = measure.gain_error_pct(levels[0], levels[15], refp, refn)
    for code, level in enumerate(levels):
        yield f"level{code}_mv", 1e3 * level
    yield "inl_lsb", inl
    yield "lsb_mv", 1e3 * lsb
    yield "offset_mv", 1e3 * (offset + 7.5 * lsb)
    yield "gain_error_signed_pct", gain
    yield "gain_error_pct", abs(gain)


def stream_record(folder):
    """Judged cycles of the stream bench: instants, codes, measured and ideal outputs."""
    table = measure.read_table(folder / "stream.txt", WAVES + PLATES)
    schedule = stimulus.stream_schedule()
    codes = [state["code"] for state in schedule.states]
    warm_up, judged = stimulus.stream_cycles(schedule)
    instants = [schedule.held_after(cycle) for cycle in judged]
    refp, refn = references(table, instants)
    start, _ = outputs(table, [schedule.held_after(warm_up)])
    measured, _ = outputs(table, instants)
    judged_codes = [codes[cycle] for cycle in judged]
    ideal = measure.dct_response(judged_codes, start[0], POLE, refp - refn)
    return dict(table=table, schedule=schedule, codes=codes, judged=judged, start=start[0],
                instants=np.array(instants), measured=measured, ideal=ideal, refp=refp, refn=refn)


def stream(folder):
    record = stream_record(folder)
    table, schedule, codes, judged = record["table"], record["schedule"], record["codes"], record["judged"]
    reference = record["refp"] - record["refn"]

    # output after each transfer against the ideal recursion
    tracking = measure.tracking_lsb(record["measured"], [codes[cycle] for cycle in judged],
                                    record["start"], POLE, reference)

    # elements on the bottom plates against DWA of the whole code stream from reset
    converted = list(range(stimulus.RESET_CYCLES, judged[-1] + 1))
    expected = [dwa.as_bits(chosen) for chosen in dwa.selections([codes[cycle] for cycle in converted])]
    observed = []
    for cycle in converted:
        at = schedule.plates_of(cycle)
        voltages = [measure.sample(table["time"], table[plate], at)[0] for plate in PLATES]
        observed.append(measure.decode_selection(voltages, record["refp"], record["refn"]))
    yield "tracking_lsb", tracking
    yield "selection_errors", measure.selection_errors(observed, expected)
    yield "cycles_judged", len(judged)


def settle(folder):
    table = measure.read_table(folder / "settle.txt", WAVES)
    schedule = stimulus.settle_schedule()
    normal = [cycle for cycle, stretched in schedule.steps if not stretched]
    long = [cycle for cycle, stretched in schedule.steps if stretched]
    errors = []
    for name, short_cycle, long_cycle in zip(("up", "down"), normal, long):
        start, _ = outputs(table, [schedule.held_after(short_cycle - 1)])
        end, _ = outputs(table, [schedule.transfer_end(short_cycle)])
        final, _ = outputs(table, [schedule.transfer_end(long_cycle)])
        error = measure.settling_error_pct(start[0], end[0], final[0])
        errors.append(error)
        yield f"error_{name}_pct", error
    yield "error_pct", measure.worst(errors)


def testmode(folder):
    table = measure.read_table(folder / "testmode.txt", WAVES)
    positive, negative = measure.unit_capacitances(folder / "cells.spice", folder / "capacitors.txt", "xcore.xarray")
    schedule = stimulus.testmode_schedule()
    level_off, levels = element_levels(table, schedule)
    _, measured = procedure.element_errors([level_off, *levels])
    expected = measure.capacitor_errors(positive, negative)
    yield "largest_element_error_pct", 100 * float(np.max(np.abs(measured)))
    yield "largest_capacitor_error_pct", 100 * float(np.max(np.abs(expected)))
    yield "element_error_pct", measure.testmode_error_pct(measured, positive, negative)

    # the chopper's residual offset alternates the held output at fs/2
    ripple, _ = outputs(table, [schedule.held_after(cycle) for cycle in stimulus.testmode_ripple_cycles(schedule)])
    yield "ripple_uv", 1e6 * measure.alternating_ripple(ripple)


def array(folder):
    """Element errors of the drawn array alone, each element's step against the mean step.

    Every unit is drawn equal, so an element error here comes from the layout's
    wiring and from nothing in the schematic.
    """
    table = measure.read_table(folder / "array.txt", WAVES)
    level_off, levels = element_levels(table, stimulus.array_schedule())
    steps, errors = procedure.element_errors([level_off, *levels])
    for element, error in enumerate(errors):
        yield f"element{element}_pct", 100 * float(error)
    yield "step_mv", 1e3 * float(np.mean(steps))
    yield "element_error_pct", 100 * float(np.max(np.abs(errors)))


RESET_WAVES = WAVES + ["v(vcm)", "v(xcore.vip)", "v(xcore.vin)", "v(xcore.vicm)"]


def reset_state(table, instant):
    """Differential output and worst feedback-capacitor precharge error at one instant of reset.

    Reset should leave each CF holding VCM - VICM, the voltage it carries in
    conversion, with no differential output. The precharge error is the larger
    of the two sides' CF voltages less VCM - VICM, with its sign.
    """
    value = {name: float(measure.sample(table["time"], table[name], [instant])[0]) for name in RESET_WAVES[1:]}
    working = value["v(vcm)"] - value["v(xcore.vicm)"]
    errors = [value["v(outp)"] - value["v(xcore.vip)"] - working, value["v(outn)"] - value["v(xcore.vin)"] - working]
    return value["v(outp)"] - value["v(outn)"], measure.farthest_from_zero(errors)


def startup(folder):
    table = measure.read_table(folder / "startup.txt", RESET_WAVES)
    schedule = stimulus.startup_schedule()
    differential, precharge = reset_state(table, schedule.reset_release() - stimulus.GRID)
    yield "reset_vod_mv", 1e3 * differential
    yield "reset_cf_mv", 1e3 * precharge
    ramp_end = schedule.start[stimulus.STARTUP_RAMP_CYCLES]
    cycles = range(stimulus.STARTUP_RAMP_CYCLES, len(schedule.states) - stimulus.TRAILING_CYCLES)
    instants = [schedule.held_after(cycle) for cycle in cycles]
    differential, common_mode = outputs(table, instants)
    refp, refn = references(table, instants[-8:])
    lsb = 2 * (refp - refn) / dwa.ELEMENTS
    yield "final_cm_mv", 1e3 * (common_mode[-1] - VCM)
    settled = measure.settle_time(instants, common_mode, differential, VCM, lsb, ramp_end)
    yield "settle_us", 1e6 * settled
    yield "final_mv", 1e3 * differential[-1]


def noise(folder):
    """In-band op-amp noise of each static chopper state, the chopped and sampled estimates, worst state judged."""
    print("noise: the chopped and sampled figures are estimates from static .noise spectra, "
          "because ngspice has no periodic noise analysis")
    chopped, sampled, static, low, chop, largest = [], [], [], [], [], []
    for state in opamp_noise.CHOPPER_STATES:
        # The sampled figure is the op-amp's share of the island voltage, since the switches' share is the model's kT/C
        run = opamp_noise.read_state(folder, state)
        chopped.append(run.chopped)
        sampled.append(run.sampled)
        static.append(run.static)
        density_low, density_chop = opamp_noise.density_at(run.frequency, run.input_density, [1e3, opamp_noise.CHOP_HZ])
        low.append(density_low)
        chop.append(density_chop)
        device, value = opamp_noise.largest_contribution(run.devices)
        largest.append(value)
        print(f"noise: chopper state {state}, largest static contribution {1e6 * value:.3g} uV from {device}")
        print(f"noise: chopper state {state}, {1e6 * run.sampled:.3g} uV rms a sample on CF from the op-amp")
        yield f"chopped{state}_uv", 1e6 * run.chopped
        yield f"unchopped_flicker{state}_uv", 1e6 * opamp_noise.unchopped_flicker(run.devices)
    yield "static_uv", 1e6 * measure.worst(static)
    yield "density_1k_nv", 1e9 * measure.worst(low)
    yield "density_chop_nv", 1e9 * measure.worst(chop)
    yield "largest_device_uv", 1e6 * measure.worst(largest)

    # Add the sampled term to the chopped estimate as an independent noise
    in_band = opamp_noise.sampled_band_rms(measure.worst(sampled), POLE)
    yield "chopped_uv", 1e6 * measure.worst(chopped)
    yield "sampled_per_sample_uv", 1e6 * measure.worst(sampled)
    yield "sampled_uv", 1e6 * in_band
    yield "noise_uv", 1e6 * math.hypot(measure.worst(chopped), in_band)


BENCHES = {"codes": codes, "stream": stream, "settle": settle, "testmode": testmode, "startup": startup,
           "noise": noise, "array": array}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        lines = [measure.figure_line(name, value) for name, value in BENCHES[bench](run_folder())]
    except measure.MeasurementError as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
