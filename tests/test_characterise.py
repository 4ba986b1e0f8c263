import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9


def settling(start, tau, step=0.3, final=0.5, ring=None):
    def value(time):
        if time < start:
            return final + step
        decay = math.exp(-(time - start) / tau)
        return final + step * decay * (math.cos(2 * math.pi * (time - start) / ring) if ring else 1)
    return value


def test_tail_tau_known_answer():
    time = grid(200 * NS)
    values = [settling(10 * NS, 8 * NS)(t) for t in time]
    assert characterise.tail_tau(time, values, 10 * NS, 198 * NS) == pytest.approx(8 * NS, rel=0.01)


def test_tail_tau_falling_and_rising_steps_agree():
    time = grid(200 * NS)
    down = [settling(10 * NS, 6 * NS, step=0.3)(t) for t in time]
    up = [settling(10 * NS, 6 * NS, step=-0.3)(t) for t in time]
    assert characterise.tail_tau(time, down, 10 * NS, 198 * NS) == pytest.approx(6 * NS, rel=0.01)
    assert characterise.tail_tau(time, up, 10 * NS, 198 * NS) == pytest.approx(6 * NS, rel=0.01)


def test_tail_tau_fits_the_tail_not_the_start():
    time = grid(300 * NS)
    fast = settling(10 * NS, 1 * NS, step=0.3, final=0.0)
    slow = settling(10 * NS, 12 * NS, step=0.03, final=0.0)
    values = [0.5 + fast(t) + slow(t) for t in time]
    assert characterise.tail_tau(time, values, 10 * NS, 298 * NS) == pytest.approx(12 * NS, rel=0.05)


def test_tail_tau_follows_the_envelope_of_a_ring():
    time = grid(200 * NS)
    values = [settling(10 * NS, 8 * NS, ring=20 * NS)(t) for t in time]
    assert characterise.tail_tau(time, values, 10 * NS, 198 * NS) == pytest.approx(8 * NS, rel=0.2)


def test_tail_tau_unsettled_fails():
    time = grid(200 * NS)
    values = [settling(10 * NS, 60 * NS)(t) for t in time]
    with pytest.raises(characterise.CharacteriseError):
        characterise.tail_tau(time, values, 10 * NS, 198 * NS)


def test_tail_tau_small_step_fails():
    time = grid(200 * NS)
    values = [settling(10 * NS, 5 * NS, step=0.005)(t) for t in time]
    with pytest.raises(characterise.CharacteriseError):
        characterise.tail_tau(time, values, 10 * NS, 198 * NS)


