"""Crossing runs page from small runs."""

import pytest

from snowfield import crossings

COMMIT = "0123456789abcdef0123456789abcdef01234567"
CROSSINGS = ["fast_low_supply", "slow_high_supply"]
BENCHES = ["opamp", "clocks"]

CONFIG = """include = ["limits.toml"]

[[corner]]
name = "fast_low_supply"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "slow_high_supply"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"
"""

LIMITS = """kind = "models"

[[spec]]
name = "opamp_gain"
figure = "opamp.gain_db"
min = 66
"""

LOGS = {
    "fast_low_supply": [
        "opamp fast_low_supply: gain_db=64.2, vds_margin_mv=22.703",
        "clocks fast_low_supply: p1d_after_p1_ns=1.358, skew_max_ns=0.042",
        "row opamp_gain, missed on the schematic: 64.2004 dB (at least 66) at fast_low_supply",
        "row own_margin, met on the schematic: 22.7033 mV (at least 20) at fast_low_supply",
        "Not a sign-off. Schematic of bias, cap_array; runs in build/crossings/fast_low_supply/spec",
    ],
    "slow_high_supply": [
        "opamp slow_high_supply: gain_db=92.978, vds_margin_mv=145.21",
        "clocks slow_high_supply: p1d_after_p1_ns=2.61, skew_max_ns=0.12",
        "row opamp_gain, met on the schematic: 92.9782 dB (at least 66) at slow_high_supply",
        "row own_margin, met on the schematic: 145.206 mV (at least 20) at slow_high_supply",
    ],
}

VALUES = {
    "fast_low_supply": [
        "opamp_gain,fast_low_supply,64.2004,dB,schematic",
        "own_margin,fast_low_supply,22.7033,mV,schematic",
    ],
    "slow_high_supply": [
        "opamp_gain,slow_high_supply,92.9782,dB,schematic",
        "own_margin,slow_high_supply,145.206,mV,schematic",
    ],
}


def make_run(folder, logs=LOGS, values=VALUES, source=COMMIT + "\n"):
    (folder / "config.toml").write_text(CONFIG)
    (folder / "limits.toml").write_text(LIMITS)
    run = folder / "run"
    run.mkdir()
    (run / "source.txt").write_text(source)
    for crossing, lines in logs.items():
        (run / f"{crossing}.log").write_text("\n".join(lines) + "\n")
    for crossing, lines in values.items():
        spec = run / crossing / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return run


def write(folder, run):
    output = folder / "crossings.md"
    missed = crossings.write_page(
        run, output, CROSSINGS, BENCHES, folder / "config.toml", folder / "limits.toml", 2, 1770
    )
    return output.read_text(), missed


def test_known_run_gives_the_expected_tables(tmp_path):
    page, missed = write(tmp_path, make_run(tmp_path))
    assert "\n".join([
        "### opamp",
        "",
        "| Figure | fast_low_supply | slow_high_supply |",
        "|---|---|---|",
        "| gain_db | 64.2 | 92.978 |",
        "| vds_margin_mv | 22.703 | 145.21 |",
    ]) in page
    assert "| p1d_after_p1_ns | 1.358 | 2.61 |" in page
    assert "| fast_low_supply | ff | 1.62 | 70 | res low, cap low |" in page
    assert "\n".join([
        "| Row | Limit of | Crossing | Figure | Limit | Verdict |",
        "|---|---|---|---|---|---|",
        "| opamp_gain | specification | fast_low_supply | 64.2004 dB | at least 66 | missed on the schematic |",
    ]) in page
    assert len(missed) == 1
    assert f"from commit {COMMIT} on a clean tree" in page
    assert "29.5 min of wall time with -j 2" in page
    assert "come from the schematic" in page
    assert "- fast_low_supply: Not a sign-off." in page


def test_a_figure_printed_by_several_runs_is_shown_as_its_range(tmp_path):
    logs = dict(LOGS)
    logs["slow_high_supply"] = ["opamp slow_high_supply: gain_db=92.978, vds_margin_mv=145.21, ugb_mhz=17.2..17.5"]
    logs["slow_high_supply"] += LOGS["slow_high_supply"][1:]
    page, _ = write(tmp_path, make_run(tmp_path, logs=logs))
    assert "| ugb_mhz | not printed | 17.2..17.5 |" in page


