"""Plot of the four ramp lines over a row and their error around a segment change."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spice_raw import read_raw

ROW_START_NS = 125.0          # first rising edge after reset in benches/channel.sp
COUNT_START = 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="channel.raw of a channel run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--vrefl", type=float, default=0.375)
    parser.add_argument("--vrefh", type=float, default=1.225)
    parser.add_argument("--tclk", type=float, default=50.0, help="ns")
    parser.add_argument("--change", type=int, default=160, help="segment start n for the zoom")
    args = parser.parse_args()

    vectors = read_raw(args.raw)
    time_ns = vectors["time"] * 1e9
    lsb = (args.vrefh - args.vrefl) / 1088
    lines = [vectors[f"line{i}"] for i in range(4)]

    # ideal staircase: level n holds from the rising edge that starts clock n + 8
    clock = np.floor((time_ns - ROW_START_NS) / args.tclk)
    level = np.clip(clock - COUNT_START, 0, 319)

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(10, 3.6))
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for index, line in enumerate(lines):
        whole.plot(time_ns / 1000, line, color=colours[index], lw=1, label=f"line {index}")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("line (V)")
    whole.legend(fontsize=8, loc="upper left")
    whole.grid(alpha=0.3)

    first = ROW_START_NS + (COUNT_START + args.change - 3) * args.tclk
    last = ROW_START_NS + (COUNT_START + args.change + 4) * args.tclk
    window = (time_ns >= first) & (time_ns <= last)
    for index, line in enumerate(lines):
        ideal = args.vrefl + (256 * index + level) * lsb
        error = (line - ideal) / lsb
        zoom.plot((time_ns[window] - ROW_START_NS) / args.tclk - COUNT_START, error[window],
                  color=colours[index], lw=1, label=f"line {index}")
    for edge in range(args.change - 3, args.change + 5):
        zoom.axvline(edge, color="grey", lw=0.4, alpha=0.5)
    zoom.axhspan(-0.5, 0.5, color="grey", alpha=0.12)
    zoom.set_xlabel(f"n (clocks after count start), segment change at n = {args.change}")
    zoom.set_ylabel("line minus ideal level (LSB)")
    zoom.set_ylim(-6, 6)
    zoom.grid(alpha=0.3)

    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
