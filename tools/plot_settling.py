"""Draws the datasheet's settling figure from a step bench's table: stage 1 released from a forced decision."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="step.txt written by the step bench")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run that made the table, for the title")
    args = parser.parse_args()

    table = measure.read_table(args.table)
    time = measure.column(table, "time")
    flip = measure.first_crossing(time, measure.column(table, "v(fz1)"), measure.supply_half(table), "fall",
                                  after=500e-9, what="v(fz1)")
    settle, step = measure.settling(table, "v(r1)", flip, 1e-3)
    final = measure.column(table, "v(r1)")[-1]
    shown = [(t - flip) * 1e9 for t in time if t >= flip - 20e-9]
    first = len(time) - len(shown)
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(shown, measure.column(table, "v(r1)")[first:], linewidth=1, label="stage 1 output")
    top.plot(shown, measure.column(table, "v(r2)")[first:], linewidth=1, label="stage 2 output")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.plot(shown, [(v - final) * 1e3 for v in measure.column(table, "v(r1)")[first:]], linewidth=1)
    bottom.axhline(1, color="red", linewidth=0.5)
    bottom.axhline(-1, color="red", linewidth=0.5)
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("stage 1 error (mV)")
    bottom.set_xlabel("time after the release (ns)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(f"Forced decision released, {step * 1e3:.0f} mV step, within 1 mV after {settle * 1e9:.1f} ns\n"
                    f"({args.label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
