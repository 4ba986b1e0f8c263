import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import references  # noqa: E402
from measure import MeasureError  # noqa: E402

LSB = measure.LSB
VDD = 1.2
DAC = {1: 0.3, 0: 0.6, -1: 0.9}


def chain(vin, vrefl=0.3, vcm=0.6, vrefh=0.9):
    """Ideal stages and flash, with the references given."""
    residue, decisions = vin, []
    for _ in range(6):
        d = int(residue > 0.675) + int(residue > 0.525) - 1
        decisions.append(d)
        residue = 4 * vcm - 2 * residue - {1: vrefl, 0: vcm, -1: vrefh}[d]
    return decisions, sum(residue > t for t in (0.45, 0.6, 0.75)), residue


def test_correct_known_codes():
    assert references.correct([0] * 6, 2) == 128
    assert references.correct([-1, 1, -1, 1, -1, 1], 0) == 0
    assert references.correct([1, -1, 1, -1, 1, -1], 3) == 255
    assert references.correct([1, 0, 0, 0, 0, 0], 2) == 192
    assert references.correct([0, 1, 0, 0, 0, 0], 2) == 96


@pytest.mark.parametrize("code", [0, 40, 96, 127, 128, 160, 213, 255])
def test_correct_matches_ideal_chain(code):
    vin = 0.3 + (code + 0.5) * LSB
    decisions, flash, _ = chain(vin)
    assert references.correct(decisions, flash) == measure.ideal_code(vin)


@pytest.mark.parametrize("decisions, flash", [([0] * 5, 2), ([0, 0, 2, 0, 0, 0], 1), ([0] * 6, 4), ([0] * 6, -1)])
def test_correct_rejects_garbled_bits(decisions, flash):
    with pytest.raises(MeasureError):
        references.correct(decisions, flash)


@pytest.mark.parametrize("vin", [0.3 + 40.5 * LSB, 0.3 + 96.5 * LSB, 0.6 + 0.5 * LSB, 0.3 + 160.5 * LSB, 0.8])
@pytest.mark.parametrize("name", ["vrefl", "vcm", "vrefh"])
def test_sensitivity_against_the_chain(vin, name):
    decisions, _, ideal = chain(vin)
    error = 1e-3
    nominal = {"vrefl": 0.3, "vcm": 0.6, "vrefh": 0.9}
    moved = dict(nominal, **{name: nominal[name] + error})
    residue = vin
    for d in decisions:
        residue = 4 * moved["vcm"] - 2 * residue - {1: moved["vrefl"], 0: moved["vcm"], -1: moved["vrefh"]}[d]
    # the sixth residue rises 64 times the input, so an input-referred error is its shift over 64
    expected = (residue - ideal) / 64
    assert references.sensitivity(decisions)[name] * error == pytest.approx(expected, abs=1e-12)


def test_sensitivity_known_values():
    found = references.sensitivity([0] * 6)
    assert found["vcm"] == pytest.approx(3 * sum((-0.5) ** k for k in range(1, 7)))
    assert found["vrefl"] == 0 and found["vrefh"] == 0
    found = references.sensitivity([1, 0, 0, 0, 0, 0])
    assert found["vrefl"] == pytest.approx(0.5)
    found = references.sensitivity([0, -1, 0, 0, 0, 0])
    assert found["vrefh"] == pytest.approx(-0.25)


def test_sensitivity_rejects_garbled_decisions():
    with pytest.raises(MeasureError):
        references.sensitivity([0, 0, 0])


