"""Figures that the benches print, computed from sampled bench output."""

import math
import pathlib

import numpy as np

ELEMENTS = 15
CODES = 16


class MeasurementError(ValueError):
    """Raised when bench output is missing, garbled or cannot give a figure."""


def finite_array(values, name, length=None):
    """Float array of finite values, of the given length where one is asked."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: expected {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    return array


def read_table(path, columns):
    """Columns of a whitespace table with a header line, as written by ngspice wrdata.

    Lines that start with '#' are comments. Every row must hold a number in each
    column of the header, and every asked column must be present.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
    data = np.array(rows)
    table = {}
    for column in columns:
        if column.lower() not in header:
            raise MeasurementError(f"{path}: no column {column} (has {', '.join(header)})")
        table[column] = data[:, header.index(column.lower())]
    return table


def sample(times, values, at):
    """Values linearly interpolated at the given instants, all inside the record."""
    times = finite_array(times, "times")
    values = finite_array(values, "values", times.size)
    at = finite_array(np.atleast_1d(at), "instants")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("times must not decrease")
    if at.min() < times[0] or at.max() > times[-1]:
        raise MeasurementError(f"instant outside the record {times[0]:g} to {times[-1]:g} s")
    return np.interp(at, times, values)


def inl_per_code(levels):
    """Distance of each of the sixteen code levels from their least-squares line, in LSB, with its sign.

    The LSB is the fitted line's step, so a gain error does not count.
    Returns (inl_lsb_array, lsb_volts, offset_volts).
    """
    levels = finite_array(levels, "code levels", CODES)
    codes = np.arange(CODES, dtype=float)
    slope, offset = np.polyfit(codes, levels, 1)
    if slope <= 0:
        raise MeasurementError(f"code levels do not rise with the code (step {slope:g} V)")
    residual = levels - (slope * codes + offset)
    return residual / slope, float(slope), float(offset)


def least_squares_inl(levels):
    """Largest distance of the sixteen code levels from their least-squares line, in LSB.

    Returns (inl_lsb, lsb_volts, offset_volts).
    """
    inl, slope, offset = inl_per_code(levels)
    return float(np.max(np.abs(inl))), slope, offset


def gain_error_pct(level_zero, level_full, refp, refn):
    """Span from code 0 to code 15 against twice the reference difference, in percent."""
    reference = float(refp) - float(refn)
    if not reference > 0:
        raise MeasurementError(f"reference difference {reference:g} V is not positive")
    span = float(level_full) - float(level_zero)
    return 100.0 * (span / (2.0 * reference) - 1.0)


def code_level(code, reference):
    """Ideal differential level of a code: (REFP - REFN)(2k - 15)/15."""
    return reference * (2.0 * np.asarray(code, dtype=float) - ELEMENTS) / ELEMENTS


def dct_response(codes, start, pole, reference):
    """Ideal direct-charge-transfer output y[n] = p y[n-1] + (1 - p) Vd[n]."""
    if not 0.0 <= pole < 1.0:
        raise MeasurementError(f"pole {pole} outside 0 to 1")
    output = []
    level = float(start)
    for target in code_level(codes, reference):
        level = pole * level + (1.0 - pole) * target
        output.append(level)
    return np.array(output)


def tracking_lsb(measured, codes, start, pole, reference):
    """Largest distance between measured outputs and the ideal DCT response, in LSB.

    measured[n] is the output held after the transfer of codes[n], and start
    the output held before the first of them.
    """
    codes = np.asarray(codes)
    measured = finite_array(measured, "measured outputs", codes.size)
    if np.any((codes < 0) | (codes > ELEMENTS)):
        raise MeasurementError("codes outside 0 to 15")
    ideal = dct_response(codes, start, pole, reference)
    lsb = 2.0 * reference / ELEMENTS
    return float(np.max(np.abs(measured - ideal)) / lsb)


def decode_selection(bottom_plates, refp, refn):
    """Selected elements from the P-side bottom-plate voltages of one charge phase.

    A plate nearer REFP than REFN is selected; one further than a quarter of
    the reference difference from both is undecided and raises.
    """
    plates = finite_array(bottom_plates, "bottom plates", ELEMENTS)
    middle = 0.5 * (refp + refn)
    margin = 0.25 * (refp - refn)
    if np.any(np.abs(plates - middle) < margin):
        raise MeasurementError(f"bottom plate between the references: {plates.round(3).tolist()}")
    return [int(value > middle) for value in plates]


