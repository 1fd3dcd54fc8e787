"""Crossing runs page."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NAME = r"[A-Za-z0-9_.+-]+"
FIGURE_LINE = re.compile(rf"^(?P<bench>{NAME}) (?P<where>{NAME}): (?P<pairs>.*)$")
FIGURE_PAIR = re.compile(rf"^(?P<name>{NAME})=(?P<value>\S+)$")
ROW_LINE = re.compile(rf"^row (?P<name>{NAME}), (?P<status>[^:]+): (?P<detail>.*)$")
ROW_LIMIT = re.compile(r"\((?P<limit>[^()]*)\) at (?P<where>[^;\s]+)")
COMMIT = re.compile(r"^[0-9a-f]{40}$")
SCHEMATIC_NOTE = re.compile(r"^Not a sign-off\. Schematic of (?P<cells>[^;]+); runs in ")


class CrossingsError(ValueError):
    """Raised when a crossing run is missing, incomplete or garbled."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CrossingsError(f"{where}: '{text}' is not a finite number")
    return value


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not TOML ({error})") from None


def read_corners(path):
    """The configuration's own corners, by name."""
    corners = {}
    for corner in read_toml(path).get("corner", []):
        if "name" not in corner:
            raise CrossingsError(f"{path}: a corner has no name")
        corners[corner["name"]] = corner
    return corners


def drawn_cells(path):
    """Blocks that the configuration or a file it includes simulates from a drawn layout."""
    path = pathlib.Path(path)
    data = read_toml(path)
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found = [candidate for candidate in (pathlib.Path(include), path.parent / include) if candidate.is_file()]
        if not found:
            raise CrossingsError(f"{path}: cannot find the included file {include}")
        cells += [cell for cell in drawn_cells(found[0]) if cell not in cells]
    return cells


def schematic_cells(notes):
    """Blocks that signoff's own line names as simulated from their schematics, None without that line."""
    for note in notes:
        match = SCHEMATIC_NOTE.match(note)
        if match:
            return [cell.strip() for cell in match["cells"].split(",")]
    return None


def read_locked_rows(path):
    return {row["name"] for row in read_toml(path).get("spec", []) if "name" in row}


def read_source(path):
    """Commit and uncommitted paths recorded before the runs started."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    if not lines or not COMMIT.match(lines[0].strip()):
        raise CrossingsError(f"{path}: the first line must be a 40-digit commit")
    changed = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) < 4 or line[2] != " ":
            raise CrossingsError(f"{path}:{line_number}: not a git status line: '{line}'")
        changed.append(line[3:])
    return lines[0].strip(), changed


def read_values(path, crossing):
    """Row values of one crossing's run, as signoff wrote them."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the header must be {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise CrossingsError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, place, value, unit, netlist = fields
        if not re.fullmatch(NAME, row):
            raise CrossingsError(f"{where}: '{row}' is not a row name")
        if place != crossing:
            raise CrossingsError(f"{where}: value at '{place}' in the run of {crossing}")
        if row in values:
            raise CrossingsError(f"{where}: row {row} appears twice")
        if not netlist:
            raise CrossingsError(f"{where}: no netlist")
        values[row] = {"value": number(value, where), "text": value, "unit": unit, "netlist": netlist}
    return values


