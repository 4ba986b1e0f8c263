import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def quantise(level):
    return min(255, max(0, math.floor((level - 0.3) / model.LSB)))


def ramp_codes():
    return [quantise(level) for level in model.ramp_levels()]


def test_ideal_ramp_has_no_dnl():
    dnl, inl, width = model.linearity(ramp_codes())
    assert max(abs(value) for value in dnl) < 1e-9
    assert max(abs(value) for value in inl) < 1e-9
    assert width == pytest.approx(1.0)


def widen(codes, code, samples):
    """Code gains the first samples of the code above it."""
    return sorted(code if value == code + 1 and index % 16 < samples else value for index, value in enumerate(codes))


@pytest.mark.parametrize("small, large", [(100, 200), (200, 100)])
def test_worst_dnl_of_two_moved_transitions(small, large):
    codes = widen(widen(ramp_codes(), small, 4), large, 8)
    dnl, inl, _ = model.linearity(codes)
    assert dnl[small - 1] == pytest.approx(0.25)
    assert dnl[small] == pytest.approx(-0.25)
    assert dnl[large - 1] == pytest.approx(0.5)
    assert max(abs(value) for value in dnl) == pytest.approx(0.5)
    assert max(abs(value) for value in inl) == pytest.approx(0.5)


def test_missing_code_reads_minus_one():
    codes = [101 if code == 100 else code for code in ramp_codes()]
    dnl, _, _ = model.linearity(codes)
    assert dnl[99] == pytest.approx(-1, abs=0.01)


def test_ramp_without_a_code_fails():
    codes = ramp_codes()
    codes[500] = None
    with pytest.raises(model.BenchError):
        model.linearity(codes)


def test_ideal_sine_gives_eight_bits():
    bits, sinad = model.enob([quantise(level) for level in model.sine_levels()])
    assert bits == pytest.approx(8.0, abs=0.05)
    assert sinad == pytest.approx(49.9, abs=0.3)


def test_half_amplitude_sine_loses_a_bit():
    half = model.SINE["amplitude"] / 2
    bits, _ = model.enob([quantise(level) for level in model.sine_levels(amplitude=half)])
    assert bits == pytest.approx(7.0, abs=0.1)


def test_sine_without_a_code_fails():
    codes = [quantise(level) for level in model.sine_levels()]
    codes[7] = None
    with pytest.raises(model.BenchError):
        model.enob(codes)


@pytest.mark.parametrize("first, second", [([8, 23, 38], [8, 25, 38]), ([8, 25, 38], [8, 23, 38])])
def test_agreement_is_the_worst_difference(first, second):
    assert model.agreement(first, second) == 2


def test_agreement_fails_on_a_missing_code():
    with pytest.raises(model.BenchError):
        model.agreement([8, 23], [8, None])
    with pytest.raises(model.BenchError):
        model.agreement([8, 23], [8])