def selection_errors(observed, expected):
    """Cycles in which the observed element vector differs from the expected one."""
    if len(observed) != len(expected):
        raise MeasurementError(f"{len(observed)} observed cycles against {len(expected)} expected")
    errors = 0
    for seen, wanted in zip(observed, expected):
        if len(seen) != ELEMENTS or len(wanted) != ELEMENTS:
            raise MeasurementError("an element vector is not 15 long")
        errors += int(list(seen) != list(wanted))
    return errors


def settling_error_pct(start, end, final):
    """Distance of a transfer's end value from its final value, in percent of the step."""
    step = float(final) - float(start)
    if abs(step) < 1e-6:
        raise MeasurementError("the step is too small to judge settling")
    return 100.0 * abs(float(end) - float(final)) / abs(step)


def worst(values):
    """Largest of several figures, refusing an empty or non-finite list."""
    return float(np.max(finite_array(values, "figures")))


def farthest_from_zero(values):
    """The figure of largest size, with its sign, refusing an empty or non-finite list."""
    values = finite_array(values, "figures")
    return float(values[int(np.argmax(np.abs(values)))])


MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def capacitor_plates(netlist, cell="cap_array"):
    """Instance names of the MIM capacitors of a cell in a netlist, by their plates (top, bottom)."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    plates = {}
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif fields[0] == ".ends" and inside:
            break
        elif inside and fields[0].startswith("x") and MIM_MODEL in fields:
            position = fields.index(MIM_MODEL)
            if position != 3:
                raise MeasurementError(f"{netlist}: unparsed capacitor line {line!r}")
            plates.setdefault((fields[1], fields[2]), []).append(fields[0])
    if not inside:
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")
    return plates


def array_units(netlist, cell="cap_array"):
    """Instance names of each element's P and N sampling units in a netlist of the array.

    The schematic names its units XCPk and XCNk; an extracted netlist numbers
    them anew, so the units are found by their plates: element k's P unit has
    its top plate on TP and its bottom plate on BPk, its N unit TN and BNk.
    Returns two lists of lower-case instance names, element 0 to 14.
    """
    plates = capacitor_plates(netlist, cell)
    units = {"positive": [], "negative": []}
    for side, top in (("positive", "tp"), ("negative", "tn")):
        for element in range(ELEMENTS):
            bottom = f"b{top[1]}{element}"
            found = plates.get((top, bottom), [])
            if len(found) != 1:
                raise MeasurementError(f"{netlist}: {len(found)} units between {top} and {bottom}, expected one")
            units[side].append(found[0])
    return units["positive"], units["negative"]


FEEDBACK_UNITS = 15


def feedback_units(netlist, cell="cap_array"):
    """Instance names of the P and N feedback units, found by their plates (VIP to VOP, VIN to VON)."""
    plates = capacitor_plates(netlist, cell)
    sides = []
    for top, bottom in (("vip", "vop"), ("vin", "von")):
        found = plates.get((top, bottom), [])
        if len(found) != FEEDBACK_UNITS:
            raise MeasurementError(
                f"{netlist}: {len(found)} feedback units between {top} and {bottom}, expected {FEEDBACK_UNITS}")
        sides.append(found)
    return sides[0], sides[1]


def shown_capacitances(path):
    """Capacitance of every capacitor in an ngspice 'show c : capacitance' listing, by device name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    values = {}
    devices = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            devices = [name.lower() for name in fields[1:]]
        elif fields[0] == "capacitance":
            if devices is None or len(fields) - 1 != len(devices):
                raise MeasurementError(f"{path}:{number}: capacitances without their devices")
            try:
                values.update(zip(devices, (float(field) for field in fields[1:])))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            devices = None
    if not values:
        raise MeasurementError(f"{path}: no capacitances")
    return values


def listed_values(names, values, listing, prefix):
    """Listed capacitance of each MIM instance of the array instance `prefix`."""
    return np.array([values[listed_name(f"c.{prefix}.{name}.c1", values, listing)] for name in names])


