"""Figures of the DAWPA benches, computed from the tables that the decks write with wrdata."""

import argparse
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no table at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} has fewer than two rows")
    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path} has no header of vector names")
    except ValueError:
        pass
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {field!r} is no number") from None
            if math.isnan(value):
                raise MeasureError(f"{path} line {number}: {name} is not a number")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} is not ascending")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


def value_at(x, y, at):
    if not x or at < x[0] or at > x[-1]:
        raise MeasureError(f"{at:g} lies outside the table")
    low, high = 0, len(x) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if x[middle] <= at:
            low = middle
        else:
            high = middle
    if x[high] == x[low]:
        return y[high]
    share = (at - x[low]) / (x[high] - x[low])
    return y[low] + share * (y[high] - y[low])


def crossings(x, y, level, edge, after=None):
    found = []
    for index in range(1, len(x)):
        if after is not None and x[index] < after:
            continue
        a, b = y[index - 1] - level, y[index] - level
        rising = a < 0 <= b
        falling = a > 0 >= b
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            found.append(x[index - 1] + (x[index] - x[index - 1]) * a / (a - b))
    return found


def first_crossing(x, y, level, edge, after=None, what="signal"):
    found = crossings(x, y, level, edge, after)
    if not found:
        raise MeasureError(f"{what} never crosses {level:g} ({edge})")
    return found[0]


def code_at(table, at, half, bits=8):
    time = column(table, "time")
    code = 0
    for bit in range(bits):
        if value_at(time, column(table, f"v(c{bit})"), at) > half:
            code += 1 << bit
    return code


def supply_half(table):
    """Logic threshold from the settled supply; the benches ramp the supply from zero."""
    return column(table, "v(vdd)")[-1] / 2


STAIRCASE = {"first": 1180e-9, "period": 400e-9, "count": 16, "step": 15, "offset": 8}


def sampled_codes(table, first, period, count):
    """The registered code once a level, where VALID must be high."""
    half = supply_half(table)
    time = column(table, "time")
    valid = column(table, "v(valid)")
    found = []
    for level in range(count):
        at = first + level * period
        if value_at(time, valid, at) < half:
            raise MeasureError(f"no valid code at level {level}")
        found.append((level, at, code_at(table, at, half)))
    return found


def staircase(table, first, period, count, step, offset):
    """Codes sampled once a level against the ideal codes step * k + offset."""
    rows = [(level, code, step * level + offset) for level, _, code in sampled_codes(table, first, period, count)]
    worst = max(abs(code - ideal) for _, code, ideal in rows)
    return rows, worst


def held_codes(table, first, period, count, tolerance):
    """Codes sampled once a level, each against the ideal code of the level held where it is sampled."""
    time = column(table, "time")
    vin = column(table, "v(vin)")
    rows = []
    for level, at, code in sampled_codes(table, first, period, count):
        held = value_at(time, vin, at)
        rows.append((level, held, code, ideal_code(held)))
    worst = max(abs(code - ideal) for _, _, code, ideal in rows)
    failures = [level for level, _, code, ideal in rows if abs(code - ideal) > tolerance]
    return rows, worst, failures


LSB = 0.6 / 256
CONVERSION = {"first": 1800.5e-9, "slot": 450e-9, "slots": 8, "read": 350e-9}
DAC = {1: 0.3, 0: 0.6, -1: 0.9}
FLASH = (0.45, 0.6, 0.75)


RAMP_SLOW = ((0.532, 0.554), (0.563, 0.584), (0.634, 0.658), (0.683, 0.704))


def trip_points(table, at, slow):
    """Trip points held during the ramp; each must lie where the ramp is slow, so the hold is close to the trip."""
    time = column(table, "time")
    found = []
    for name in ("l1", "h1", "h2", "l2"):
        level = value_at(time, column(table, f"v(hold_{name})"), at)
        if not any(low + 1e-3 <= level <= high for low, high in slow):
            raise MeasureError(f"trip point {name} at {level:.5f} V lies outside the slow parts of the ramp")
        found.append((name, level))
    return found


def ideal_code(vin):
    return min(255, max(0, math.floor((vin - 0.3) / LSB + 1e-9)))


