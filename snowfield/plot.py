"""Plots for the README and datasheet from a bench's run folder."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from snowfield import post  # noqa: E402


def stream_plot(folder, output):
    record = post.stream_record(folder)
    time_us = 1e6 * record["instants"]
    lsb = 2 * (record["refp"] - record["refn"]) / 15
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1.2])
    top.step(time_us, 1e3 * record["ideal"], where="post", label="ideal DCT response", color="0.6", linewidth=2)
    top.plot(time_us, 1e3 * record["measured"], ".", markersize=3, label="transistors, end of hold", color="C0")
    top.set_ylabel("differential output (mV)")
    top.legend(loc="best", fontsize=8)
    bottom.plot(time_us, (record["measured"] - record["ideal"]) / lsb, ".", markersize=3, color="C3")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("time (us)")
    top.set_title("Modulator record, 1 kHz at -3 dBFS, tt (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["stream"])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    stream_plot(args.folder, args.output)


if __name__ == "__main__":
    main()