def unit_capacitances(netlist, listing, prefix):
    """Sampled capacitance of each element's P and N units, from the netlist and the listing."""
    positive, negative = array_units(netlist)
    values = shown_capacitances(listing)
    return [listed_values(names, values, listing, prefix) for names in (positive, negative)]


def feedback_capacitances(netlist, listing, prefix):
    """CF of the P and N side, each the sum of its feedback units, from the netlist and the listing."""
    positive, negative = feedback_units(netlist)
    values = shown_capacitances(listing)
    return [float(listed_values(names, values, listing, prefix).sum()) for names in (positive, negative)]


def listed_name(device, values, listing):
    """The listing's name of a device: ngspice cuts names to its column width, 21 characters."""
    if device in values:
        return device
    cut = [name for name in values if len(name) >= 21 and device.startswith(name)]
    if len(cut) != 1:
        raise MeasurementError(f"{listing}: {len(cut)} capacitances that may be {device}, expected one")
    return cut[0]


def element_errors(steps):
    """Test-mode element errors: each element's DC step against the mean step, as a fraction."""
    steps = finite_array(steps, "element steps", ELEMENTS)
    mean = steps.mean()
    if not mean > 0:
        raise MeasurementError(f"mean element step {mean:g} V is not positive")
    return steps / mean - 1.0


def capacitor_errors(positive_units, negative_units):
    """Element errors expected from the capacitors of both sides, as fractions.

    In steady state a side settles to the capacitance-weighted mean of its
    bottom-plate references, so element i moves the differential output by
    (REFP - REFN)(Cp_i / sum Cp + Cn_i / sum Cn).
    """
    positive = finite_array(positive_units, "P-side units", ELEMENTS)
    negative = finite_array(negative_units, "N-side units", ELEMENTS)
    if np.any(positive <= 0) or np.any(negative <= 0):
        raise MeasurementError("a unit capacitance is not positive")
    weight = positive / positive.sum() + negative / negative.sum()
    return weight / weight.mean() - 1.0


def testmode_error_pct(measured_errors, positive_units, negative_units):
    """Largest difference of measured and capacitor-derived element errors, in % of a unit."""
    measured = finite_array(measured_errors, "measured element errors", ELEMENTS)
    expected = capacitor_errors(positive_units, negative_units)
    return float(100.0 * np.max(np.abs(measured - expected)))


def alternating_ripple(levels):
    """Amplitude of the part of consecutive held levels that alternates from cycle to cycle.

    Half the mean of the cycle-to-cycle differences taken with alternating sign,
    so a level that settles without alternating gives about zero.
    """
    levels = finite_array(levels, "held levels")
    if levels.size < 3:
        raise MeasurementError("at least three held levels are needed to see an alternation")
    steps = np.diff(levels)
    signs = (-1.0) ** np.arange(steps.size)
    return float(abs(np.mean(signs * steps)) / 2)


def settle_time(times, common_mode, differential, vcm, lsb, start):
    """Time from start until the outputs stay settled to the end of the record.

    Settled means the common mode within 10 mV of VCM and the differential
    output within 0.1 LSB of its last value. The record must end settled.
    """
    times = finite_array(times, "times")
    common_mode = finite_array(common_mode, "common mode", times.size)
    differential = finite_array(differential, "differential", times.size)
    inside = (np.abs(common_mode - vcm) <= 0.010) & (np.abs(differential - differential[-1]) <= 0.1 * lsb)
    if not inside[-1]:
        raise MeasurementError("the record ends with the common mode off VCM")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return max(0.0, float(times[0] - start))
    first_settled = outside[-1] + 1
    if first_settled >= times.size - 1:
        raise MeasurementError("the outputs settle only at the last sample, too late to judge")
    return max(0.0, float(times[first_settled] - start))


def figure_line(name, value):
    """One printed figure, 'name = number', as the sign-off command reads it."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def agreement_pct(measured, modelled, full_scale):
    """Largest difference of two sets of code levels, in % of the full scale."""
    measured = finite_array(measured, "measured levels")
    modelled = finite_array(modelled, "model levels", measured.size)
    if not full_scale > 0:
        raise MeasurementError(f"full scale {full_scale:g} V is not positive")
    return float(100.0 * np.max(np.abs(measured - modelled)) / full_scale)
