"""Plots for the README and datasheet from a bench's run folder."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from snowfield import noise, post, stimulus  # noqa: E402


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


def noise_plot(folder, before, output):
    """Input-referred density of the first cut and of the chopped op-amp, with the chopped estimate in band."""
    figure, axis = plt.subplots(figsize=(7, 4.2))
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
    axis.set_title(f"Op-amp noise in the transfer phase, {corner_of(folder)} (schematic, .noise)", fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, which="major", color="0.9")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["stream", "noise"])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--before", type=pathlib.Path, help="first-cut spectrum for the noise plot")
    args = parser.parse_args()
    if args.kind == "stream":
        stream_plot(args.folder, args.output)
    else:
        if args.before is None:
            parser.error("the noise plot needs --before")
        noise_plot(args.folder, args.before, args.output)


if __name__ == "__main__":
    main()
