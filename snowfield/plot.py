"""Plots for the README and datasheet from a bench's run folder."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from snowfield import blocks, measure, noise, post, spectrum, stimulus, stream, waves  # noqa: E402

FULL_SCALE = 0.8


def corner_of(folder):
    """Corner of a run folder, the last part of signoff's path (.../stream/tt)."""
    return pathlib.Path(folder).resolve().name


def stream_plot(folder, output, record=stimulus.STREAM_FILE):
    run = post.stream_record(folder)
    time_us = 1e6 * run["instants"]
    lsb = 2 * (run["refp"] - run["refn"]) / 15
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1.2])
    top.step(time_us, 1e3 * run["ideal"], where="post", label="ideal DCT response", color="0.6", linewidth=2)
    top.plot(time_us, 1e3 * run["measured"], ".", markersize=3, label="transistors, end of hold", color="C0")
    top.set_ylabel("differential output (mV)")
    top.legend(loc="best", fontsize=8)
    bottom.plot(time_us, (run["measured"] - run["ideal"]) / lsb, ".", markersize=3, color="C3")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Modulator record, {stimulus.stream_title(record)}, {corner_of(folder)} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def noise_plot(folder, before, output, source="extracted array and op-amp"):
    """Input-referred density of the chopped op-amp and its estimate in band, with the first cut's where given."""
    figure, axis = plt.subplots(figsize=(7, 4.2))
    if before is not None:
        frequency, density, _ = noise.read_spectrum(before)
        axis.loglog(frequency, 1e9 * density, color="0.6", linewidth=2, label="first cut, static")
    frequency, density, _ = noise.read_spectrum(pathlib.Path(folder) / "spectrum0.txt")
    axis.loglog(frequency, 1e9 * density, color="C0", label="chopped op-amp, static state")
    band = np.geomspace(noise.BAND[0], noise.BAND[1], 200)
    chopped = noise.chopped_density(frequency, density, noise.CHOP_HZ, band)
    axis.loglog(band, 1e9 * chopped, color="C3", linewidth=2, label="chopped op-amp, estimate in band")
    axis.axvline(noise.CHOP_HZ, color="0.8", linestyle=":", linewidth=1)
    axis.axvspan(*noise.BAND, color="0.95")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Op-amp noise in the transfer phase, {corner_of(folder)} ({source}, .noise)", fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, which="major", color="0.9")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def spectrum_plot(folder, output):
    """Spectrum of the model's -3 dBFS tone, in dBFS a bin, with its SNDR."""
    lines = (pathlib.Path(folder) / "tone_m3dbfs" / "output.txt").read_text().split()
    record = measure.finite_array([float(line) for line in lines], "model output")[stream.MODEL_WARM_UP:]
    power = spectrum.power_spectrum(record)
    frequency = np.arange(power.size) * spectrum.CLOCK_HZ / record.size
    sndr = spectrum.sndr_db(record, stream.MODEL_TONE_HZ)
    figure, axis = plt.subplots(figsize=(7, 4.2))
    shown = frequency > 0
    axis.semilogx(frequency[shown], 10 * np.log10(power[shown] / (FULL_SCALE ** 2 / 2) + 1e-30), color="C0",
                  linewidth=0.6)
    axis.axvspan(*spectrum.BAND_HZ, color="0.93")
    axis.set_ylim(-180, 5)
    axis.set_xlim(frequency[1], spectrum.CLOCK_HZ / 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power a bin (dBFS)")
    axis.text(0.02, 0.95, f"in-band SNDR {sndr:.1f} dB, {record.size} cycles, Hann window",
              transform=axis.transAxes, fontsize=8, va="top")
    axis.set_title(f"Output of the 1 kHz tone at -3 dBFS, {corner_of(folder)} (model)", fontsize=10)
    axis.grid(True, which="major", color="0.9")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def inl_plot(folder, output):
    """Distance of each code's held level from the least-squares line."""
    levels, _, _ = post.code_levels(pathlib.Path(folder) / "codes.txt")
    inl, _, _ = measure.inl_per_code(levels)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(np.arange(inl.size), inl, "o-", color="C0", markersize=4)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xticks(np.arange(inl.size))
    axis.set_xlabel("code (selected elements)")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"Settled level against the least-squares line, {corner_of(folder)} "
                   "(transistors, extracted array and op-amp)", fontsize=10)
    axis.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def step_plot(folder, output):
    """Differential output over the full-scale step from code 0 to code 15, and its distance from the final value."""
    folder = pathlib.Path(folder)
    table = measure.read_table(folder / "settle.txt", waves.WAVES)
    schedule = stimulus.settle_schedule()
    cycle, stretched = schedule.steps[0]
    if stretched:
        raise measure.MeasurementError("the settle schedule does not start with a normal step")
    begin, end = schedule.start[cycle + 1], schedule.held_after(cycle)
    final, _ = waves.outputs(table, [schedule.transfer_end(schedule.steps[2][0])])
    start, _ = waves.outputs(table, [schedule.held_after(cycle - 1)])
    inside = (table["time"] >= begin) & (table["time"] <= end)
    time_ns = 1e9 * (table["time"][inside] - begin)
    differential = table["v(outp)"][inside] - table["v(outn)"][inside]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True, height_ratios=[2, 1.3])
    top.plot(time_ns, differential, color="C0")
    top.set_ylabel("differential output (V)")
    error = 100 * np.abs(differential - final[0]) / abs(final[0] - start[0])
    bottom.semilogy(time_ns, np.maximum(error, 1e-4), color="C3")
    bottom.axhline(0.1, color="0.5", linestyle="--", linewidth=0.8)
    for axis in (top, bottom):
        for edge in (schedule.rise(cycle + 1), schedule.end(cycle + 1)):
            axis.axvline(1e9 * (edge - begin), color="0.8", linestyle=":", linewidth=1)
    bottom.set_ylabel("from final (% of step)")
    bottom.set_xlabel("time from the start of the converting cycle (ns), transfer phase between the dotted lines")
    top.set_title(f"Full-scale step, code 0 to 15, {corner_of(folder)} (transistors, extracted array and op-amp)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def gain_plot(folder, output):
    """Op-amp DC gain over the differential output in each chopper state, from the model bench's block run."""
    values = blocks.read_figures(pathlib.Path(folder) / "opamp.log", blocks.gain_names())
    levels = [float(level) for level in blocks.GAIN_LEVELS]
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for state, label in zip(blocks.CHOPPER_STATES, ("straight", "crossed")):
        gains = [values[f"gain_{state}_at_{level}"] for level in blocks.GAIN_LEVELS]
        axis.plot(levels, gains, "o-", markersize=3, label=f"chopper {label}")
    axis.axhline(66, color="0.5", linestyle="--", linewidth=0.8, label="opamp_gain limit")
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("DC gain (dB)")
    axis.legend(loc="lower center", fontsize=8)
    axis.set_title(f"Op-amp DC gain over the swing, {corner_of(folder)} (extracted op-amp and array)",
                   fontsize=10)
    axis.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


DATASHEET_PLOTS = ("spectrum", "inl", "step", "gain", "noise")


def datasheet_plots(run, corner, folder):
    """The datasheet's curves from one sign-off run's folders (run/spec/BENCH/CORNER)."""
    benches = pathlib.Path(run) / "spec"
    folder = pathlib.Path(folder)
    spectrum_plot(benches / "model" / corner, folder / "datasheet_spectrum.png")
    inl_plot(benches / "codes" / corner, folder / "datasheet_inl.png")
    step_plot(benches / "settle" / corner, folder / "datasheet_step.png")
    gain_plot(benches / "model" / corner, folder / "datasheet_gain.png")
    noise_plot(benches / "noise" / corner, None, folder / "datasheet_noise.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["stream", "noise", "datasheet"])
    parser.add_argument("folder", type=pathlib.Path, help="a bench's run folder, or for datasheet a sign-off run")
    parser.add_argument("output", type=pathlib.Path, help="the PNG, or for datasheet the folder of the PNGs")
    parser.add_argument("--before", type=pathlib.Path, help="first-cut spectrum for the noise plot")
    parser.add_argument("--corner", default="tt", help="corner of the datasheet's curves")
    args = parser.parse_args()
    if args.kind == "stream":
        stream_plot(args.folder, args.output)
    elif args.kind == "noise":
        if args.before is None:
            parser.error("the noise plot needs --before")
        noise_plot(args.folder, args.before, args.output)
    else:
        datasheet_plots(args.folder, args.corner, args.output)


if __name__ == "__main__":
    main()
