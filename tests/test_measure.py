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


# codes against the held level

def held_table(tmp_path, levels, codes, valid=1):
    names = DIGITAL + ["v(vin)"]
    times = [step * 10e-9 for step in range(0, len(levels) * 50 + 10)]
    events = [(index * 500e-9 + 300e-9, code, valid) for index, code in enumerate(codes)]
    rows = digital_rows(times, events)
    for row, time in zip(rows, times):
        row.append(levels[min(len(levels) - 1, int(time // 500e-9))])
    return measure.read_table(write_table(tmp_path / "l.txt", names, rows))


def test_held_codes_against_their_own_level(tmp_path):
    levels = [0.3 + 10.5 * LSB, 0.3 + 200.2 * LSB]
    rows, worst, failures = measure.held_codes(held_table(tmp_path, levels, [10, 200]), 480e-9, 500e-9, 2, 1)
    assert [row[3] for row in rows] == [10, 200]
    assert rows[0][1] == pytest.approx(levels[0])
    assert worst == 0 and failures == []


@pytest.mark.parametrize("codes", [[12, 199], [11, 198]])
def test_held_codes_worst_and_failures_in_both_orders(tmp_path, codes):
    levels = [0.3 + 10.5 * LSB, 0.3 + 200.2 * LSB]
    rows, worst, failures = measure.held_codes(held_table(tmp_path, levels, codes), 480e-9, 500e-9, 2, 1)
    assert worst == 2
    assert failures == [0] if codes[0] == 12 else failures == [1]


def test_held_codes_without_valid_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.held_codes(held_table(tmp_path, [0.4, 0.5], [43, 85], valid=0), 480e-9, 500e-9, 2, 1)


def test_held_codes_without_input_fail(tmp_path):
    table = held_table(tmp_path, [0.4, 0.5], [43, 85])
    del table["v(vin)"]
    with pytest.raises(measure.MeasureError):
        measure.held_codes(table, 480e-9, 500e-9, 2, 1)


# conversion

LSB = 0.6 / 256


def ideal_decisions(vin):
    decisions, residue = [], vin
    for _ in range(6):
        decision = 1 if residue > 0.675 else (0 if residue > 0.525 else -1)
        decisions.append(decision)
        residue = 0.6 - 2 * (residue - 0.6) - ({1: 0.3, 0: 0.6, -1: 0.9}[decision] - 0.6)
    return decisions, residue


def conversion_table(tmp_path, conversions, vdd=1.2, flash_error=0):
    """Each conversion (vin, delay, code, residue error in LSB) starts 400 ns after the one before."""
    names = (["time", "v(vdd)", "v(vin)"] + [f"v(c{bit})" for bit in range(8)]
             + ["v(valid)", "v(eoc)", "v(xadc.fzq)", "v(xadc.r6)"]
             + [f"v(h{stage})" for stage in range(1, 7)] + [f"v(l{stage})" for stage in range(1, 7)]
             + [f"v(q{bit})" for bit in range(1, 4)])
    rows = []
    for step in range(1000 + 400 * len(conversions)):
        time = step * 1e-9
        index = min(len(conversions) - 1, max(0, int((time - 1e-6) // 400e-9)))
        start = 1e-6 + index * 400e-9
        vin, delay, code, error = conversions[index]
        previous = conversions[index - 1][2] if index else 0
        shown = code if time >= start + delay else previous
        decisions, residue = ideal_decisions(vin)
        flash = min(3, max(0, sum(residue > level for level in (0.45, 0.6, 0.75)) + flash_error))
        frozen = start + 220e-9 <= time < start + 240e-9
        rows.append([time, vdd, vin] + [vdd * ((shown >> bit) & 1) for bit in range(8)]
                    + [vdd * (time >= start + delay), vdd * (start + 230e-9 <= time < start + 235e-9),
                       vdd * frozen, residue + error * 64 * LSB]
                    + [vdd * (d == 1) for d in decisions] + [vdd * (d >= 0) for d in decisions]
                    + [vdd * (flash > bit) for bit in range(3)])
    return measure.read_table(write_table(tmp_path / "c.txt", names, rows))


def trip_table(tmp_path, levels):
    names = ["time"] + [f"v(hold_{name})" for name in ("l1", "h1", "h2", "l2")]
    return measure.read_table(write_table(tmp_path / "h.txt", names, [[0] + levels, [2e-6] + levels]))


def test_trip_points_in_the_slow_ramp(tmp_path):
    table = trip_table(tmp_path, [0.5433, 0.6928, 0.5719, 0.6487])
    found = measure.trip_points(table, 1.64e-6, measure.RAMP_SLOW)
    assert found == [("l1", pytest.approx(0.5433)), ("h1", pytest.approx(0.6928)),
                     ("h2", pytest.approx(0.5719)), ("l2", pytest.approx(0.6487))]


@pytest.mark.parametrize("levels", [[0.5433, 0.6928, 0.5719, 0.6100], [0.5285, 0.6928, 0.5719, 0.6487],
                                    [0.5433, 0.7100, 0.5719, 0.6487]])
def test_trip_point_on_the_fast_ramp_fails(tmp_path, levels):
    with pytest.raises(measure.MeasureError):
        measure.trip_points(trip_table(tmp_path, levels), 1.64e-6, measure.RAMP_SLOW)


def test_trip_point_missing_fails(tmp_path):
    table = measure.read_table(write_table(tmp_path / "h.txt", ["time", "v(hold_l1)"], [[0, 0.54], [2e-6, 0.54]]))
    with pytest.raises(measure.MeasureError):
        measure.trip_points(table, 1.64e-6, measure.RAMP_SLOW)


def test_conversion_reads_the_held_level_after_a_step(tmp_path):
    vin = 0.3 + 200.5 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 200, 0)])
    time = table["time"]
    table["v(vin)"] = [0.3 if t < 1e-6 + 1e-9 else vin for t in time]
    rows, _, failures = measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)
    assert failures == []
    assert rows[0]["vin"] == pytest.approx(vin)


def test_ideal_code_known():
    assert [measure.ideal_code(v) for v in (0.3, 0.6, 0.9, 0.3 + 8.5 * LSB, 0.25)] == [0, 128, 255, 8, 0]


@pytest.mark.parametrize("error", [1.0, -1.0])
def test_residue_error_sign_and_scale(error):
    decisions, residue = ideal_decisions(0.61)
    assert measure.residue_error(0.61, decisions, residue + error * 64 * LSB) == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("delays", [(250e-9, 200e-9), (200e-9, 250e-9)])
def test_conversion_takes_longest(tmp_path, delays):
    vin = 0.3 + 77.5 * LSB
    table = conversion_table(tmp_path, [(vin, delays[0], 77, 0), (vin, delays[1], 77, 0)])
    rows, worst, failures = measure.conversion(table, 1e-6, 400e-9, 2, 350e-9, 1)
    assert worst == pytest.approx(250e-9, abs=2e-9)
    assert failures == []


def test_conversion_accepts_a_code_edge(tmp_path):
    vin = 0.3 + 103.98 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 104, 0.2), (vin, 250e-9, 103, 0)])
    rows, _, failures = measure.conversion(table, 1e-6, 400e-9, 2, 350e-9, 1)
    assert failures == []
    assert [row["error"] for row in rows] == [1, 0]


