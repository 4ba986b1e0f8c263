"""Writes the real-number model's parameter file from a transient of the blocks and a noise run of stage 1 at the
bench's corner."""

import math
import os
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import wire_loads  # noqa: E402

DECK = os.path.join(ROOT, "benches", "characterise.sp")
EOC_DECK = os.path.join(ROOT, "benches", "characterise_eoc.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
NOISE_RUN_DECK = "noise_run.sp"
NOISE_WIRES = "noise_wires.sp"
NOISE_TABLE = "noise.txt"
NOISE_TOTALS = "noise_totals.txt"
NOISE_LOG = "noise.log"
RUN_DECK = "characterise_run.sp"
EOC_RUN_DECK = "characterise_eoc_run.sp"
WIRES = "characterise_wires.sp"
EOC_WIRES = "characterise_eoc_wires.sp"
TABLE = "characterise.txt"
EOC_TABLE = "characterise_eoc.txt"
LOG = "characterise.log"

# schematic cells in each deck that get the chain's estimated wire loads, and whether their own nets do
WIRED = (("xstage2", "dawpa_stage", True), ("xflash", "dawpa_flash", False))
EOC_WIRED = (("xeoc", "dawpa_eoc", False),)
NOISE_WIRED = (("xstage2", "dawpa_stage", True),)

# the timelines of the decks' sources
STOP = 5845e-9
EOC_STOP = 700e-9
SOC = 300e-9
HOLDS = ((0.31, 1000e-9), (0.49, 1200e-9), (0.58, 1400e-9), (0.65, 1600e-9), (0.74, 1800e-9),
         (0.89, 2000e-9), (0.61, 2200e-9), (0.41, 2400e-9))
SEGMENTS = (("m", 0.31, 0.49, 0.9), ("z", 0.58, 0.65, 0.6), ("p", 0.74, 0.89, 0.3))
RAMP_UP = (2400e-9, 4125e-9)
RAMP_DOWN = (4125e-9, 5845e-9)

STAGES = (
    (1, {"vin": "v(vin)", "out": "v(r1)", "dac": "dac1", "h": "v(h1)", "l": "v(l1)"}),
    (2, {"vin": "v(vin2)", "out": "v(r2)", "dac": "dac2", "h": "v(h2)", "l": "v(l2)"}),
)
STAGE_THRESHOLDS = (("h", 0.675), ("l", 0.525))
FLASH = (("1", "v(q1)", 0.45), ("2", "v(q2)", 0.6), ("3", "v(q3)", 0.75))
LEVELS = (("vcm", "v(vcm)", 0.6), ("t450", "v(t450)", 0.45), ("t525", "v(t525)", 0.525),
          ("t600", "v(t600)", 0.6), ("t675", "v(t675)", 0.675), ("t750", "v(t750)", 0.75))
FREEZES = (("eoc_fz1", "v(fz1)"), ("eoc_fz2", "v(fz2)"), ("eoc_fz3", "v(fz3)"), ("eoc_fz4", "v(fz4)"),
           ("eoc_fz5", "v(fz5)"), ("eoc_fz6", "v(fz6)"), ("eoc_fzq", "v(fzq)"), ("eoc_eoc", "v(eoc)"))

# the model's settling: the tail of each step from 10 mV to 1 mV off its held end, median of the steps
TAIL_UPPER = 10e-3
TAIL_LOWER = 1e-3
TAIL_POINTS = 50

# input-referred noise: stage 1's output noise over the band, divided by its low-frequency gain
NOISE_BAND = (1e3, 10e9)
NOISE_OUTPUT = (0.56, 0.03)
RESISTOR_SHARE_MIN = 0.1

# comparator delay: steps that end at least this far past a trip point, slowest of them
OVERDRIVE = 10e-3

# sanity ranges
LEVEL_SPAN = 0.01
GAIN_RANGE = (1.8, 2.2)
DAC_SPAN = 0.05
OFFSET_SPAN = 0.05
TRIP_SPAN = 0.075
DELAY_MAX = 100.0
TAU_MAX = 100.0
EOC_MAX = 500.0
RELEASE_MAX = 100.0


class CharacteriseError(Exception):
    pass


def segment(table, nets, low, high, vcm):
    """Gain magnitude, dac level and offset of one segment from two held levels.

    The offset makes out = vcm - gain (vin - vcm) - gain / 2 (dac - vcm) + offset hold at the mean of the two.
    """
    vin = [measure.held(table, HOLDS, level, nets["vin"]) for level in (low, high)]
    out = [measure.held(table, HOLDS, level, nets["out"]) for level in (low, high)]
    dac = sum(measure.held(table, HOLDS, level, nets["dac"]) for level in (low, high)) / 2
    if vin[1] == vin[0]:
        raise CharacteriseError("the two levels of a segment are equal at the stage input")
    gain = -(out[1] - out[0]) / (vin[1] - vin[0])
    offsets = [o - vcm + gain * (v - vcm) + gain / 2 * (dac - vcm) for v, o in zip(vin, out)]
    return gain, dac, sum(offsets) / 2


def tail(time, values, start, stop, upper=TAIL_UPPER, lower=TAIL_LOWER, points=TAIL_POINTS):
    """Log of the settling envelope, the largest error from each time on against the value at stop, at
    evenly spaced times from its fall through upper to its fall through lower, as (time after the first, log).

    The envelope rather than the error is taken, so an overshoot or a ring does not break the fit.
    """
    final = measure.value_at(time, values, stop)
    samples = [(t, abs(v - final)) for t, v in zip(time, values) if start <= t <= stop]
    if len(samples) < 2:
        raise CharacteriseError(f"no samples between {start:g} and {stop:g} s")
    envelope = [0.0] * len(samples)
    running = 0.0
    for index in range(len(samples) - 1, -1, -1):
        running = max(running, samples[index][1])
        envelope[index] = running
    if envelope[0] < upper:
        raise CharacteriseError(f"the step at {start:g} s moves the output by less than {upper:g} V")

    def fall(level):
        for index in range(len(samples) - 1):
            if envelope[index] >= level > envelope[index + 1]:
                (ta, ea), (tb, eb) = samples[index], samples[index + 1]
                return ta + (tb - ta) * (ea - level) / (ea - eb)
        raise CharacteriseError(f"the output never settles within {level:g} V after {start:g} s")

    def envelope_at(at):
        later = [envelope[index] for index, (t, _) in enumerate(samples) if t > at]
        return max([abs(measure.value_at(time, values, at) - final)] + later[:1])

    begin, end = fall(upper), fall(lower)
    if end >= samples[-1][0] - 0.25 * (samples[-1][0] - start):
        raise CharacteriseError(f"the output is not settled over the last quarter of the step at {start:g} s")
    found = []
    for number in range(points + 1):
        at = begin + (end - begin) * number / points
        found.append((at - begin, math.log(envelope_at(at))))
    return found


def tail_tau(time, values, start, stop):
    """Time constant of a straight line fitted to the log of one step's settling envelope."""
    points = tail(time, values, start, stop)
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    if slope >= 0:
        raise CharacteriseError(f"the tail after {start:g} s does not decay")
    return -1 / slope


def settling_tau(time, values, steps):
    """Median over the steps (start, hold end, levels) of each tail's time constant.

    The tails are not exponential: an overshoot after the input step or the dac flip, then a slow part of
    a few mV. The slowest tail would make a chain of first-order stages settle far slower than the
    transistors do, so the median stands for the stage.
    """
    return statistics.median(tail_tau(time, values, start, stop - 2e-9) for start, stop, _, _ in steps)


def integrated_noise(frequency, density, band=NOISE_BAND):
    """Rms of a noise density (per root hertz) over the band, trapezoids in the density's square."""
    low, high = band
    if len(frequency) < 2 or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise CharacteriseError(f"the noise table does not cover {low:g} to {high:g} Hz")
    total = 0.0
    for index in range(1, len(frequency)):
        a, b = max(frequency[index - 1], low), min(frequency[index], high)
        if b > a:
            da, db = (measure.value_at(frequency, density, at) for at in (a, b))
            total += (b - a) * (da * da + db * db) / 2
    if total <= 0:
        raise CharacteriseError("the noise integrates to zero")
    return math.sqrt(total)


def input_noise(table, band=NOISE_BAND):
    """Output noise over the band referred to the input by the gain at the lowest frequency, and that gain."""
    frequency = measure.column(table, "frequency")
    output = measure.column(table, "onoise_spectrum")
    referred = measure.column(table, "inoise_spectrum")
    if referred[0] <= 0:
        raise CharacteriseError("the input-referred noise density is zero at the lowest frequency")
    gain = output[0] / referred[0]
    check("noise gain", gain, *GAIN_RANGE)
    return integrated_noise(frequency, output, band) / gain, gain


def noise_totals(path):
    """Output noise of every resistor part and the total, in V rms, from ngspice's print of the noise totals.

    Each rppd's noise is the sum of its parts (body thermal and 1/f, end resistances), whose names have a
    space or end in a kind; its own total line carries another value in this ngspice, so it is left out.
    """
    if not os.path.isfile(path):
        raise CharacteriseError(f"no noise totals at {path}")
    total, resistors = None, 0.0
    with open(path) as handle:
        for line in handle:
            name, separator, value = line.strip().rpartition(" = ")
            if not separator or not name.startswith("onoise_total"):
                continue
            try:
                number = float(value)
            except ValueError:
                raise CharacteriseError(f"{path}: {value!r} is no number") from None
            if name == "onoise_total":
                total = number
            elif ".nr1_" in name:
                resistors += number * number
    if total is None:
        raise CharacteriseError(f"{path} has no onoise_total")
    return math.sqrt(resistors), total


def operating_output(log_path, expected=NOISE_OUTPUT):
    """Stage 1's output at the noise run's operating point, which must be the d = 0 level."""
    with open(log_path, errors="replace") as handle:
        found = [line.split("=", 1)[1] for line in handle if line.startswith("output_v =")]
    if len(found) != 1:
        raise CharacteriseError(f"{log_path} gives {len(found)} operating points of stage 1, not one")
    value = float(found[0])
    check("noise operating point", value, expected[0] - expected[1], expected[0] + expected[1])
    return value


def step_starts():
    """Start and hold end of every step between held levels."""
    return [(HOLDS[index - 1][1], HOLDS[index][1], HOLDS[index - 1][0], HOLDS[index][0])
            for index in range(1, len(HOLDS))]


def trip_point(table, vin, bit, window, edge):
    """Input at the bit's first crossing of the logic threshold inside a ramp window."""
    half = measure.supply_half(table)
    time = measure.column(table, "time")
    start, stop = window
    at = measure.first_crossing(time, measure.column(table, bit), half, edge, after=start, what=bit)
    if at > stop:
        raise CharacteriseError(f"{bit} does not {edge} during the ramp from {start:g} to {stop:g} s")
    return measure.value_at(time, measure.column(table, vin), at)


def delays(table, vin, bit, trip_up, trip_down, steps, overdrive=OVERDRIVE):
    """Delay from the input crossing a trip point to the bit crossing the logic threshold, for every step
    that starts on the other side of the trip point and ends at least overdrive past it."""
    half = measure.supply_half(table)
    time = measure.column(table, "time")
    found = []
    for start, stop, before, after in steps:
        if before < trip_up and after >= trip_up + overdrive:
            edge, trip = "rise", trip_up
        elif before > trip_down and after <= trip_down - overdrive:
            edge, trip = "fall", trip_down
        else:
            continue
        crossed = measure.first_crossing(time, measure.column(table, vin), trip, edge, after=start, what=vin)
        switched = measure.first_crossing(time, measure.column(table, bit), half, edge, after=start, what=bit)
        if crossed > stop or switched > stop:
            raise CharacteriseError(f"{bit} does not {edge} within the step at {start:g} s")
        found.append(switched - crossed)
    return found


def slowest_delay(table, vin, comparators, steps, overdrive=OVERDRIVE):
    """Largest delay over the comparators (bit, rising trip, falling trip) and the steps that cross them."""
    found = []
    for bit, trip_up, trip_down in comparators:
        found += delays(table, vin, bit, trip_up, trip_down, steps, overdrive)
    if not found:
        raise CharacteriseError(f"no step crosses a trip point of {vin} by {overdrive:g} V")
    return max(found)


def events(table, start):
    """Times from the SOC rise to BUSY, each freeze and EOC rising, and from EOC rising to BUSY falling, in s."""
    half = measure.supply_half(table)
    time = measure.column(table, "time")
    soc = measure.first_crossing(time, measure.column(table, "v(soc)"), half, "rise", after=start, what="soc")
    times = {"eoc_busy": measure.first_crossing(time, measure.column(table, "v(busy)"), half, "rise", after=soc,
                                                what="busy") - soc}
    for name, net in FREEZES:
        times[name] = measure.first_crossing(time, measure.column(table, net), half, "rise", after=soc,
                                             what=net) - soc
    eoc = soc + times["eoc_eoc"]
    times["eoc_release"] = measure.first_crossing(time, measure.column(table, "v(busy)"), half, "fall", after=eoc,
                                                  what="busy") - eoc
    return times


def check(name, value, low, high):
    if not (low <= value <= high):
        raise CharacteriseError(f"{name} = {value:.6g} lies outside {low:g} to {high:g}")


def parameters(table, eoc_table):
    """Every parameter of the model's contract, volts and nanoseconds."""
    params = {}
    for name, net, nominal in LEVELS:
        value = sum(measure.held(table, HOLDS, level, net) for level, _ in HOLDS) / len(HOLDS)
        check(name, value, nominal - LEVEL_SPAN, nominal + LEVEL_SPAN)
        params[name] = value
    vcm = params["vcm"]
    time = measure.column(table, "time")
    steps = step_starts()

    for number, nets in STAGES:
        prefix = f"s{number}_"
        for label, low, high, nominal in SEGMENTS:
            gain, dac, offset = segment(table, nets, low, high, vcm)
            check(f"{prefix}gain_{label}", gain, *GAIN_RANGE)
            check(f"{prefix}dac_{label}", dac, nominal - DAC_SPAN, nominal + DAC_SPAN)
            check(f"{prefix}offset_{label}", offset, -OFFSET_SPAN, OFFSET_SPAN)
            params[f"{prefix}gain_{label}"] = gain
            params[f"{prefix}dac_{label}"] = dac
            params[f"{prefix}offset_{label}"] = offset
        comparators = []
        for bit, threshold in STAGE_THRESHOLDS:
            up = trip_point(table, nets["vin"], nets[bit], RAMP_UP, "rise")
            down = trip_point(table, nets["vin"], nets[bit], RAMP_DOWN, "fall")
            for edge, value in (("up", up), ("down", down)):
                check(f"{prefix}trip_{bit}_{edge}", value, threshold - TRIP_SPAN, threshold + TRIP_SPAN)
                params[f"{prefix}trip_{bit}_{edge}"] = value
            comparators.append((nets[bit], up, down))
        params[f"{prefix}delay"] = slowest_delay(table, nets["vin"], comparators, steps) * 1e9
        check(f"{prefix}delay", params[f"{prefix}delay"], 0, DELAY_MAX)
        params[f"{prefix}tau"] = settling_tau(time, measure.column(table, nets["out"]), steps) * 1e9
        check(f"{prefix}tau", params[f"{prefix}tau"], 0, TAU_MAX)

    comparators = []
    for index, bit, threshold in FLASH:
        up = trip_point(table, "v(vin)", bit, RAMP_UP, "rise")
        down = trip_point(table, "v(vin)", bit, RAMP_DOWN, "fall")
        for edge, value in (("up", up), ("down", down)):
            check(f"flash_trip{index}_{edge}", value, threshold - TRIP_SPAN, threshold + TRIP_SPAN)
            params[f"flash_trip{index}_{edge}"] = value
        comparators.append((bit, up, down))
    params["flash_delay"] = slowest_delay(table, "v(vin)", comparators, steps) * 1e9
    check("flash_delay", params["flash_delay"], 0, DELAY_MAX)

    times = events(eoc_table, SOC - 10e-9)
    previous = 0.0
    for name in ["eoc_busy"] + [name for name, _ in FREEZES]:
        value = times[name] * 1e9
        check(name, value, previous, EOC_MAX)
        params[name] = previous = value
    params["eoc_release"] = times["eoc_release"] * 1e9
    check("eoc_release", params["eoc_release"], 0, RELEASE_MAX)

    return params


ORDER = (["vcm", "t450", "t525", "t600", "t675", "t750"]
         + [f"s{k}_{what}_{label}" for k in (1, 2) for what in ("gain", "dac", "offset") for label in "mzp"]
         + [f"s{k}_trip_{bit}_{edge}" for k in (1, 2) for bit in "hl" for edge in ("up", "down")]
         + [f"s{k}_{what}" for k in (1, 2) for what in ("delay", "tau")]
         + [f"flash_trip{index}_{edge}" for index in "123" for edge in ("up", "down")]
         + ["flash_delay", "eoc_busy"] + [name for name, _ in FREEZES] + ["eoc_release", "noise_rms"])


def format_parameters(params, notes=None):
    """One line a parameter in the model's order, each note as a comment line just before its parameter."""
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise CharacteriseError(f"no value for {', '.join(missing)}")
    lines = []
    for name in ORDER:
        value = params[name]
        if not math.isfinite(value):
            raise CharacteriseError(f"{name} is not a number")
        if notes and name in notes:
            lines.append(f"# {name}: {notes[name]}")
        lines.append(f"{name} = {value:.6f}")
    return "\n".join(lines) + "\n"


def stage1_dac(netlist):
    """Stage 1's dac node: flattened in the extracted netlist, hierarchical in the schematic."""
    with open(netlist) as handle:
        text = handle.read()
    return "xstage1.xstage_dac" if "xstage_dac" in text else "xstage1.xstage.dac"


def write_wires(path, wired_cells):
    cells = wire_loads.read_cells(os.path.join(ROOT, "circuits"))
    names = []
    for instance, cell, wired in wired_cells:
        if cell not in cells:
            raise CharacteriseError(f"no subcircuit {cell} in the circuits")
        names += wire_loads.loads(cells, cell, instance + ".", wired)
    lines = ["* generated by benches/characterise.py from the circuit files"]
    lines += [f"cwire_{name.replace('.', '_')} {name} 0 {wire_loads.LOAD}" for name in names]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(folder, header, netlist):
    for deck, run_deck, wires, wired in ((DECK, RUN_DECK, WIRES, WIRED), (EOC_DECK, EOC_RUN_DECK, EOC_WIRES, EOC_WIRED),
                                         (NOISE_DECK, NOISE_RUN_DECK, NOISE_WIRES, NOISE_WIRED)):
        with open(deck) as handle:
            title, body = handle.read().split("\n", 1)
        body = body.replace("xstage1.xstage_dac", stage1_dac(netlist))
        write_wires(os.path.join(folder, wires), wired)
        with open(os.path.join(folder, run_deck), "w") as handle:
            handle.write(f"{title}\n.include {header}\n.include {netlist}\n.include {wires}\n{body}")


def run_ngspice(folder, deck, log_name):
    """Runs ngspice on one deck in the folder; an exit code or an error in its log fails."""
    with open(os.path.join(folder, log_name), "w") as log:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    with open(os.path.join(folder, log_name), errors="replace") as handle:
        text = handle.read()
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code}, see {log_name}")
    for sign in ("Timestep too small", "simulation(s) aborted", "Error"):
        if sign in text:
            raise CharacteriseError(f"ngspice reports '{sign}', see {log_name}")


