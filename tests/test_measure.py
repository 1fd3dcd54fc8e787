"""Known-answer tests of the bench measurements."""

import numpy as np
import pytest

from snowfield import dwa, measure, procedure
from snowfield.measure import MeasurementError

REFP, REFN = 1.3, 0.5
REFERENCE = REFP - REFN
LSB = 2 * REFERENCE / 15


def ideal_levels(gain=1.0, offset=0.0):
    return measure.code_level(np.arange(16), REFERENCE) * gain + offset


# least-squares INL
def test_inl_of_a_straight_line_is_zero():
    inl, lsb, offset = measure.least_squares_inl(ideal_levels(gain=1.01, offset=0.02))
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert lsb == pytest.approx(1.01 * LSB)
    assert offset == pytest.approx(-0.8 * 1.01 + 0.02)


def test_inl_of_one_bent_code():
    levels = ideal_levels()
    levels[7] += 0.2 * LSB
    inl, _, _ = measure.least_squares_inl(levels)
    # a bump of 0.2 LSB leaves 0.2 (1 - leverage) at that code; the fitted step moves a little too
    codes = np.arange(16)
    design = np.vstack([codes, np.ones(16)]).T
    leverage = design[7] @ np.linalg.inv(design.T @ design) @ design[7]
    assert inl == pytest.approx(0.2 * (1 - leverage), rel=1e-3)
    assert 0.15 < inl < 0.2


def test_inl_per_code_keeps_the_sign_and_place_of_a_bend():
    levels = ideal_levels()
    levels[4] += 0.2 * LSB
    levels[11] -= 0.1 * LSB
    inl, lsb, _ = measure.inl_per_code(levels)
    assert inl.shape == (16,)
    assert inl[4] > 0.15 and inl[11] < -0.05
    assert np.argmax(inl) == 4 and np.argmin(inl) == 11
    # the fit leaves the residuals summing to zero, as a least-squares line does
    assert inl.sum() == pytest.approx(0.0, abs=1e-9)
    assert measure.least_squares_inl(levels)[0] == pytest.approx(np.max(np.abs(inl)))


def test_inl_scales_with_the_error():
    levels = ideal_levels()
    levels[3] += 0.1 * LSB
    small, _, _ = measure.least_squares_inl(levels)
    levels[3] += 0.1 * LSB
    large, _, _ = measure.least_squares_inl(levels)
    assert large == pytest.approx(2 * small, rel=3e-3)


def test_inl_refuses_reversed_codes():
    with pytest.raises(MeasurementError):
        measure.least_squares_inl(ideal_levels()[::-1])


@pytest.mark.parametrize("levels", [list(range(15)), [float("nan")] * 16, ["a"] * 16, []])
def test_inl_refuses_bad_input(levels):
    with pytest.raises(MeasurementError):
        measure.least_squares_inl(levels)


# gain error
def test_gain_error_known_answer():
    assert measure.gain_error_pct(-0.8, 0.8, REFP, REFN) == pytest.approx(0.0)
    assert measure.gain_error_pct(-0.792, 0.792, REFP, REFN) == pytest.approx(-1.0)
    assert measure.gain_error_pct(-0.808, 0.808, REFP, REFN) == pytest.approx(1.0)


def test_gain_error_sign_follows_the_ends():
    # swapped ends read as a span of -1.6 V, far off, never as a small error
    assert measure.gain_error_pct(0.8, -0.8, REFP, REFN) == pytest.approx(-200.0)


def test_gain_error_refuses_swapped_references():
    with pytest.raises(MeasurementError):
        measure.gain_error_pct(-0.8, 0.8, REFN, REFP)


# tracking against the DCT recursion
def test_dct_response_halves_the_step():
    output = measure.dct_response([15, 15, 15], start=-0.8, pole=0.5, reference=REFERENCE)
    assert output == pytest.approx([0.0, 0.4, 0.6])


def test_tracking_of_the_ideal_is_zero():
    codes = [7, 8, 9, 8, 15, 0, 3]
    ideal = measure.dct_response(codes, 0.1, 0.5, REFERENCE)
    assert measure.tracking_lsb(ideal, codes, 0.1, 0.5, REFERENCE) == pytest.approx(0.0, abs=1e-12)