def test_conversion_prints_decisions_and_flash(tmp_path):
    vin = 0.3 + 150.5 * LSB
    decisions, residue = ideal_decisions(vin)
    table = conversion_table(tmp_path, [(vin, 250e-9, 150, 0)])
    row = measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)[0][0]
    assert row["decisions"] == decisions
    assert row["flash"] == row["flash_of_residue"] == sum(residue > level for level in (0.45, 0.6, 0.75))


@pytest.mark.parametrize("flash_error", [1, -1])
def test_conversion_shows_a_flash_that_disagrees_with_its_residue(tmp_path, flash_error):
    vin = 0.3 + 150.5 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 150, 0)], flash_error=flash_error)
    row = measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)[0][0]
    assert row["flash"] - row["flash_of_residue"] == flash_error


def test_conversion_fails_a_settling_error(tmp_path):
    vin = 0.3 + 60.5 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 60, 3.0)])
    rows, _, failures = measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)
    assert rows[0]["residue"] == pytest.approx(3.0, abs=0.01)
    assert failures == ["slot 0"]


def test_conversion_tolerance_follows_corner(tmp_path):
    vin = 0.3 + 60.5 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 62, 0)])
    assert measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)[2] == ["slot 0"]
    assert measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 2)[2] == []