def test_codes_file(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0\n128\nx\n255\n")
    assert model.read_codes(str(path), 4) == [0, 128, None, 255]
    with pytest.raises(model.BenchError):
        model.read_codes(str(path), 5)
    path.write_text("0\n12a\n")
    with pytest.raises(model.BenchError):
        model.read_codes(str(path), 2)
    path.write_text("0\n256\n")
    with pytest.raises(model.BenchError):
        model.read_codes(str(path), 2)
    with pytest.raises(model.BenchError):
        model.read_codes(str(tmp_path / "none"), 2)


def test_staircase_levels_sit_mid_code():
    assert [quantise(level) for level in model.staircase_levels()] == [15 * k + 8 for k in range(16)]


def model_ramp(tmp_path, params, name):
    image = model.build_model(str(tmp_path))
    return model.linearity(model.model_codes(str(tmp_path), image, params, model.ramp_levels(), name))[0]


def test_stage1_dac_level_error_moves_the_dnl(tmp_path):
    """Design review DR5: a stage-1 DAC weight 1 % low gives a 0.64 LSB step where stage 1's decision changes."""
    with open(os.path.join(model.ROOT, "model", "ideal.txt")) as handle:
        ideal = handle.read()
    # rising trip points on code edges, so that the step falls in one code and not across two
    edges = ideal.replace("s1_trip_l_up = 0.5405", f"s1_trip_l_up = {0.3 + 103 * model.LSB:.7f}")
    edges = edges.replace("s1_trip_h_up = 0.6905", f"s1_trip_h_up = {0.3 + 166 * model.LSB:.7f}")
    assert edges.count("s1_trip") == 4 and edges != ideal
    low = edges.replace("s1_dac_m = 0.9\n", "s1_dac_m = 0.897\n").replace("s1_dac_p = 0.3\n", "s1_dac_p = 0.303\n")
    assert low.count("0.897") == 1 and low.count("0.303") == 1
    (tmp_path / "edges.txt").write_text(edges)
    (tmp_path / "low.txt").write_text(low)
    before = model_ramp(tmp_path, str(tmp_path / "edges.txt"), "edges")
    after = model_ramp(tmp_path, str(tmp_path / "low.txt"), "low")
    for trip in (103, 166):
        moved = max(abs(after[code - 1] - before[code - 1]) for code in range(trip - 3, trip + 4))
        assert moved == pytest.approx(0.64, abs=0.1)
    assert max(abs(value) for value in before) < 0.2


def test_first_conversions_follow_the_input_when_vcm_is_off(tmp_path):
    """The first decisions start low whatever the input, and must still change after their delay."""
    with open(os.path.join(model.ROOT, "model", "ideal.txt")) as handle:
        params = handle.read().replace("vcm = 0.6\n", "vcm = 0.599998\n")
    (tmp_path / "params.txt").write_text(params)
    image = model.build_model(str(tmp_path))
    levels = [0.6578, 0.7647, 0.8984, 0.4]
    codes = model.model_codes(str(tmp_path), image, str(tmp_path / "params.txt"), levels, "start")
    assert [abs(code - quantise(level)) <= 1 for code, level in zip(codes, levels)] == [True] * 4


def test_freezes_file(tmp_path):
    path = tmp_path / "freezes"
    path.write_text("# a note\n0.600000000 0 0 0 0 0 0 0.600000000\n\n0.300000000 -1 -1 -1 -1 -1 -1 0.300000000\n")
    assert model.read_freezes(str(path), 2) == [(0.6, [0] * 6, 0.6), (0.3, [-1] * 6, 0.3)]
    with pytest.raises(model.BenchError):
        model.read_freezes(str(path), 3)
    with pytest.raises(model.BenchError):
        model.read_freezes(str(tmp_path / "none"), 2)


@pytest.mark.parametrize("line", ["0.6 0 0 0 0 0 0.6", "0.6 0 0 0 0 0 0 0 0.6", "0.6 0 0 x 0 0 0 0.6",
                                  "0.6 0 0 2 0 0 0 0.6", "0.6 0 0 0 0 0 0 nan", "0.6 0 0 0.5 0 0 0 0.6"])
def test_garbled_freeze_fails(tmp_path, line):
    path = tmp_path / "freezes"
    path.write_text(line + "\n")
    with pytest.raises(model.BenchError):
        model.read_freezes(str(path), 1)


@pytest.mark.parametrize("error", [0.5, -2.0])
def test_residue_errors_refer_the_sixth_residue_to_the_input(error):
    # every stage at d = 0 keeps 0.6 V, so the ideal sixth residue is 0.6 V and 64 times the input's error
    freezes = [(0.6, [0] * 6, 0.6 + error * 64 * model.LSB), (0.6, [0] * 6, 0.6)]
    assert model.residue_errors(freezes) == pytest.approx([error, 0.0], abs=1e-9)


def test_model_trip_points_of_the_design_values():
    found = model.model_trip_points(os.path.join(model.ROOT, "model", "ideal.txt"))
    assert found == [("l1", pytest.approx(0.5405)), ("h1", pytest.approx(0.6905)),
                     ("h2", pytest.approx(0.57025)), ("l2", pytest.approx(0.64525))]


def test_stage1_offset_moves_stage2_trip_points_up(tmp_path):
    # stage 1's output 2 mV higher at d = 0 meets stage 2's falling trips 1 mV later on a rising input
    with open(os.path.join(model.ROOT, "model", "ideal.txt")) as handle:
        params = handle.read().replace("s1_offset_z = 0\n", "s1_offset_z = 0.002\n")
    (tmp_path / "params.txt").write_text(params)
    found = dict(model.model_trip_points(str(tmp_path / "params.txt")))
    assert found["h2"] == pytest.approx(0.57125) and found["l2"] == pytest.approx(0.64625)
    assert found["l1"] == pytest.approx(0.5405)


@pytest.mark.parametrize("change", [("s2_trip_l_down = 0.5095\n", ""),
                                    ("s2_trip_l_down = 0.5095\n", "s2_trip_l_down = low\n"),
                                    ("vcm = 0.6\n", "vcm = 0.6\nvcm = 0.6\n")])
def test_model_trip_points_of_a_bad_parameter_file_fail(tmp_path, change):
    with open(os.path.join(model.ROOT, "model", "ideal.txt")) as handle:
        params = handle.read()
    assert change[0] in params
    (tmp_path / "params.txt").write_text(params.replace(change[0], change[1]))
    with pytest.raises(model.BenchError):
        model.model_trip_points(str(tmp_path / "params.txt"))
    with pytest.raises(model.BenchError):
        model.model_trip_points(str(tmp_path / "none.txt"))


def test_ramp_window_of_an_ideal_converter():
    levels = model.ramp_levels(16, 90, 110)
    assert len(levels) == 21 * 16
    assert quantise(levels[0]) == 90 and quantise(levels[-1]) == 110
    dnl, inl, width = model.linearity([quantise(level) for level in levels], 16, 90, 110)
    assert len(dnl) == 19
    assert max(abs(value) for value in dnl + inl) < 1e-9
    assert width == pytest.approx(1.0)


def test_ramp_window_reads_a_missing_code():
    codes = [101 if code == 100 else code for code in (quantise(level) for level in model.ramp_levels(16, 90, 110))]
    dnl, _, _ = model.linearity(codes, 16, 90, 110)
    assert dnl[100 - 91] == pytest.approx(-1, abs=0.06)
    assert dnl[101 - 91] == pytest.approx(1, abs=0.06)


@pytest.mark.parametrize("low, high", [(90, 91), (91, 90), (-1, 20), (200, 256)])
def test_ramp_window_without_inner_codes_fails(low, high):
    with pytest.raises(model.BenchError):
        model.linearity(ramp_codes(), 16, low, high)


def design_values(tmp_path, name, **changes):
    """The design values with some lines changed, written to name.txt."""
    with open(os.path.join(model.ROOT, "model", "ideal.txt")) as handle:
        text = handle.read()
    for key, value in changes.items():
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == key]
        assert len(lines) == 1, key
        text = text.replace(lines[0] + "\n", f"{key} = {value}\n")
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    return str(path)