def residue_error(vin, decisions, residue):
    """Last residue against the ideal residue of the same decisions, referred to the input, in LSB."""
    ideal = vin
    for decision in decisions:
        ideal = 0.6 - 2 * (ideal - 0.6) - (DAC[decision] - 0.6)
    return (residue - ideal) / 2 ** len(decisions) / LSB


STAIRCASE_FREEZE = {"first": 810e-9, "period": 400e-9, "count": 16}
STAIRCASE_TRIPS_AT = 7.999e-6


def freeze_residues(table, first, period, count):
    """Held input, frozen decisions and sixth residue at the flash freeze of each conversion, one a period."""
    half = supply_half(table)
    time = column(table, "time")
    freeze = column(table, "v(xadc.fzq)")
    rows = []
    for level in range(count):
        start = first + level * period
        at = first_crossing(time, freeze, half, "rise", after=start, what=f"flash freeze at level {level}")
        if at > start + period:
            raise MeasureError(f"no flash freeze within the period of level {level}")
        rows.append((value_at(time, column(table, "v(vin)"), at), decisions_at(table, at, half),
                     value_at(time, column(table, "v(xadc.r6)"), at)))
    return rows


def residue_agreement(transistor, model):
    """Model residue errors less transistor residue errors, level by level, and the largest magnitude."""
    if not transistor or len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor residues against {len(model)} model residues")
    for value in transistor + model:
        if not math.isfinite(value):
            raise MeasureError(f"a residue error of {value} LSB")
    differences = [b - a for a, b in zip(transistor, model)]
    return differences, max(abs(value) for value in differences)


def decisions_at(table, at, half):
    time = column(table, "time")
    found = []
    for stage in range(1, 7):
        high = value_at(time, column(table, f"v(h{stage})"), at) > half
        low = value_at(time, column(table, f"v(l{stage})"), at) > half
        found.append(int(high) + int(low) - 1)
    return found


def flash_at(table, at, half):
    """Flash bits as the latches hold them: the count of thresholds that the sixth residue exceeded."""
    time = column(table, "time")
    return sum(value_at(time, column(table, f"v(q{bit})"), at) > half for bit in range(1, 4))


def flash_of(residue):
    return sum(residue > threshold for threshold in FLASH)


def conversion(table, first_soc, slot, slots, read, tolerance):
    """One conversion a slot, judged against the ideal code of its held level and by its residue error."""
    half = supply_half(table)
    time = column(table, "time")
    valid = column(table, "v(valid)")
    rows, failures = [], []
    for index in range(slots):
        start = first_soc + index * slot
        ready = first_crossing(time, valid, half, "rise", after=start, what=f"valid after slot {index}")
        if ready - start > read:
            raise MeasureError(f"slot {index} gave no valid code in time")
        # the input steps with the start of a slot, so its held level is read where the code is
        vin = value_at(time, column(table, "v(vin)"), start + read - 1e-8)
        code = code_at(table, start + read - 1e-8, half)
        freeze = first_crossing(time, column(table, "v(xadc.fzq)"), half, "rise", after=start,
                                what=f"flash freeze in slot {index}")
        decisions = decisions_at(table, freeze, half)
        last = value_at(time, column(table, "v(xadc.r6)"), freeze)
        # the flash latches close a little after the freeze crosses half the supply, and the logic reads them at eoc
        end = first_crossing(time, column(table, "v(eoc)"), half, "rise", after=freeze, what=f"eoc in slot {index}")
        flash = flash_at(table, end, half)
        residue = residue_error(vin, decisions, last)
        error = code - ideal_code(vin)
        rows.append({"slot": index, "vin": vin, "code": code, "error": error, "residue": residue,
                     "delay": ready - start, "decisions": decisions, "flash": flash, "flash_of_residue": flash_of(last)})
        if abs(error) > tolerance or abs(residue) > 0.5:
            failures.append(f"slot {index}")
    worst = max(row["delay"] for row in rows)
    return rows, worst, failures


