"""Real-number model against known answers."""

import math
import subprocess

import numpy as np
import pytest

from snowfield import clock, dwa, noise as opamp_noise, rnm

CLOCK_HZ = clock.CLOCK_HZ
UNIT = 0.4e-12
REFERENCE = 0.8
BOLTZMANN = 1.380649e-23


def ideal(**changes):
    parameters = {
        "units_p": [UNIT] * 15,
        "units_n": [UNIT] * 15,
        "feedback_p": 15 * UNIT,
        "feedback_n": 15 * UNIT,
        "reference_v": REFERENCE,
        "gain_levels_v": [-0.8, 0.8],
        "gain_db": [200.0, 200.0],
        "offset_v": 0.0,
        "settle_residue": 0.0,
        "opamp_noise_v": 0.0,
        "opamp_sampled_v": 0.0,
        "temperature_c": 70.0,
    }
    parameters.update(changes)
    return parameters


def graded(step, sign=1.0):
    return [UNIT * (1 + sign * step * (k - 7)) for k in range(15)]


def random_codes(count, seed=5):
    return np.random.default_rng(seed).integers(0, 16, count)


@pytest.fixture(scope="module", autouse=True)
def binary():
    print("building the model through make")
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=rnm.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail("make model failed:\n" + (result.stdout + result.stderr)[-2000:])
    if not rnm.BINARY.is_file():
        pytest.fail(f"make model left no {rnm.BINARY}")
    return rnm.BINARY


def charge_levels(parameters, codes, fixed_order):
    """Differential output of the charge equation with an ideal op-amp."""
    chosen = [list(range(code)) for code in codes] if fixed_order else dwa.selections(codes)
    island = [0.0, 0.0]
    outputs = []
    for selected in chosen:
        for side, (units, feedback, sign) in enumerate(
                ((parameters["units_p"], parameters["feedback_p"], 1.0),
                 (parameters["units_n"], parameters["feedback_n"], -1.0))):
            charge = sum(unit * sign * (REFERENCE / 2 if k in selected else -REFERENCE / 2)
                         for k, unit in enumerate(units))
            island[side] = (feedback * island[side] - charge) / (sum(units) + feedback)
        outputs.append(island[1] - island[0])
    return np.array(outputs)


def band_power(signal):
    deviation = signal - signal.mean()
    power = 2 * np.abs(np.fft.rfft(deviation)) ** 2 / deviation.size ** 2
    frequency = np.fft.rfftfreq(deviation.size, 1 / CLOCK_HZ)
    return power[(frequency >= 20.0) & (frequency <= 20e3)].sum()


# ideal conversion

@pytest.mark.parametrize("fixed_order", [False, True])
def test_equal_units_follow_the_dct_recursion(tmp_path, fixed_order):
    codes = random_codes(3000)
    output = rnm.run(ideal(), codes, tmp_path, fixed_order=fixed_order, thermal=False)
    expected = []
    level = 0.0
    for code in codes:
        level = 0.5 * level + 0.5 * REFERENCE * (2 * code - 15) / 15
        expected.append(level)
    assert output == pytest.approx(np.array(expected), rel=0, abs=1e-9)


@pytest.mark.parametrize("fixed_order", [False, True])
def test_unequal_units_give_the_charge_levels_of_their_order(tmp_path, fixed_order):
    parameters = ideal(units_p=graded(0.01), units_n=graded(0.007, -1.0),
                       feedback_p=6.3e-12, feedback_n=5.8e-12)
    codes = random_codes(2000, seed=8)
    output = rnm.run(parameters, codes, tmp_path, fixed_order=fixed_order, thermal=False)
    own = charge_levels(parameters, codes, fixed_order)
    other = charge_levels(parameters, codes, not fixed_order)
    assert output == pytest.approx(own, rel=0, abs=1e-9)
    assert np.max(np.abs(output - other)) > 1e-3


