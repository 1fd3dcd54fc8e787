"""Encoder bench and reset test: summary reading, the real RTL and planted bugs."""

import pathlib
import shutil
import subprocess

import pytest

from snowfield import encoder
from snowfield.encoder import EncoderError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# 4 reset cycles, 15 pointers x 3, 240 pairs x 2, 1000 bubbles, 600 hold, 800 test_one, 8 resets x 50
BENCH_CYCLES = 4 + 45 + 480 + 1000 + 600 + 800 + 400
BENCH_CHECKS = BENCH_CYCLES + 8

# 45 samples a history and 90 for the one reset twice
RESET_SAMPLES = 4 * 45 + 90


def bench_lines(groups=None, summary=None):
    groups = groups or {name: (100, 100, 0, 0) for name in encoder.BENCH_GROUPS}
    lines = ["encoder_bench: group {} cycles {} checks {} mismatches {} gaps {}".format(name, *numbers)
             for name, numbers in groups.items()]
    if summary is None:
        values = list(groups.values())
        summary = (len(groups), sum(value[0] for value in values), sum(value[1] for value in values),
                   sum(value[2] + value[3] for value in values))
    lines.append("encoder_bench: summary groups {} cycles {} checks {} failures {}".format(*summary))
    return lines


def reset_lines(histories=None, summary=None):
    histories = histories or {name: (45, 0) for name in encoder.RESET_HISTORIES}
    lines = ["encoder_reset: history {} samples {} unknown {}".format(name, *numbers)
             for name, numbers in histories.items()]
    if summary is None:
        values = list(histories.values())
        summary = (len(histories), sum(value[0] for value in values), sum(value[1] for value in values))
    lines.append("encoder_reset: summary histories {} samples {} unknown_outputs {}".format(*summary))
    return lines


def copy_project(tmp_path, case=None):
    """The sources that the benches build from, in a folder of their own, with a planted bug where asked."""
    copy = tmp_path / "project"
    for folder in ("rtl", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    if case is not None:
        print(f"planting {case}")
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / case)], cwd=copy, check=True)
    run = tmp_path / "run"
    run.mkdir()
    return copy, run


# bench summary
def test_bench_summary_of_known_lines():
    groups = {name: (10 * (index + 1), 10 * (index + 1) + index, index, 0)
              for index, name in enumerate(encoder.BENCH_GROUPS)}
    result = encoder.read_bench(["encoder_bench: mismatch in bubbles, cycle 3: sel 0, model 1"] + bench_lines(groups))
    assert result["cycles"] == 280
    assert result["checks"] == 301
    assert result["failures"] == 21
    assert result["groups"]["test_hold"] == dict(cycles=50, checks=54, mismatches=4, gaps=0)


def test_bench_summary_counts_an_empty_group_as_a_failure():
    groups = {name: (100, 100, 0, 0) for name in encoder.BENCH_GROUPS}
    groups["test_one"] = (0, 0, 0, 1)
    assert encoder.read_bench(bench_lines(groups))["failures"] == 1


@pytest.mark.parametrize("line", [
    "encoder_bench: summary groups 7 cycles 700 checks 700",
    "encoder_bench: summary groups 7 cycles 700 checks 700 failures -1",
    "encoder_bench: summary groups 7 cycles 700 checks 700 failures 0.5",
    "encoder_bench: summary groups 7 cycles 700 checks 700 failures 0 more",
])
def test_a_garbled_bench_summary_fails(line):
    with pytest.raises(EncoderError, match="garbled"):
        encoder.read_bench(bench_lines()[:-1] + [line])


def test_a_garbled_group_line_fails():
    lines = bench_lines()
    lines[2] = lines[2].replace("checks 100", "checks x")
    with pytest.raises(EncoderError, match="garbled"):
        encoder.read_bench(lines)


def test_a_missing_or_repeated_bench_summary_fails():
    with pytest.raises(EncoderError, match="no summary"):
        encoder.read_bench(bench_lines()[:-1])
    with pytest.raises(EncoderError, match="no summary"):
        encoder.read_bench([])
    with pytest.raises(EncoderError, match="more than one"):
        encoder.read_bench(bench_lines() + bench_lines()[-1:])


def test_a_missing_or_repeated_group_fails():
    lines = bench_lines()
    with pytest.raises(EncoderError, match="groups"):
        encoder.read_bench(lines[1:])
    with pytest.raises(EncoderError, match="twice"):
        encoder.read_bench(lines[:1] + lines)


@pytest.mark.parametrize("summary", [
    (7, 700, 700, 1),
    (7, 700, 701, 0),
    (7, 699, 700, 0),
    (6, 700, 700, 0),
])
def test_an_inconsistent_bench_summary_fails(summary):
    with pytest.raises(EncoderError):
        encoder.read_bench(bench_lines(summary=summary))


def test_failures_in_the_groups_but_none_in_the_summary_fail():
    groups = {name: (100, 100, 0, 0) for name in encoder.BENCH_GROUPS}
    groups["bubbles"] = (100, 100, 3, 0)
    with pytest.raises(EncoderError, match="failures"):
        encoder.read_bench(bench_lines(groups, summary=(7, 700, 700, 0)))