@pytest.mark.parametrize("taus", [(4, 7, 12), (12, 4, 7), (7, 12, 4)])
def test_settling_tau_is_the_median_in_any_order(taus):
    time = grid(700 * NS)
    shapes = [settling(20 * NS + 200 * NS * index, tau * NS, step=0.3 * (-1) ** index, final=0.0)
              for index, tau in enumerate(taus)]

    def value(t):
        index = min(2, max(0, int((t - 20 * NS) // (200 * NS))))
        return 0.5 + shapes[index](t)

    values = [value(t) for t in time]
    steps = [(20 * NS + 200 * NS * index, 220 * NS + 200 * NS * index, 0, 0) for index in range(3)]
    assert characterise.settling_tau(time, values, steps) == pytest.approx(7 * NS, rel=0.02)


# trip points and delays

def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return measure.read_table(str(path))


def signal_table(tmp_path, times, signals, vdd=1.2):
    names = ["time", "v(vdd)"] + list(signals)
    rows = [[time, vdd] + [signals[name](time) for name in signals] for time in times]
    return write_table(tmp_path / "t.txt", names, rows)


def grid(stop, step=0.1 * NS):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def edge(at, low=0.0, high=1.2, width=0.2 * NS, rising=True):
    """Logic edge at the given time, its threshold crossing at exactly that time."""
    def value(time):
        share = min(1.0, max(0.0, (time - at) / width + 0.5))
        return low + (high - low) * (share if rising else 1 - share)
    return value


# deck and timeline

def source_corners(deck):
    """Corners (time, volts) of the vin source's pwl in the deck."""
    text = open(deck).read()
    match = re.search(r"^vin vin_s 0 pwl\((.*?)\)", text.replace("\n+", " "), re.M | re.S)
    fields = match.group(1).split()
    corners = []
    for time, value in zip(fields[0::2], fields[1::2]):
        corners.append((float(time.rstrip("n")) * (NS if time.endswith("n") else 1), float(value)))
    return corners


def test_deck_timeline_matches_the_measurement():
    corners = source_corners(characterise.DECK)
    times = [time for time, _ in corners]
    values = [value for _, value in corners]
    for level, end in characterise.HOLDS:
        assert measure.value_at(times, values, end - 2 * NS) == pytest.approx(level, abs=1e-9)
        assert measure.value_at(times, values, end - 150 * NS) == pytest.approx(level, abs=1e-9)
    assert times[-1] == pytest.approx(characterise.STOP)
    assert measure.value_at(times, values, characterise.RAMP_UP[0]) < min(t for _, _, t in characterise.FLASH) - 0.03
    assert measure.value_at(times, values, characterise.RAMP_DOWN[0]) > max(t for _, _, t in characterise.FLASH) + 0.03
    assert "tran 1n 5845n" in open(characterise.DECK).read()


# segment gain, dac and offset

def held_table(tmp_path, out_of, dac=0.9, pin_shift=1e-4):
    rows = []
    for level, end in characterise.HOLDS:
        vin = level + pin_shift
        for at in (end - 20 * NS, end - 1 * NS):
            rows.append([at, level, vin, out_of(vin), dac])
    return write_table(tmp_path / "h.txt", ["time", "v(vin_s)", "v(vin)", "v(r1)", "dac1"], rows)


NETS = {"vin": "v(vin)", "out": "v(r1)", "dac": "dac1"}


@pytest.mark.parametrize("gain, offset", [(2.02, 0.003), (1.97, -0.004)])
def test_segment_known_answer(tmp_path, gain, offset):
    vcm, dac = 0.601, 0.899

    def out_of(vin):
        return vcm - gain * (vin - vcm) - gain / 2 * (dac - vcm) + offset

    table = held_table(tmp_path, out_of, dac)
    found_gain, found_dac, found_offset = characterise.segment(table, NETS, 0.31, 0.49, vcm)
    assert found_gain == pytest.approx(gain, abs=1e-7)
    assert found_dac == pytest.approx(dac, abs=1e-9)
    assert found_offset == pytest.approx(offset, abs=1e-7)


def test_segment_offset_is_taken_at_the_measured_vcm(tmp_path):
    table = held_table(tmp_path, lambda vin: 0.6 - 2 * (vin - 0.6) - (0.9 - 0.6))
    assert characterise.segment(table, NETS, 0.31, 0.49, 0.6)[2] == pytest.approx(0, abs=1e-9)
    # a vcm 1 mV high moves the offset by -(1 + gain + gain / 2) mV
    assert characterise.segment(table, NETS, 0.31, 0.49, 0.601)[2] == pytest.approx(-0.004, abs=1e-7)


def test_segment_without_the_hold_fails(tmp_path):
    table = held_table(tmp_path, lambda vin: 1.5 - 2 * vin)
    with pytest.raises(measure.MeasureError):
        characterise.segment(table, NETS, 0.31, 0.5, 0.6)


def test_noise_deck_band_matches_the_measurement():
    text = open(characterise.NOISE_DECK).read()
    assert "noise v(r1) vin dec 20 1k 10g" in text
    assert characterise.NOISE_BAND == (1e3, 10e9)
    assert "klu" not in text.split(".control")[0].split("* no klu")[1]


def white(frequency, density):
    return {"frequency": frequency, "onoise_spectrum": [density] * len(frequency),
            "inoise_spectrum": [density / 2] * len(frequency)}


def test_integrated_noise_known_answer():
    frequency = [1e3 * 10 ** (index / 20) for index in range(141)]
    # 100 nV per root hertz over 1 MHz is 100 uV
    assert characterise.integrated_noise(frequency, [1e-7] * 141, (1e3, 1e6 + 1e3)) == pytest.approx(1e-4, rel=1e-6)
    assert characterise.integrated_noise(frequency, [1e-7] * 141, (1e3, 4e6 + 1e3)) == pytest.approx(2e-4, rel=1e-6)


def test_integrated_noise_outside_the_table_fails():
    frequency = [1e3 * 10 ** (index / 20) for index in range(121)]
    with pytest.raises(characterise.CharacteriseError):
        characterise.integrated_noise(frequency, [1e-7] * 121, (1e3, 10e9))
    with pytest.raises(characterise.CharacteriseError):
        characterise.integrated_noise(frequency, [0.0] * 121, (1e3, 1e6))


def test_input_noise_is_referred_by_the_gain():
    frequency = [1e3 * 10 ** (index / 20) for index in range(141)]
    rms, gain = characterise.input_noise(white(frequency, 1e-8), (1e3, 1e9 + 1e3))
    assert gain == pytest.approx(2.0)
    # 10 nV per root hertz over 1 GHz is 316 uV at the output, half of it at the input
    assert rms == pytest.approx(math.sqrt(1e9) * 1e-8 / 2, rel=1e-6)


def test_input_noise_without_gain_or_column_fails():
    frequency = [1e3 * 10 ** (index / 20) for index in range(141)]
    table = white(frequency, 1e-8)
    table["inoise_spectrum"] = [1e-8] * 141
    with pytest.raises(characterise.CharacteriseError):
        characterise.input_noise(table)
    del table["inoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        characterise.input_noise(table)


def test_noise_totals_sums_the_resistor_parts():
    resistors, total = characterise.noise_totals(os.path.join(CASES, "noise_totals.txt"))
    assert total == pytest.approx(5e-4)
    # parts 3e-4 and 4e-4 of two rppd; their own total lines and the transistor are left out
    assert resistors == pytest.approx(math.hypot(3e-4, 4e-4), rel=1e-9)


def test_noise_totals_missing_or_garbled_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_totals(str(tmp_path / "none.txt"))
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total_n.x1.nr1_body thermal noise = 1e-4\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_totals(str(path))
    path.write_text("onoise_total = 1e-4\nonoise_total_n.x1.nr1_body thermal noise = abc\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_totals(str(path))


def test_operating_output_must_be_the_middle_segment(tmp_path):
    path = tmp_path / "noise.log"
    path.write_text("Note: Source stepping completed\noutput_v = 0.560293\noutput2_v = 0.679445\n")
    assert characterise.operating_output(str(path)) == pytest.approx(0.560293)
    path.write_text("output_v = 0.860293\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.operating_output(str(path))
    path.write_text("doAnalyses: iteration limit reached\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.operating_output(str(path))


# trip points and delays

def ramp(start, stop, low, high):
    def value(time):
        share = min(1.0, max(0.0, (time - start) / (stop - start)))
        return low + (high - low) * share
    return value


def test_trip_point_known_answer(tmp_path):
    table = signal_table(tmp_path, grid(400 * NS), {"v(vin)": ramp(0, 400 * NS, 0.4, 0.8),
                                                    "v(h)": edge(170 * NS)})
    assert characterise.trip_point(table, "v(vin)", "v(h)", (0, 400 * NS), "rise") == pytest.approx(0.57)


def test_trip_point_takes_the_first_crossing(tmp_path):
    def chatter(time):
        return 1.2 if (100 * NS <= time < 120 * NS or time >= 200 * NS) else 0.0

    table = signal_table(tmp_path, grid(400 * NS), {"v(vin)": ramp(0, 400 * NS, 0.4, 0.8), "v(h)": chatter})
    assert characterise.trip_point(table, "v(vin)", "v(h)", (0, 400 * NS), "rise") == pytest.approx(0.5, abs=1e-3)
    assert characterise.trip_point(table, "v(vin)", "v(h)", (150 * NS, 400 * NS), "rise") == pytest.approx(0.6, abs=1e-3)


def test_trip_point_outside_the_window_fails(tmp_path):
    table = signal_table(tmp_path, grid(400 * NS), {"v(vin)": ramp(0, 400 * NS, 0.4, 0.8),
                                                    "v(h)": edge(300 * NS)})
    with pytest.raises(characterise.CharacteriseError):
        characterise.trip_point(table, "v(vin)", "v(h)", (0, 200 * NS), "rise")
    with pytest.raises(measure.MeasureError):
        characterise.trip_point(table, "v(vin)", "v(h)", (0, 400 * NS), "fall")


def step_input(time):
    """0.5 V, 0.7 V from 100 ns, 0.5 V from 300 ns, with 1 ns edges."""
    return (0.5 + 0.2 * min(1.0, max(0.0, (time - 100 * NS) / NS))
            - 0.2 * min(1.0, max(0.0, (time - 300 * NS) / NS)))


STEPS = [(100 * NS, 300 * NS, 0.5, 0.7), (300 * NS, 500 * NS, 0.7, 0.5)]


def bit_table(tmp_path, rise, fall):
    def bit(time):
        return 1.2 if rise <= time < fall else 0.0
    return signal_table(tmp_path, grid(500 * NS), {"v(vin)": step_input, "v(h)": bit})


def test_delays_known_answer(tmp_path):
    table = bit_table(tmp_path, 106 * NS, 303 * NS)
    found = characterise.delays(table, "v(vin)", "v(h)", 0.6, 0.58, STEPS)
    # the input crosses 0.6 V at 100.5 ns and 0.58 V at 300.6 ns
    assert found == pytest.approx([5.5 * NS, 2.4 * NS], abs=0.06 * NS)


@pytest.mark.parametrize("rise, fall, slowest", [(106, 303, 5.5), (102, 308, 7.4)])
def test_slowest_delay_in_either_order(tmp_path, rise, fall, slowest):
    table = bit_table(tmp_path, rise * NS, fall * NS)
    found = characterise.slowest_delay(table, "v(vin)", [("v(h)", 0.6, 0.58)], STEPS)
    assert found == pytest.approx(slowest * NS, abs=0.06 * NS)


def test_step_short_of_the_overdrive_is_left_out(tmp_path):
    table = bit_table(tmp_path, 106 * NS, 303 * NS)
    assert characterise.delays(table, "v(vin)", "v(h)", 0.695, 0.58, STEPS) == pytest.approx([2.4 * NS], abs=0.06 * NS)
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest_delay(table, "v(vin)", [("v(h)", 0.695, 0.505)], STEPS)


def test_bit_that_never_switches_fails(tmp_path):
    table = bit_table(tmp_path, 600 * NS, 700 * NS)
    with pytest.raises(measure.MeasureError):
        characterise.delays(table, "v(vin)", "v(h)", 0.6, 0.58, STEPS)


# end of conversion

EOC_TIMES = {"v(busy)": 1.0, "v(fz1)": 36.0, "v(fz2)": 64.0, "v(fz3)": 92.0, "v(fz4)": 120.0, "v(fz5)": 148.0,
             "v(fz6)": 175.0, "v(fzq)": 200.0, "v(eoc)": 227.0}


def pulse(rise, fall):
    return lambda time: min(edge(rise)(time), edge(fall, rising=False)(time))


def eoc_table(tmp_path, times):
    signals = {"v(soc)": pulse(300 * NS, 350 * NS)}
    for net, after in times.items():
        signals[net] = pulse(300 * NS + after * NS, 540 * NS if net == "v(busy)" else 532 * NS)
    return signal_table(tmp_path, grid(800 * NS), signals)


def test_events_known_answer(tmp_path):
    found = characterise.events(eoc_table(tmp_path, EOC_TIMES), 290 * NS)
    assert found["eoc_busy"] == pytest.approx(1.0 * NS, abs=0.05 * NS)
    assert found["eoc_fz3"] == pytest.approx(92 * NS, abs=0.05 * NS)
    assert found["eoc_eoc"] == pytest.approx(227 * NS, abs=0.05 * NS)
    assert found["eoc_release"] == pytest.approx(13 * NS, abs=0.05 * NS)


def test_events_missing_freeze_fails(tmp_path):
    times = dict(EOC_TIMES)
    del times["v(fz4)"]
    with pytest.raises(measure.MeasureError):
        characterise.events(eoc_table(tmp_path, times), 290 * NS)


# checks and the parameter file

def test_check_rejects_out_of_range():
    characterise.check("s1_gain_m", 2.0, 1.8, 2.2)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check("s1_gain_m", 4.0, 1.8, 2.2)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check("s1_delay", -1.0, 0, 100)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check("s1_tau", float("nan"), 0, 100)


def test_parameter_file_has_every_name_once():
    params = {name: 0.25 for name in characterise.ORDER}
    lines = characterise.format_parameters(params).splitlines()
    assert len(lines) == len(set(characterise.ORDER)) == 54
    assert lines[0] == "vcm = 0.250000"
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d{6}", line) for line in lines)


def test_parameter_file_note_stands_before_its_parameter():
    params = {name: 0.25 for name in characterise.ORDER}
    lines = characterise.format_parameters(params, {"noise_rms": "estimate from .noise"}).splitlines()
    assert lines[-2:] == ["# noise_rms: estimate from .noise", "noise_rms = 0.250000"]
    assert len(lines) == 55


def test_parameter_file_missing_or_nan_fails():
    params = {name: 0.25 for name in characterise.ORDER}
    del params["s2_tau"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.format_parameters(params)
    params["s2_tau"] = float("nan")
    with pytest.raises(characterise.CharacteriseError):
        characterise.format_parameters(params)


def test_table_without_the_characterisation_columns_fails():
    table = measure.read_table(os.path.join(CASES, "characterise_short.txt"))
    with pytest.raises(measure.MeasureError):
        characterise.parameters(table, table)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "characterise_garbled.txt"))


# run deck

def test_run_deck_includes_header_netlist_and_wires(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt dawpa_stage1 vin out\nX0 xstage_dac a b c sg13_lv_pmos\n.ends\n")
    characterise.write_deck(str(tmp_path), str(header), str(netlist))
    lines = (tmp_path / characterise.RUN_DECK).read_text().splitlines()
    assert lines[0].startswith("DAWPA characterisation")
    assert lines[1:4] == [f".include {header}", f".include {netlist}", f".include {characterise.WIRES}"]
    assert "xstage1.xstage_dac" in "\n".join(lines)
    wires = (tmp_path / characterise.WIRES).read_text().splitlines()
    assert "cwire_xstage2_sum xstage2.sum 0 5f" in wires
    assert not any("xstage1" in line or "xeoc" in line for line in wires)
    eoc = (tmp_path / characterise.EOC_RUN_DECK).read_text().splitlines()
    assert eoc[1:4] == [f".include {header}", f".include {netlist}", f".include {characterise.EOC_WIRES}"]
    assert "cwire_xeoc_xcmp1_tail xeoc.xcmp1.tail 0 5f" in (tmp_path / characterise.EOC_WIRES).read_text().splitlines()
    assert f"source {characterise.EOC_RUN_DECK}" in lines


def test_schematic_stage1_dac_is_hierarchical(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dawpa_stage1 vin out\nxstage vin out dawpa_stage\n.ends\n")
    assert characterise.stage1_dac(str(netlist)) == "xstage1.xstage.dac"


def test_main_without_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.CharacteriseError):
        characterise.main([str(tmp_path / "params.txt")])