def test_tracking_catches_a_one_cycle_slip():
    codes = [0, 15, 0, 15, 0, 15]
    ideal = measure.dct_response(codes, 0.0, 0.5, REFERENCE)
    late = np.concatenate(([0.0], ideal[:-1]))
    assert measure.tracking_lsb(late, codes, 0.0, 0.5, REFERENCE) > 3


def test_tracking_catches_an_inverted_output():
    codes = [12, 12, 12, 12]
    ideal = measure.dct_response(codes, 0.0, 0.5, REFERENCE)
    assert measure.tracking_lsb(-ideal, codes, 0.0, 0.5, REFERENCE) > 5


def test_tracking_in_lsb():
    codes = [8, 8, 8, 8]
    measured = measure.dct_response(codes, 0.0, 0.5, REFERENCE)
    measured[2] += 0.25 * LSB
    measured[1] -= 0.1 * LSB
    assert measure.tracking_lsb(measured, codes, 0.0, 0.5, REFERENCE) == pytest.approx(0.25)
    measured[1] -= 0.4 * LSB
    assert measure.tracking_lsb(measured, codes, 0.0, 0.5, REFERENCE) == pytest.approx(0.5)


def test_tracking_refuses_short_or_bad_records():
    with pytest.raises(MeasurementError):
        measure.tracking_lsb([0.1, 0.2], [8, 8, 8], 0.0, 0.5, REFERENCE)
    with pytest.raises(MeasurementError):
        measure.tracking_lsb([0.1, 0.2], [8, 16], 0.0, 0.5, REFERENCE)


# selection
def test_decode_selection():
    plates = [REFP] * 3 + [REFN] * 12
    assert measure.decode_selection(plates, REFP, REFN) == [1, 1, 1] + [0] * 12


def test_decode_selection_refuses_a_plate_between_the_references():
    plates = [REFP] * 14 + [0.9]
    with pytest.raises(MeasurementError):
        measure.decode_selection(plates, REFP, REFN)


def test_selection_errors_counts_cycles():
    codes = [3, 5, 15, 0, 9]
    expected = [dwa.as_bits(chosen) for chosen in dwa.selections(codes)]
    assert measure.selection_errors(expected, expected) == 0
    wrong = [list(bits) for bits in expected]
    wrong[1][0] ^= 1
    wrong[4][14] ^= 1
    wrong[4][13] ^= 1
    assert measure.selection_errors(wrong, expected) == 2


def test_selection_errors_refuses_unequal_records():
    with pytest.raises(MeasurementError):
        measure.selection_errors([[0] * 15], [[0] * 15, [0] * 15])


def test_dwa_reference_rotates_and_wraps():
    chosen = dwa.selections([4, 13, 15, 0])
    assert chosen[0] == [0, 1, 2, 3]
    assert chosen[1] == [0, 1] + list(range(4, 15))
    assert chosen[2] == list(range(15))
    assert chosen[3] == []


# settling
def test_settling_error_known_answer():
    assert measure.settling_error_pct(-0.8, -0.0008, 0.0) == pytest.approx(0.1)
    assert measure.settling_error_pct(0.0, -0.7992, -0.8) == pytest.approx(0.1)


def test_worst_picks_the_largest_in_either_order():
    assert measure.worst([0.02, 0.09]) == pytest.approx(0.09)
    assert measure.worst([0.09, 0.02]) == pytest.approx(0.09)
    with pytest.raises(MeasurementError):
        measure.worst([])


def test_farthest_from_zero_keeps_the_sign_in_either_order():
    assert measure.farthest_from_zero([0.02, -0.09]) == pytest.approx(-0.09)
    assert measure.farthest_from_zero([-0.09, 0.02]) == pytest.approx(-0.09)
    assert measure.farthest_from_zero([0.05, -0.01]) == pytest.approx(0.05)
    assert measure.farthest_from_zero([-0.01, 0.05]) == pytest.approx(0.05)
    for bad in ([], [0.1, float("nan")], ["x"]):
        with pytest.raises(MeasurementError):
            measure.farthest_from_zero(bad)


def test_settling_refuses_no_step():
    with pytest.raises(MeasurementError):
        measure.settling_error_pct(0.1, 0.1, 0.1)


