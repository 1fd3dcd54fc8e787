"""Block parameters: parsers of each run's output, the residue and offset arithmetic, and kT/C."""

import math
import shutil

import numpy as np
import pytest

from snowfield import blocks, measure, noise, opamp_netlist, stimulus
from snowfield.measure import MeasurementError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


# residue arithmetic
def test_residue_of_an_up_step():
    assert blocks.settle_residue(-0.8, 0.0 - 8e-6, 0.0) == pytest.approx(1e-5)


def test_residue_of_a_down_step_and_an_overshoot():
    assert blocks.settle_residue(0.8, 0.0 + 4e-6, 0.0) == pytest.approx(5e-6)
    assert blocks.settle_residue(0.8, 0.0 - 4e-6, 0.0) == pytest.approx(5e-6)


def test_residue_is_a_fraction_of_the_step_not_of_the_level():
    assert blocks.settle_residue(-0.6, 0.2 - 8e-6, 0.2) == pytest.approx(1e-5)
    assert blocks.settle_residue(0.2, -0.6 + 8e-6, -0.6) == pytest.approx(1e-5)


def test_residue_refuses_a_step_that_did_not_happen():
    with pytest.raises(MeasurementError):
        blocks.settle_residue(0.1, 0.1, 0.1 + 1e-4)


# offset arithmetic
def test_chopped_offset_is_half_the_difference_of_the_states():
    assert blocks.chopped_offset(2.5e-3, -2.3e-3) == pytest.approx(2.4e-3)


def test_chopped_offset_takes_its_sign_from_the_straight_state():
    assert blocks.chopped_offset(-2.3e-3, 2.5e-3) == pytest.approx(-2.4e-3)
    assert blocks.chopped_offset(1e-4, 1e-4) == pytest.approx(0.0, abs=1e-15)


# figure lines of a log
def test_figures_of_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "gain_0_at_-0.8 = 85.5513\nother = 3\ninput_error_1 = -2.30119E-03\n")
    values = blocks.read_figures(path, ["gain_0_at_-0.8", "input_error_1"])
    assert values == {"gain_0_at_-0.8": 85.5513, "input_error_1": -2.30119e-3}


