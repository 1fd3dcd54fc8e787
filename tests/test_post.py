"""Bench figures from synthetic waveforms of an ideal core, laid on the benches' own schedules."""

import numpy as np
import pytest

from snowfield import dwa, measure, post, stimulus

REFP, REFN = 1.3, 0.5


def ideal_core(schedule, latency=1, gain=1.0, bump=None, ripple=0.0, element_bumps=None):
    """Waveform rows of an ideal DCT core: each transfer moves the output half-way at once.

    Like a simulator's coarse steps, the rows straddle each clock edge, so a
    waveform read on the edge itself picks up part of the next phase.
    """
    times = [0.0]
    outputs = [0.0]
    plates = [[REFN] * 15]
    level = 0.0
    pointer = 0
    for cycle, state in enumerate(schedule.states):
        # charge phase of the next cycle shows this cycle's selection
        chosen, pointer = dwa.rotate(pointer, state["code"])
        code = state["code"]
        if state["test_one"]:
            chosen = [] if state["test_sel"] == 15 else [state["test_sel"]]
            code = len(chosen)
        target = gain * measure.code_level(code, REFP - REFN)
        if bump is not None and code == bump[0]:
            target += bump[1]
        if element_bumps and len(chosen) == 1:
            target += element_bumps.get(chosen[0], 0.0)
        transfer = cycle + latency
        if transfer >= len(schedule.states):
            break
        held = outputs[-1]
        times += [max(schedule.start[transfer] - 3e-9, 1e-12), schedule.start[transfer] + 2e-9]
        outputs += [held, held]
        plates += [plates[-1], [REFP if element in chosen else REFN for element in range(15)]]
        times += [schedule.rise(transfer) - 3e-9, schedule.rise(transfer) + 2e-9]
        outputs.append(held)
        level = 0.5 * level + 0.5 * target
        outputs.append(level + ripple * (-1) ** transfer)
        plates += [plates[-1], plates[-1]]
    times.append(schedule.stop)
    outputs.append(outputs[-1])
    plates.append(plates[-1])
    return np.array(times), np.array(outputs), np.array(plates)


def write(folder, name, schedule, reset_dip=0.0, **options):
    times, differential, plates = ideal_core(schedule, **options)
    header = "time v(outp) v(outn) v(refp) v(refn) " + " ".join(post.PLATES)
    rows = [header]
    for time, value, plate in zip(times, differential, plates):
        refp = REFP - (reset_dip if time < schedule.reset_release() else 0.0)
        fields = [time, 0.9 + value / 2, 0.9 - value / 2, refp, REFN, *plate]
        rows.append(" ".join(f"{field:.9e}" for field in fields))
    (folder / name).write_text("\n".join(rows) + "\n")


def figures(function, folder):
    return dict(function(folder))


def test_codes_of_an_ideal_core(tmp_path):
    write(tmp_path, "codes.txt", stimulus.codes_schedule())
    result = figures(post.codes, tmp_path)
    # eight cycles a code leave 0.5^8 of each 1 LSB step, the end codes (held 16) less
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.005)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["level15_mv"] == pytest.approx(800.0, abs=0.01)
    assert result["level0_mv"] == pytest.approx(-800.0, abs=0.1)