def test_project_row_and_changed_tree_are_named(tmp_path):
    logs = dict(LOGS)
    logs["slow_high_supply"] = LOGS["slow_high_supply"][:3] + [
        "row own_margin, missed on the schematic: 12.5 mV (at least 20) at slow_high_supply",
    ]
    values = dict(VALUES)
    values["slow_high_supply"] = [VALUES["slow_high_supply"][0], "own_margin,slow_high_supply,12.5,mV,schematic"]
    run = make_run(tmp_path, logs=logs, values=values, source=COMMIT + "\n M circuits/opamp.spice\n")
    page, missed = write(tmp_path, run)
    assert "| own_margin | project | slow_high_supply | 12.5 mV | at least 20 | missed on the schematic |" in page
    assert [row[2] for row in missed] == ["fast_low_supply", "slow_high_supply"]
    assert "uncommitted changes to circuits/opamp.spice" in page


def test_row_without_a_figure_is_listed_as_missed(tmp_path):
    logs = dict(LOGS)
    logs["slow_high_supply"] = [
        "opamp slow_high_supply: vds_margin_mv=145.21",
        LOGS["slow_high_supply"][1],
        "row opamp_gain, not measured: 1 of 1 runs gave no value: at slow_high_supply, no line 'gain_db = number'",
        LOGS["slow_high_supply"][3],
    ]
    values = dict(VALUES)
    values["slow_high_supply"] = VALUES["slow_high_supply"][1:]
    page, missed = write(tmp_path, make_run(tmp_path, logs=logs, values=values))
    assert "| gain_db | 64.2 | not printed |" in page
    assert "| opamp_gain | specification | slow_high_supply | none | not printed | not measured |" in page


def test_every_row_met_is_said(tmp_path):
    logs = dict(LOGS)
    logs["fast_low_supply"] = [line.replace("missed", "met") for line in LOGS["fast_low_supply"]]
    page, missed = write(tmp_path, make_run(tmp_path, logs=logs))
    assert missed == []
    assert "Every row on these benches was met at every crossing." in page


def test_missing_values_file_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "slow_high_supply" / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.CrossingsError, match="values.csv"):
        write(tmp_path, run)


def test_missing_crossing_fails(tmp_path):
    run = make_run(tmp_path, logs={"fast_low_supply": LOGS["fast_low_supply"]})
    with pytest.raises(crossings.CrossingsError, match="slow_high_supply.log"):
        write(tmp_path, run)


def test_crossing_not_in_the_configuration_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(crossings.CrossingsError, match="no corner named fast_hot"):
        crossings.write_page(run, tmp_path / "page.md", ["fast_hot"], BENCHES,
                             tmp_path / "config.toml", tmp_path / "limits.toml", 2, 60)


def test_missing_bench_fails(tmp_path):
    logs = dict(LOGS)
    logs["slow_high_supply"] = [line for line in LOGS["slow_high_supply"] if not line.startswith("clocks")]
    with pytest.raises(crossings.CrossingsError, match="no figures of bench clocks at slow_high_supply"):
        write(tmp_path, make_run(tmp_path, logs=logs))


@pytest.mark.parametrize("line, message", [
    ("opamp_gain,slow_high_supply,9x.1,dB,schematic", "not a number"),
    ("opamp_gain,slow_high_supply,nan,dB,schematic", "not a finite number"),
    ("opamp_gain,slow_high_supply,92.9782,dB", "4 fields"),
    ("opamp_gain,fast_low_supply,92.9782,dB,schematic", "value at 'fast_low_supply'"),
])
def test_garbled_values_line_fails(tmp_path, line, message):
    values = dict(VALUES)
    values["slow_high_supply"] = [line, VALUES["slow_high_supply"][1]]
    with pytest.raises(crossings.CrossingsError, match=message):
        write(tmp_path, make_run(tmp_path, values=values))