# codes 89 to 103, where a slow stage 1 fails at stage 2's freeze
WINDOW = (88, 104)


def windowed(tmp_path, params):
    """Worst DNL of the stepped and the ordered ramp over the window."""
    folder = str(tmp_path)
    image = model.build_model(folder)
    stepped = model.stepped_linearity(folder, image, params, *WINDOW)[0]
    ordered = model.ordered_linearity(folder, image, params, *WINDOW)[0]
    return max(abs(value) for value in stepped), max(abs(value) for value in ordered)


def test_stepped_design_values_sit_on_the_flash_hysteresis(tmp_path):
    """Design review FL11: the flash's 31 mV, 0.2 LSB at the input, moves each transition by the direction it is met."""
    stepped, ordered = windowed(tmp_path, design_values(tmp_path, "ideal"))
    assert stepped == pytest.approx(0.25, abs=0.04)
    assert ordered < 0.01


def test_flash_without_hysteresis_has_no_stepped_dnl(tmp_path):
    params = design_values(tmp_path, "plain", flash_trip1_up=0.45, flash_trip1_down=0.45, flash_trip2_up=0.6,
                           flash_trip2_down=0.6, flash_trip3_up=0.75, flash_trip3_down=0.75)
    stepped, ordered = windowed(tmp_path, params)
    assert stepped < 0.01 and ordered < 0.01


def test_slow_stage1_moves_the_stepped_dnl_and_not_the_ordered(tmp_path):
    """A stage-1 constant of 40 ns leaves 0.18 of the step at stage 2's freeze; the ordered ramp starts settled."""
    stepped, ordered = windowed(tmp_path, design_values(tmp_path, "slow", s1_tau=40))
    assert stepped > 2
    assert ordered < 0.1


def test_noise_and_its_parameter_file(tmp_path):
    params = design_values(tmp_path, "noisy", noise_rms=0.00025)
    assert model.noise_rms(params) == 0.00025
    assert model.noise_rms(model.ROOT + "/model/ideal.txt") == 0
    static = model.without_noise(str(tmp_path), params)
    assert model.noise_rms(static) == 0
    with open(params) as first, open(static) as second:
        changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert changed == [("noise_rms = 0.00025\n", "noise_rms = 0\n")]


