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


STAIRCASE = {"first": 880e-9, "period": 500e-9, "count": 16, "step": 15, "offset": 8}


def staircase(table, first, period, count, step, offset):
    """Codes sampled once a level against the ideal codes step * k + offset."""
    half = supply_half(table)
    time = column(table, "time")
    valid = column(table, "v(valid)")
    rows = []
    for level in range(count):
        at = first + level * period
        if value_at(time, valid, at) < half:
            raise MeasureError(f"no valid code at level {level}")
        rows.append((level, code_at(table, at, half), step * level + offset))
    worst = max(abs(code - ideal) for _, code, ideal in rows)
    return rows, worst


def conversion(table, first_soc, slot, slots, second):
    """Start-of-conversion to valid for two conversions a slot; the second sees a settled input."""
    half = supply_half(table)
    time = column(table, "time")
    valid = column(table, "v(valid)")
    rows = []
    for index in range(slots):
        codes = []
        for number in range(2):
            start = first_soc + index * slot + number * second
            ready = first_crossing(time, valid, half, "rise", after=start,
                                   what=f"valid after slot {index} conversion {number}")
            if ready - start > second:
                raise MeasureError(f"slot {index} conversion {number} gave no valid code in time")
            code = code_at(table, start + second - 1e-8, half)
            codes.append(code)
            rows.append((index, number, code, ready - start))
        if codes[0] != codes[1]:
            raise MeasureError(f"slot {index}: registered code {codes[0]} differs from settled code {codes[1]}")
    worst = max(row[3] for row in rows)
    return rows, worst


def event_times(table, start, nets):
    half = supply_half(table)
    time = column(table, "time")
    return [(net, first_crossing(time, column(table, net), half, "rise", after=start, what=net) - start)
            for net in nets]


def hysteresis(table, bit, threshold):
    """Rising and falling trips of one comparator under a slow triangle, and the window's centre error."""
    half = supply_half(table)
    time = column(table, "time")
    vin = column(table, "v(vin)")
    out = column(table, bit)
    up = value_at(time, vin, first_crossing(time, out, half, "rise", what=bit))
    down = value_at(time, vin, first_crossing(time, out, half, "fall", what=bit))
    centre = (up + down) / 2 - column(table, threshold)[-1]
    return up, down, up - down, centre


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
    beta = complex(value_at(frequency, column(table, "beta_re"), at), value_at(frequency, column(table, "beta_im"), at))
    unit = complex(value_at(frequency, column(table, "yunit_re"), at), value_at(frequency, column(table, "yunit_im"), at))
    return (unit * (1 / beta - 4)).imag / (2 * math.pi * at)


def swept(sweep, values, at):
    """Value at a point that the sweep must contain, so no value is read across a trip point."""
    for point, value in zip(sweep, values):
        if abs(point - at) < 1e-6:
            return value
    raise MeasureError(f"the sweep has no point at {at:g}")


def stage_gain(table, segments):
    sweep = column(table, "v(vin_s)")
    pin = column(table, "v(vin)")
    out = column(table, "v(r1)")
    gains = []
    for low, high in segments:
        gain = (swept(sweep, out, high) - swept(sweep, out, low)) / (swept(sweep, pin, high) - swept(sweep, pin, low))
        gains.append(gain)
    worst = max(100 * abs(gain / -2 - 1) for gain in gains)
    return gains, worst


def amplifier_gain(table, low, high):
    sweep = column(table, "v(vin_s)")
    out = column(table, "v(r1)")
    error = [s - c for s, c in zip(column(table, "v(xstage1.xstage.sum)"), column(table, "v(vcm)"))]
    change = swept(sweep, error, high) - swept(sweep, error, low)
    if change == 0:
        raise MeasureError("no change at the amplifier input")
    return abs((swept(sweep, out, high) - swept(sweep, out, low)) / change)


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


def join_tables(tables):
    joined = {name: [] for name in tables[0]}
    for table in tables:
        if set(table) != set(joined):
            raise MeasureError("the tables to join have different columns")
        for name, values in table.items():
            joined[name].extend(values)
    scale = joined[next(iter(joined))]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError("the joined tables overlap")
    return joined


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