def read_log(path, crossing, benches):
    """Figures, row verdicts and other lines of one crossing's signoff output."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    figures = {}
    verdicts = {}
    notes = []
    for line_number, line in enumerate(lines, start=1):
        where = f"{path}:{line_number}"
        text = line.strip()
        if not text:
            continue

        # row verdicts
        if text.startswith("row "):
            match = ROW_LINE.match(text)
            if not match:
                raise CrossingsError(f"{where}: cannot read the row verdict '{text}'")
            name = match["name"]
            if name in verdicts:
                raise CrossingsError(f"{where}: row {name} is judged twice")
            limit = ROW_LIMIT.search(match["detail"])
            if limit and limit["where"] != crossing:
                raise CrossingsError(f"{where}: row {name} judged at '{limit['where']}' in the run of {crossing}")
            verdicts[name] = {
                "status": match["status"].strip(),
                "limit": limit["limit"] if limit else "",
            }
            continue

        # bench figures
        match = FIGURE_LINE.match(text)
        if match and match["bench"] in benches:
            bench = match["bench"]
            if match["where"] != crossing:
                raise CrossingsError(f"{where}: {bench} figures at '{match['where']}' in the run of {crossing}")
            if bench in figures:
                raise CrossingsError(f"{where}: {bench} printed figures twice")
            printed = {}
            for pair in match["pairs"].split(", "):
                figure = FIGURE_PAIR.match(pair.strip())
                if not figure:
                    raise CrossingsError(f"{where}: cannot read the {bench} figure '{pair}'")
                # a figure printed in several runs of a deck comes as lowest..highest
                for part in figure["value"].split(".."):
                    number(part, f"{where}: {bench}.{figure['name']}")
                printed.setdefault(figure["name"], []).append(figure["value"])
            figures[bench] = printed
            continue

        notes.append(text)

    # every bench must have printed
    for bench in benches:
        if bench not in figures:
            raise CrossingsError(f"{path}: no figures of bench {bench} at {crossing}")
    return figures, verdicts, notes


def read_crossing(folder, crossing, benches):
    figures, verdicts, notes = read_log(folder / f"{crossing}.log", crossing, benches)
    values = read_values(folder / crossing / "spec" / "values.csv", crossing)

    # tie the values to their verdicts
    for row in values:
        if row not in verdicts:
            raise CrossingsError(f"{crossing}: row {row} has a value but no verdict in {crossing}.log")
    for row, verdict in verdicts.items():
        if row not in values and verdict["status"].startswith("met"):
            raise CrossingsError(f"{crossing}: row {row} is met but has no value in values.csv")
    return {"figures": figures, "verdicts": verdicts, "values": values, "notes": notes}


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def corner_table(corners, crossings):
    rows = []
    for crossing in crossings:
        corner = corners[crossing]
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        settings = [str(corner.get(key, "")) for key in ("process", "vdd", "temp")]
        rows.append([crossing, *settings, passives])
    return markdown_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives"], rows)


def bench_table(bench, runs, crossings):
    names = []
    for crossing in crossings:
        for name in runs[crossing]["figures"][bench]:
            if name not in names:
                names.append(name)
    rows = []
    for name in names:
        cells = [", ".join(runs[crossing]["figures"][bench].get(name, ["not printed"])) for crossing in crossings]
        rows.append([name, *cells])
    return markdown_table(["Figure", *crossings], rows)


def missed_rows(runs, crossings, locked):
    rows = []
    for crossing in crossings:
        run = runs[crossing]
        for row, verdict in run["verdicts"].items():
            if verdict["status"].startswith("met"):
                continue
            value = run["values"].get(row)
            figure = f"{value['text']} {value['unit']}".strip() if value else "none"
            origin = "specification" if row in locked else "project"
            rows.append([row, origin, crossing, figure, verdict["limit"] or "not printed", verdict["status"]])
    return rows


def tree_state(changed):
    if not changed:
        return "a clean tree"
    return "a tree with uncommitted changes to " + ", ".join(changed)


def netlist_sentence(netlists, drawn=(), schematics=None):
    """What the rows were judged on. signoff's verdicts say 'schematic' even where a drawn block is
    extracted, so a configuration with drawn blocks needs signoff's line naming the schematic blocks."""
    if netlists == ["schematic"] and not drawn:
        return "The figures come from the schematic (transistors with estimated wire loads, no layout)."
    if netlists == ["schematic"]:
        if schematics is None:
            raise CrossingsError("the configuration has drawn blocks, but no run names its schematic blocks")
        both = [cell for cell in drawn if cell in schematics]
        if both:
            raise CrossingsError(f"{', '.join(both)} has a layout but was simulated from its schematic")
        return (f"The figures come from {', '.join(drawn)} drawn and extracted by signoff (capacitance only), "
                f"with {', '.join(schematics)} as transistor schematics with estimated wire loads, "
                "which signoff's verdicts call the schematic netlist.")
    if not netlists:
        return "No row was judged, so only signoff's own lines below name the netlists."
    return "The rows were judged on the " + " and ".join(netlists) + " netlists."


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def render(runs, crossings, benches, corners, missed, source, jobs, wall_seconds, config, drawn=()):
    commit, changed = source
    netlists = sorted({value["netlist"] for run in runs.values() for value in run["values"].values()})
    schematics = [schematic_cells(runs[crossing]["notes"]) for crossing in crossings]
    if drawn and any(cells != schematics[0] for cells in schematics):
        raise CrossingsError("the crossings were not simulated from the same schematic blocks")
    lines = [
        "# Crossing runs",
        "",
        "The corners of the specification move process, supply, temperature and passives together, "
        "slow with low supply, cold and high passives, and fast with high supply, hot and low passives. "
        "The crossings below pair them the other way within the specification's ranges, "
        "so that a block which only works while its extremes travel together is found "
        "before the corners are closed. "
        "Each block's shortest bench runs once at each crossing, outside CI, "
        "and every row of the specification and every project row on those benches is judged there.",
        "",
        *corner_table(corners, crossings),
        "",
        f"You run them with `make crossings`. It builds the stimuli and the encoder, "
        f"runs `signoff sim {config}` on the benches at one crossing at a time "
        f"with `-j` set by CROSSING_JOBS (2 by default), writes this page from the runs in build/crossings, "
        f"and fails after writing it when a row is missed or a run fails. "
        f"The configuration includes the locked limits and the project's own configuration "
        f"and adds only the crossings. "
        f"It lies outside signoff/, where CI would run it.",
        "",
        f"This page was generated by `make crossings` from commit {commit} on {tree_state(changed)}. "
        f"The runs took {minutes(wall_seconds)} of wall time with -j {jobs}. {netlist_sentence(netlists, drawn, schematics[0])}",
        "",
        "## Figures",
        "",
        "Each table lists the figures that its bench printed at each crossing, as signoff read them.",
    ]
    for bench in benches:
        lines += ["", f"### {bench}", "", *bench_table(bench, runs, crossings)]

    lines += ["", "## Missed rows", ""]
    if missed:
        lines.append("These rows were not met at the crossings, in the words of signoff's verdict.")
        lines += ["", *markdown_table(["Row", "Limit of", "Crossing", "Figure", "Limit", "Verdict"], missed)]
    else:
        lines.append("Every row on these benches was met at every crossing.")

    notes = [(crossing, note) for crossing in crossings for note in runs[crossing]["notes"]]
    if notes:
        lines += ["", "## Other output", "", "signoff also printed these lines.", ""]
        lines += [f"- {crossing}: {note}" for crossing, note in notes]
    return "\n".join(lines) + "\n"