def test_codes_reads_the_references_while_converting(tmp_path):
    # a reference pulled down during reset must not count as a gain error
    write(tmp_path, "codes.txt", stimulus.codes_schedule(), reset_dip=0.1)
    assert figures(post.codes, tmp_path)["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_codes_sees_a_gain_error_and_a_bent_code(tmp_path):
    write(tmp_path, "codes.txt", stimulus.codes_schedule(), gain=0.99, bump=(9, 0.02))
    result = figures(post.codes, tmp_path)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert 0.15 < result["inl_lsb"] < 0.2


def test_stream_of_an_ideal_core(tmp_path):
    write(tmp_path, "stream.txt", stimulus.stream_schedule())
    result = figures(post.stream, tmp_path)
    assert result["tracking_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["selection_errors"] == 0
    assert result["cycles_judged"] == 256


def test_stream_catches_a_late_core(tmp_path):
    write(tmp_path, "stream.txt", stimulus.stream_schedule(), latency=2)
    result = figures(post.stream, tmp_path)
    assert result["tracking_lsb"] > 0.25
    assert result["selection_errors"] > 100


def test_settle_of_an_ideal_core_is_zero(tmp_path):
    write(tmp_path, "settle.txt", stimulus.settle_schedule())
    result = figures(post.settle, tmp_path)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-3)


def write_units(folder, positive=None, negative=None):
    """An extracted-style array netlist with numbered units, and ngspice's listing of their values."""
    positive = positive or [4.0e-13] * 15
    negative = negative or [4.0e-13] * 15
    netlist = [".subckt cap_array VDD VSS VIP VIN VOP VON", "X900 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14"]
    values = {}
    for element in reversed(range(15)):
        for side, top, value in (("p", "tp", positive[element]), ("n", "tn", negative[element])):
            name = f"x{100 + 3 * element + (1 if side == 'p' else 2)}"
            netlist.append(f"{name.upper()} {top} b{side}{element} sky130_fd_pr__cap_mim_m3_1 l=14 w=14")
            values[f"c.xcore.xarray.{name}.c1"] = value
    netlist += ["Cw0 tp VSS 1.5e-15", ".ends", ".subckt opamp VDD VSS", "X1 tp bp0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40", ".ends"]
    (folder / "cells.spice").write_text("\n".join(netlist) + "\n")
    values["c.xcore.xopamp.xcc1.c1"] = 3.3e-12
    names = list(values)
    listing = [" Capacitor: Fixed capacitor"]
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        listing.append("     device " + " ".join(f"{name[:21]:>21}" for name in block))
        listing.append("      model " + " ".join(f"{'C':>21}" for _ in block))
        listing.append("capacitance " + " ".join(f"{values[name]:>21.6e}" for name in block))
        listing.append("")
    (folder / "capacitors.txt").write_text("\n".join(listing) + "\n")


def test_testmode_of_matched_units(tmp_path):
    schedule = stimulus.testmode_schedule()
    write(tmp_path, "testmode.txt", schedule)
    write_units(tmp_path)
    result = figures(post.testmode, tmp_path)
    # sixteen cycles from all-off leave 0.5^16 of a unit on the first element
    assert result["element_error_pct"] == pytest.approx(0.0, abs=3e-3)


@pytest.mark.parametrize("ripple", [2e-3, -2e-3])
def test_testmode_reads_the_chopper_ripple_and_ignores_it_in_the_element_errors(tmp_path, ripple):
    write(tmp_path, "testmode.txt", stimulus.testmode_schedule(), ripple=ripple)
    write_units(tmp_path)
    result = figures(post.testmode, tmp_path)
    assert result["ripple_uv"] == pytest.approx(2000.0, rel=0.01)
    assert result["element_error_pct"] == pytest.approx(0.0, abs=3e-3)


def test_testmode_of_a_core_without_ripple_reads_none(tmp_path):
    write(tmp_path, "testmode.txt", stimulus.testmode_schedule())
    write_units(tmp_path)
    assert figures(post.testmode, tmp_path)["ripple_uv"] < 20.0


def test_testmode_sees_a_unit_the_core_does_not_show(tmp_path):
    write(tmp_path, "testmode.txt", stimulus.testmode_schedule())
    positive = [4.0e-13] * 15
    positive[3] = 4.004e-13
    write_units(tmp_path, positive=positive)
    result = figures(post.testmode, tmp_path)
    assert result["element_error_pct"] == pytest.approx(0.05, rel=0.1)


STEP = 2 * (REFP - REFN) / 15


def test_array_of_equal_units(tmp_path):
    write(tmp_path, "array.txt", stimulus.array_schedule(), latency=0)
    result = figures(post.array, tmp_path)
    assert result["step_mv"] == pytest.approx(1e3 * STEP, rel=1e-4)
    assert result["element_error_pct"] == pytest.approx(0.0, abs=3e-3)


@pytest.mark.parametrize("bumps, worst, element", [
    ({3: 0.0004 * STEP, 9: -0.0006 * STEP}, 0.06, 9),
    ({3: -0.0006 * STEP, 9: 0.0004 * STEP}, 0.06, 3),
])
def test_array_picks_the_largest_error_of_either_sign(tmp_path, bumps, worst, element):
    write(tmp_path, "array.txt", stimulus.array_schedule(), latency=0, element_bumps=bumps)
    result = figures(post.array, tmp_path)
    # four transfers at p = 0.5 leave 1/16 of the step from the element before
    settled = worst * 15 / 16
    assert result["element_error_pct"] == pytest.approx(settled, rel=0.03)
    assert abs(result[f"element{element}_pct"]) == pytest.approx(settled, rel=0.03)
    assert result[f"element{element}_pct"] * bumps[element] > 0


def test_array_refuses_a_garbled_record(tmp_path):
    write(tmp_path, "array.txt", stimulus.array_schedule(), latency=0)
    rows = (tmp_path / "array.txt").read_text().splitlines()
    rows[40] = rows[40].replace("e", "x", 1)
    (tmp_path / "array.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError):
        figures(post.array, tmp_path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        figures(post.codes, tmp_path)


def test_main_reports_a_failed_measurement(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "stream"]) == 1
    assert "measurement failed" in capsys.readouterr().err
    assert post.main(["post.py", "nothing"]) == 2


def write_reset(folder, outp, outn, vip, vin, vicm=0.4, vcm=0.9, later=0.3):
    """A start-up record held at the given reset levels, that moves by later volts after release."""
    release = stimulus.startup_schedule().reset_release()
    header = "time " + " ".join(post.RESET_WAVES[1:])
    rows = [header]
    for time, shift in ((0.0, 0.0), (release - 2e-9, 0.0), (release + 2e-9, later), (2 * release, later)):
        fields = [time, outp + shift, outn - shift, 1.3, 0.5, vcm, vip, vin, vicm]
        rows.append(" ".join(f"{field:.9e}" for field in fields))
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def reset_figures(folder):
    result = {}
    for name, value in post.startup(folder):
        result[name] = value
        if name == "reset_cf_mv":
            return result
    raise AssertionError("no reset figures")


def test_reset_of_a_held_core_reads_zero(tmp_path):
    write_reset(tmp_path, 0.9, 0.9, 0.4, 0.4)
    result = reset_figures(tmp_path)
    assert result["reset_vod_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["reset_cf_mv"] == pytest.approx(0.0, abs=1e-6)


def test_reset_reads_before_the_release_with_sign(tmp_path):
    # outputs 30 mV apart and the N-side summing node 50 mV high, read before the 0.3 V move
    write_reset(tmp_path, 0.915, 0.885, 0.4, 0.45)
    result = reset_figures(tmp_path)
    assert result["reset_vod_mv"] == pytest.approx(30.0, abs=1e-3)
    # VON - VIN = 0.435 V against 0.5 V: 65 mV short on the N side, larger than the P side's 15 mV over
    assert result["reset_cf_mv"] == pytest.approx(-65.0, abs=1e-3)
    write_reset(tmp_path, 0.885, 0.915, 0.45, 0.4)
    result = reset_figures(tmp_path)
    assert result["reset_vod_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert result["reset_cf_mv"] == pytest.approx(-65.0, abs=1e-3)


def test_reset_refuses_a_record_without_the_summing_nodes(tmp_path):
    write(tmp_path, "startup.txt", stimulus.startup_schedule())
    with pytest.raises(measure.MeasurementError):
        reset_figures(tmp_path)


def write_startup(folder, common_mode, after=None, columns=post.RESET_WAVES):
    """A start-up record that reaches the given output common mode at the end of the ramp.

    The differential output is held at 0.2 V throughout. When after is given, the
    common mode moves to it just after the last judged instant.
    """
    schedule = stimulus.startup_schedule()
    last = len(schedule.states) - stimulus.TRAILING_CYCLES - 1
    judged = schedule.held_after(last)
    ramp_end = schedule.start[stimulus.STARTUP_RAMP_CYCLES]
    points = [(0.0, 0.3), (ramp_end, 0.9 + common_mode), (judged + 1e-9, 0.9 + common_mode)]
    if after is not None:
        points += [(judged + 2e-9, 0.9 + after)]
    points += [(schedule.stop, points[-1][1])]
    values = {"v(refp)": 1.3, "v(refn)": 0.5, "v(vcm)": 0.9, "v(xcore.vip)": 0.4, "v(xcore.vin)": 0.4,
              "v(xcore.vicm)": 0.4}
    rows = [" ".join(columns)]
    for time, level in points:
        values.update({"time": time, "v(outp)": level + 0.1, "v(outn)": level - 0.1})
        rows.append(" ".join(f"{values[name]:.9e}" for name in columns))
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("common_mode", [0.004, -0.0065])
def test_startup_reads_the_final_common_mode_with_sign(tmp_path, common_mode):
    write_startup(tmp_path, common_mode)
    result = figures(post.startup, tmp_path)
    assert result["final_cm_mv"] == pytest.approx(1e3 * common_mode, abs=1e-3)
    assert result["final_mv"] == pytest.approx(200.0, abs=1e-3)


def test_startup_reads_the_common_mode_at_the_last_judged_instant(tmp_path):
    # a 30 mV jump after the last judged instant is outside the record that is judged
    write_startup(tmp_path, -0.002, after=0.028)
    assert figures(post.startup, tmp_path)["final_cm_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_startup_refuses_a_record_without_the_outputs(tmp_path):
    write_startup(tmp_path, 0.004, columns=[name for name in post.RESET_WAVES if name != "v(outn)"])
    with pytest.raises(measure.MeasurementError):
        figures(post.startup, tmp_path)
