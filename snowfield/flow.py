"""Encoder flow: the kit's stock OpenROAD flow on the DWA encoder, and its figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from snowfield import measure

PLATFORM = "sky130hd"
DESIGN = "dwa_encoder"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SOURCE = pathlib.Path("rtl") / "dwa_encoder.sv"
CONFIG = pathlib.Path("flow") / "config.mk"
SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_LOG = "5_2_route.log"
FINAL_LOG = "6_report.log"
FLOW_LOG = "flow.log"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


def stage_folder(work, kind):
    """Folder of one kind (logs, reports, results) that the flow writes under its WORK_HOME."""
    return pathlib.Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_lines(path, what):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"no {what}: {error}") from None


def corner_slacks(path):
    """Worst slack in ns of each corner and check, from the final report's per-corner hook.

    Each line reads 'CORNER CHECK SLACK'; lines that start with '#' are comments.
    """
    slacks = {}
    for number, line in enumerate(read_lines(path, "per-corner slack report"), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise measure.MeasurementError(f"{path}:{number}: unparsed line {text!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise measure.MeasurementError(f"{path}:{number}: second {fields[1]} slack of corner {fields[0]}")
        try:
            slacks[key] = float(fields[2])
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: unparsed slack {fields[2]!r}") from None
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise measure.MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def route_violations(path):
    """Violations that the detailed router counted after its last iteration."""
    count = None
    for number, line in enumerate(read_lines(path, "detailed-route log"), start=1):
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.search(line.strip())
        if not match:
            raise measure.MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}")
        count = int(match.group(1))
    if count is None:
        raise measure.MeasurementError(f"{path}: no iteration of the detailed router reported its violations")
    return count


def figures(work):
    """Printed figures of a finished run folder, in the order of the specification rows."""
    if not stage_folder(work, "logs").joinpath(FINAL_LOG).is_file():
        raise measure.MeasurementError(f"the flow did not reach its final report (no {FINAL_LOG})")
    slacks = corner_slacks(stage_folder(work, "reports") / SLACK_REPORT)
    for check in CHECKS:
        for corner in CORNERS:
            yield f"{check}_slack_{corner}_ns", slacks[(corner, check)]
    yield "route_violations", route_violations(stage_folder(work, "logs") / ROUTE_LOG)


def run_flow(root, work):
    """Run the stock flow from synthesis to the final report in the run folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise measure.MeasurementError("FLOW_HOME does not hold the flow's Makefile")
    for path in (SOURCE, CONFIG):
        if not (root / path).is_file():
            raise measure.MeasurementError(f"no {path} in {root}")

    # Clear an earlier run, so that every figure comes from this one
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={root / CONFIG}",
               f"WORK_HOME={work}", "finish"]
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {work / FLOW_LOG}", flush=True)
    started = time.monotonic()
    with open(work / FLOW_LOG, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            log.write(line)
            match = STAGE.match(line)
            if match:
                print(f"flow: {match.group(2)} ({time.monotonic() - started:.0f} s)", flush=True)
        status = process.wait()
    if status != 0:
        tail = "\n".join(read_lines(work / FLOW_LOG, "flow log")[-20:])
        raise measure.MeasurementError(f"the flow stopped with status {status}:\n{tail}")
    print(f"flow: finished in {time.monotonic() - started:.0f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snowfield.flow", description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise measure.MeasurementError("no run folder: give --out or set SIGNOFF_DIR")
        work = pathlib.Path(folder).resolve()
        run_flow(pathlib.Path.cwd(), work)
        lines = [measure.figure_line(name, value) for name, value in figures(work)]
    except (measure.MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