def test_fixed_order_holds_a_level_that_dwa_rotates(tmp_path):
    parameters = ideal(units_p=graded(0.01), units_n=graded(0.01))
    codes = [3] * 120
    fixed = rnm.run(parameters, codes, tmp_path / "fixed", fixed_order=True, thermal=False)
    rotating = rnm.run(parameters, codes, tmp_path / "dwa", fixed_order=False, thermal=False)
    assert np.ptp(fixed[-15:]) < 1e-12
    assert np.ptp(rotating[-15:]) > 1e-3

    # elements 0 to 2 are the smallest of the grade
    held = REFERENCE * (2 * sum(parameters["units_p"][:3]) / sum(parameters["units_p"]) - 1)
    assert fixed[-1] == pytest.approx(held, abs=1e-9)
    assert fixed[-1] < REFERENCE * (2 * 3 / 15 - 1) - 1e-3


def test_code_lines_up_with_its_output_line(tmp_path):
    codes = [7, 7, 7, 15, 0, 0]
    output = rnm.run(ideal(), codes, tmp_path, thermal=False)
    assert output[2] == pytest.approx(-REFERENCE / 15 * 0.875, abs=1e-9)
    assert output[3] > output[2] + 0.3
    assert output[4] < output[3] - 0.3


# op-amp gain and offset

@pytest.mark.parametrize("code, sign", [(15, 1.0), (0, -1.0)])
def test_flat_gain_leaves_the_static_level_short(tmp_path, code, sign):
    parameters = ideal(gain_db=[40.0, 40.0])
    output = rnm.run(parameters, [code] * 80, tmp_path, thermal=False)
    assert output[-1] == pytest.approx(sign * REFERENCE * 100 / 101, abs=1e-9)


@pytest.mark.parametrize("code", [0, 4, 11, 15])
def test_gain_is_interpolated_in_db_and_held_past_the_table(tmp_path, code):
    levels, gains = [-0.5, 0.0, 0.5], [40.0, 60.0, 50.0]
    parameters = ideal(gain_levels_v=levels, gain_db=gains)
    output = rnm.run(parameters, [code] * 80, tmp_path, thermal=False)
    drive = REFERENCE * (2 * code - 15) / 15
    level = drive
    for _ in range(50):
        gain = 10 ** (np.interp(level, levels, gains) / 20)
        level = drive * gain / (1 + gain)
    assert output[-1] == pytest.approx(level, abs=1e-9)
    assert abs(output[-1] - drive) > 0.5 * abs(drive) / 10 ** (60 / 20)


def test_offset_alternates_at_half_the_clock(tmp_path):
    codes = random_codes(400)
    output = rnm.run(ideal(offset_v=1.5e-3), codes, tmp_path, thermal=False)
    chop = np.where(np.arange(codes.size) % 2 == 0, 1.0, -1.0)
    assert output - charge_levels(ideal(), codes, False) == pytest.approx(1.5e-3 * chop, abs=1e-9)


def test_settle_residue_leaves_its_share_of_the_step(tmp_path):
    residue = 0.05
    codes = random_codes(500)
    output = rnm.run(ideal(settle_residue=residue), codes, tmp_path, thermal=False)
    expected = []
    level = 0.0
    for settled in charge_levels(ideal(), codes, False):
        level = settled + residue * (level - settled)
        expected.append(level)
    assert output == pytest.approx(np.array(expected), rel=0, abs=1e-9)


# noise

NOISY = {"units_p": [6e-12 / 15] * 15, "units_n": [4.8e-12 / 15] * 15,
         "feedback_p": 3e-12, "feedback_n": 6e-12}


@pytest.fixture(scope="module")
def ktc_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ktc")
    codes = [8] * 2 ** 17
    noisy = rnm.run(ideal(**NOISY), codes, folder / "on", thermal=True, seed=11)
    quiet = rnm.run(ideal(**NOISY), codes, folder / "off", thermal=False)
    return noisy - quiet


