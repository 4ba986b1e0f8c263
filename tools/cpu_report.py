"""Time of each ngspice run and command bench under a signoff folder, summed by bench and corner.

A deck's run.log has the line that rusage prints, and a command bench prints a line of the same form
for the CPU time of everything it started.
"""

import argparse
import os
import re
import sys

# this ngspice build lacks getrusage, so 'rusage totalcputime' prints its elapsed time
TIME = re.compile(r"^Total (CPU|elapsed) time \(seconds\) = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


class ReportError(Exception):
    pass


def run_time(log):
    """Seconds and kind (CPU or elapsed) from one run's log; the last line counts, as each is a running total."""
    if not os.path.isfile(log):
        raise ReportError(f"no log at {log}")
    with open(log, errors="replace") as handle:
        found = TIME.findall(handle.read())
    if not found:
        raise ReportError(f"{log} has no line 'Total CPU time' or 'Total elapsed time'")
    kind, text = found[-1]
    try:
        seconds = float(text)
    except ValueError:
        raise ReportError(f"{log}: {text!r} is no number") from None
    if not seconds >= 0:
        raise ReportError(f"{log}: {text!r} is no time")
    return seconds, kind


def where(folder, top):
    """(fault or '', bench, corner, sample or None) of a run folder .../spec/BENCH/POINT."""
    parts = os.path.relpath(folder, top).split(os.sep)
    if len(parts) < 3 or parts[-3] != "spec":
        raise ReportError(f"{folder} is no run folder spec/BENCH/POINT")
    fault = parts[parts.index("faults") + 1] if "faults" in parts else ""
    point = parts[-1]
    corner = SAMPLE.sub("", point)
    return fault, parts[-2], corner, point != corner


def collect(top):
    """{(fault, bench, corner): [runs, seconds]} and the kinds seen, for every deck and command run under top."""
    totals, kinds = {}, set()
    commands = []
    for folder, _, files in sorted(os.walk(top)):
        if any(folder.startswith(command + os.sep) for command in commands):
            continue
        if "command.log" in files:
            commands.append(folder)
            log = "command.log"
        elif "run.sp" in files:
            log = "run.log"
        else:
            continue
        seconds, kind = run_time(os.path.join(folder, log))
        fault, bench, corner, _ = where(folder, top)
        entry = totals.setdefault((fault, bench, corner), [0, 0.0])
        entry[0] += 1
        entry[1] += seconds
        kinds.add(kind)
    if not totals:
        raise ReportError(f"no ngspice run under {top}")
    return totals, kinds


def table(totals):
    lines = [f"{'run':<24} {'bench':<12} {'corner':<10} {'runs':>5} {'minutes':>8}"]
    for (fault, bench, corner), (runs, seconds) in sorted(totals.items()):
        lines.append(f"{fault or 'check':<24} {bench:<12} {corner:<10} {runs:>5} {seconds / 60:>8.1f}")
    runs = sum(entry[0] for entry in totals.values())
    seconds = sum(entry[1] for entry in totals.values())
    lines.append(f"{'all':<24} {'':<12} {'':<10} {runs:>5} {seconds / 60:>8.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff")
    args = parser.parse_args(argv)
    try:
        totals, kinds = collect(args.folder)
    except ReportError as error:
        print(f"error: {error}")
        return 1
    print(f"ngspice time of each bench ({' and '.join(sorted(kinds))} time as ngspice reports it)")
    print("\n".join(table(totals)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
