import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def digital_rows(times, events, vdd=1.2):
    """Rows of time, code bits, valid and vdd, each event (start, code, valid) held until the next."""
    rows = []
    for time in times:
        code, valid = 0, 0
        for start, event_code, event_valid in events:
            if time >= start:
                code, valid = event_code, event_valid
        rows.append([time] + [vdd * ((code >> bit) & 1) for bit in range(8)] + [vdd * valid, vdd])
    return rows


DIGITAL = ["time"] + [f"v(c{bit})" for bit in range(8)] + ["v(valid)", "v(vdd)"]


# reading

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled.txt"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "short_row.txt"))


def test_headerless_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_header.txt"))


def test_missing_column_fails(tmp_path):
    table = measure.read_table(write_table(tmp_path / "t.txt", ["time", "v(a)"], [[0, 0], [1, 1]]))
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(b)")


def test_crossing_interpolates_both_edges():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(x, y, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(x, y, 0.25, "fall") == pytest.approx([1.75])


# staircase

def staircase_table(tmp_path, errors):
    events = []
    for level, error in enumerate(errors):
        events.append((level * 500e-9 + 300e-9, 15 * level + 8 + error, 1))
    times = [step * 10e-9 for step in range(0, 16 * 50 + 10)]
    return measure.read_table(write_table(tmp_path / "s.txt", DIGITAL, digital_rows(times, events)))


def test_staircase_exact_codes(tmp_path):
    rows, worst = measure.staircase(staircase_table(tmp_path, [0] * 16), 580e-9, 500e-9, 16, 15, 8)
    assert worst == 0
    assert [code for _, code, _ in rows] == [15 * k + 8 for k in range(16)]


@pytest.mark.parametrize("errors", [[1, -3] + [0] * 14, [-3, 1] + [0] * 14, [0] * 15 + [2]])
def test_staircase_takes_worst_magnitude(tmp_path, errors):
    _, worst = measure.staircase(staircase_table(tmp_path, errors), 580e-9, 500e-9, 16, 15, 8)
    assert worst == max(abs(error) for error in errors)


def test_staircase_without_valid_fails(tmp_path):
    times = [step * 10e-9 for step in range(900)]
    table = measure.read_table(write_table(tmp_path / "s.txt", DIGITAL, digital_rows(times, [(0, 8, 0)])))
    with pytest.raises(measure.MeasureError):
        measure.staircase(table, 580e-9, 500e-9, 16, 15, 8)


# conversion

def conversion_table(tmp_path, delays, codes):
    events = []
    for index, (delay, code) in enumerate(zip(delays, codes)):
        start = 1e-6 + index * 400e-9
        events.append((start + 5e-9, code, 0))
        events.append((start + delay, code, 1))
    times = [step * 1e-9 for step in range(0, 1000 + 400 * len(delays))]
    return measure.read_table(write_table(tmp_path / "c.txt", DIGITAL, digital_rows(times, events)))


@pytest.mark.parametrize("delays", [(250e-9, 200e-9), (200e-9, 250e-9)])
def test_conversion_takes_longest(tmp_path, delays):
    table = conversion_table(tmp_path, delays, (77, 77))
    _, worst = measure.conversion(table, 1e-6, 800e-9, 1, 400e-9)
    assert worst == pytest.approx(250e-9, abs=2e-9)


def test_conversion_stops_on_changed_code(tmp_path):
    table = conversion_table(tmp_path, (200e-9, 200e-9), (77, 78))
    with pytest.raises(measure.MeasureError):
        measure.conversion(table, 1e-6, 800e-9, 1, 400e-9)


def test_conversion_without_valid_fails(tmp_path):
    table = conversion_table(tmp_path, (500e-9, 200e-9), (77, 77))
    with pytest.raises(measure.MeasureError):
        measure.conversion(table, 1e-6, 800e-9, 1, 400e-9)


# hysteresis

def test_hysteresis_known_trips(tmp_path):
    rows = []
    up, down = 0.690, 0.661
    state = 0
    for step in range(2001):
        time = step * 1e-9
        vin = 0.49 + 0.22 * (step / 1000 if step <= 1000 else (2000 - step) / 1000)
        if step <= 1000 and vin >= up:
            state = 1
        if step > 1000 and vin <= down:
            state = 0
        rows.append([time, vin, 1.2 * state, 0.675, 1.2])
    table = measure.read_table(write_table(tmp_path / "h.txt", ["time", "v(vin)", "v(h1)", "v(t675)", "v(vdd)"], rows))
    rising, falling, width, centre = measure.hysteresis(table, "v(h1)", "v(t675)")
    assert rising == pytest.approx(up, abs=5e-4)
    assert falling == pytest.approx(down, abs=5e-4)
    assert width == pytest.approx(0.029, abs=1e-3)
    assert centre == pytest.approx(0.0005, abs=1e-3)


# loop gain from a Tian probe

def tian_table(tmp_path, dc_gain, poles, ratio):
    rows = []
    for step in range(161):
        frequency = 10 ** (4 + step / 20)
        loop = dc_gain
        for pole in poles:
            loop /= 1 + 1j * frequency / pole
        voltage = loop * (1 + ratio) + ratio
        current = loop * (1 + 1 / ratio) + 1 / ratio
        rows.append([frequency, voltage.real, voltage.imag, current.real, current.imag, 0.2, 0.0, 1e-5, 1e-5])
    names = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im", "beta_re", "beta_im", "yunit_re", "yunit_im"]
    return measure.read_table(write_table(tmp_path / "l.txt", names, rows))


@pytest.mark.parametrize("ratio", [0.05, 3.0])
def test_phase_margin_two_poles(tmp_path, ratio):
    dc_gain, poles = 1000.0, (1e4, 40e6)
    crossover, margin = measure.phase_margin(tian_table(tmp_path, dc_gain, poles, ratio))
    expected = None
    for step in range(200000):
        frequency = 1e6 * 10 ** (step / 40000)
        if abs(dc_gain / ((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))) < 1:
            expected = frequency
            break
    phase = -math.degrees(math.atan(expected / poles[0]) + math.atan(expected / poles[1]))
    assert crossover == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(180 + phase, abs=1.0)


def test_phase_margin_below_unity_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(tian_table(tmp_path, 0.5, (1e6,), 1.0))


def test_node_capacitance_from_beta(tmp_path):
    unit_c, node_c, unit_r, at = 0.5e-12, 0.3e-12, 80e3, 50e6
    omega = 2 * math.pi * at
    unit = 1 / unit_r + 1j * omega * unit_c
    beta = unit / (4 * unit + 1j * omega * node_c)
    rows = [[frequency, 1, 0, 1, 0, beta.real, beta.imag, unit.real, unit.imag] for frequency in (40e6, 60e6)]
    names = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im", "beta_re", "beta_im", "yunit_re", "yunit_im"]
    table = measure.read_table(write_table(tmp_path / "n.txt", names, rows))
    assert measure.node_capacitance(table, at) == pytest.approx(node_c, rel=1e-3)


# gain

def gain_table(tmp_path, gains):
    rows = []
    for step in range(241):
        sweep = 0.3 + step * 2.5e-3
        pin = sweep - 1e-4
        x = pin - 0.6
        decision = -1 if pin < 0.525 else (0 if pin < 0.675 else 1)
        gain = gains[decision + 1]
        out = 0.6 + gain * (x - decision * 0.15) + 0.0 * decision
        error = -(out - 0.6) / 20000.0
        rows.append([sweep, pin, out, 0.6 + error, 0.6])
    names = ["v(vin_s)", "v(vin)", "v(r1)", "v(xstage1.xstage.sum)", "v(vcm)"]
    return measure.read_table(write_table(tmp_path / "g.txt", names, rows))


@pytest.mark.parametrize("gains", [(-2.0, -2.004, -1.99), (-1.99, -2.004, -2.0)])
def test_stage_gain_worst_segment(tmp_path, gains):
    found, worst = measure.stage_gain(gain_table(tmp_path, gains), ((0.32, 0.48), (0.56, 0.64), (0.71, 0.88)))
    assert found == pytest.approx(list(gains), abs=1e-6)
    assert worst == pytest.approx(0.5, abs=1e-4)


def test_gain_needs_swept_points(tmp_path):
    table = gain_table(tmp_path, (-2, -2, -2))
    with pytest.raises(measure.MeasureError):
        measure.stage_gain(table, ((0.321, 0.48),))


def test_amplifier_gain_known(tmp_path):
    assert measure.amplifier_gain(gain_table(tmp_path, (-2, -2, -2)), 0.305, 0.315) == pytest.approx(20000, rel=1e-6)


# start-up and power

def test_settle_after_ramp(tmp_path):
    tau, ramp = 0.5e-6, 1e-6
    rows = []
    for step in range(5001):
        time = step * 2e-9
        current = 0.0 if time < ramp else 10e-6 * (1 - math.exp(-(time - ramp) / tau))
        rows.append([time, current])
    table = measure.read_table(write_table(tmp_path / "u.txt", ["time", "i(vmf)"], rows))
    settle, final = measure.settle_time(table, "i(vmf)", ramp, 0.02)
    assert settle == pytest.approx(tau * math.log(50), rel=0.02)
    assert final == pytest.approx(10e-6, rel=1e-3)


def test_settle_never_fails(tmp_path):
    rows = [[step * 1e-9, 1e-6 * (1 + (step % 2))] for step in range(100)]
    table = measure.read_table(write_table(tmp_path / "u.txt", ["time", "i(vmf)"], rows))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(table, "i(vmf)", 0.0, 0.02)


def test_average_power_sign_and_size(tmp_path):
    rows = [[step * 1e-9, -2e-3 if step < 50 else -1e-3, 1.2] for step in range(101)]
    table = measure.read_table(write_table(tmp_path / "p.txt", ["time", "i(vdd)", "v(vdd)"], rows))
    assert measure.average_power(table, 0, 100e-9) == pytest.approx(1.8e-3, rel=0.02)


# joining runs

def test_join_tables_in_order(tmp_path):
    first = measure.read_table(write_table(tmp_path / "a.txt", ["v(vin_s)", "v(r1)"], [[0.3, 0.9], [0.4, 0.7]]))
    second = measure.read_table(write_table(tmp_path / "b.txt", ["v(vin_s)", "v(r1)"], [[0.5, 0.6], [0.6, 0.4]]))
    joined = measure.join_tables([first, second])
    assert joined["v(vin_s)"] == [0.3, 0.4, 0.5, 0.6]
    with pytest.raises(measure.MeasureError):
        measure.join_tables([second, first])


def test_merge_tables_needs_one_scale(tmp_path):
    voltage = measure.read_table(write_table(tmp_path / "v.txt", ["frequency", "tv_re"], [[1e4, 5.0], [1e5, 4.0]]))
    current = measure.read_table(write_table(tmp_path / "i.txt", ["frequency", "ti_re"], [[1e4, 7.0], [1e5, 6.0]]))
    merged = measure.merge_tables(voltage, current)
    assert merged["tv_re"] == [5.0, 4.0] and merged["ti_re"] == [7.0, 6.0]
    shifted = measure.read_table(write_table(tmp_path / "s.txt", ["frequency", "ti_re"], [[1e4, 7.0], [2e5, 6.0]]))
    with pytest.raises(measure.MeasureError):
        measure.merge_tables(voltage, shifted)


# start-of-conversion sequences

def sequence_table(tmp_path, soc_pulses, busy_spans, eoc_times):
    rows = []
    for step in range(3000):
        time = step * 1e-9
        soc = any(start <= time < start + width for start, width in soc_pulses)
        busy = any(start <= time < stop for start, stop in busy_spans)
        eoc = any(start <= time < start + 3e-9 for start in eoc_times)
        freeze = any(start + 40e-9 <= time < stop for start, stop in busy_spans)
        rows.append([time, 1.2, 1.2 * soc, 1.2 * busy, 1.2 * eoc, 1.2 * freeze])
    names = ["time", "v(vdd)", "v(soc)", "v(busy)", "v(eoc)", "v(fz1)"]
    return measure.read_table(write_table(tmp_path / "q.txt", names, rows))


def test_sequence_counts_one_end_each(tmp_path):
    table = sequence_table(tmp_path, [(100e-9, 5e-9), (200e-9, 5e-9), (600e-9, 20e-9)],
                           [(101e-9, 360e-9), (601e-9, 860e-9)], [350e-9, 850e-9])
    edges, rows = measure.sequence(table, 0)
    assert edges == 3
    assert [count for _, count, _ in rows] == [1, 1]
    assert rows[0][2] == pytest.approx(41e-9, abs=2e-9)


@pytest.mark.parametrize("eoc_times", [[], [350e-9, 355e-9]])
def test_sequence_flags_lost_and_double_ends(tmp_path, eoc_times):
    table = sequence_table(tmp_path, [(100e-9, 5e-9)], [(101e-9, 360e-9)], eoc_times)
    _, rows = measure.sequence(table, 0)
    assert rows[0][1] == len(eoc_times) != 1


def test_sequence_threshold_follows_settled_supply(tmp_path):
    table = sequence_table(tmp_path, [(100e-9, 5e-9)], [(101e-9, 360e-9)], [350e-9])
    table["v(vdd)"] = [min(1.2, 1.2 * t / 50e-9) for t in table["time"]]
    _, rows = measure.sequence(table, 0)
    assert rows[0][1] == 1
    assert rows[0][2] == pytest.approx(41e-9, abs=2e-9)


def test_sequence_without_edges_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.sequence(sequence_table(tmp_path, [], [], []), 0)