def test_ktc_noise_has_the_variance_of_both_phases(ktc_noise):
    kt = BOLTZMANN * (70.0 + 273.15)
    predicted = 0.0
    for units, feedback in ((NOISY["units_p"], NOISY["feedback_p"]), (NOISY["units_n"], NOISY["feedback_n"])):
        sampling = sum(units)
        pole = feedback / (feedback + sampling)
        white = (1 - pole) ** 2 * kt / sampling + kt * sampling / (feedback * (sampling + feedback))
        predicted += white / (1 - pole ** 2)
    print(f"kT/C variance {ktc_noise.var():.4e} V^2, AR(1) prediction {predicted:.4e} V^2")
    assert ktc_noise.var() == pytest.approx(predicted, rel=0.03)


def test_ktc_noise_has_the_band_power_of_the_formula(ktc_noise):
    expected = rnm.ktc_band_power(NOISY["units_p"], NOISY["units_n"], NOISY["feedback_p"],
                                  NOISY["feedback_n"], 70.0, (20e3 - 20.0) / (CLOCK_HZ / 2))
    measured = band_power(ktc_noise)
    print(f"kT/C band power {measured:.4e} V^2, formula {expected:.4e} V^2")
    assert measured == pytest.approx(expected, rel=0.08)


def test_ktc_band_power_of_the_nominal_array():
    kt = BOLTZMANN * (70.0 + 273.15)
    power = rnm.ktc_band_power([0.4e-12] * 15, [0.4e-12] * 15, 6e-12, 6e-12, 70.0, 20e3 / 1.4112e6)
    assert power == pytest.approx(6 * kt / (6e-12 * 70.56), rel=1e-9)
    assert power == pytest.approx(67.1e-12, rel=0.01)


def test_ktc_band_power_weighs_sampling_and_feedback_differently():
    kt = BOLTZMANN * 300.0
    units = [6e-12 / 15] * 15
    small_feedback = rnm.ktc_band_power(units, units, 3e-12, 3e-12, 300.0 - 273.15, 1.0)
    small_units = rnm.ktc_band_power([3e-12 / 15] * 15, [3e-12 / 15] * 15, 6e-12, 6e-12, 300.0 - 273.15, 1.0)
    assert small_feedback == pytest.approx(2 * kt * (1 / 3e-12 + 2 / 6e-12), rel=1e-9)
    assert small_units == pytest.approx(2 * kt * (1 / 6e-12 + 2 / 3e-12), rel=1e-9)


def mid_scale_noise(parameters, folder, seed):
    """Model output at code 8 with thermal noise less the same run without it."""
    codes = [8] * 2 ** 17
    return (rnm.run(parameters, codes, folder / "on", thermal=True, seed=seed)
            - rnm.run(parameters, codes, folder / "off", thermal=False))


def test_opamp_noise_is_white_on_the_output_only(tmp_path):
    noise_v = 20e-6
    parameters = ideal(units_p=[1e-9] * 15, units_n=[1e-9] * 15, feedback_p=15e-9, feedback_n=15e-9,
                       opamp_noise_v=noise_v)
    noise = mid_scale_noise(parameters, tmp_path, seed=4)
    sigma = noise_v * math.sqrt((CLOCK_HZ / 2) / (20e3 - 20.0))
    correlation = np.corrcoef(noise[1:], noise[:-1])[0, 1]
    print(f"op-amp noise {noise.std():.4e} V rms, lag-1 correlation {correlation:.4f}, "
          f"band power {band_power(noise):.4e} V^2")
    assert noise.std() == pytest.approx(sigma, rel=0.02)
    assert abs(correlation) < 0.02
    assert band_power(noise) == pytest.approx(noise_v ** 2, rel=0.08)


