"""Op-amp noise figures from synthetic spectra with known answers."""

import math

import numpy as np
import pytest

from snowfield import measure, noise, post

FREQUENCY = np.geomspace(10.0, 300e6, 300)
WHITE = 20e-9
BOLTZMANN = 1.380649e-23


def test_chopper_runs_at_half_the_clock():
    assert noise.CHOP_HZ == pytest.approx(1.4112e6)


def test_white_noise_passes_unchanged():
    density = np.full(FREQUENCY.size, WHITE)
    chopped = noise.chopped_density(FREQUENCY, density, noise.CHOP_HZ, [20.0, 1e3, 20e3])
    assert chopped == pytest.approx(WHITE, rel=1e-6)


def test_flicker_moves_to_the_chopper_frequency():
    # S(f) = K/f gives (8/pi^2) sum over odd k of 1/k^3 = 0.8525 of S(fc)
    density = np.sqrt(1e-12 / FREQUENCY)
    chopped = noise.chopped_density(FREQUENCY, density, noise.CHOP_HZ, [1e3])[0]
    at_chop = noise.density_at(FREQUENCY, density, [noise.CHOP_HZ])[0]
    assert (chopped / at_chop) ** 2 == pytest.approx(8 / math.pi ** 2 * 7 / 8 * 1.2020569, rel=0.01)


def test_flicker_with_a_low_corner_gives_about_the_density_at_the_chopper():
    density = WHITE * np.sqrt(1 + 10e3 / FREQUENCY)
    chopped = noise.chopped_density(FREQUENCY, density, noise.CHOP_HZ, [20.0, 20e3])
    at_chop = noise.density_at(FREQUENCY, density, [noise.CHOP_HZ])[0]
    assert chopped == pytest.approx(at_chop, rel=0.01)
    assert noise.density_at(FREQUENCY, density, [1e3])[0] > 3 * chopped[0]


def test_band_rms_of_white_noise():
    density = np.full(FREQUENCY.size, WHITE)
    assert noise.band_rms(FREQUENCY, density) == pytest.approx(WHITE * math.sqrt(20e3 - 20.0), rel=1e-6)


def test_a_spectrum_that_stops_short_of_the_chopper_fails():
    frequency = np.geomspace(10.0, 1e6, 100)
    with pytest.raises(measure.MeasurementError):
        noise.chopped_density(frequency, np.full(100, WHITE), noise.CHOP_HZ, [1e3])


def write_spectrum(path, frequency, input_density, gain=1.05):
    rows = ["frequency inoise_spectrum onoise_spectrum"]
    rows += [f"{f:.9e} {d:.9e} {gain * d:.9e}" for f, d in zip(frequency, input_density)]
    path.write_text("\n".join(rows) + "\n")


def test_spectrum_file_round_trip(tmp_path):
    write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, np.full(FREQUENCY.size, WHITE))
    frequency, input_density, output_density = noise.read_spectrum(tmp_path / "spectrum.txt")
    assert frequency == pytest.approx(FREQUENCY)
    assert output_density == pytest.approx(1.05 * input_density)


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative", "short"])
def test_a_missing_or_garbled_spectrum_fails(tmp_path, damage):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, FREQUENCY, np.full(FREQUENCY.size, WHITE))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[40] = lines[40].replace("e-08", "e-0x")
        path.write_text("\n".join(lines))
    elif damage == "negative":
        lines[40] = " ".join([lines[40].split()[0], "-2e-08", "2e-08"])
        path.write_text("\n".join(lines))
    else:
        path.write_text("\n".join(lines[:5]))
    with pytest.raises(measure.MeasurementError):
        noise.read_spectrum(path)


def contributions_text(pair=3e-6, load=4e-6, cascode_flicker=0.5e-6, resistor=0.6e-9, total=None):
    cascode = math.hypot(cascode_flicker, 0.1e-6)
    whole = math.sqrt(2 * pair ** 2 + 2 * load ** 2 + cascode ** 2 + resistor ** 2)
    lines = [
        "inoise_total = 1.0e-05",
        "inoise_total.m.xop.xm1_1.msky130_fd_pr__pfet_01v8_lvt = 2.9e-06",
        f"onoise_total = {whole if total is None else total:.9e}",
    ]
    for device, value in (("xm1", pair), ("xm2", pair), ("xm7", load), ("xm8", load)):
        lines += [f"onoise_total.m.xop.{device}_1.msky130_fd_pr__nfet_01v8 = {value:.9e}",
                  f"onoise_total.m.xop.{device}_1.msky130_fd_pr__nfet_01v8.1overf = {0.9 * value:.9e}",
                  f"onoise_total.m.xop.{device}_1.msky130_fd_pr__nfet_01v8.id = {0.4 * value:.9e}"]
    lines += [f"onoise_total.m.xop.xm5_1.msky130_fd_pr__nfet_01v8 = {cascode:.9e}",
              f"onoise_total.m.xop.xm5_1.msky130_fd_pr__nfet_01v8.1overf = {cascode_flicker:.9e}",
              f"onoise_total_r.xop.xrz1_1.x0.rbody = {resistor:.9e}",
              "onoise_total_r.xop.xrz1_1.x0.rbody_1overf = 0.0",
              f"onoise_total_r.xop.xrz1_1.x0.rbody_thermal = {resistor:.9e}"]
    return "\n".join(lines) + "\n"