@pytest.mark.parametrize("text", ["vcm = 0.6\n", "noise_rms = 0.1 mV\n", "noise_rms = -0.001\n", "noise_rms = nan\n",
                                  "noise_rms = 0\nnoise_rms = 0\n", "noise_rms =\n"])
def test_bad_noise_line_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(model.BenchError):
        model.noise_rms(str(path))
    with pytest.raises(model.BenchError):
        model.without_noise(str(tmp_path), str(path))


def test_missing_parameter_file_has_no_noise(tmp_path):
    with pytest.raises(model.BenchError):
        model.noise_rms(str(tmp_path / "none.txt"))


def test_noise_follows_the_seed(tmp_path):
    params = design_values(tmp_path, "noisy", noise_rms=model.LSB)
    folder = str(tmp_path)
    image = model.build_model(folder)
    levels = [0.3 + 100.5 * model.LSB] * 40
    first = model.model_codes(folder, image, params, levels, "first", seed=3)
    again = model.model_codes(folder, image, params, levels, "again", seed=3)
    other = model.model_codes(folder, image, params, levels, "other", seed=4)
    assert first == again
    assert first != other
    assert len(set(first)) > 1 and all(abs(code - 100) <= 5 for code in first + other)


RESIDUE_PARAMS = os.path.join(os.path.dirname(__file__), "cases", "residue_params_tt.txt")
RESIDUE_TRANSISTORS = os.path.join(os.path.dirname(__file__), "cases", "residue_transistors_tt.txt")


# the error budget holds stage 1's residue at the flash freeze within about 1.4 mV, 0.3 LSB at the input
BUDGET_LSB = 1.4e-3 / 2 / model.LSB


@pytest.fixture(scope="module")
def residue_image(tmp_path_factory):
    return model.build_model(str(tmp_path_factory.mktemp("residue")))


def residue_agreement(image, folder, params):
    """Worst residue difference of the model on a parameter file against the recorded transistor staircase."""
    freezes = os.path.join(folder, "freezes")
    levels = model.staircase_levels()
    model.model_codes(folder, image, params, levels, "staircase", residues=freezes)
    transistors = model.residue_errors(model.read_freezes(RESIDUE_TRANSISTORS, len(levels)))
    ours = model.residue_errors(model.read_freezes(freezes, len(levels)))
    return model.measure.residue_agreement(transistors, ours)[1]


def moved(tmp_path, name, change):
    with open(RESIDUE_PARAMS) as handle:
        lines = handle.read().splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.partition("=")[0].strip() == name]
    assert len(found) == 1
    lines[found[0]] = f"{name} = {float(lines[found[0]].partition('=')[2]) + change:.6f}\n"
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(lines))
    return str(path)


def test_characterised_model_meets_the_budget(residue_image, tmp_path):
    found = residue_agreement(residue_image, str(tmp_path), RESIDUE_PARAMS)
    assert found == pytest.approx(0.111, abs=0.005) and found < BUDGET_LSB


def test_design_values_differ_by_the_transistors_own_residue_error(residue_image, tmp_path):
    # the design values settle to the ideal residue, so the comparison reads the transistors' worst error
    # of 0.132 LSB, which no line of the budget fails
    transistors = model.residue_errors(model.read_freezes(RESIDUE_TRANSISTORS, 16))
    ideal = os.path.join(model.ROOT, "model", "ideal.txt")
    found = residue_agreement(residue_image, str(tmp_path), ideal)
    assert found == pytest.approx(max(abs(value) for value in transistors), abs=0.002)
    assert found == pytest.approx(0.132, abs=0.005)


@pytest.mark.parametrize("name, change", [("s1_dac_m", -3e-3), ("s1_dac_m", 3e-3), ("s1_dac_z", 3e-3),
                                          ("s1_dac_z", -3e-3), ("s1_dac_p", 3e-3), ("s1_dac_p", -3e-3)])
def test_stage1_dac_level_moved_3_mv_fails_the_budget(residue_image, tmp_path, name, change):
    assert residue_agreement(residue_image, str(tmp_path), moved(tmp_path, name, change)) > 2 * BUDGET_LSB


def test_noise_notes_say_where_the_noise_came_from(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# design values\n# noise_rms: estimate from .noise\nnoise_rms = 0.0003\n")
    assert model.noise_notes(str(path)) == ["noise_rms: estimate from .noise"]
    path.write_text("noise_rms = 0.0003\n")
    assert model.noise_notes(str(path)) == []