def test_sampled_opamp_noise_is_trapped_on_cf(tmp_path):
    sampled_v = 20e-6
    parameters = ideal(units_p=[1e-9] * 15, units_n=[1e-9] * 15, feedback_p=15e-9, feedback_n=15e-9,
                       opamp_sampled_v=sampled_v)
    noise = mid_scale_noise(parameters, tmp_path, seed=6)

    # Trapped on CF each cycle, it decays with the pole of 0.5 like the transfer kT/C
    predicted = sampled_v ** 2 / (1 - 0.5 ** 2)
    in_band = opamp_noise.sampled_band_rms(sampled_v, 0.5)
    print(f"sampled op-amp noise variance {noise.var():.4e} V^2 against {predicted:.4e} V^2, "
          f"band power {band_power(noise):.4e} V^2 against {in_band ** 2:.4e} V^2")
    assert noise.var() == pytest.approx(predicted, rel=0.03)
    assert band_power(noise) == pytest.approx(in_band ** 2, rel=0.08)


def test_seeds_repeat_and_differ(tmp_path):
    parameters = ideal(opamp_noise_v=3e-6)
    codes = random_codes(2000)
    first = rnm.run(parameters, codes, tmp_path / "first", seed=1)
    again = rnm.run(parameters, codes, tmp_path / "again", seed=1)
    other = rnm.run(parameters, codes, tmp_path / "other", seed=2)
    quiet = rnm.run(parameters, codes, tmp_path / "quiet", thermal=False)
    assert np.array_equal(first, again)
    assert abs(np.corrcoef(first - quiet, other - quiet)[0, 1]) < 0.1
    assert np.std(first - quiet) > 1e-5


# damaged inputs

def parameter_lines(tmp_path):
    path = tmp_path / "parameters.txt"
    rnm.write_parameters(ideal(), path)
    return path, path.read_text().splitlines()


def replace_line(lines, start, new):
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    return lines[:index] + ([new] if new is not None else []) + lines[index + 1:]


PARAMETER_DAMAGE = {
    "unknown name": (lambda lines: lines + ["gain_slope 1.0"], "unknown parameter"),
    "missing name": (lambda lines: replace_line(lines, "offset_v ", None), "no 'offset_v'"),
    "missing sampled noise": (lambda lines: replace_line(lines, "opamp_sampled_v ", None), "no 'opamp_sampled_v'"),
    "negative sampled noise": (lambda lines: replace_line(lines, "opamp_sampled_v ", "opamp_sampled_v -1e-06"),
                               "opamp_sampled_v must not be negative"),
    "missing element": (lambda lines: replace_line(lines, "units_n 7 ", None), "no 'units_n 7'"),
    "element past the array": (lambda lines: lines + ["units_p 15 4e-13"], "elements 0 to 14"),
    "given twice": (lambda lines: lines + ["reference_v 0.8"], "twice"),
    "garbled number": (lambda lines: replace_line(lines, "feedback_p ", "feedback_p 6.0e-1x2"), "not a number"),
    "two points": (lambda lines: replace_line(lines, "reference_v ", "reference_v 0.8.0"), "not a number"),
    "extra field": (lambda lines: replace_line(lines, "reference_v ", "reference_v 0.8 V"), "cannot read"),
    "index not whole": (lambda lines: replace_line(lines, "units_p 3 ", "units_p 3.5 4e-13"), "not an index"),
    "short gain table": (lambda lines: replace_line(lines, "gain_db 1 ", None), "gain_db"),
    "levels not ascending": (lambda lines: replace_line(lines, "gain_levels_v 1 ", "gain_levels_v 1 -0.9"), "ascend"),
    "negative unit": (lambda lines: replace_line(lines, "units_p 4 ", "units_p 4 -4e-13"), "positive"),
}


@pytest.mark.parametrize("damage", PARAMETER_DAMAGE)
def test_a_damaged_parameter_file_stops_the_model(tmp_path, damage):
    path, lines = parameter_lines(tmp_path)
    edit, message = PARAMETER_DAMAGE[damage]
    path.write_text("\n".join(edit(lines)) + "\n")
    rnm.write_codes([1, 2, 3], tmp_path / "codes.txt")
    with pytest.raises(rnm.ModelError, match=message):
        rnm.convert(path, tmp_path / "codes.txt", tmp_path / "output.txt", 3)