def write_page(folder, output, crossings, benches, config, limits, jobs, wall_seconds):
    if not crossings:
        raise CrossingsError("no crossings named")
    if not benches:
        raise CrossingsError("no benches named")
    corners = read_corners(config)
    for crossing in crossings:
        if crossing not in corners:
            raise CrossingsError(f"{config}: no corner named {crossing}")
    locked = read_locked_rows(limits)
    source = read_source(folder / "source.txt")

    # read every crossing before writing anything
    runs = {}
    for crossing in crossings:
        print(f"crossings: reading {crossing}")
        runs[crossing] = read_crossing(folder, crossing, benches)

    missed = missed_rows(runs, crossings, locked)
    page = render(runs, crossings, benches, corners, missed, source, jobs, wall_seconds, config, drawn_cells(config))
    output.write_text(page)
    print(f"crossings: wrote {output}, {len(missed)} rows missed")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing runs page from the runs in a build folder.")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--crossings", required=True, help="crossing names, separated by spaces or commas")
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces or commas")
    parser.add_argument("--config", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--wall-seconds", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        write_page(
            args.folder,
            args.output,
            args.crossings.replace(",", " ").split(),
            args.benches.replace(",", " ").split(),
            args.config,
            args.limits,
            args.jobs,
            args.wall_seconds,
        )
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
