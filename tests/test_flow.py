"""Encoder flow script: per-corner slacks, route violations and the run's exit status."""

import pathlib
import shutil

import pytest

from snowfield import flow, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_slacks_keep_their_corner_and_sign():
    slacks = flow.corner_slacks(CASES / "flow_slack.rpt")
    assert slacks == {("slow", "setup"): 12.5, ("slow", "hold"): 0.75,
                      ("fast", "setup"): 30.25, ("fast", "hold"): -0.125}


def test_slacks_do_not_follow_the_line_order():
    slacks = flow.corner_slacks(CASES / "flow_slack_reordered.rpt")
    assert slacks[("slow", "setup")] == 8.0
    assert slacks[("fast", "setup")] == -1.5
    assert slacks[("slow", "hold")] == 0.25
    assert slacks[("fast", "hold")] == 2.5


@pytest.mark.parametrize("name, message", [
    ("flow_slack_no_fast.rpt", "no slack for fast setup, fast hold"),
    ("flow_slack_garbled.rpt", "unparsed slack '0.7x50'"),
    ("no_such_report.rpt", "no per-corner slack report"),
])
def test_slack_report_that_cannot_give_every_figure_fails(name, message):
    with pytest.raises(measure.MeasurementError, match=message):
        flow.corner_slacks(CASES / name)


def test_second_slack_of_a_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text((CASES / "flow_slack.rpt").read_text() + "slow hold 0.9000\n")
    with pytest.raises(measure.MeasurementError, match="second hold slack of corner slow"):
        flow.corner_slacks(report)


def test_unknown_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text((CASES / "flow_slack.rpt").read_text().replace("fast hold", "typical hold"))
    with pytest.raises(measure.MeasurementError, match="unparsed line 'typical hold -0.1250'"):
        flow.corner_slacks(report)


def test_route_violations_are_those_of_the_last_iteration():
    assert flow.route_violations(CASES / "flow_route.log") == 0
    assert flow.route_violations(CASES / "flow_route_rising.log") == 3


@pytest.mark.parametrize("name, message", [
    ("flow_route_garbled.log", "unparsed line"),
    ("flow_route_unfinished.log", "no iteration"),
    ("no_such_route.log", "no detailed-route log"),
])
def test_route_log_without_a_final_count_fails(name, message):
    with pytest.raises(measure.MeasurementError, match=message):
        flow.route_violations(CASES / name)


@pytest.fixture
def stub(tmp_path, monkeypatch):
    """A stand-in flow whose reports are test cases, run from the project's root."""
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    shutil.copy(CASES / "flow_stub.mk", flow_home / "Makefile")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("STUB_SLACK", str(CASES / "flow_slack.rpt"))
    monkeypatch.setenv("STUB_ROUTE", str(CASES / "flow_route_rising.log"))
    monkeypatch.setenv("STUB_FINAL", "1")
    monkeypatch.setenv("STUB_STATUS", "0")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    return monkeypatch


def test_finished_run_prints_every_figure(stub, tmp_path, capsys):
    print("running the stand-in flow")
    stub.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main([]) == 0
    output = capsys.readouterr().out
    assert "flow: 1_synth" in output
    lines = [line for line in output.splitlines() if " = " in line]
    assert lines == ["setup_slack_slow_ns = 12.5", "setup_slack_fast_ns = 30.25", "hold_slack_slow_ns = 0.75",
                     "hold_slack_fast_ns = -0.125", "route_violations = 3"]
    assert (tmp_path / "run" / "flow.log").is_file()


def test_bad_figures_still_exit_zero(stub, tmp_path, capsys):
    stub.setenv("STUB_SLACK", str(CASES / "flow_slack_reordered.rpt"))
    assert flow.main(["--out", str(tmp_path / "run")]) == 0
    output = capsys.readouterr().out
    assert "setup_slack_fast_ns = -1.5" in output
    assert "route_violations = 3" in output


@pytest.mark.parametrize("changes, message", [
    ({"STUB_STATUS": "2"}, "the flow stopped with status 2"),
    ({"STUB_FINAL": ""}, "did not reach its final report"),
    ({"STUB_SLACK": ""}, "no per-corner slack report"),
    ({"STUB_ROUTE": ""}, "no detailed-route log"),
])
def test_run_that_gives_no_figure_exits_non_zero(stub, tmp_path, capsys, changes, message):
    for name, value in changes.items():
        stub.setenv(name, value)
    assert flow.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert " = " not in captured.out


def test_earlier_run_is_cleared(stub, tmp_path, capsys):
    stale = flow.stage_folder(tmp_path / "run", "reports") / flow.SLACK_REPORT
    stale.parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack.rpt", stale)
    stub.setenv("STUB_SLACK", "")
    assert flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "no per-corner slack report" in capsys.readouterr().err


def test_missing_run_folder_or_flow_fails(stub, tmp_path, capsys):
    assert flow.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
    stub.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME does not hold the flow's Makefile" in capsys.readouterr().err