@pytest.mark.parametrize("line, message", [
    ("opamp slow_high_supply: gain_db=92.978, vds_margin_mv=1a5", "not a number"),
    ("opamp slow_high_supply: gain_db=92.978, ugb_mhz=17.2..1x", "not a number"),
    ("opamp slow_high_supply: gain_db 92.978", "cannot read the opamp figure"),
    ("opamp fast_low_supply: gain_db=92.978", "figures at 'fast_low_supply'"),
    ("row opamp_gain met 92.9782 dB", "cannot read the row verdict"),
])
def test_garbled_log_line_fails(tmp_path, line, message):
    logs = dict(LOGS)
    logs["slow_high_supply"] = [line] + LOGS["slow_high_supply"][1:]
    with pytest.raises(crossings.CrossingsError, match=message):
        write(tmp_path, make_run(tmp_path, logs=logs))


def test_value_without_a_verdict_fails(tmp_path):
    logs = dict(LOGS)
    logs["slow_high_supply"] = LOGS["slow_high_supply"][:3]
    with pytest.raises(crossings.CrossingsError, match="own_margin has a value but no verdict"):
        write(tmp_path, make_run(tmp_path, logs=logs))


def test_garbled_header_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "fast_low_supply" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row;where"))
    with pytest.raises(crossings.CrossingsError, match="header"):
        write(tmp_path, run)


@pytest.mark.parametrize("source", ["", "not a commit\n", COMMIT + "\nM\n"])
def test_garbled_source_fails(tmp_path, source):
    with pytest.raises(crossings.CrossingsError, match="source.txt"):
        write(tmp_path, make_run(tmp_path, source=source))


def test_command_line_fails_on_a_broken_run(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "fast_low_supply.log").unlink()
    status = crossings.main([
        str(run), str(tmp_path / "page.md"), "--crossings", ",".join(CROSSINGS), "--benches", " ".join(BENCHES),
        "--config", str(tmp_path / "config.toml"), "--limits", str(tmp_path / "limits.toml"),
        "--jobs", "2", "--wall-seconds", "60",
    ])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "page.md").exists()


def drawn_run(folder, notes):
    """A run whose configuration draws cap_array, with signoff's schematic line at each crossing."""
    (folder / "drawn.toml").write_text('[[cell]]\nname = "cap_array"\nlayout = "build/gds/cap_array.gds"\n')
    logs = {crossing: LOGS[crossing][:4] + ([notes[crossing]] if notes[crossing] else []) for crossing in CROSSINGS}
    run = make_run(folder, logs=logs)
    (folder / "config.toml").write_text(CONFIG.replace('include = ["limits.toml"]', 'include = ["limits.toml", "drawn.toml"]'))
    return run


def schematic_note(crossing, cells):
    return f"Not a sign-off. Schematic of {cells}; runs in build/crossings/{crossing}/spec"


def test_drawn_block_is_named_with_the_schematic_blocks(tmp_path):
    notes = {crossing: schematic_note(crossing, "bias, opamp") for crossing in CROSSINGS}
    page, _ = write(tmp_path, drawn_run(tmp_path, notes))
    assert "come from cap_array drawn and extracted by signoff (capacitance only), with bias, opamp as" in page
    assert "no layout" not in page


def test_drawn_block_simulated_from_its_schematic_fails(tmp_path):
    notes = {crossing: schematic_note(crossing, "bias, cap_array, opamp") for crossing in CROSSINGS}
    with pytest.raises(crossings.CrossingsError, match="cap_array has a layout"):
        write(tmp_path, drawn_run(tmp_path, notes))


@pytest.mark.parametrize("second", [None, "bias, clkgen, opamp"])
def test_drawn_configuration_without_the_same_schematic_line_fails(tmp_path, second):
    notes = {CROSSINGS[0]: schematic_note(CROSSINGS[0], "bias, opamp"),
             CROSSINGS[1]: second and schematic_note(CROSSINGS[1], second)}
    with pytest.raises(crossings.CrossingsError, match="same schematic blocks"):
        write(tmp_path, drawn_run(tmp_path, notes))


def test_missing_included_file_fails(tmp_path):
    run = make_run(tmp_path)
    (tmp_path / "config.toml").write_text(CONFIG.replace('"limits.toml"', '"absent.toml"'))
    with pytest.raises(crossings.CrossingsError, match="cannot find the included file absent.toml"):
        write(tmp_path, run)
