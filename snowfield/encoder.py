"""Encoder bench and reset test."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from snowfield import measure

ENCODER = "rtl/dwa_encoder.sv"
BENCH = "benches/encoder_bench.sv"
RESET = "benches/encoder_reset.sv"
SHOWN_LINES = 20

BENCH_GROUPS = ("reset", "extremes", "every_code", "bubbles", "test_hold", "test_one", "mid_reset")
RESET_HISTORIES = ("inputs_x", "inputs_z", "random_inputs", "test_modes", "reset_again")

GROUP_LINE = re.compile(r"encoder_bench: group (\w+) cycles (\d+) checks (\d+) mismatches (\d+) gaps (\d+)")
BENCH_SUMMARY = re.compile(r"encoder_bench: summary groups (\d+) cycles (\d+) checks (\d+) failures (\d+)")
HISTORY_LINE = re.compile(r"encoder_reset: history (\w+) samples (\d+) unknown (\d+)")
RESET_SUMMARY = re.compile(r"encoder_reset: summary histories (\d+) samples (\d+) unknown_outputs (\d+)")


class EncoderError(RuntimeError):
    """Raised when a bench cannot be built or run, or its summary cannot be trusted."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise EncoderError(f"{name} is not on the path")
    return path


def sources(root, *paths):
    """Source paths relative to the project root, each of which must exist there."""
    missing = [path for path in paths if not (root / path).is_file()]
    if missing:
        raise EncoderError(f"missing in {root}: {', '.join(missing)}")
    return list(paths)


def run_logged(command, cwd, log, echo=False):
    """Run a tool, writing its output to a log and printing it as it comes where asked."""
    lines = []
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
            for line in process.stdout:
                handle.write(line)
                lines.append(line.rstrip("\n"))
                if echo:
                    print(line, end="", flush=True)
            status = process.wait()
    except OSError as error:
        raise EncoderError(f"cannot run {command[0]}: {error}") from None
    if status != 0:
        shown = "\n".join(lines[-SHOWN_LINES:])
        raise EncoderError(f"{pathlib.Path(command[0]).name} exited with status {status} (log {log}):\n{shown}")
    return lines


def counts(match, names):
    return dict(zip(names, (int(field) for field in match.groups()[1:])))


def summary_lines(lines, prefix, item, item_pattern, summary_pattern, item_names):
    """Lines of each group or history by name, and the numbers of the one summary line."""
    items = {}
    summary = None
    for line in lines:
        text = line.strip()
        if text.startswith(f"{prefix}: summary"):
            match = summary_pattern.fullmatch(text)
            if match is None:
                raise EncoderError(f"garbled summary line {text!r}")
            if summary is not None:
                raise EncoderError("more than one summary line")
            summary = [int(field) for field in match.groups()]
        elif text.startswith(f"{prefix}: {item} "):
            match = item_pattern.fullmatch(text)
            if match is None:
                raise EncoderError(f"garbled line {text!r}")
            if match[1] in items:
                raise EncoderError(f"{match[1]} is reported twice")
            items[match[1]] = counts(match, item_names)
    if summary is None:
        raise EncoderError(f"no summary line from {prefix}")
    return items, summary


def read_bench(lines):
    """Cycles, checks and failures of the bench, checked against its group lines."""
    groups, (group_count, cycles, checks, failures) = summary_lines(
        lines, "encoder_bench", "group", GROUP_LINE, BENCH_SUMMARY, ("cycles", "checks", "mismatches", "gaps"))
    if sorted(groups) != sorted(BENCH_GROUPS) or group_count != len(BENCH_GROUPS):
        raise EncoderError(f"{group_count} groups in the summary and lines for {', '.join(groups) or 'none'}, "
                           f"expected {', '.join(BENCH_GROUPS)}")
    for name, group in groups.items():
        if group["mismatches"] > group["checks"]:
            raise EncoderError(f"group {name}: {group['mismatches']} mismatches in {group['checks']} checks")
        if group["checks"] == 0 and group["gaps"] == 0:
            raise EncoderError(f"group {name} made no check and counted no failure for it")
    totals = dict(cycles=cycles, checks=checks, failures=failures)
    sums = dict(cycles=sum(group["cycles"] for group in groups.values()),
                checks=sum(group["checks"] for group in groups.values()),
                failures=sum(group["mismatches"] + group["gaps"] for group in groups.values()))
    for name in totals:
        if totals[name] != sums[name]:
            raise EncoderError(f"the summary gives {totals[name]} {name} and the groups add up to {sums[name]}")
    if cycles == 0:
        raise EncoderError("the bench ran no cycle")
    return dict(totals, groups=groups)


