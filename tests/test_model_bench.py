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
