"""Plot of INL and DNL of the corrected and 10-bit codes from a model run."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model_figures import linearity_curves, read_results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", help="results file of a model run with a calibration")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    conversions, corrections, wholes = read_results(args.results)
    levels = [conversion[0] for conversion in conversions]
    ramps = [conversion[5] for conversion in conversions]
    corrected = linearity_curves(levels, [conversion[2] for conversion in conversions], ramps, 8)
    whole = linearity_curves(levels, [conversion[3] for conversion in conversions], ramps, 1)

    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(9, 5), sharex=True)
    inl_axis.plot(corrected[0], corrected[1], lw=0.8, label="corrected (10.3)")
    inl_axis.plot(whole[0], whole[1], lw=0.8, alpha=0.7, label="10-bit")
    dnl_axis.plot(corrected[0][1:], corrected[2], lw=0.8, label="corrected (10.3)")
    dnl_axis.plot(whole[0][1:], whole[2], lw=0.8, alpha=0.7, label="10-bit")
    for seam in (256, 512, 768):
        for axis in (inl_axis, dnl_axis):
            axis.axvline(seam, color="grey", lw=0.5, ls="--")
    inl_axis.axhspan(-1, 1, color="grey", alpha=0.08)
    dnl_axis.axhline(-0.9, color="tab:red", lw=0.6)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("output code")
    inl_axis.legend(fontsize=8, loc="upper right")
    correction_text = ", ".join(f"c({ramp}) = {corrections[ramp] / 8:+.3f}" for ramp in (1, 2, 3))
    whole_text = ", ".join(f"k({ramp}) = {wholes[ramp]:+d}" for ramp in (1, 2, 3))
    inl_axis.set_title(f"{args.title}\n{correction_text} LSB; {whole_text}", fontsize=9)
    for axis in (inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
