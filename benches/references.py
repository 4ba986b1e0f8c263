"""Figures of the reference bench: idle comparator edges, the buffered DAC references at every freeze, VREFL_LAD after EOC,
and the codes of a short staircase corrected from the raw frozen bits."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LSB = measure.LSB
REFERENCES = {"vrefl": 0.3, "vcm": 0.6, "vrefh": 0.9}
# the stages take their references behind the buffers, and the ramp resets into the ladder pair's pin
COLUMNS = {name: f"v(xadc.{name}_buffered)" for name in REFERENCES}
RAMP_PIN = "v(vrefl_lad)"
FREEZES = ["fz1", "fz2", "fz3", "fz4", "fz5", "fz6", "fzq"]
STAGES = 6
# the freeze latches are transparent in idle, so their outputs carry every comparator edge
COMPARATORS = [f"v({bit}{k})" for k in range(1, STAGES + 1) for bit in "hl"]
# the deck's schedule: a constant input through the idle window from 900 ns, then a start 10 ns after every step
BENCH = {"idle": 900e-9, "starts": [1100.5e-9, 1510.5e-9, 1910.5e-9, 2310.5e-9],
         "ends": [1500e-9, 1900e-9, 2300e-9, 2700e-9], "quiet": 50e-9, "excursion": 100e-9}


def correct(decisions, flash):
    """Code from the six stage decisions and the flash count, as in the transfer and correction."""
    if len(decisions) != STAGES or any(d not in (-1, 0, 1) for d in decisions) or flash not in (0, 1, 2, 3):
        raise MeasureError(f"no code from decisions {decisions} and flash {flash}")
    code = 126 + flash + sum((-1) ** (k + 1) * d * 2 ** (7 - k) for k, d in enumerate(decisions, start=1))
    return min(255, max(0, code))


def sensitivity(decisions):
    """Input-referred error per volt on each DAC reference, with these decisions.

    Stage k leaves 4 VCM - 2 Vin - Vdac, so an error e on a reference adds 4 e_vcm - e_dac to its output,
    and that refers to the input as (-1/2)^k of it."""
    if len(decisions) != STAGES or any(d not in (-1, 0, 1) for d in decisions):
        raise MeasureError(f"no sensitivity for decisions {decisions}")
    dac = {1: "vrefl", 0: "vcm", -1: "vrefh"}
    found = {name: 0.0 for name in REFERENCES}
    for k, d in enumerate(decisions, start=1):
        weight = (-0.5) ** k
        found["vcm"] += 4 * weight
        found[dac[d]] -= weight
    return found


def edges(time, values, level, start, stop):
    """Crossings of the level either way between start and stop."""
    if stop <= start:
        return 0
    count = 0
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        if (values[index - 1] - level) * (values[index] - level) < 0 or \
                (values[index - 1] != level and values[index] == level):
            count += 1
    return count


def bits_at(table, at, half):
    time = measure.column(table, "time")
    decisions = []
    for stage in range(1, STAGES + 1):
        high = measure.value_at(time, measure.column(table, f"v(h{stage})"), at) > half
        low = measure.value_at(time, measure.column(table, f"v(l{stage})"), at) > half
        if high and not low:
            raise MeasureError(f"stage {stage} holds h without l at {at * 1e9:.1f} ns")
        decisions.append(int(high) + int(low) - 1)
    flash = [measure.value_at(time, measure.column(table, f"v(q{bit})"), at) > half for bit in (1, 2, 3)]
    if flash != sorted(flash, reverse=True):
        raise MeasureError(f"flash bits {flash} are no thermometer code at {at * 1e9:.1f} ns")
    return decisions, sum(flash)


def conversion(table, start, end, half, excursion):
    """One conversion: freeze times, references there, the code from the bits at EOC, VREFL_LAD after EOC."""
    time = measure.column(table, "time")
    freezes = {}
    for name in FREEZES:
        at = measure.first_crossing(time, measure.column(table, f"v(xadc.{name})"), half, "rise", after=start,
                                    what=f"{name} after {start * 1e9:.0f} ns")
        if at > end:
            raise MeasureError(f"{name} after {start * 1e9:.0f} ns comes after the level ends")
        freezes[name] = at
    eoc = measure.first_crossing(time, measure.column(table, "v(eoc)"), half, "rise", after=freezes["fzq"],
                                 what=f"eoc after {start * 1e9:.0f} ns")
    idle = measure.first_crossing(time, measure.column(table, "v(busy)"), half, "fall", after=eoc,
                                  what=f"busy after {start * 1e9:.0f} ns")
    if idle > end:
        raise MeasureError(f"the conversion from {start * 1e9:.0f} ns is still busy when the level ends")
    decisions, flash = bits_at(table, eoc, half)
    vin = measure.value_at(time, measure.column(table, "v(vin)"), eoc)
    code = correct(decisions, flash)
    weights = sensitivity(decisions)
    errors = {}
    for name, nominal in REFERENCES.items():
        values = measure.column(table, COLUMNS[name])
        errors[name] = [measure.value_at(time, values, freezes[f]) - nominal for f in FREEZES]
    referred = [sum(weights[name] * errors[name][index] for name in REFERENCES) / LSB for index in range(len(FREEZES))]
    vrefl = measure.column(table, RAMP_PIN)
    base = measure.value_at(time, vrefl, eoc)
    stop = min(end, eoc + excursion)
    swing = max([abs(v - base) for t, v in zip(time, vrefl) if eoc <= t <= stop] or [0.0])
    return {"start": start, "vin": vin, "decisions": decisions, "flash": flash, "code": code,
            "ideal": measure.ideal_code(vin), "freezes": freezes, "eoc": eoc, "idle": idle, "errors": errors,
            "weights": weights, "referred": referred, "vrefl_swing": swing}


def idle_edges(table, half, windows):
    time = measure.column(table, "time")
    count = 0
    for net in COMPARATORS:
        values = measure.column(table, net)
        count += sum(edges(time, values, half, start, stop) for start, stop in windows)
    return count


def analyse(table, bench=BENCH):
    half = measure.supply_half(table)
    time = measure.column(table, "time")
    if time[-1] < bench["ends"][-1] * (1 - 1e-6):
        raise MeasureError(f"the table ends at {time[-1] * 1e9:.1f} ns, before {bench['ends'][-1] * 1e9:.0f} ns")
    rows = [conversion(table, start, end, half, bench["excursion"]) for start, end in zip(bench["starts"], bench["ends"])]
    windows = [(bench["idle"], bench["starts"][0])] + [(row["idle"] + bench["quiet"], end)
                                                      for row, end in zip(rows, bench["ends"])]
    return rows, idle_edges(table, half, windows), windows


def report(table):
    rows, edges_found, windows = analyse(table)
    for index, row in enumerate(rows):
        decisions = " ".join(f"{d:+d}" for d in row["decisions"])
        print(f"conversion {index} vin {row['vin']:.5f} V decisions {decisions} flash {row['flash']}"
              f" code {row['code']} ideal {row['ideal']}")
        for position, name in enumerate(FREEZES):
            parts = " ".join(f"{ref} {row['errors'][ref][position] * 1e3:+.3f} mV"
                             f" ({row['weights'][ref] * row['errors'][ref][position] / LSB:+.3f} LSB)"
                             for ref in REFERENCES)
            print(f"  {name} at {(row['freezes'][name] - row['start']) * 1e9:6.1f} ns {parts}"
                  f" together {row['referred'][position]:+.3f} LSB")
        print(f"  eoc at {(row['eoc'] - row['start']) * 1e9:.1f} ns, vrefl_lad moves {row['vrefl_swing'] * 1e3:.3f} mV after it")
    quiet = " ".join(f"{a * 1e9:.0f}-{b * 1e9:.0f}" for a, b in windows)
    print(f"idle windows {quiet} ns")
    print(f"idle_edges = {edges_found}")
    print(f"reference_error_mv = {max(abs(e) for row in rows for es in row['errors'].values() for e in es) * 1e3:.3f}")
    print(f"reference_error_lsb = {max(abs(row['referred'][-1]) for row in rows):.3f}")
    print(f"vrefl_lad_excursion_mv = {max(row['vrefl_swing'] for row in rows) * 1e3:.3f}")
    print(f"code_error_lsb = {max(abs(row['code'] - row['ideal']) for row in rows)}")


def main():
    try:
        report(measure.read_table(measure.table_path("references")))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