def test_a_group_with_no_check_and_no_failure_fails():
    groups = {name: (100, 100, 0, 0) for name in encoder.BENCH_GROUPS}
    groups["extremes"] = (0, 0, 0, 0)
    with pytest.raises(EncoderError, match="no check"):
        encoder.read_bench(bench_lines(groups))


def test_more_mismatches_than_checks_fail():
    groups = {name: (100, 100, 0, 0) for name in encoder.BENCH_GROUPS}
    groups["reset"] = (4, 4, 5, 0)
    with pytest.raises(EncoderError, match="mismatches"):
        encoder.read_bench(bench_lines(groups))


# reset summary
def test_reset_summary_of_known_lines_in_any_order():
    histories = {name: (40 + index, 3 * index) for index, name in enumerate(reversed(encoder.RESET_HISTORIES))}
    result = encoder.read_reset(reset_lines(histories))
    assert result["samples"] == 210
    assert result["unknown_outputs"] == 30
    assert result["histories"]["inputs_x"] == dict(samples=44, unknown=12)


@pytest.mark.parametrize("line", [
    "encoder_reset: summary histories 5 samples 225",
    "encoder_reset: summary histories 5 samples 225 unknown_outputs x",
    "encoder_reset: summary histories 5 samples 225 unknown 0",
])
def test_a_garbled_reset_summary_fails(line):
    with pytest.raises(EncoderError, match="garbled"):
        encoder.read_reset(reset_lines()[:-1] + [line])


def test_a_missing_reset_summary_or_history_fails():
    with pytest.raises(EncoderError, match="no summary"):
        encoder.read_reset(reset_lines()[:-1])
    with pytest.raises(EncoderError, match="histories"):
        encoder.read_reset(reset_lines()[1:])


@pytest.mark.parametrize("summary", [(5, 225, 1), (5, 224, 0), (4, 225, 0)])
def test_an_inconsistent_reset_summary_fails(summary):
    with pytest.raises(EncoderError):
        encoder.read_reset(reset_lines(summary=summary))


def test_a_history_with_no_sample_or_too_many_unknown_bits_fails():
    histories = {name: (45, 0) for name in encoder.RESET_HISTORIES}
    histories["inputs_z"] = (0, 0)
    with pytest.raises(EncoderError, match="no cycle"):
        encoder.read_reset(reset_lines(histories))
    histories["inputs_z"] = (2, 31)
    with pytest.raises(EncoderError, match="unknown bits"):
        encoder.read_reset(reset_lines(histories))


# the real RTL
def test_bench_passes_on_the_rtl(tmp_path):
    result = encoder.run_bench(ROOT, tmp_path)
    assert result["failures"] == 0
    assert result["cycles"] == BENCH_CYCLES
    assert result["checks"] == BENCH_CHECKS
    assert result["groups"]["every_code"]["checks"] == 480


def test_reset_test_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert encoder.main(["reset", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "unknown_outputs = 0" in printed
    assert f"samples = {RESET_SAMPLES}" in printed


# planted bugs
def test_a_pointer_without_reset_gives_unknown_outputs(tmp_path):
    copy, run = copy_project(tmp_path, "encoder_pointer_no_reset.patch")
    result = encoder.run_reset(copy, run)
    assert result["unknown_outputs"] > 0
    assert all(history["unknown"] > 0 for history in result["histories"].values())


def test_a_code_from_the_highest_bit_fails_on_bubbles(tmp_path):
    copy, run = copy_project(tmp_path, "encoder_highest_bit.patch")
    groups = encoder.run_bench(copy, run)["groups"]
    assert groups["bubbles"]["mismatches"] > 0
    assert groups["extremes"]["mismatches"] == 0
    assert groups["every_code"]["mismatches"] == 0


def test_a_pointer_that_moves_in_test_hold_fails_there(tmp_path):
    copy, run = copy_project(tmp_path, "encoder_hold_moves.patch")
    groups = encoder.run_bench(copy, run)["groups"]
    assert groups["test_hold"]["mismatches"] > 0
    assert groups["bubbles"]["mismatches"] == 0
    assert groups["every_code"]["mismatches"] == 0


# runs that cannot give a figure
def test_a_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert encoder.main(["bench", "--out", str(tmp_path)]) == 1
    assert "verilator is not on the path" in capsys.readouterr().err
    with pytest.raises(EncoderError, match="iverilog"):
        encoder.run_reset(ROOT, tmp_path)


def test_a_failed_build_fails(tmp_path):
    copy, run = copy_project(tmp_path)
    source = copy / "rtl" / "dwa_encoder.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(EncoderError, match="verilator exited"):
        encoder.run_bench(copy, run)
    with pytest.raises(EncoderError, match="iverilog exited"):
        encoder.run_reset(copy, run)


def test_a_missing_source_fails(tmp_path):
    copy, run = copy_project(tmp_path)
    (copy / "benches" / "encoder_reset.sv").unlink()
    with pytest.raises(EncoderError, match="encoder_reset.sv"):
        encoder.run_reset(copy, run)


def test_a_run_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert encoder.main(["reset"]) == 1
    assert "no run folder" in capsys.readouterr().err