def code_tolerance():
    """The specification allows 1 LSB of code error at typical and 2 LSB at every other corner."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set, so the code tolerance is unknown")
    return 1 if corner == "tt" else 2


def event_times(table, start, nets):
    half = supply_half(table)
    time = column(table, "time")
    return [(net, first_crossing(time, column(table, net), half, "rise", after=start, what=net) - start)
            for net in nets]


# a trip read where vin moves faster than this carries the comparator's delay into the band
STATIC_SLOPE = 5e3
STATIC_SPAN = 200e-9


def static_trip(time, vin, out, level, edge, what):
    at = first_crossing(time, out, level, edge, what=what)
    slope = abs(value_at(time, vin, at) - value_at(time, vin, at - STATIC_SPAN)) / STATIC_SPAN
    if slope > STATIC_SLOPE:
        raise MeasureError(f"{what} trips ({edge}) where vin moves {slope * 1e-3:.1f} mV/us, outside the slow windows")
    return value_at(time, vin, at)


def hysteresis(table, bit, threshold):
    """Rising and falling trips of one comparator under a static triangle, and the window's centre error."""
    half = supply_half(table)
    time = column(table, "time")
    vin = column(table, "v(vin)")
    out = column(table, bit)
    up = static_trip(time, vin, out, half, "rise", bit)
    down = static_trip(time, vin, out, half, "fall", bit)
    centre = (up + down) / 2 - column(table, threshold)[-1]
    return up, down, up - down, centre


LOOP_CP_AT = 10e6


def phase_margin(table):
    """Loop gain from a Tian probe: voltage and current return ratios combined."""
    frequency = column(table, "frequency")
    loop = []
    for index in range(len(frequency)):
        tv = complex(table["tv_re"][index], table["tv_im"][index])
        ti = complex(table["ti_re"][index], table["ti_im"][index])
        loop.append((tv * ti - 1) / (tv + ti + 2))
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    decibel = [20 * math.log10(value) for value in magnitude]
    crossover = first_crossing(frequency, decibel, 0.0, "fall", what="loop gain")
    return crossover, 180 + value_at(frequency, phase, crossover)


def node_capacitance(table, at):
    """Summing-node capacitance besides the four units, from beta and a unit's admittance."""
    frequency = column(table, "frequency")
    beta = feedback_factor(table, at)
    unit = complex(value_at(frequency, column(table, "yunit_re"), at), value_at(frequency, column(table, "yunit_im"), at))
    return (unit * (1 / beta - 4)).imag / (2 * math.pi * at)


def feedback_factor(table, at):
    frequency = column(table, "frequency")
    return complex(value_at(frequency, column(table, "beta_re"), at), value_at(frequency, column(table, "beta_im"), at))


def unit_capacitance(table, at):
    """Lead capacitance of the reference unit, from its admittance into a held summing node."""
    frequency = column(table, "frequency")
    return value_at(frequency, column(table, "yunit_im"), at) / (2 * math.pi * at)


GAIN_HOLDS = ((0.305, 1450e-9), (0.315, 1700e-9), (0.48, 1950e-9), (0.56, 2200e-9),
              (0.64, 2450e-9), (0.71, 2700e-9), (0.885, 2950e-9), (0.895, 3200e-9))


def held(table, holds, level, name):
    """Value at the end of the hold of one input level; the source must sit at that level then."""
    ends = dict(holds)
    if level not in ends:
        raise MeasureError(f"no hold at {level:g} V")
    at = ends[level] - 2e-9
    time = column(table, "time")
    source = value_at(time, column(table, "v(vin_s)"), at)
    if abs(source - level) > 1e-6:
        raise MeasureError(f"the source is at {source:g} V, not {level:g} V, at the end of its hold")
    return value_at(time, column(table, name), at)


def stage_gain(table, holds, segments):
    gains = []
    for low, high in segments:
        change_out = held(table, holds, high, "v(r1)") - held(table, holds, low, "v(r1)")
        change_in = held(table, holds, high, "v(vin)") - held(table, holds, low, "v(vin)")
        gains.append(change_out / change_in)
    worst = max(100 * abs(gain / -2 - 1) for gain in gains)
    return gains, worst


def amplifier_gain(table, holds, low, high):
    change = held(table, holds, high, "amp_error") - held(table, holds, low, "amp_error")
    if change == 0:
        raise MeasureError("no change at the amplifier input")
    return abs((held(table, holds, high, "v(r1)") - held(table, holds, low, "v(r1)")) / change)


def settle_time(table, current, ramp_end, band):
    """Time from the end of the supply ramp until the current stays within the band of its final value."""
    time = column(table, "time")
    values = column(table, current)
    final = values[-1]
    if final == 0:
        raise MeasureError(f"{current} ends at zero")
    outside = [t for t, value in zip(time, values) if abs(value / final - 1) > band]
    last = outside[-1] if outside else time[0]
    if last > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError(f"{current} is not settled over the last tenth of the record")
    return max(0.0, last - ramp_end), final


