"""Model benches: parameter handling, records and the code sweep's alignment."""

import subprocess

import numpy as np
import pytest

from snowfield import blocks, measure, model_bench, rnm, stimulus, stream

UNIT = 0.4e-12


def ideal(**changes):
    parameters = dict(units_p=[UNIT] * 15, units_n=[UNIT] * 15, feedback_p=15 * UNIT, feedback_n=15 * UNIT,
                      reference_v=0.8, temperature_c=27.0, **model_bench.IDEAL_OPAMP)
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module", autouse=True)
def binary():
    print("building the model through make")
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=rnm.ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not rnm.BINARY.is_file():
        pytest.fail("make model failed:\n" + (result.stdout + result.stderr)[-2000:])


def test_sweep_levels_are_the_ideal_response_at_the_codes_bench_cycles(tmp_path):
    schedule = stimulus.codes_schedule()
    codes = [state["code"] for state in schedule.states][stimulus.RESET_CYCLES:]
    response = measure.dct_response(codes, 0.0, 0.5, 0.8)
    expected = response[[cycle - stimulus.RESET_CYCLES for cycle in stimulus.code_level_cycles(schedule)]]
    levels = model_bench.sweep_levels(ideal(), tmp_path)
    assert levels == pytest.approx(expected, abs=1e-9)

    # code 1 is read 8 cycles after code 0's hold, so a cycle's slip shows in the residue
    assert levels[1] - measure.code_level(1, 0.8) == pytest.approx(0.5 ** 8 * (-2 * 0.8 / 15), rel=1e-3)
    assert levels[0] < 0 < levels[15]


def test_widened_units_keep_their_mean_and_take_the_sigma():
    parameters = ideal()
    drawn = model_bench.widened(parameters, 0.0021, 21)
    again = model_bench.widened(parameters, 0.0021, 21)
    units = np.concatenate([drawn["units_p"], drawn["units_n"]]) / UNIT - 1
    assert drawn == again
    assert 0.0010 < np.std(units) < 0.0035
    assert abs(np.mean(units)) < 0.002
    assert drawn["feedback_p"] != parameters["feedback_p"]
    assert drawn["feedback_p"] == pytest.approx(15 * UNIT, rel=0.003)
    assert parameters["units_p"] == [UNIT] * 15
    assert model_bench.widened(parameters, 0.0021, 22) != drawn


def test_equalised_units_take_each_side_mean():
    parameters = ideal(units_p=[UNIT * (1 + 0.01 * k) for k in range(15)], units_n=[2 * UNIT] + [UNIT] * 14)
    equal = model_bench.equalised(parameters)
    assert equal["units_p"] == pytest.approx([UNIT * 1.07] * 15)
    assert equal["units_n"] == pytest.approx([UNIT * 16 / 15] * 15)
    assert equal["feedback_p"] == parameters["feedback_p"]


def test_block_figures_add_the_ktc_estimate():
    levels = [float(level) for level in blocks.GAIN_LEVELS]
    parameters = ideal(units_p=[UNIT] * 14 + [1.01 * UNIT], gain_levels_v=levels, gain_db=[70.0] + [80.0] * 18,
                       settle_residue=3e-5, opamp_noise_v=2e-6, opamp_sampled_v=12e-6, temperature_c=70.0)
    details = dict(residues=dict(up=3e-5, down=2e-5), tails=dict(up=1e-8, down=2e-8), static_noise_v=1.2e-5)
    figures = dict(model_bench.block_figures(parameters, details))
    assert figures["units_spread_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain_min_db"] == 70.0 and figures["gain_0_db"] == 80.0
    assert figures["settle_residue_ppm"] == pytest.approx(30.0)
    assert figures["opamp_noise_estimate_uv"] == pytest.approx(2.0)

    # 12 uV a sample with CS = CF is 12 x 0.1190 x 2 = 2.856 uV in band
    assert figures["opamp_sampled_uv"] == pytest.approx(12.0)
    assert figures["opamp_sampled_band_uv"] == pytest.approx(2.856, rel=1e-3)

    # kT/C of CS = CF = 6 pF at 70 C in the 20 kHz band, 6kT/(CS x 70.56): about 8.2 uV
    assert figures["ktc_estimate_uv"] == pytest.approx(8.2, abs=0.1)


def test_a_short_or_missing_record_fails(tmp_path, monkeypatch):
    assert len(model_bench.model_record(-3.0)) == stream.MODEL_WARM_UP + stream.MODEL_RECORD
    short = tmp_path / stream.model_name(-3.0)
    short.write_text("# short record\n3\n4\n")
    monkeypatch.setattr(model_bench, "CASES", tmp_path)
    with pytest.raises(measure.MeasurementError):
        model_bench.model_record(-3.0)
    with pytest.raises(FileNotFoundError):
        model_bench.model_record(-60.0)


def test_a_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench", "model"]) == 1
    assert "not set" in capsys.readouterr().err
    assert model_bench.main(["model_bench", "nobench"]) == 2