# test-mode element errors
def test_element_errors_known_answer():
    steps = np.full(15, 0.1)
    steps[4] = 0.1 * 1.015
    errors = measure.element_errors(steps)
    mean = steps.mean()
    assert errors[4] == pytest.approx(0.1015 / mean - 1)
    assert errors[0] == pytest.approx(0.1 / mean - 1)
    assert errors.sum() == pytest.approx(0.0, abs=1e-12)


def test_capacitor_errors_follow_both_sides():
    positive = np.full(15, 400e-15)
    negative = np.full(15, 400e-15)
    positive[2] *= 1.002
    negative[9] *= 0.998
    expected = measure.capacitor_errors(positive, negative)
    assert expected[2] == pytest.approx(-expected[9], rel=1e-3)
    assert expected[2] == pytest.approx(0.001, rel=0.01)


def test_testmode_error_of_a_matched_measurement_is_zero():
    positive = 400e-15 * (1 + 0.001 * np.sin(np.arange(15)))
    negative = 400e-15 * (1 + 0.001 * np.cos(np.arange(15)))
    weight = positive / positive.sum() + negative / negative.sum()
    levels = np.concatenate([[-0.8], -0.8 + REFERENCE * weight])
    _, measured = procedure.element_errors(levels)
    assert measure.testmode_error_pct(measured, positive, negative) == pytest.approx(0.0, abs=1e-9)
    # an error of 0.05 % of a unit on one element shows as about that much
    levels[7] += 0.0005 * REFERENCE * weight.mean()
    _, measured = procedure.element_errors(levels)
    assert measure.testmode_error_pct(measured, positive, negative) == pytest.approx(0.05 * 14 / 15, rel=0.02)


def test_testmode_refuses_a_missing_element():
    with pytest.raises(MeasurementError):
        measure.testmode_error_pct(np.zeros(14), np.ones(15), np.ones(15))


# start-up
def test_settle_time_known_answer():
    times = np.arange(0, 30e-6, 0.5e-6)
    common_mode = np.where(times < 7e-6, 0.5, 0.9)
    differential = np.where(times < 9e-6, 0.0, 0.3)
    assert measure.settle_time(times, common_mode, differential, 0.9, LSB, 2e-6) == pytest.approx(7e-6)
    # later common mode, earlier differential: the later of the two counts
    common_mode = np.where(times < 11e-6, 0.5, 0.9)
    differential = np.where(times < 4e-6, 0.0, 0.3)
    assert measure.settle_time(times, common_mode, differential, 0.9, LSB, 2e-6) == pytest.approx(9e-6)


def test_settle_time_refuses_an_unsettled_record():
    times = np.arange(0, 10e-6, 0.5e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(times, np.full(times.size, 0.5), np.zeros(times.size), 0.9, LSB, 0.0)


# sampling and tables
def test_sample_interpolates_and_refuses_outside(tmp_path):
    assert measure.sample([0, 1, 2], [0, 10, 20], [0.5, 1.5]) == pytest.approx([5, 15])
    with pytest.raises(MeasurementError):
        measure.sample([0, 1, 2], [0, 10, 20], [2.5])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-9 1.5 2.5\n")
    table = measure.read_table(path, ["time", "v(outp)"])
    assert table["v(outp)"] == pytest.approx([1.0, 1.5])


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1 2\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["time", "v(a)"])


def test_read_table_refuses_a_missing_column_or_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["time", "v(b)"])
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "none.txt", ["time"])


def test_figure_line_refuses_nan():
    assert measure.figure_line("inl_lsb", 0.0412) == "inl_lsb = 0.0412"
    with pytest.raises(MeasurementError):
        measure.figure_line("inl_lsb", float("nan"))


def test_alternating_ripple_of_a_square_wave():
    levels = 0.3 + 1e-3 * (-1.0) ** np.arange(6)
    assert measure.alternating_ripple(levels) == pytest.approx(1e-3)
    assert measure.alternating_ripple(-levels) == pytest.approx(1e-3)


def test_alternating_ripple_of_a_settling_level_is_small():
    levels = 0.3 + 0.1 * 0.5 ** np.arange(10, 16)
    assert measure.alternating_ripple(levels) < 1e-5


@pytest.mark.parametrize("levels", [[0.1, 0.2], [0.1, float("nan"), 0.3]])
def test_alternating_ripple_refuses_short_or_garbled_levels(levels):
    with pytest.raises(measure.MeasurementError):
        measure.alternating_ripple(levels)