def settling(table, net, start, band):
    """Time from start until the signal stays within the band of its last value, and the step it made."""
    time = column(table, "time")
    values = column(table, net)
    if start <= time[0] or start >= time[-1]:
        raise MeasureError(f"{start:g} lies outside the table")
    final = values[-1]
    distance = [abs(value - final) for value in values]
    last = None
    for index in range(len(time) - 1):
        if time[index + 1] > start and distance[index] > band:
            last = index
    if last is None:
        settled = start
    else:
        a, b = distance[last], distance[last + 1]
        settled = max(start, time[last] + (time[last + 1] - time[last]) * (a - band) / (a - b))
    if settled > start + 0.75 * (time[-1] - start):
        raise MeasureError(f"{net} is not settled over the last quarter of the record")
    return settled - start, final - value_at(time, values, start)


def average_power(table, start, stop):
    time = column(table, "time")
    current = column(table, "i(vdd)")
    supply = column(table, "v(vdd)")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("power window outside the table")
    energy = 0.0
    for index in range(1, len(time)):
        a, b = max(time[index - 1], start), min(time[index], stop)
        if b > a:
            middle = (a + b) / 2
            energy += -value_at(time, current, middle) * value_at(time, supply, middle) * (b - a)
    return energy / (stop - start)


def merge_tables(first, second):
    """Columns of two runs over the same scale, side by side."""
    scale = next(iter(first))
    if column(second, scale) != first[scale]:
        raise MeasureError("the two runs have different scales")
    merged = dict(first)
    for name, values in second.items():
        if name != scale:
            if name in merged:
                raise MeasureError(f"both runs have a column {name}")
            merged[name] = values
    return merged


# release of reset in the eoc bench, and the window after each eoc in which the reference pin is watched
EOC_BENCH = {"release": 151e-9, "span": 50e-9}


def conversions(table, release):
    """Start-of-conversion edges after the release of reset, and the EOC and VALID rises that each one taken while
    idle gave. Rises before the first such edge have no edge and count as extra, as does VALID high at the release."""
    half = supply_half(table)
    time = column(table, "time")
    busy = column(table, "v(busy)")
    edges = crossings(time, column(table, "v(soc)"), half, "rise", after=release)
    accepted = [edge for edge in edges if value_at(time, busy, edge - 0.5e-9) < half]
    if not accepted:
        raise MeasureError("no start-of-conversion edge taken while idle")
    ends = crossings(time, column(table, "v(eoc)"), half, "rise", after=release)
    valid = column(table, "v(valid)")
    registered = crossings(time, valid, half, "rise", after=release)
    if value_at(time, valid, release) > half:
        registered.insert(0, release)
    rows = []
    for edge, following in zip(accepted, accepted[1:] + [math.inf]):
        rows.append((edge, sum(1 for end in ends if edge < end <= following),
                     sum(1 for rise in registered if edge < rise <= following)))
    figures = {}
    for index, name, rises in ((1, "eoc", ends), (2, "valid", registered)):
        stray = sum(1 for rise in rises if rise <= accepted[0])
        figures[f"extra_{name}"] = stray + sum(max(0, row[index] - 1) for row in rows)
        figures[f"missing_{name}"] = sum(1 for row in rows if row[index] == 0)
    return len(edges), rows, figures


def pulse_widths(table, net, after):
    """Width of each high pulse of a logic net that rises after a time; a pulse still high at the end fails."""
    half = supply_half(table)
    time = column(table, "time")
    values = column(table, net)
    widths = []
    for rise in crossings(time, values, half, "rise", after=after):
        fall = crossings(time, values, half, "fall", after=rise)
        if not fall:
            raise MeasureError(f"{net} rises at {rise:g} s and never falls")
        widths.append(fall[0] - rise)
    if not widths:
        raise MeasureError(f"{net} never rises after {after:g} s")
    return widths


