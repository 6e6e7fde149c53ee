"""Plot of the ramp-to-ramp offset over the mismatch samples, before and after calibration."""
import argparse
import csv
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROWS = {
    "ramp_offset_calibrated": ("after calibration (model)", "tab:blue", 0.5),
    "ramp_offset_uncalibrated": ("before calibration (transistors)", "tab:orange", 2.0),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    points = {row: [] for row in ROWS}
    with open(args.values, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] in ROWS:
                corner = line["where"].split()[0]
                numbers = re.findall(r"\d+", line["where"][len(corner):])
                sample = int(numbers[-1]) if numbers else 0
                points[line["row"]].append((corner, sample, float(line["value"])))
    if not points["ramp_offset_calibrated"]:
        raise SystemExit("plot_offsets: no ramp_offset_calibrated values in " + args.values)

    figure, axis = plt.subplots(figsize=(7, 3.4))
    for row, (label, colour, limit) in ROWS.items():
        xs = [CORNERS.index(corner) + (0.12 if row == "ramp_offset_uncalibrated" else -0.12)
              + 0.01 * (sample % 8) for corner, sample, _ in points[row] if corner in CORNERS]
        ys = [value for corner, _, value in points[row] if corner in CORNERS]
        axis.scatter(xs, ys, s=10, color=colour, label=label)
        axis.axhline(limit, color=colour, lw=0.7, ls="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_yscale("log")
    axis.set_ylabel("ramp-to-ramp offset (LSB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    if args.title:
        axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