def test_conversion_without_valid_fails(tmp_path):
    vin = 0.3 + 77.5 * LSB
    table = conversion_table(tmp_path, [(vin, 500e-9, 77, 0)])
    with pytest.raises(measure.MeasureError):
        measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)


@pytest.mark.parametrize("missing", ["v(xadc.r6)", "v(q2)"])
def test_conversion_without_residue_or_flash_bits_fails(tmp_path, missing):
    vin = 0.3 + 77.5 * LSB
    table = conversion_table(tmp_path, [(vin, 250e-9, 77, 0)])
    del table[missing]
    with pytest.raises(measure.MeasureError):
        measure.conversion(table, 1e-6, 400e-9, 1, 350e-9, 1)


def test_code_tolerance_by_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert measure.code_tolerance() == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert measure.code_tolerance() == 2
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(measure.MeasureError):
        measure.code_tolerance()


# residue at the flash freeze, transistors against the model

def test_freeze_residues_known(tmp_path):
    levels = [0.3 + 77.5 * LSB, 0.3 + 200.5 * LSB]
    table = conversion_table(tmp_path, [(levels[0], 250e-9, 77, 0.25), (levels[1], 250e-9, 200, -0.5)])
    rows = measure.freeze_residues(table, 1e-6, 400e-9, 2)
    assert [vin for vin, _, _ in rows] == pytest.approx(levels)
    assert [decisions for _, decisions, _ in rows] == [ideal_decisions(level)[0] for level in levels]
    errors = [measure.residue_error(*row) for row in rows]
    assert errors == pytest.approx([0.25, -0.5], abs=1e-6)


