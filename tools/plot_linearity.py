"""Draws the datasheet's DNL and INL figure and the model sine's spectrum from a model bench's run folder."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def linearity_figure(folder, output, label):
    codes = model.read_codes(os.path.join(folder, "ramp.codes"), model.CODES * model.RAMP_STEPS)
    dnl, inl, _ = model.linearity(codes)
    inner = range(1, model.CODES - 1)
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(inner, dnl, linewidth=0.8)
    top.axhline(0.7, color="red", linewidth=0.5)
    top.axhline(-0.7, color="red", linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.grid(True, linewidth=0.3)
    bottom.plot(inner, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(True, linewidth=0.3)
    worst_dnl = max(abs(value) for value in dnl)
    worst_inl = max(abs(value) for value in inl)
    figure.suptitle(f"Model ramp, 16 steps a code: DNL {worst_dnl:.2f}, INL {worst_inl:.2f} LSB\n({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def spectrum_figure(folder, output, label):
    codes = model.read_codes(os.path.join(folder, "sine.codes"), model.SINE["count"])
    bits, sinad = model.enob(codes)
    samples = numpy.array(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power_db = 10 * numpy.log10(power / power.max() + 1e-30)
    bins = numpy.arange(len(power)) / model.SINE["count"]
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(bins, power_db, linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency / conversion rate")
    axes.set_ylabel("power (dB of the carrier)")
    axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Model sine, 4096 held samples, {model.SINE['cycles']} cycles: "
                    f"SINAD {sinad:.1f} dB, ENOB {bits:.2f}\n({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the model bench, holding ramp.codes and sine.codes")
    parser.add_argument("linearity", help="PNG of DNL and INL")
    parser.add_argument("spectrum", help="PNG of the sine's spectrum")
    parser.add_argument("--label", required=True, help="the run that made the codes, for the title")
    args = parser.parse_args()
    linearity_figure(args.folder, args.linearity, args.label)
    spectrum_figure(args.folder, args.spectrum, args.label)


if __name__ == "__main__":
    main()
