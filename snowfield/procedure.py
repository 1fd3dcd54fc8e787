"""Test-mode element errors from the sixteen DC levels."""

import argparse
import math
import pathlib
import sys

import numpy as np

from snowfield import measure, stimulus, waves

LEVELS = measure.ELEMENTS + 1


class ProcedureError(measure.MeasurementError):
    """Raised when a level file or a set of levels gives no element errors."""


def read_levels(path):
    """The levels of a level file in volts: all elements off first, then element 0 to 14 alone.

    One differential level a line. Anything after a '#' is a comment, and
    blank lines are skipped.
    """
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProcedureError(f"cannot read {path}: {error}") from None
    levels = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        try:
            value = float(content)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ProcedureError(f"{path}:{number}: not a level in volts: {line.strip()!r}")
        levels.append(value)
    if len(levels) != LEVELS:
        raise ProcedureError(f"{path}: {len(levels)} levels, expected {LEVELS} "
                             f"(all off, then element 0 to {measure.ELEMENTS - 1})")
    return np.array(levels)


def element_errors(levels):
    """Each element's step above the all-off level, and its error against the mean step as a fraction."""
    levels = measure.finite_array(levels, "test-mode levels", LEVELS)
    steps = levels[1:] - levels[0]
    mean = steps.mean()
    if not mean > 0:
        raise ProcedureError(f"the mean element step is {1e3 * mean:.6g} mV, not positive: "
                             "the all-off level must come first and lie below the others")
    return steps, measure.element_errors(steps)


def largest(errors):
    """Element and value of the error of largest size, with its sign."""
    errors = measure.finite_array(errors, "element errors", measure.ELEMENTS)
    element = int(np.argmax(np.abs(errors)))
    return element, float(errors[element])


def report(levels):
    """Lines of the table of steps and errors, and the largest error."""
    steps, errors = element_errors(levels)
    element, worst = largest(errors)
    lines = ["element   step (mV)   error (% of a unit)"]
    for index, (step, error) in enumerate(zip(steps, errors)):
        lines.append(f"{index:>7}  {1e3 * step:>10.4f}   {100 * error:>+19.4f}")
    lines.append("")
    lines.append(f"all-off level {1e3 * levels[0]:.4f} mV, mean step {1e3 * steps.mean():.4f} mV")
    lines.append(f"largest error {100 * worst:+.4f}% of a unit, element {element}")
    return lines


def simulated_levels(folder):
    """The sixteen held levels of a testmode bench run, from its waveforms."""
    table = measure.read_table(pathlib.Path(folder) / "testmode.txt", waves.WAVES)
    level_off, levels = waves.element_levels(table, stimulus.testmode_schedule())
    return np.concatenate([[level_off], levels])


def write_levels(path, levels, source):
    """A level file of sixteen levels, each named in a comment."""
    levels = measure.finite_array(levels, "test-mode levels", LEVELS)
    names = ["all off"] + [f"element {element}" for element in range(measure.ELEMENTS)]
    lines = ["# Test-mode levels in volts, differential, all off first, then element 0 to 14",
             f"# Written by snowfield/procedure.py from {source}"]
    lines += [f"{level:.9f}  # {name}" for level, name in zip(levels, names)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each element's step and error from the test-mode levels.")
    parser.add_argument("file", type=pathlib.Path, help="sixteen differential levels in volts, all off first")
    parser.add_argument("--from-run", type=pathlib.Path, metavar="FOLDER",
                        help="first write the file from the waveforms of a testmode bench run")
    args = parser.parse_args(argv)
    try:
        if args.from_run is not None:
            write_levels(args.file, simulated_levels(args.from_run), f"the testmode run in {args.from_run}")
            print(f"procedure: wrote the levels of {args.from_run} to {args.file}")
        levels = read_levels(args.file)
        lines = report(levels)
    except measure.MeasurementError as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1
    print(f"procedure: {LEVELS} levels read from {args.file}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