def test_contributions_are_read_by_device_and_part(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(contributions_text())
    total, devices = noise.read_contributions(path)
    assert set(devices) == {f"xop.{name}_1.msky130_fd_pr__nfet_01v8" for name in ("xm1", "xm2", "xm7", "xm8", "xm5")} | {
        "xop.xrz1_1.x0.rbody"}
    assert devices["xop.xm7_1.msky130_fd_pr__nfet_01v8"]["1overf"] == pytest.approx(3.6e-6)
    assert devices["xop.xrz1_1.x0.rbody"]["thermal"] == pytest.approx(0.6e-9)
    assert total == pytest.approx(math.sqrt(2 * 9e-12 + 2 * 16e-12 + 0.26e-12 + 0.36e-18), rel=1e-6)


def test_only_flicker_outside_the_chopper_stays_in_band(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(contributions_text(cascode_flicker=0.5e-6))
    _, devices = noise.read_contributions(path)
    assert noise.unchopped_flicker(devices) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("pair, load", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_largest_contribution_in_either_order(tmp_path, pair, load):
    path = tmp_path / "contributions.txt"
    path.write_text(contributions_text(pair=pair, load=load))
    _, devices = noise.read_contributions(path)
    device, value = noise.largest_contribution(devices)
    assert value == pytest.approx(4e-6)
    assert device.split(".")[1] in (("xm7_1", "xm8_1") if load > pair else ("xm1_1", "xm2_1"))


@pytest.mark.parametrize("damage", ["missing", "garbled", "unknown", "total"])
def test_missing_or_garbled_contributions_fail(tmp_path, damage):
    path = tmp_path / "contributions.txt"
    text = contributions_text()
    if damage == "garbled":
        text = text.replace("onoise_total.m.xop.xm7_1.msky130_fd_pr__nfet_01v8.id = ", "onoise_total.m.xop.xm7_1 ~ ")
    elif damage == "unknown":
        text += "onoise_total.q.xop.xq1_1 = 1e-9\n"
    elif damage == "total":
        text = contributions_text(total=2e-5)
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        noise.read_contributions(path)


def test_chopped_estimate_of_a_white_op_amp_is_its_white_noise():
    density = np.full(FREQUENCY.size, WHITE)
    devices = {"xop.xm1_1.m": {"": 1e-6, "1overf": 0.9e-6}}
    estimate = noise.chopped_band_noise(FREQUENCY, density, 1.05 * density, devices)
    assert estimate == pytest.approx(1.05 * WHITE * math.sqrt(20e3 - 20.0), rel=1e-3)


def sampled_text(core=8e-6, cmfb=1e-6, array=15e-6, bias=0.8e-6, total=None):
    whole = math.sqrt(core ** 2 + cmfb ** 2 + 2 * array ** 2 + bias ** 2)
    lines = [
        "inoise_total = 5.0e-04",
        f"onoise_total = {whole if total is None else total:.9e}",
        f"onoise_total.m.xop.xm11_1.msky130_fd_pr__nfet_01v8_lvt = {core:.9e}",
        f"onoise_total.m.xop.xm11_1.msky130_fd_pr__nfet_01v8_lvt.id = {0.99 * core:.9e}",
        f"onoise_total_r.xop.xr1_1.x0.rbody = {cmfb:.9e}",
        f"onoise_total_r.xop.xr1_1.x0.rbody_thermal = {cmfb:.9e}",
        f"onoise_total.m.xarray.x95.msky130_fd_pr__nfet_01v8 = {array:.9e}",
        f"onoise_total.m.xarray.x183.msky130_fd_pr__nfet_01v8 = {array:.9e}",
        f"onoise_total.m.xbias.xmb1.msky130_fd_pr__nfet_01v8 = {bias:.9e}",
    ]
    return "\n".join(lines) + "\n"


def write_bench_folder(folder, levels, sampled_levels):
    for state, (level, sampled) in enumerate(zip(levels, sampled_levels)):
        write_spectrum(folder / f"spectrum{state}.txt", FREQUENCY, np.full(FREQUENCY.size, level), gain=1.0)
        (folder / f"contributions{state}.txt").write_text(contributions_text())
        (folder / f"sampled{state}.txt").write_text(sampled_text(core=sampled, cmfb=0.0))


@pytest.mark.parametrize("levels", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_bench_judges_the_noisier_chopper_state(tmp_path, levels):
    write_bench_folder(tmp_path, levels, (8e-6, 8e-6))
    figures = dict(post.noise(tmp_path))
    chopped = 30e-9 * math.sqrt(20e3 - 20.0)
    assert figures["chopped_uv"] == pytest.approx(1e6 * chopped, rel=0.01)
    assert figures["noise_uv"] == pytest.approx(1e6 * math.hypot(chopped, noise.sampled_band_rms(8e-6, 0.5)),
                                                rel=0.01)
    assert figures["density_1k_nv"] == pytest.approx(30.0, rel=1e-3)


# noise sampled onto CF at the end of the transfer

def rc_sample_rms(resistance, capacitance, kelvin):
    """RMS of a resistor's white noise through an RC low-pass, integrated over the spectrum."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.geomspace(1.0, 1e6 * pole, 4000)
    density = np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (frequency / pole) ** 2))
    return noise.grid_rms(frequency, density)


def test_rc_noise_a_sample_is_kt_over_c_and_refers_to_the_band():
    # kT/C at 300 K and 1 pF is 4.142e-9 V2, 64.36 uV a sample. Spread to half the
    # clock, the band holds 19 980 / 1 411 200 of it, a factor 0.1190 in rms, and
    # the recursion's gain of 2 gives 64.36 x 0.1190 x 2 = 15.32 uV.
    per_sample = rc_sample_rms(1e3, 1e-12, 300.0)
    print(f"rc noise: {1e6 * per_sample:.3f} uV a sample")
    assert per_sample == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.sampled_band_rms(per_sample, 0.5) == pytest.approx(15.32e-6, rel=1e-3)

    # A pole of 0.25 gives a gain of 4/3, 10.21 uV
    assert noise.sampled_band_rms(per_sample, 0.25) == pytest.approx(10.21e-6, rel=1e-3)


@pytest.mark.parametrize("per_sample, pole", [(-1e-6, 0.5), (math.nan, 0.5), (1e-6, 1.0), (1e-6, -0.1)])
def test_a_wrong_per_sample_noise_or_pole_fails(per_sample, pole):
    with pytest.raises(measure.MeasurementError):
        noise.sampled_band_rms(per_sample, pole)


def test_sampled_noise_takes_the_op_amp_devices_only(tmp_path):
    path = tmp_path / "sampled.txt"
    path.write_text(sampled_text(core=8e-6, cmfb=1e-6))
    _, devices = noise.read_contributions(path)
    assert noise.sampled_rms(devices) == pytest.approx(math.hypot(8e-6, 1e-6), rel=1e-6)


@pytest.mark.parametrize("damage, message", [("missing", "cannot read"), ("garbled", "unparsed line"),
                                             ("no op-amp", "no op-amp device"), ("total", "add up to")])
def test_missing_or_garbled_sampled_contributions_fail(tmp_path, damage, message):
    write_bench_folder(tmp_path, (20e-9, 20e-9), (8e-6, 8e-6))
    path = tmp_path / "sampled1.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(sampled_text().replace("xarray.x95.msky130_fd_pr__nfet_01v8 = ", "xarray.x95 : "))
    elif damage == "no op-amp":
        text = sampled_text(core=0.0, cmfb=0.0)
        path.write_text("\n".join(line for line in text.splitlines() if "xop." not in line))
    else:
        path.write_text(sampled_text(total=40e-6))
    with pytest.raises(measure.MeasurementError, match=message):
        dict(post.noise(tmp_path))


@pytest.mark.parametrize("sampled_levels", [(6e-6, 12e-6), (12e-6, 6e-6)])
def test_bench_judges_the_larger_sampled_noise(tmp_path, sampled_levels):
    write_bench_folder(tmp_path, (20e-9, 20e-9), sampled_levels)
    figures = dict(post.noise(tmp_path))
    assert figures["sampled_per_sample_uv"] == pytest.approx(12.0, rel=1e-6)

    # 12 uV a sample is 12 x 0.1190 x 2 = 2.856 uV in band
    assert figures["sampled_uv"] == pytest.approx(2.856, rel=1e-3)
    assert figures["noise_uv"] == pytest.approx(math.hypot(figures["chopped_uv"], 2.856), rel=1e-3)


@pytest.mark.parametrize("device, chopped", [
    ("xop.xm7_2.msky130_fd_pr__nfet_01v8", True), ("xop.xm1_12.msky130_fd_pr__pfet_01v8_lvt", True),
    ("xop.xm5_1.msky130_fd_pr__nfet_01v8", False), ("xop.xm17_1.msky130_fd_pr__pfet_01v8_lvt", False),
    ("xarray.xm7_1.msky130_fd_pr__nfet_01v8", False), ("xop.xm7.msky130_fd_pr__nfet_01v8", False)])
def test_chopped_devices_are_found_by_their_fingers_names(device, chopped):
    assert noise.is_chopped(device) is chopped
