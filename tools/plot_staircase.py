"""Draws the staircase figure of the datasheet from a staircase run's table."""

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
    parser.add_argument("table", help="staircase.txt written by the staircase bench")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run that made the table, for the title")
    args = parser.parse_args()

    table = measure.read_table(args.table)
    rows, worst = measure.staircase(table, **measure.STAIRCASE)
    time = [value * 1e6 for value in measure.column(table, "time")]

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 5.2), dpi=100)
    top.plot(time, measure.column(table, "v(vin)"), linewidth=1)
    top.set_ylabel("VIN (V)")
    top.set_xlabel("time (us)")
    top.grid(True, linewidth=0.3)
    levels = [row[0] for row in rows]
    bottom.plot(levels, [row[1] - row[2] for row in rows], "o")
    bottom.set_ylim(-2.5, 2.5)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_xlabel("level k, ideal code 15k + 8")
    bottom.set_ylabel("code error (LSB)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(f"Staircase, worst error {worst} LSB ({args.label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