def largest_departure(table, net, starts, span, stops):
    """Largest departure of a net from its value at each start, within the span after it and before the next stop."""
    if not starts:
        raise MeasureError(f"no event to take the excursion of {net} from")
    time = column(table, "time")
    values = column(table, net)
    worst = 0.0
    for start in starts:
        end = min([start + span, time[-1]] + [stop for stop in stops if stop > start])
        base = value_at(time, values, start)
        inside = [abs(value - base) for moment, value in zip(time, values) if start <= moment <= end]
        worst = max([worst, abs(value_at(time, values, end) - base)] + inside)
    return worst


def table_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    args = parser.parse_args(argv)
    try:
        report(args.bench)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


def report(bench):
    if bench == "staircase":
        rows, worst = staircase(read_table(table_path("staircase")), **STAIRCASE)
        for level, code, ideal in rows:
            print(f"level {level:2d} code {code:3d} ideal {ideal:3d}")
        print(f"code_error_lsb = {worst}")
    elif bench == "levels":
        rows, worst, failures = held_codes(read_table(table_path("levels")), STAIRCASE["first"], STAIRCASE["period"],
                                           STAIRCASE["count"], code_tolerance())
        for level, held, code, ideal in rows:
            print(f"level {level:2d} vin {held:.6f} V code {code:3d} ideal {ideal:3d}")
        print(f"code_error_lsb = {worst}")
        if failures:
            raise MeasureError("code error out of tolerance at level " + ", ".join(map(str, failures)))
    elif bench == "conversion":
        table = read_table(table_path("conversion"))
        for name, level in trip_points(table, 1.64e-6, RAMP_SLOW):
            print(f"trip point {name} {level:.5f} V")
        nets = [f"v(xadc.fz{k})" for k in range(1, 7)] + ["v(xadc.fzq)", "v(eoc)"]
        for net, delay in event_times(table, CONVERSION["first"], nets):
            print(f"full-scale step {net} at {delay * 1e9:.1f} ns")
        rows, worst, failures = conversion(table, first_soc=CONVERSION["first"], slot=CONVERSION["slot"],
                                           slots=CONVERSION["slots"], read=CONVERSION["read"], tolerance=code_tolerance())
        for row in rows:
            decisions = " ".join(f"{decision:+d}" for decision in row["decisions"])
            print(f"slot {row['slot']} vin {row['vin']:.5f} V code {row['code']:3d} error {row['error']:+d} LSB"
                  f" residue error {row['residue']:+.3f} LSB valid after {row['delay'] * 1e9:.1f} ns"
                  f" decisions {decisions} flash {row['flash']} (residue gives {row['flash_of_residue']})")
        print(f"residue_error_lsb = {max(abs(row['residue']) for row in rows):.3f}")
        if failures:
            raise MeasureError("code or residue error out of tolerance in " + ", ".join(failures))
        print(f"time_ns = {worst * 1e9:.2f}")
    elif bench == "hysteresis":
        table = read_table(table_path("hysteresis"))
        for bit, threshold in (("v(h1)", "v(t675)"), ("v(l1)", "v(t525)")):
            up, down, width, centre = hysteresis(table, bit, threshold)
            print(f"comparator {bit} trips {up:.5f} {down:.5f} V centre error {centre * 1e3:.2f} mV")
            print(f"hysteresis_mv = {width * 1e3:.3f}")
    elif bench == "comparator":
        up, down, width, centre = hysteresis(read_table(table_path("comparator")), "v(out)", "v(vth)")
        print(f"trips {up:.5f} {down:.5f} V centre error {centre * 1e3:.2f} mV")
        print(f"hysteresis_mv = {width * 1e3:.3f}")
        print(f"offset_mv = {centre * 1e3:.3f}")
    elif bench == "loop":
        for stage in (1, 2, 6):
            table = merge_tables(read_table(table_path(f"loop{stage}v")), read_table(table_path(f"loop{stage}i")))
            crossover, margin = phase_margin(table)
            beta_dc = abs(feedback_factor(table, column(table, "frequency")[0]))
            cp = node_capacitance(table, LOOP_CP_AT)
            cu = unit_capacitance(table, LOOP_CP_AT)
            print(f"loop {stage} crossover {crossover / 1e6:.1f} MHz")
            print(f"phase_margin_deg = {margin:.2f}")
            print(f"beta_dc = {beta_dc:.4f}")
            print(f"beta_crossover = {abs(feedback_factor(table, crossover)):.4f}")
            print(f"sum_node_cap_ff = {cp * 1e15:.1f}")
            print(f"unit_cap_ff = {cu * 1e15:.1f}")
            print(f"cp_over_cu = {cp / cu:.3f}")
            print(f"noise_gain = {1 / beta_dc:.3f}")
    elif bench == "step":
        table = read_table(table_path("step"))
        flip = first_crossing(column(table, "time"), column(table, "v(fz1)"), supply_half(table), "fall",
                              after=500e-9, what="v(fz1)")
        first, step = settling(table, "v(r1)", flip, 1e-3)
        if abs(step) < 0.25:
            raise MeasureError(f"stage 1 moved {step * 1e3:.1f} mV at the release, so its dac did not flip")
        second, excursion = settling(table, "v(r2)", flip, 1e-3)
        print(f"stage 1 output step {step * 1e3:.1f} mV, stage 2 output step {excursion * 1e3:.1f} mV")
        print(f"settle_ns = {first * 1e9:.2f}")
        print(f"settle_stage2_ns = {second * 1e9:.2f}")
    elif bench == "gain":
        table = read_table(table_path("gain"))
        gains, worst = stage_gain(table, GAIN_HOLDS, ((0.305, 0.48), (0.56, 0.64), (0.71, 0.895)))
        for number, gain in enumerate(gains):
            print(f"segment {number} gain {gain:.5f}")
        high = amplifier_gain(table, GAIN_HOLDS, 0.305, 0.315)
        low = amplifier_gain(table, GAIN_HOLDS, 0.885, 0.895)
        print(f"opamp_gain_db_out_0v9 = {20 * math.log10(high):.2f}")
        print(f"opamp_gain_db_out_0v3 = {20 * math.log10(low):.2f}")
        print(f"gain_error_pct = {worst:.4f}")
    elif bench == "startup":
        table = read_table(table_path("startup"))
        fast, final = settle_time(table, "i(vmf)", 1e-6, 0.02)
        slow, _ = settle_time(table, "i(vms)", 100e-6, 0.02)
        print(f"bias_ua = {final * 1e6:.3f}")
        print(f"settle_us = {max(fast, slow) * 1e6:.3f}")
    elif bench == "eoc":
        table = read_table(table_path("eoc"))
        half = supply_half(table)
        time = column(table, "time")
        edges, rows, figures = conversions(table, EOC_BENCH["release"])
        nets = [f"v(fz{k})" for k in range(1, 7)] + ["v(fzq)", "v(eoc)"]
        latest = {}
        for edge, ends, registered in rows:
            line = f"edge at {edge * 1e9:.1f} ns gave {ends} end of conversion and {registered} code"
            if ends == 1:
                times = event_times(table, edge, nets)
                line += ", after " + " ".join(f"{net[2:-1]} {delay * 1e9:.1f}" for net, delay in times) + " ns"
                for net, delay in times:
                    latest[net] = max(delay, latest.get(net, 0.0))
            print(line)
        if not latest:
            raise MeasureError("no accepted edge gave exactly one end of conversion")
        widths = pulse_widths(table, "v(eoc)", EOC_BENCH["release"])
        ends = crossings(time, column(table, "v(eoc)"), half, "rise", after=EOC_BENCH["release"])
        socs = crossings(time, column(table, "v(soc)"), half, "rise", after=EOC_BENCH["release"])
        kick = largest_departure(table, "v(vrefl)", ends, EOC_BENCH["span"], socs)
        print(f"soc_edges = {edges}")
        print(f"accepted_edges = {len(rows)}")
        for name in ("extra_eoc", "missing_eoc", "extra_valid", "missing_valid"):
            print(f"{name} = {figures[name]}")
        print(f"eoc_width_ns = {min(widths) * 1e9:.2f}")
        print(f"eoc_width_max_ns = {max(widths) * 1e9:.2f}")
        for net in nets:
            print(f"{net[2:-1]}_delay_ns = {latest[net] * 1e9:.2f}")
        print(f"vrefl_excursion_mv = {kick * 1e3:.2f}")
    elif bench == "power":
        print(f"supply_mw = {average_power(read_table(table_path('power')), 900e-9, 2900e-9) * 1e3:.4f}")
    else:
        raise MeasureError(f"no bench called {bench}")


if __name__ == "__main__":
    sys.exit(main())