SCHEMATIC_ARRAY = """.subckt cap_array VDD VSS VIP VIN VOP VON
+ REFP REFN
""" + "".join(
    f"XCP{k} TP BP{k} sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit\n"
    f"XCN{k} TN BN{k} sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit\n" for k in range(15)
) + "XFP0 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14\n.ends cap_array\n"


def test_array_units_of_the_schematic_follow_the_plates(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC_ARRAY.replace("XCP4 TP BP4", "XCP4 TP BP9").replace("XCP9 TP BP9", "XCP9 TP BP4"))
    positive, negative = measure.array_units(path)
    assert positive[4] == "xcp9" and positive[9] == "xcp4"
    assert negative == [f"xcn{k}" for k in range(15)]


@pytest.mark.parametrize("change", [
    ("XCN7 TN BN7", "XCN7 TP BN7"),
    ("XCP2 TP BP2", "XCP2 TP BP3"),
    (".subckt cap_array", ".subckt other_array"),
])
def test_array_units_refuse_a_missing_or_doubled_unit(tmp_path, change):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC_ARRAY.replace(*change))
    with pytest.raises(measure.MeasurementError):
        measure.array_units(path)


def test_shown_capacitances_read_every_block(tmp_path):
    path = tmp_path / "capacitors.txt"
    path.write_text(
        " Capacitor: Fixed capacitor\n"
        "     device            c.xa.x9.c1            c.xa.x4.c1\n"
        "      model                     C                     C\n"
        "capacitance           4.00445e-13           3.99e-13\n\n"
        "     device                 c.cw0\n"
        "      model                     C\n"
        "capacitance              1.5e-15\n")
    values = measure.shown_capacitances(path)
    assert values == {"c.xa.x9.c1": 4.00445e-13, "c.xa.x4.c1": 3.99e-13, "c.cw0": 1.5e-15}


@pytest.mark.parametrize("text", [
    "",
    "     device            c.xa.x9.c1\ncapacitance           4.0e-13   5.0e-13\n",
    "     device            c.xa.x9.c1\ncapacitance           4.0x-13\n",
])
def test_shown_capacitances_refuse_a_garbled_listing(tmp_path, text):
    path = tmp_path / "capacitors.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.shown_capacitances(path)


def test_unit_capacitances_take_names_cut_to_the_listing_width(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cap_array VDD\n" + "".join(
        f"X{17 if k == 0 else 170 + k} tp bp{k} sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n"
        f"X{200 + k} tn bn{k} sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n" for k in range(15)) + ".ends\n")
    names = {f"c.xcore.xarray.x{17 if k == 0 else 170 + k}.c1": 4e-13 + k * 1e-16 for k in range(15)}
    names.update({f"c.xcore.xarray.x{200 + k}.c1": 4e-13 - k * 1e-16 for k in range(15)})
    listing = tmp_path / "capacitors.txt"
    listing.write_text("".join(f"     device {name[:21]:>21}\ncapacitance {value:21.6e}\n" for name, value in names.items()))
    positive, negative = measure.unit_capacitances(netlist, listing, "xcore.xarray")
    assert positive == pytest.approx([4e-13 + k * 1e-16 for k in range(15)], rel=1e-6)
    assert negative == pytest.approx([4e-13 - k * 1e-16 for k in range(15)], rel=1e-6)


# model against transistors
def test_agreement_is_the_largest_difference_in_percent_of_full_scale():
    measured = ideal_levels()
    modelled = measured.copy()
    modelled[3] += 0.0016
    modelled[12] -= 0.0032
    assert measure.agreement_pct(measured, modelled, 1.6) == pytest.approx(0.2)
    assert measure.agreement_pct(modelled, measured, 1.6) == pytest.approx(0.2)
    assert measure.agreement_pct(measured, measured, 1.6) == 0.0


def test_agreement_refuses_unequal_or_broken_levels():
    with pytest.raises(MeasurementError):
        measure.agreement_pct(ideal_levels(), ideal_levels()[:15], 1.6)
    broken = ideal_levels()
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        measure.agreement_pct(ideal_levels(), broken, 1.6)
    with pytest.raises(MeasurementError):
        measure.agreement_pct(ideal_levels(), ideal_levels(), 0.0)