def sequence(table, settle):
    """Start-of-conversion edges taken while idle, each of which must give exactly one EOC."""
    half = supply_half(table)
    time = column(table, "time")
    busy = column(table, "v(busy)")
    edges = crossings(time, column(table, "v(soc)"), half, "rise", after=settle)
    if not edges:
        raise MeasureError("no start-of-conversion edge")
    ends = crossings(time, column(table, "v(eoc)"), half, "rise", after=settle)
    accepted = [edge for edge in edges if value_at(time, busy, edge - 0.5e-9) < half]
    rows = []
    for index, edge in enumerate(accepted):
        following = accepted[index + 1] if index + 1 < len(accepted) else time[-1]
        count = sum(1 for end in ends if edge < end <= following)
        freeze = first_crossing(time, column(table, "v(fz1)"), half, "rise", after=edge, what="fz1")
        rows.append((edge, count, freeze - edge))
    return len(edges), rows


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
    elif bench == "conversion":
        table = read_table(table_path("conversion"))
        for name in ("hold_l1", "hold_h1", "hold_h2", "hold_l2"):
            print(f"trip point {name[5:]} {value_at(column(table, 'time'), column(table, f'v({name})'), 1.99e-6):.5f} V")
        nets = [f"v(xadc.fz{k})" for k in range(1, 7)] + ["v(xadc.fzq)", "v(eoc)"]
        for net, delay in event_times(table, 2.1005e-6, nets):
            print(f"full-scale step {net} at {delay * 1e9:.1f} ns")
        rows, worst = conversion(table, first_soc=2.1005e-6, slot=900e-9, slots=8, second=400e-9)
        for index, number, code, delay in rows:
            print(f"slot {index} conversion {number} code {code:3d} valid after {delay * 1e9:.1f} ns")
        print(f"time_ns = {worst * 1e9:.2f}")
    elif bench == "hysteresis":
        table = read_table(table_path("hysteresis"))
        for bit, threshold in (("v(h1)", "v(t675)"), ("v(l1)", "v(t525)")):
            up, down, width, centre = hysteresis(table, bit, threshold)
            print(f"comparator {bit} trips {up:.5f} {down:.5f} V centre error {centre * 1e3:.2f} mV")
            print(f"hysteresis_mv = {width * 1e3:.3f}")
    elif bench == "loop":
        for stage in range(1, 7):
            table = merge_tables(read_table(table_path(f"loop{stage}v")), read_table(table_path(f"loop{stage}i")))
            crossover, margin = phase_margin(table)
            print(f"loop {stage} crossover {crossover / 1e6:.1f} MHz")
            print(f"phase_margin_deg = {margin:.2f}")
            print(f"sum_node_cap_ff = {node_capacitance(table, 50e6) * 1e15:.1f}")
    elif bench == "gain":
        table = join_tables([read_table(table_path(f"gain{part}")) for part in (1, 2, 3, 4, 5)])
        gains, worst = stage_gain(table, ((0.32, 0.48), (0.56, 0.64), (0.71, 0.88)))
        for number, gain in enumerate(gains):
            print(f"segment {number} gain {gain:.5f}")
        high = amplifier_gain(table, 0.305, 0.315)
        low = amplifier_gain(table, 0.885, 0.895)
        print(f"opamp_gain_db_out_0v9 = {20 * math.log10(high):.2f}")
        print(f"opamp_gain_db_out_0v3 = {20 * math.log10(low):.2f}")
        print(f"four_over_a_pct = {400 / min(high, low):.4f}")
        print(f"gain_error_pct = {worst:.4f}")
    elif bench == "startup":
        table = read_table(table_path("startup"))
        fast, final = settle_time(table, "i(vmf)", 1e-6, 0.02)
        slow, _ = settle_time(table, "i(vms)", 100e-6, 0.02)
        print(f"bias_ua = {final * 1e6:.3f}")
        print(f"settle_us = {max(fast, slow) * 1e6:.3f}")
    elif bench == "eoc":
        edges, rows = sequence(read_table(table_path("eoc")), settle=700e-9)
        for edge, count, freeze in rows:
            print(f"edge at {edge * 1e9:.1f} ns gave {count} end of conversion, first freeze after {freeze * 1e9:.1f} ns")
        print(f"soc_edges = {edges}")
        print(f"accepted_edges = {len(rows)}")
        print(f"good_edges = {sum(1 for row in rows if row[1] == 1)}")
    elif bench == "power":
        print(f"supply_mw = {average_power(read_table(table_path('power')), 400e-9, 2400e-9) * 1e3:.4f}")
    else:
        raise MeasureError(f"no bench called {bench}")


if __name__ == "__main__":
    sys.exit(main())