def simulate(folder):
    """Runs ngspice in the folder on the decks; a run that stops early or reports an error fails."""
    run_ngspice(folder, RUN_DECK, LOG)
    tables = []
    for name, stop in ((TABLE, STOP), (EOC_TABLE, EOC_STOP)):
        table = measure.read_table(os.path.join(folder, name))
        end = measure.column(table, "time")[-1]
        if end < stop * (1 - 1e-6):
            raise CharacteriseError(f"the transient of {name} stopped at {end:g} s, not {stop:g} s")
        tables.append(table)
    return tables


def noise(folder, band=NOISE_BAND):
    """Input-referred noise from the noise run, with its note for the parameter file.

    The run fails where its operating point is not stage 1's d = 0 level, where its integral disagrees with
    ngspice's own total, or where the rppd resistors make under RESISTOR_SHARE_MIN of the output noise.
    """
    run_ngspice(folder, NOISE_RUN_DECK, NOISE_LOG)
    output = operating_output(os.path.join(folder, NOISE_LOG))
    table = measure.read_table(os.path.join(folder, NOISE_TABLE))
    rms, gain = input_noise(table, band)
    resistors, total = noise_totals(os.path.join(folder, NOISE_TOTALS))
    at_output = rms * gain
    if abs(at_output / total - 1) > 0.02:
        raise CharacteriseError(f"the noise integrates to {at_output:g} V at the output, ngspice gives {total:g} V")
    if resistors < RESISTOR_SHARE_MIN * total:
        raise CharacteriseError(f"the rppd resistors give {resistors:g} V of {total:g} V output noise")
    note = (f"estimate from .noise of stage 1 loaded by stage 2 at {output:.4f} V out, {total * 1e6:.1f} uV rms "
            f"at its output over {band[0]:g} to {band[1]:g} Hz (rppd {resistors * 1e6:.1f} uV), over a gain of "
            f"{gain:.4f}")
    return rms, note


def main(argv):
    if len(argv) != 1:
        raise CharacteriseError("usage: characterise.py PARAMETER_FILE")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set; run it from a signoff command bench")
    folder, header, netlist = (os.environ[name] for name in names)
    write_deck(folder, header, netlist)
    params = parameters(*simulate(folder))
    params["noise_rms"], note = noise(folder)
    text = format_parameters(params, {"noise_rms": note})
    with open(argv[0], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CharacteriseError, measure.MeasureError, wire_loads.CircuitError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