def test_a_missing_parameter_file_stops_the_model(tmp_path):
    rnm.write_codes([1, 2, 3], tmp_path / "codes.txt")
    with pytest.raises(rnm.ModelError, match="cannot open the parameter file"):
        rnm.convert(tmp_path / "absent.txt", tmp_path / "codes.txt", tmp_path / "output.txt", 3)


@pytest.mark.parametrize("text, message", [
    ("# codes\n3\n16\n", "not a code"),
    ("3\n-1\n", "not a code"),
    ("3\nx\n", "not a code"),
    ("3 4\n", "not a code"),
    ("3.0\n", "not a code"),
    ("# nothing but a comment\n", "no codes"),
])
def test_a_damaged_code_file_stops_the_model(tmp_path, text, message):
    path, _ = parameter_lines(tmp_path)
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(rnm.ModelError, match=message):
        rnm.convert(path, tmp_path / "codes.txt", tmp_path / "output.txt", 2)


def test_a_missing_code_file_stops_the_model(tmp_path):
    path, _ = parameter_lines(tmp_path)
    with pytest.raises(rnm.ModelError, match="cannot open the code file"):
        rnm.convert(path, tmp_path / "absent.txt", tmp_path / "output.txt", 2)


def test_a_switch_other_than_0_or_1_stops_the_model(tmp_path):
    path, _ = parameter_lines(tmp_path)
    rnm.write_codes([1], tmp_path / "codes.txt")
    result = subprocess.run([str(rnm.BINARY), f"+parameters={path}", f"+codes={tmp_path / 'codes.txt'}",
                             f"+output={tmp_path / 'output.txt'}", "+fixed_order=2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "+fixed_order must be 0 or 1" in result.stdout + result.stderr


# runner checks

@pytest.mark.parametrize("change", ["missing", "missing sampled noise", "unknown", "short units",
                                    "unequal gain table", "not a number"])
def test_a_wrong_parameter_dictionary_is_refused(tmp_path, change):
    parameters = ideal()
    if change == "missing":
        del parameters["settle_residue"]
    elif change == "missing sampled noise":
        del parameters["opamp_sampled_v"]
    elif change == "unknown":
        parameters["gain_slope"] = 1.0
    elif change == "short units":
        parameters["units_p"] = [UNIT] * 14
    elif change == "unequal gain table":
        parameters["gain_db"] = [80.0, 80.0, 80.0]
    else:
        parameters["offset_v"] = "small"
    with pytest.raises(rnm.ModelError):
        rnm.write_parameters(parameters, tmp_path / "parameters.txt")
    assert not (tmp_path / "parameters.txt").exists()


@pytest.mark.parametrize("codes", [[3, 16], [3, -1], [2.5], []])
def test_codes_outside_the_range_are_refused(tmp_path, codes):
    with pytest.raises(rnm.ModelError):
        rnm.run(ideal(), codes, tmp_path)


def test_a_missing_binary_is_reported(tmp_path):
    with pytest.raises(rnm.ModelError, match="make model"):
        rnm.run(ideal(), [1, 2], tmp_path, binary=tmp_path / "absent")


def stub(tmp_path, body):
    path = tmp_path / "stub"
    path.write_text("#!/usr/bin/env python3\nimport sys\n"
                    "output = [a for a in sys.argv if a.startswith('+output=')][0][8:]\n" + body)
    path.chmod(0o755)
    return path


def test_a_failing_binary_is_reported(tmp_path):
    binary = stub(tmp_path, "print('stub: broken')\nsys.exit(3)\n")
    with pytest.raises(rnm.ModelError, match="exited with 3"):
        rnm.run(ideal(), [1, 2], tmp_path, binary=binary)


@pytest.mark.parametrize("lines", ["0.1\n", "0.1\n0.2\n0.3\n", "0.1\nnan\n"])
def test_a_wrong_output_is_reported(tmp_path, lines):
    binary = stub(tmp_path, f"open(output, 'w').write({lines!r})\n")
    with pytest.raises(rnm.ModelError):
        rnm.run(ideal(), [1, 2], tmp_path, binary=binary)