def test_edges_counts_both_ways_inside_the_window():
    time = [k * 1e-9 for k in range(100)]
    values = [VDD * ((k // 10) % 2) for k in range(100)]
    assert references.edges(time, values, VDD / 2, 0, 100e-9) == 9
    assert references.edges(time, values, VDD / 2, 15e-9, 45e-9) == 3
    assert references.edges(time, values, VDD / 2, 45e-9, 15e-9) == 0


# a synthetic run on the deck's schedule: every freeze, eoc and busy, bits and references as given
STARTS = references.BENCH["starts"]
ENDS = references.BENCH["ends"]
LEVELS = [0.8, 0.3 + 160.5 * LSB, 0.3 + 96.5 * LSB, 0.3 + 40.5 * LSB]
FREEZE_DELAY = [40e-9, 60e-9, 80e-9, 100e-9, 120e-9, 140e-9, 200e-9]
EOC_DELAY = 230e-9
BUSY_DELAY = 260e-9


def synthetic(vrefl_error=None, code_offset=None, idle_glitch=None, stop=2700e-9, busy_falls=True):
    vrefl_error = vrefl_error or {}
    code_offset = code_offset or {}
    times = [k * 0.5e-9 for k in range(int(round(stop / 0.5e-9)) + 1)]
    names = (["v(vdd)", "v(vin)", "v(xadc.vrefl_buffered)", "v(xadc.vcm_buffered)", "v(xadc.vrefh_buffered)", "v(vrefl_lad)", "v(busy)", "v(eoc)"]
             + [f"v(h{k})" for k in range(1, 7)] + [f"v(l{k})" for k in range(1, 7)] + ["v(q1)", "v(q2)", "v(q3)"]
             + [f"v(xadc.{name})" for name in references.FREEZES])
    table = {"time": times}
    for name in names:
        table[name] = []
    for t in times:
        index = max([i for i, start in enumerate(STARTS) if t >= start - 10e-9] or [0])
        start = STARTS[index]
        vin = LEVELS[index]
        decisions, flash, _ = chain(vin)
        if index in code_offset:
            flash = max(0, min(3, flash + code_offset[index]))
        running = start <= t
        table["v(vdd)"].append(VDD)
        table["v(vin)"].append(vin)
        error = vrefl_error.get(index, 0.0) if running and t >= start + FREEZE_DELAY[0] - 5e-9 else 0.0
        table["v(xadc.vrefl_buffered)"].append(0.3 + error)
        table["v(vrefl_lad)"].append(0.3)
        table["v(xadc.vcm_buffered)"].append(0.6)
        table["v(xadc.vrefh_buffered)"].append(0.9)
        busy = running and (t < start + BUSY_DELAY or not busy_falls)
        table["v(busy)"].append(VDD * busy)
        table["v(eoc)"].append(VDD * (running and start + EOC_DELAY <= t < start + EOC_DELAY + 10e-9))
        glitch = idle_glitch is not None and idle_glitch <= t < idle_glitch + 2e-9
        for k, d in enumerate(decisions, start=1):
            table[f"v(h{k})"].append(VDD * (d == 1))
            table[f"v(l{k})"].append(VDD * ((d >= 0) != (glitch and k == 2)))
        for bit in (1, 2, 3):
            table[f"v(q{bit})"].append(VDD * (flash >= bit))
        for name, delay in zip(references.FREEZES, FREEZE_DELAY):
            table[f"v(xadc.{name})"].append(VDD * (running and start + delay <= t < start + EOC_DELAY + 5e-9))
    return table


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_report_of_a_clean_run(capsys):
    references.report(synthetic())
    found = figures(capsys)
    assert found["idle_edges"] == 0
    assert found["code_error_lsb"] == 0
    assert found["reference_error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["vrefl_lad_excursion_mv"] == pytest.approx(0, abs=1e-9)


def test_report_counts_an_idle_glitch(capsys):
    references.report(synthetic(idle_glitch=950e-9))
    assert figures(capsys)["idle_edges"] == 2


def test_report_ignores_edges_while_busy(capsys):
    references.report(synthetic(idle_glitch=STARTS[1] + 30e-9))
    assert figures(capsys)["idle_edges"] == 0


def test_comparators_are_every_stage_bit():
    assert len(references.COMPARATORS) == 12
    assert len(set(references.COMPARATORS)) == 12


def test_report_code_error(capsys):
    references.report(synthetic(code_offset={2: -1}))
    assert figures(capsys)["code_error_lsb"] == 1


@pytest.mark.parametrize("first, second", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_report_takes_the_worst_reference_error(capsys, first, second):
    references.report(synthetic(vrefl_error={1: first, 3: second}))
    found = figures(capsys)
    assert found["reference_error_mv"] == pytest.approx(3.0, rel=1e-6)
    decisions, _, _ = chain(LEVELS[3])
    weight = references.sensitivity(decisions)["vrefl"]
    other, _, _ = chain(LEVELS[1])
    expected = max(abs(references.sensitivity(other)["vrefl"] * first), abs(weight * second)) / LSB
    assert found["reference_error_lsb"] == pytest.approx(expected, rel=1e-6)


def test_report_fails_on_a_missing_column():
    table = synthetic()
    del table["v(xadc.fz4)"]
    with pytest.raises(MeasureError):
        references.report(table)


def test_report_fails_on_a_short_table():
    with pytest.raises(MeasureError):
        references.report(synthetic(stop=1600e-9))


def test_report_fails_when_busy_never_falls():
    with pytest.raises(MeasureError):
        references.report(synthetic(busy_falls=False))


def test_report_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "references.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        references.report(measure.read_table(str(path)))


@pytest.mark.parametrize("first, second", [(4e-3, -7e-3), (-7e-3, 4e-3)])
def test_report_takes_the_largest_ramp_pin_excursion(capsys, first, second):
    table = synthetic()
    for index, step in ((0, first), (2, second)):
        kick = STARTS[index] + EOC_DELAY + 20e-9
        table["v(vrefl_lad)"] = [v + step * (kick <= t < kick + 5e-9) for t, v in zip(table["time"], table["v(vrefl_lad)"])]
    references.report(table)
    assert figures(capsys)["vrefl_lad_excursion_mv"] == pytest.approx(7.0, rel=1e-6)


def test_report_reads_the_buffered_references(capsys):
    table = synthetic()
    table["v(vcm)"] = [0.7] * len(table["time"])
    references.report(table)
    assert figures(capsys)["reference_error_mv"] == pytest.approx(0, abs=1e-9)
    del table["v(xadc.vcm_buffered)"]
    with pytest.raises(references.MeasureError):
        references.report(table)