def test_freeze_residues_without_a_freeze_fails(tmp_path):
    table = conversion_table(tmp_path, [(0.45, 250e-9, 64, 0)])
    table["v(xadc.fzq)"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.freeze_residues(table, 1e-6, 400e-9, 1)


def test_freeze_residues_without_the_sixth_residue_fails(tmp_path):
    table = conversion_table(tmp_path, [(0.45, 250e-9, 64, 0)])
    del table["v(xadc.r6)"]
    with pytest.raises(measure.MeasureError):
        measure.freeze_residues(table, 1e-6, 400e-9, 1)


def test_freeze_late_in_the_period_fails(tmp_path):
    # the second conversion's freeze belongs to the second level, not to a first one that had none
    table = conversion_table(tmp_path, [(0.45, 250e-9, 64, 0), (0.45, 250e-9, 64, 0)])
    table["v(xadc.fzq)"] = [0.0 if t < 1.4e-6 else value for t, value in zip(table["time"], table["v(xadc.fzq)"])]
    with pytest.raises(measure.MeasureError):
        measure.freeze_residues(table, 1e-6, 400e-9, 2)


def test_residue_agreement_is_model_less_transistors():
    differences, worst = measure.residue_agreement([0.1, -0.2, 0.0], [0.3, -0.2, -0.1])
    assert differences == pytest.approx([0.2, 0.0, -0.1])
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("transistor, model", [([0.0, 0.0], [0.1, -0.6]), ([0.0, 0.0], [-0.6, 0.1]),
                                               ([0.1, -0.6], [0.0, 0.0])])
def test_residue_agreement_takes_the_largest_magnitude(transistor, model):
    assert measure.residue_agreement(transistor, model)[1] == pytest.approx(0.6)


@pytest.mark.parametrize("transistor, model", [([], []), ([0.1], [0.1, 0.2]), ([0.1, math.nan], [0.1, 0.2]),
                                               ([0.1, 0.2], [math.inf, 0.2])])
def test_residue_agreement_fails_on_missing_or_garbled_residues(transistor, model):
    with pytest.raises(measure.MeasureError):
        measure.residue_agreement(transistor, model)


# hysteresis

STATIC_TRIANGLE = ((1.5e-6, 0.49), (1.87e-6, 0.527), (9.37e-6, 0.557), (10.57e-6, 0.677), (18.07e-6, 0.707),
                   (18.1e-6, 0.71), (18.47e-6, 0.673), (25.97e-6, 0.643), (27.17e-6, 0.523), (34.67e-6, 0.493))


def triangle_table(tmp_path, up, down, delay=30e-9, points=STATIC_TRIANGLE):
    """A comparator with trips at up and down and a fixed delay, under a piecewise-linear vin."""
    times = [1.4e-6 + step * 5e-9 for step in range(int((points[-1][0] - 1.4e-6) / 5e-9) + 1)]

    def vin_at(time):
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    rows, state = [], 0
    for time in times:
        seen = vin_at(time - delay)
        if seen >= up:
            state = 1
        elif seen <= down:
            state = 0
        rows.append([time, vin_at(time), 1.2 * state, 0.675, 1.2])
    names = ["time", "v(vin)", "v(h1)", "v(t675)", "v(vdd)"]
    return measure.read_table(write_table(tmp_path / "h.txt", names, rows))


def test_hysteresis_known_trips(tmp_path):
    rising, falling, width, centre = measure.hysteresis(triangle_table(tmp_path, 0.690, 0.661), "v(h1)", "v(t675)")
    assert rising == pytest.approx(0.690, abs=2e-4)
    assert falling == pytest.approx(0.661, abs=2e-4)
    assert width == pytest.approx(0.029, abs=3e-4)
    assert centre == pytest.approx(0.0005, abs=3e-4)


def test_hysteresis_wide_band_off_centre(tmp_path):
    rising, falling, width, centre = measure.hysteresis(triangle_table(tmp_path, 0.700, 0.656), "v(h1)", "v(t675)")
    assert width == pytest.approx(0.044, abs=3e-4)
    assert centre == pytest.approx(0.003, abs=3e-4)


def test_hysteresis_trip_in_fast_segment_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.hysteresis(triangle_table(tmp_path, 0.7085, 0.661), "v(h1)", "v(t675)")


def test_hysteresis_fast_triangle_fails(tmp_path):
    fast = ((1.5e-6, 0.49), (3.7e-6, 0.71), (5.9e-6, 0.49))
    with pytest.raises(measure.MeasureError):
        measure.hysteresis(triangle_table(tmp_path, 0.690, 0.661, points=fast), "v(h1)", "v(t675)")


def test_hysteresis_no_trip_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.hysteresis(triangle_table(tmp_path, 0.750, 0.661), "v(h1)", "v(t675)")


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


def shunted_stage_table(tmp_path, unit_c, node_c, unit_r, shunt_r):
    names = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im", "beta_re", "beta_im", "yunit_re", "yunit_im"]
    rows = []
    for frequency in (1e3, 1e6, 10e6, 100e6):
        omega = 2 * math.pi * frequency
        unit = 1 / unit_r + 1j * omega * unit_c
        beta = unit / (4 * unit + 1 / shunt_r + 1j * omega * node_c)
        rows.append([frequency, 1, 0, 1, 0, beta.real, beta.imag, unit.real, unit.imag])
    return measure.read_table(write_table(tmp_path / "b.txt", names, rows))


def test_feedback_factor_flat_with_matched_shunt(tmp_path):
    table = shunted_stage_table(tmp_path, 0.5e-12, 0.25e-12, 80e3, 160e3)
    assert abs(measure.feedback_factor(table, 1e3)) == pytest.approx(1 / 4.5, rel=1e-4)
    assert abs(measure.feedback_factor(table, 100e6)) == pytest.approx(1 / 4.5, rel=1e-4)


def test_feedback_factor_falls_without_shunt(tmp_path):
    table = shunted_stage_table(tmp_path, 0.5e-12, 0.5e-12, 80e3, 1e15)
    assert abs(measure.feedback_factor(table, 1e3)) == pytest.approx(0.25, rel=1e-3)
    assert abs(measure.feedback_factor(table, 100e6)) == pytest.approx(0.2, rel=1e-2)


def test_unit_capacitance_known(tmp_path):
    table = shunted_stage_table(tmp_path, 0.47e-12, 0.9e-12, 80e3, 40e3)
    assert measure.unit_capacitance(table, 10e6) == pytest.approx(0.47e-12, rel=1e-6)


def test_feedback_factor_outside_table_fails(tmp_path):
    table = shunted_stage_table(tmp_path, 0.5e-12, 0.5e-12, 80e3, 40e3)
    with pytest.raises(measure.MeasureError):
        measure.feedback_factor(table, 1e9)


# gain

def gain_table(tmp_path, gains, holds=measure.GAIN_HOLDS):
    rows = []
    for step in range(3201):
        time = step * 1e-9
        sweep = next(level for level, end in holds if time <= end + 1e-12)
        pin = sweep - 1e-4
        x = pin - 0.6
        decision = -1 if pin < 0.525 else (0 if pin < 0.675 else 1)
        gain = gains[decision + 1]
        out = 0.6 + gain * (x - decision * 0.15)
        error = -(out - 0.6) / 20000.0
        rows.append([time, sweep, pin, out, error])
    names = ["time", "v(vin_s)", "v(vin)", "v(r1)", "amp_error"]
    return measure.read_table(write_table(tmp_path / "g.txt", names, rows))


SEGMENTS = ((0.305, 0.48), (0.56, 0.64), (0.71, 0.895))


@pytest.mark.parametrize("gains", [(-2.0, -2.004, -1.99), (-1.99, -2.004, -2.0)])
def test_stage_gain_worst_segment(tmp_path, gains):
    found, worst = measure.stage_gain(gain_table(tmp_path, gains), measure.GAIN_HOLDS, SEGMENTS)
    assert found == pytest.approx(list(gains), abs=1e-6)
    assert worst == pytest.approx(0.5, abs=1e-4)


def test_gain_needs_held_levels(tmp_path):
    table = gain_table(tmp_path, (-2, -2, -2))
    with pytest.raises(measure.MeasureError):
        measure.stage_gain(table, measure.GAIN_HOLDS, ((0.321, 0.48),))


def test_gain_source_off_its_level_fails(tmp_path):
    shifted = tuple((level + 0.01, end) for level, end in measure.GAIN_HOLDS)
    table = gain_table(tmp_path, (-2, -2, -2), holds=shifted)
    with pytest.raises(measure.MeasureError):
        measure.stage_gain(table, measure.GAIN_HOLDS, SEGMENTS)


def test_amplifier_gain_known(tmp_path):
    table = gain_table(tmp_path, (-2, -2, -2))
    assert measure.amplifier_gain(table, measure.GAIN_HOLDS, 0.305, 0.315) == pytest.approx(20000, rel=1e-6)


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

def test_merge_tables_needs_one_scale(tmp_path):
    voltage = measure.read_table(write_table(tmp_path / "v.txt", ["frequency", "tv_re"], [[1e4, 5.0], [1e5, 4.0]]))
    current = measure.read_table(write_table(tmp_path / "i.txt", ["frequency", "ti_re"], [[1e4, 7.0], [1e5, 6.0]]))
    merged = measure.merge_tables(voltage, current)
    assert merged["tv_re"] == [5.0, 4.0] and merged["ti_re"] == [7.0, 6.0]
    shifted = measure.read_table(write_table(tmp_path / "s.txt", ["frequency", "ti_re"], [[1e4, 7.0], [2e5, 6.0]]))
    with pytest.raises(measure.MeasureError):
        measure.merge_tables(voltage, shifted)


# start-of-conversion sequences

def logic_table(tmp_path, spans, count=3000, extra=None):
    """A table on a 1 ns grid with each logic net high over its (start, stop) spans, vdd 1.2 V."""
    names = ["time", "v(vdd)"] + list(spans) + list(extra or {})
    rows = []
    for step in range(count):
        time = step * 1e-9
        row = [time, 1.2] + [1.2 * any(a <= time < b for a, b in net) for net in spans.values()]
        rows.append(row + [level(time) for level in (extra or {}).values()])
    return measure.read_table(write_table(tmp_path / "s.txt", names, rows))


def pulses(starts, width):
    return [(start, start + width) for start in starts]


def conversion_spans(eoc_starts, valid_starts, soc=((300e-9, 5e-9), (400e-9, 5e-9), (1000e-9, 20e-9))):
    return {"v(soc)": [(start, start + width) for start, width in soc],
            "v(busy)": [(301e-9, 560e-9), (1001e-9, 1260e-9)],
            "v(eoc)": pulses(eoc_starts, 15e-9),
            "v(valid)": [(start, start + 100e-9) for start in valid_starts]}


def test_conversions_one_end_and_code_each(tmp_path):
    table = logic_table(tmp_path, conversion_spans([530e-9, 1230e-9], [531e-9, 1231e-9]))
    edges, rows, figures = measure.conversions(table, 151e-9)
    assert edges == 3
    assert [row[0] for row in rows] == pytest.approx([299.5e-9, 999.5e-9], abs=0.1e-9)
    assert [row[1:] for row in rows] == [(1, 1), (1, 1)]
    assert figures == {"extra_eoc": 0, "missing_eoc": 0, "extra_valid": 0, "missing_valid": 0}


@pytest.mark.parametrize("eoc_starts", [[530e-9, 550e-9], [1230e-9, 1250e-9]])
def test_conversions_counts_lost_and_double_ends(tmp_path, eoc_starts):
    table = logic_table(tmp_path, conversion_spans(eoc_starts, [531e-9, 1231e-9]))
    _, rows, figures = measure.conversions(table, 151e-9)
    assert sorted(row[1] for row in rows) == [0, 2]
    assert (figures["extra_eoc"], figures["missing_eoc"]) == (1, 1)
    assert (figures["extra_valid"], figures["missing_valid"]) == (0, 0)


def test_conversions_counts_rises_without_an_edge(tmp_path):
    spans = conversion_spans([100e-9, 200e-9, 530e-9, 1230e-9], [1231e-9])
    spans["v(valid)"].insert(0, (0, 160e-9))
    _, rows, figures = measure.conversions(logic_table(tmp_path, spans), 151e-9)
    assert [row[1:] for row in rows] == [(1, 0), (1, 1)]
    assert figures == {"extra_eoc": 1, "missing_eoc": 0, "extra_valid": 1, "missing_valid": 1}


def test_conversions_ignores_edges_while_busy(tmp_path):
    spans = conversion_spans([530e-9], [531e-9], soc=((300e-9, 5e-9), (350e-9, 300e-9)))
    edges, rows, figures = measure.conversions(logic_table(tmp_path, spans), 151e-9)
    assert edges == 2
    assert len(rows) == 1
    assert figures["extra_eoc"] == 0


@pytest.mark.parametrize("soc", [(), ((400e-9, 5e-9),)])
def test_conversions_without_an_accepted_edge_fails(tmp_path, soc):
    with pytest.raises(measure.MeasureError):
        measure.conversions(logic_table(tmp_path, conversion_spans([], [], soc=soc)), 151e-9)


def test_conversions_without_valid_fails(tmp_path):
    spans = conversion_spans([530e-9], [531e-9])
    del spans["v(valid)"]
    with pytest.raises(measure.MeasureError):
        measure.conversions(logic_table(tmp_path, spans), 151e-9)


@pytest.mark.parametrize("widths", [(20e-9, 12e-9), (12e-9, 20e-9)])
def test_pulse_widths_of_each_pulse(tmp_path, widths):
    table = logic_table(tmp_path, {"v(eoc)": [(500e-9, 500e-9 + widths[0]), (1500e-9, 1500e-9 + widths[1])]})
    found = measure.pulse_widths(table, "v(eoc)", 151e-9)
    assert found == pytest.approx(list(widths), abs=0.1e-9)
    assert min(found) == pytest.approx(12e-9, abs=0.1e-9)


@pytest.mark.parametrize("spans", [[(500e-9, 520e-9), (2900e-9, 4000e-9)], [], [(100e-9, 120e-9)]])
def test_pulse_widths_unfinished_or_absent_fails(tmp_path, spans):
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(logic_table(tmp_path, {"v(eoc)": spans}), "v(eoc)", 151e-9)


def bump(start, height):
    return lambda time: height if start <= time < start + 3e-9 else 0.0


@pytest.mark.parametrize("heights", [(0.03, -0.05), (-0.05, 0.03)])
def test_largest_departure_largest_either_sign(tmp_path, heights):
    first, second = bump(505e-9, heights[0]), bump(1505e-9, heights[1])
    table = logic_table(tmp_path, {}, extra={"v(vrefl)": lambda time: 0.3 + first(time) + second(time)})
    worst = measure.largest_departure(table, "v(vrefl)", [500e-9, 1500e-9], 50e-9, [])
    assert worst == pytest.approx(0.05, abs=1e-6)


def test_largest_departure_stops_at_span_and_next_stop(tmp_path):
    late, stopped = bump(580e-9, 0.2), bump(1530e-9, 0.2)
    table = logic_table(tmp_path, {}, extra={"v(vrefl)": lambda time: 0.3 + late(time) + stopped(time) + 1e-12 * time
                                             + (0.01 if 1503e-9 <= time < 1506e-9 else 0.0)})
    assert measure.largest_departure(table, "v(vrefl)", [500e-9, 1500e-9], 50e-9, [1520e-9]) == pytest.approx(0.01, abs=1e-6)


def test_largest_departure_without_starts_or_net_fails(tmp_path):
    table = logic_table(tmp_path, {}, extra={"v(vrefl)": lambda time: 0.3})
    with pytest.raises(measure.MeasureError):
        measure.largest_departure(table, "v(vrefl)", [], 50e-9, [])
    with pytest.raises(measure.MeasureError):
        measure.largest_departure(table, "v(vrefh)", [500e-9], 50e-9, [])


# stage settling after a dac flip

def step_rows(flip, tau, size, count=4001, spacing=0.25e-9):
    rows = []
    for index in range(count):
        time = index * spacing
        fz1 = 1.2 if time < flip else 0.0
        r1 = 0.4 + (size * (1 - math.exp(-(time - flip) / tau)) if time >= flip else 0.0)
        r2 = 0.7 + (0.2 * math.exp(-(time - flip) / (2 * tau)) if time >= flip else 0.0)
        rows.append([time, r1, r2, fz1, 1.2])
    return rows


STEP = ["time", "v(r1)", "v(r2)", "v(fz1)", "v(vdd)"]


@pytest.mark.parametrize("size", [0.3, -0.3])
def test_settling_known_exponential(tmp_path, size):
    table = measure.read_table(write_table(tmp_path / "s.txt", STEP, step_rows(100e-9, 10e-9, size)))
    settled, step = measure.settling(table, "v(r1)", 100e-9, 1e-3)
    assert settled == pytest.approx(10e-9 * math.log(abs(size) / 1e-3), rel=0.02)
    assert step == pytest.approx(size, rel=1e-3)


def test_settling_slower_tail_takes_longer(tmp_path):
    table = measure.read_table(write_table(tmp_path / "s.txt", STEP, step_rows(100e-9, 10e-9, 0.3)))
    first, _ = measure.settling(table, "v(r1)", 100e-9, 1e-3)
    second, _ = measure.settling(table, "v(r2)", 100e-9, 1e-3)
    assert second == pytest.approx(2 * 10e-9 * math.log(0.2 / 1e-3), rel=0.02)
    assert second > first


def test_settling_unsettled_fails(tmp_path):
    rows = [[index * 1e-9, 0.6 + 0.01 * (index % 2), 1.2] for index in range(200)]
    table = measure.read_table(write_table(tmp_path / "s.txt", ["time", "v(r1)", "v(vdd)"], rows))
    with pytest.raises(measure.MeasureError):
        measure.settling(table, "v(r1)", 50e-9, 1e-3)


def test_settling_start_outside_fails(tmp_path):
    table = measure.read_table(write_table(tmp_path / "s.txt", STEP, step_rows(100e-9, 10e-9, 0.3)))
    with pytest.raises(measure.MeasureError):
        measure.settling(table, "v(r1)", 2e-6, 1e-3)


def test_step_report_prints_both_stages(tmp_path, monkeypatch, capsys):
    rows = step_rows(600e-9, 10e-9, 0.3, count=3401)
    write_table(tmp_path / "step.txt", STEP, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.report("step")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_ns"]) == pytest.approx(10 * math.log(300), rel=0.02)
    assert float(figures["settle_stage2_ns"]) == pytest.approx(20 * math.log(200), rel=0.02)


def test_step_report_without_flip_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "step.txt", STEP, step_rows(600e-9, 10e-9, 0.01, count=3401))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.report("step")


def test_step_report_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.report("step")