def read_reset(lines):
    """Samples and unknown output bits of the reset test, checked against its history lines."""
    histories, (history_count, samples, unknown) = summary_lines(
        lines, "encoder_reset", "history", HISTORY_LINE, RESET_SUMMARY, ("samples", "unknown"))
    if sorted(histories) != sorted(RESET_HISTORIES) or history_count != len(RESET_HISTORIES):
        raise EncoderError(f"{history_count} histories in the summary and lines for "
                           f"{', '.join(histories) or 'none'}, expected {', '.join(RESET_HISTORIES)}")
    for name, history in histories.items():
        if history["samples"] == 0:
            raise EncoderError(f"history {name} sampled no cycle")
        if history["unknown"] > measure.ELEMENTS * history["samples"]:
            raise EncoderError(f"history {name}: {history['unknown']} unknown bits in {history['samples']} samples")
    added = sum(history["samples"] for history in histories.values())
    if added != samples:
        raise EncoderError(f"the summary gives {samples} samples and the histories add up to {added}")
    added = sum(history["unknown"] for history in histories.values())
    if added != unknown:
        raise EncoderError(f"the summary gives {unknown} unknown bits and the histories add up to {added}")
    return dict(samples=samples, unknown_outputs=unknown, histories=histories)


def run_bench(root, folder):
    """Build the self-checking bench with Verilator, run it and read its summary."""
    verilator = tool("verilator")
    files = sources(root, BENCH, ENCODER)
    binary = folder / "encoder_bench"
    shutil.rmtree(folder / "obj", ignore_errors=True)
    binary.unlink(missing_ok=True)

    # Build on one job. Lint warnings are left to make model-lint, so that a
    # planted fault that leaves an input unread still builds.
    print(f"encoder bench: building {' '.join(files)} with Verilator", flush=True)
    started = time.monotonic()
    run_logged([verilator, "--binary", "--timing", "-j", "1", "--top-module", "encoder_bench",
                "--Mdir", str(folder / "obj"), "-o", str(binary), *files], root, folder / "verilator.log")
    print(f"encoder bench: built in {time.monotonic() - started:.1f} s", flush=True)

    started = time.monotonic()
    lines = run_logged([str(binary)], folder, folder / "bench.log", echo=True)
    print(f"encoder bench: ran in {time.monotonic() - started:.1f} s", flush=True)
    return read_bench(lines)


def run_reset(root, folder):
    """Build the reset test with Icarus, run it and read its summary."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    files = sources(root, RESET, ENCODER)
    compiled = folder / "encoder_reset.vvp"
    compiled.unlink(missing_ok=True)

    # The RTL has no timescale of its own and takes the test's
    print(f"encoder reset: compiling {' '.join(files)} with Icarus", flush=True)
    lines = run_logged([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "encoder_reset", "-o", str(compiled),
                        *files], root, folder / "iverilog.log")
    unsupported = [line for line in lines if "sorry" in line.lower()]
    if unsupported:
        raise EncoderError("Icarus does not support part of the sources:\n" + "\n".join(unsupported))

    started = time.monotonic()
    lines = run_logged([vvp, "-n", str(compiled)], folder, folder / "reset.log", echo=True)
    print(f"encoder reset: ran in {time.monotonic() - started:.1f} s", flush=True)
    return read_reset(lines)


# runs and their figures, the judged one first
RUNS = {"bench": (run_bench, ("failures", "cycles", "checks")),
        "reset": (run_reset, ("unknown_outputs", "samples"))}


def run_folder(option):
    """The folder given by --out, or else the sign-off command's run folder."""
    if option is not None:
        folder = option
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        raise EncoderError("no run folder: give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snowfield.encoder",
                                     description="Run the encoder's self-checking bench or its reset test.")
    parser.add_argument("test", choices=sorted(RUNS))
    parser.add_argument("--out", type=pathlib.Path, help="run folder, by default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.out)
        run, figures = RUNS[arguments.test]
        result = run(pathlib.Path.cwd(), folder)
        for name in figures:
            print(measure.figure_line(name, result[name]), flush=True)
    except (EncoderError, measure.MeasurementError) as error:
        print(f"encoder {arguments.test}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
