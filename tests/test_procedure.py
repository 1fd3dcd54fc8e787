"""Test procedure: element errors from the sixteen test-mode levels."""

import subprocess
import sys

import numpy as np
import pytest

from snowfield import post, procedure, stimulus
from snowfield.procedure import ProcedureError
from test_post import write, write_units

OFF = -0.8
UNIT = 1.6 / 15


def levels_with(steps):
    return np.concatenate([[OFF], OFF + np.asarray(steps)])


def write_levels(path, levels, comment="# levels in volts\n"):
    path.write_text(comment + "".join(f"{level:.9f}\n" for level in levels))
    return path


def test_one_element_high_by_one_percent():
    steps = np.full(15, UNIT)
    steps[4] *= 1.01
    found, errors = procedure.element_errors(levels_with(steps))
    # the high element lifts the mean step by a fifteenth of its error
    share = 1 + 0.01 / 15
    assert found == pytest.approx(steps, abs=1e-12)
    assert errors[4] == pytest.approx(1.01 / share - 1, rel=1e-9)
    assert errors[4] == pytest.approx(0.01 * 14 / 15, rel=1e-3)
    assert np.delete(errors, 4) == pytest.approx(1 / share - 1, rel=1e-9)


def test_swapped_elements_swap_their_errors():
    steps = UNIT * (1 + 0.001 * np.arange(15))
    _, errors = procedure.element_errors(levels_with(steps))
    swapped = steps.copy()
    swapped[[3, 9]] = swapped[[9, 3]]
    _, errors_swapped = procedure.element_errors(levels_with(swapped))
    assert errors_swapped[3] == pytest.approx(errors[9])
    assert errors_swapped[9] == pytest.approx(errors[3])
    assert errors[3] != pytest.approx(errors[9])


def test_all_off_level_moved_last_raises():
    levels = levels_with(np.full(15, UNIT))
    with pytest.raises(ProcedureError, match="all-off level must come first"):
        procedure.element_errors(np.roll(levels, -1))


@pytest.mark.parametrize("bumps, element, sign", [({3: 0.006, 9: -0.008}, 9, -1), ({3: -0.008, 9: 0.006}, 3, -1),
                                                  ({3: 0.008, 9: -0.006}, 3, 1)])
def test_largest_error_of_either_sign_in_both_orders(bumps, element, sign):
    steps = np.full(15, UNIT)
    for index, bump in bumps.items():
        steps[index] *= 1 + bump
    _, errors = procedure.element_errors(levels_with(steps))
    found, worst = procedure.largest(errors)
    assert found == element
    assert worst * sign > 0
    assert abs(worst) == pytest.approx(np.max(np.abs(errors)))


def test_file_with_comments_and_blank_lines(tmp_path):
    levels = levels_with(np.full(15, UNIT))
    lines = ["# test-mode levels, tt", ""] + [f"{level:.6f}  # state {state}" for state, level in enumerate(levels)]
    path = tmp_path / "levels.txt"
    path.write_text("\n".join(lines) + "\n")
    assert procedure.read_levels(path) == pytest.approx(levels, abs=1e-6)


@pytest.mark.parametrize("count", [15, 17, 0])
def test_short_or_long_file_raises(tmp_path, count):
    path = write_levels(tmp_path / "levels.txt", np.linspace(OFF, 0.8, count))
    with pytest.raises(ProcedureError, match=f"{count} levels, expected 16"):
        procedure.read_levels(path)


@pytest.mark.parametrize("line", ["0.1067 V", "abc", "0.1,0.2", "nan", "inf"])
def test_garbled_line_raises(tmp_path, line):
    path = write_levels(tmp_path / "levels.txt", levels_with(np.full(15, UNIT)))
    rows = path.read_text().splitlines()
    rows[5] = line
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ProcedureError, match=":6: not a level in volts"):
        procedure.read_levels(path)


def test_missing_or_unreadable_file_raises(tmp_path):
    with pytest.raises(ProcedureError, match="cannot read"):
        procedure.read_levels(tmp_path / "absent.txt")
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b"\xff\xfe\x00\x81" * 8)
    with pytest.raises(ProcedureError, match="cannot read"):
        procedure.read_levels(binary)


def test_mean_step_that_is_not_positive_raises():
    with pytest.raises(ProcedureError, match="not positive"):
        procedure.element_errors(levels_with(np.full(15, -UNIT)))
    with pytest.raises(ProcedureError, match="not positive"):
        procedure.element_errors(np.full(16, OFF))


def test_command_prints_the_table(tmp_path, capsys):
    steps = np.full(15, UNIT)
    steps[7] *= 1.002
    path = write_levels(tmp_path / "levels.txt", levels_with(steps))
    assert procedure.main([str(path)]) == 0
    output = capsys.readouterr().out
    print(output)
    rows = {line.split()[0]: line.split()[1:] for line in output.splitlines()[2:17]}
    assert rows["7"] == ["106.8800", "+0.1866"]
    assert rows["0"] == ["106.6667", "-0.0133"]
    assert len(rows) == 15
    assert "mean step 106.6809 mV" in output
    assert "largest error +0.1866% of a unit, element 7" in output


@pytest.mark.parametrize("content", [None, "0.1\n" * 15, "0.1\n" * 17, "x\n" * 16, "-0.1\n" + "-0.2\n" * 15])
def test_command_fails_with_a_message(tmp_path, content):
    path = tmp_path / "levels.txt"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, "-m", "snowfield.procedure", str(path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.startswith("procedure: ")
    assert result.stdout == ""


def test_levels_of_a_testmode_run_give_the_bench_figure(tmp_path, capsys):
    bumps = {2: 0.003 * UNIT, 11: -0.004 * UNIT}
    write(tmp_path, "testmode.txt", stimulus.testmode_schedule(), element_bumps=bumps)
    write_units(tmp_path)
    path = tmp_path / "levels.txt"
    assert procedure.main([str(path), "--from-run", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert path.read_text().startswith("# Test-mode levels")
    levels = procedure.read_levels(path)
    assert levels == pytest.approx(procedure.simulated_levels(tmp_path), abs=1e-9)
    _, errors = procedure.element_errors(levels)
    figures = dict(post.testmode(tmp_path))
    assert 100 * np.max(np.abs(errors)) == pytest.approx(figures["largest_element_error_pct"], abs=1e-6)
    assert "element 11" in output.splitlines()[-1]


def test_levels_of_a_missing_run_fail(tmp_path):
    result = subprocess.run([sys.executable, "-m", "snowfield.procedure", str(tmp_path / "levels.txt"),
                             "--from-run", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "levels.txt").exists()


def test_levels_of_a_simulated_sample():
    # tests/cases holds the levels of the testmode bench at tt, mismatch sample 1, whose
    # post script printed largest_element_error_pct = 0.0470555
    levels = procedure.read_levels(stimulus.STREAM_FILE.parent / "testmode_levels_tt_sample1.txt")
    steps, errors = procedure.element_errors(levels)
    assert procedure.largest(errors)[0] == 3
    assert 100 * procedure.largest(errors)[1] == pytest.approx(-0.0470555, abs=1e-6)
    assert 1e3 * steps.mean() == pytest.approx(106.6491, abs=1e-4)