@pytest.mark.parametrize("text", [
    "gain = \n",                  # echo of a vector that a failed analysis left unset
    "gain = 85.5x\n",
    "gain = nan\n",
    "gain = 85.1\ngain = 85.2\n",
    "gains = 85.1\n",
])
def test_a_garbled_or_incomplete_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        blocks.read_figures(path, ["gain"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_figures(tmp_path / "run.log", ["gain"])


@pytest.mark.parametrize("line", [
    "Error: measure  m1  when(WHEN) : out of interval",
    "Note: Transient op started",
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20",
    "tran simulation(s) aborted",
    " meas tran m1 when v(b)=5 failed!",
])
def test_a_log_line_that_voids_a_run(line):
    assert blocks.log_failures(f"No. of Data Rows : 1\n{line}\n") == [line.strip()]


def test_a_clean_log_with_gmin_stepping_passes():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\ninput_error_0 = 2.5e-3\n")
    assert blocks.log_failures(text) == []


# op-amp run
def opamp_log(path, gains=None, common=0.002, output=1e-7, errors=(2.5e-3, -2.3e-3)):
    lines = []
    for state in blocks.CHOPPER_STATES:
        for index, level in enumerate(blocks.GAIN_LEVELS):
            value = (gains or {}).get((state, level), 86.0 - 0.01 * index - 0.1 * state)
            lines.append(f"gain_{state}_at_{level} = {value}")
    for state, error in zip(blocks.CHOPPER_STATES, errors):
        lines += [f"output_{state} = {output}", f"common_{state} = {common}", f"input_error_{state} = {error}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gain_is_the_lower_state_at_each_level(tmp_path):
    gains = {(0, "-0.8"): 80.0, (1, "-0.8"): 81.0, (0, "0.8"): 79.0, (1, "0.8"): 78.0}
    result = blocks.opamp(opamp_log(tmp_path / "opamp.log", gains))
    assert result["gain_levels_v"] == pytest.approx([float(level) for level in blocks.GAIN_LEVELS])
    assert len(result["gain_db"]) == 19
    assert result["gain_db"][0] == 80.0 and result["gain_db"][-1] == 78.0
    assert result["gain_db"][9] == pytest.approx(86.0 - 0.09 - 0.1)
    assert result["offset_v"] == pytest.approx(2.4e-3)


@pytest.mark.parametrize("change", [dict(common=0.06), dict(common=-0.06), dict(output=2e-5)])
def test_an_unbalanced_offset_point_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        blocks.opamp(opamp_log(tmp_path / "opamp.log", **change))


def test_an_opamp_log_without_a_level_fails(tmp_path):
    path = opamp_log(tmp_path / "opamp.log")
    path.write_text(path.read_text().replace("gain_1_at_0.57 =", "gain_1_at_0.57="))
    with pytest.raises(MeasurementError, match="gain_1_at_0.57"):
        blocks.opamp(path)


# capacitor run
def array_netlist(path, feedback=15):
    units = "".join(f"X{100 + k} tp bp{k} sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n"
                    f"X{200 + k} tn bn{k} sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n" for k in range(15))
    units += "".join(f"X{300 + k} VIP VOP sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n"
                     f"X{400 + k} VIN VON sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n" for k in range(feedback))
    units += "X500 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14\nC1 VIP VOP 68f\n"
    path.write_text(".subckt cap_array VDD VSS VIP VIN VOP VON\n" + units + ".ends cap_array\n")
    return path


def capacitor_run(folder):
    values = {}
    for k in range(15):
        values[f"c.xarray.x{100 + k}.c1"] = 4.0e-13 + k * 1e-16
        values[f"c.xarray.x{200 + k}.c1"] = 4.0e-13 - k * 1e-16
        values[f"c.xarray.x{300 + k}.c1"] = 4.01e-13
        values[f"c.xarray.x{400 + k}.c1"] = 3.99e-13
    values["c.xarray.x500.c1"] = 1e-12
    (folder / "capacitors.txt").write_text(
        "".join(f"     device {name:>21}\ncapacitance {value:21.6e}\n" for name, value in values.items()))
    (folder / "capacitors.log").write_text("summing_v = 0.4\n")


def test_units_and_feedback_by_their_plates(tmp_path):
    capacitor_run(tmp_path)
    result = blocks.capacitances(array_netlist(tmp_path / "cells.spice"), tmp_path)
    assert result["units_p"] == pytest.approx([4.0e-13 + k * 1e-16 for k in range(15)], rel=1e-6)
    assert result["units_n"] == pytest.approx([4.0e-13 - k * 1e-16 for k in range(15)], rel=1e-6)
    assert result["feedback_p"] == pytest.approx(15 * 4.01e-13, rel=1e-6)
    assert result["feedback_n"] == pytest.approx(15 * 3.99e-13, rel=1e-6)


def test_a_missing_feedback_unit_fails(tmp_path):
    capacitor_run(tmp_path)
    with pytest.raises(MeasurementError, match="feedback units"):
        blocks.capacitances(array_netlist(tmp_path / "cells.spice", feedback=14), tmp_path)


@pytest.mark.parametrize("damage", ["listing", "log", "garbled"])
def test_a_missing_or_garbled_capacitor_run_fails(tmp_path, damage):
    capacitor_run(tmp_path)
    if damage == "listing":
        (tmp_path / "capacitors.txt").unlink()
    elif damage == "log":
        (tmp_path / "capacitors.log").unlink()
    else:
        path = tmp_path / "capacitors.txt"
        path.write_text(path.read_text().replace("4.010000e-13", "4.010000x-13", 1))
    with pytest.raises(MeasurementError):
        blocks.capacitances(array_netlist(tmp_path / "cells.spice"), tmp_path)


# header
def test_temperature_of_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* slow_cold\n.option seed=1\n.temp 0\n.param vdd=1.62\n")
    assert blocks.read_temperature(path) == 0.0
    path.write_text(".temp -40\n")
    assert blocks.read_temperature(path) == -40.0


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp hot\n", ".temp 27\n.temp 70\n", None])
def test_a_header_without_one_temperature_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        blocks.read_temperature(path)


# settle run
def step_table(path, schedule, taus, tail=None):
    """Differential output of an ideal array: held between transfers, exponential within each step's transfer.

    Each step starts from full scale and settles towards zero; tail adds a slow
    part (fraction of the step, time constant) to one step.
    """
    times = np.linspace(0.0, schedule.stop, 40001)
    output = np.zeros_like(times)
    for name, cycle in sorted(schedule.steps.items(), key=lambda item: item[1]):
        held = -0.8 if name == "up" else 0.8
        begin = schedule.rise(cycle) + stimulus.PHASE_GAP
        after = times >= begin
        elapsed = times[after] - begin
        output[after] = held * np.exp(-elapsed / taus[name])
        if tail and tail[0] == name:
            output[after] += held * tail[1] * np.exp(-elapsed / tail[2])
        output[(times < begin) & (times > schedule.start[cycle] - stimulus.PERIOD)] = held
    rows = ["time v(outp) v(outn)"] + [f"{t:.12e} {0.9 + v / 2:.12e} {0.9 - v / 2:.12e}" for t, v in zip(times, output)]
    path.write_text("\n".join(rows) + "\n")
    return path


def expected_residue(schedule, name, tau):
    cycle = schedule.steps[name]
    return math.exp(-(schedule.normal_end(cycle) - schedule.rise(cycle) - stimulus.PHASE_GAP) / tau)


@pytest.mark.parametrize("taus, worse", [
    (dict(up=15e-9, down=16e-9), "down"),
    (dict(up=16e-9, down=15e-9), "up"),
])
def test_settle_reads_the_worse_step(tmp_path, taus, worse):
    schedule = blocks.step_schedule()
    path = step_table(tmp_path / "settle.txt", schedule, taus)
    residue, residues, _ = blocks.settle(path, schedule)
    for name in ("up", "down"):
        assert residues[name] == pytest.approx(expected_residue(schedule, name, taus[name]), rel=0.02)
    assert residue == residues[worse]
    assert 1e-5 < residue < 3e-5


def test_settle_refuses_a_stretch_that_has_not_settled(tmp_path):
    schedule = blocks.step_schedule()
    path = step_table(tmp_path / "settle.txt", schedule, dict(up=15e-9, down=16e-9), tail=("down", 1e-4, 3e-6))
    with pytest.raises(MeasurementError, match="down step"):
        blocks.settle(path, schedule)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_a_missing_or_garbled_settle_table_fails(tmp_path, damage):
    schedule = blocks.step_schedule()
    path = step_table(tmp_path / "settle.txt", schedule, dict(up=15e-9, down=16e-9))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    else:
        path.write_text("\n".join(lines[:1000]))
    with pytest.raises(MeasurementError):
        blocks.settle(path, schedule)


def test_step_schedule_selects_every_element_in_the_up_transfer_only():
    schedule = blocks.step_schedule()
    up, down = schedule.steps["up"], schedule.steps["down"]
    assert schedule.states[up - 1]["code"] == 0 and schedule.states[up]["code"] == 15
    assert schedule.states[down - 1]["code"] == 15 and schedule.states[down]["code"] == 0
    assert schedule.end(up) - schedule.start[up] == pytest.approx(stimulus.PERIOD + blocks.STEP_STRETCH)
    selected = schedule.element_points(14, True)
    rises = [time for (time, level), (_, previous) in zip(selected[1:], selected) if level == 1 and previous == 0]
    assert len(rises) == blocks.STEP_HOLD
    assert rises[0] == pytest.approx(schedule.start[up] + stimulus.PHASE_GAP + stimulus.EDGE)


# decks and runs
def test_every_deck_fills_and_runs_one_thread(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text(opamp_netlist.SCHEMATIC.read_text())
    blocks.write_decks(header, netlist, tmp_path)
    for name in ("capacitors", "opamp", "noise", "settle"):
        text = (tmp_path / f"{name}.sp").read_text()
        used = tmp_path / "opamp_prepared.spice" if name in blocks.LOOP_DECKS else netlist
        assert text.startswith("* ") and "@" not in text
        assert f".include {header}" in text and f".include {used}" in text
        assert "set num_threads=1" in text
    assert "klu" not in (tmp_path / "noise.sp").read_text()
    assert (tmp_path / "settle_stimulus.sp").read_text().startswith("* Stimulus of the blocks settle bench\n")


def test_a_deck_with_an_unknown_marker_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include @HEADER@\n.include @MODELS@\n")
    with pytest.raises(MeasurementError, match="@MODELS@"):
        blocks.fill(template, "h.spice", "n.spice")


def test_a_run_whose_operating_point_fails_raises(tmp_path):
    (tmp_path / "latch.sp").write_text("* No operating point\nB1 b 0 v=v(b)+1\nR1 b 0 1\n"
                                       ".control\nset num_threads=1\nop\nprint v(b)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="Transient op|stepping failed"):
        blocks.run("latch.sp", tmp_path)


def test_a_run_whose_encoder_does_not_load_raises(tmp_path):
    (tmp_path / "cosim.sp").write_text(
        "* Encoder library missing\n"
        ".model encoder d_cosim simulation=\"$ROOT/absent.so\"\n"
        "Ain [a] [d_a] to_logic\n.model to_logic adc_bridge in_low=0.5 in_high=0.5\n"
        "Aencoder [d_a] [d_b] encoder\nVa a 0 1\n"
        ".control\nset num_threads=1\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="shared library|failed to load"):
        blocks.run("cosim.sp", tmp_path)


def test_a_missing_deck_raises(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.run("absent.sp", tmp_path)


def test_a_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.noise_estimate(tmp_path)


def write_noise_folder(folder, sampled_levels):
    """Both chopper states' files, white at 20 nV/rtHz, with the op-amp's sampled noise of each state."""
    frequency = np.geomspace(10.0, 300e6, 300)
    for state, level in enumerate(sampled_levels):
        rows = ["frequency inoise_spectrum onoise_spectrum"] + [f"{f:.9e} 2e-08 2e-08" for f in frequency]
        (folder / f"spectrum{state}.txt").write_text("\n".join(rows) + "\n")
        (folder / f"contributions{state}.txt").write_text(
            "onoise_total = 2.8e-06\nonoise_total.m.xop.xm1_1.msky130_fd_pr__pfet_01v8_lvt = 2.8e-06\n")
        whole = math.hypot(level, 15e-6)
        (folder / f"sampled{state}.txt").write_text(
            f"onoise_total = {whole:.9e}\n"
            f"onoise_total.m.xop.xm11_1.msky130_fd_pr__nfet_01v8_lvt = {level:.9e}\n"
            "onoise_total.m.xarray.x95.msky130_fd_pr__nfet_01v8 = 1.5e-05\n")


@pytest.mark.parametrize("sampled_levels", [(6e-6, 12e-6), (12e-6, 6e-6)])
def test_noise_estimate_takes_the_larger_sampled_noise_of_the_op_amp(tmp_path, sampled_levels):
    write_noise_folder(tmp_path, sampled_levels)
    chopped, static, sampled = blocks.noise_estimate(tmp_path)
    assert sampled == pytest.approx(12e-6, rel=1e-6)
    assert static == pytest.approx(2.8e-6)
    assert chopped == pytest.approx(20e-9 * math.sqrt(20e3 - 20.0), rel=0.01)


def test_a_missing_sampled_noise_file_fails(tmp_path):
    write_noise_folder(tmp_path, (6e-6, 12e-6))
    (tmp_path / "sampled1.txt").unlink()
    with pytest.raises(MeasurementError, match="sampled1"):
        blocks.noise_estimate(tmp_path)


# noise integration, through the code of the block noise figure
def test_rc_noise_integrates_to_kt_over_c(tmp_path):
    shutil.copy(CASES / "rc_noise.sp", tmp_path)
    blocks.run("rc_noise.sp", tmp_path)
    frequency, _, output_density = noise.read_spectrum(tmp_path / "rc_spectrum.txt")
    rms = noise.band_rms(frequency, output_density, band=(frequency[0], frequency[-1]))
    expected = math.sqrt(BOLTZMANN * 300.0 / 1e-12)
    print(f"rc noise: {1e6 * rms:.3f} uV rms against kT/C {1e6 * expected:.3f} uV")
    assert rms == pytest.approx(expected, rel=0.02)


def test_printed_figures_name_the_noise_an_estimate():
    parameters = dict(units_p=[4.0e-13] * 15, units_n=[4.02e-13] * 15, feedback_p=6.0e-12, feedback_n=6.1e-12,
                      reference_v=0.8, gain_levels_v=[float(level) for level in blocks.GAIN_LEVELS],
                      gain_db=[86.0] * 9 + [86.5] + [85.0] * 9, offset_v=-2e-3, settle_residue=3.6e-5,
                      opamp_noise_v=2.8e-6, opamp_sampled_v=9e-6, temperature_c=27.0)
    details = dict(residues=dict(up=3.6e-5, down=3.5e-5), tails=dict(up=1e-8, down=4e-7), static_noise_v=1.26e-5)
    figures = dict(blocks.summary(parameters, details))
    assert float(figures["units_mean_ff"]) == pytest.approx(401.0)
    assert float(figures["units_spread_pct"]) == pytest.approx(100 * 2e-15 / 401e-15, rel=1e-4)
    assert float(figures["gain_0_db"]) == 86.5 and float(figures["gain_min_db"]) == 85.0
    assert float(figures["settle_residue_ppm"]) == pytest.approx(36.0)
    assert float(figures["opamp_noise_estimate_uv"]) == pytest.approx(2.8)
    assert float(figures["opamp_sampled_uv"]) == pytest.approx(9.0)

    # a pole of 6.0/12.0 and 6.1/12.13 on the sides, 0.5014 on average: 9 x 0.1190 / 0.4986 = 2.148 uV
    assert float(figures["opamp_sampled_band_uv"]) == pytest.approx(2.148, rel=1e-3)
    assert float(figures["offset_uv"]) == pytest.approx(-2000.0)
    assert all("estimate" in name for name in figures if "noise" in name and "static" not in name)
    assert "opamp_noise_v" not in figures
