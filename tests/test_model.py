import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
IDEAL = os.path.join(ROOT, "model", "ideal.txt")
LSB = 0.6 / 256


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "run.vvp")
    sources = [os.path.join(ROOT, name) for name in ("model/dawpa_model.sv", "model/dawpa_run.sv", "rtl/dawpa_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", path] + sources, check=True)
    return path


def parameters(tmp_path, **changes):
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if name in changes:
                if changes[name] is None:
                    continue
                line = f"{name} = {changes[name]}\n"
            lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("".join(lines))
    return str(path)


def convert(image, tmp_path, levels, params=IDEAL, period=400, options=()):
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("".join(f"{level:.9f}\n" for level in levels))
    codes_path = tmp_path / "codes.txt"
    result = subprocess.run(["vvp", "-N", image, f"+params={params}", f"+levels={levels_path}",
                             f"+codes={codes_path}", f"+period={period}", *options], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [int(field) if field != "x" else None for field in codes_path.read_text().split()]


def middle(code):
    return 0.3 + (code + 0.5) * LSB


def test_ends_and_middle(image, tmp_path):
    assert convert(image, tmp_path, [0.3, 0.9, 0.6 + 0.25 * LSB, 0.6 - 0.25 * LSB]) == [0, 255, 128, 127]


def test_middle_on_its_code_edge(image, tmp_path):
    # 0.6 V sits on the 127/128 edge, inside the flash hysteresis of 0.1 LSB, so the bit
    # keeps the state that the residue's last swing left
    codes = convert(image, tmp_path, [0.9, 0.6, 0.3, 0.6])
    assert codes[0] == 255 and codes[2] == 0
    assert codes[1] in (127, 128) and codes[3] in (127, 128)


def test_staircase_levels(image, tmp_path):
    levels = [0.3 + (15 * k + 8.5) * LSB for k in range(16)]
    assert convert(image, tmp_path, levels) == [15 * k + 8 for k in range(16)]


def test_mid_codes(image, tmp_path):
    codes = [1, 37, 63, 64, 95, 96, 127, 159, 160, 191, 192, 254]
    assert convert(image, tmp_path, [middle(code) for code in codes]) == codes


def test_stage1_offset_moves_the_middle_segment(image, tmp_path):
    # an output offset of +4 LSB in stage 1 reads as an input 2 LSB lower, in that segment alone
    params = parameters(tmp_path, s1_offset_z=4 * LSB)
    codes = convert(image, tmp_path, [middle(50), middle(128), middle(200)], params)
    assert codes == [50, 126, 200]


def test_stage1_dac_level_moves_the_upper_segment(image, tmp_path):
    # a d = +1 level 4 LSB low lifts the residue by 4 LSB, an input 2 LSB lower
    params = parameters(tmp_path, s1_dac_p=0.3 - 4 * LSB)
    codes = convert(image, tmp_path, [middle(50), middle(128), middle(200)], params)
    assert codes == [50, 128, 198]


def test_stage1_gain_scales_the_middle_segment(image, tmp_path):
    # gain 2.1 at 0.0504 V from vcm lowers the residue by 5.04 mV, 1.08 LSB at the input
    params = parameters(tmp_path, s1_gain_z=2.1)
    assert convert(image, tmp_path, [middle(149), middle(106)], params) == [150, 105]


def test_late_end_of_conversion_gives_no_code(image, tmp_path):
    params = parameters(tmp_path, eoc_eoc=500, eoc_release=10)
    assert convert(image, tmp_path, [middle(100)], params) == [None]


def test_noise_is_seeded(image, tmp_path):
    params = parameters(tmp_path, noise_rms=LSB)
    levels = [middle(100)] * 40
    first = convert(image, tmp_path, levels, params)
    second = convert(image, tmp_path, levels, params)
    assert first == second
    assert len(set(first)) > 1
    assert all(abs(code - 100) <= 5 for code in first)


@pytest.mark.parametrize("change", [
    {"s1_tau": None},
    {"eoc_eoc": None},
    {"flash_trip2_up": "0.6155 V"},
    {"s2_gain_z": "two"},
])
def test_bad_parameter_file_stops_the_model(image, tmp_path, change):
    params = parameters(tmp_path, **change)
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("0.6\n")
    result = subprocess.run(["vvp", "-N", image, f"+params={params}", f"+levels={levels_path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+period=400"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "dawpa_model" in result.stdout + result.stderr


def test_unparsed_line_stops_the_model(image, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(open(IDEAL).read() + "vcm 0.6\n")
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("0.6\n")
    result = subprocess.run(["vvp", "-N", image, f"+params={params}", f"+levels={levels_path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+period=400"], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_parameter_file_stops_the_model(image, tmp_path):
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("0.6\n")
    result = subprocess.run(["vvp", "-N", image, f"+params={tmp_path / 'none.txt'}", f"+levels={levels_path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+period=400"], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_level_stops_the_runner(image, tmp_path):
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("0.6\n0.7 V\n")
    result = subprocess.run(["vvp", "-N", image, f"+params={IDEAL}", f"+levels={levels_path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+period=400"], capture_output=True, text=True)
    assert result.returncode != 0


STEPPED = ("+baseline=0.3005", "+rest=200")


def test_levels_stepped_from_a_baseline(image, tmp_path):
    codes = [1, 37, 64, 127, 128, 191, 254]
    assert convert(image, tmp_path, [middle(code) for code in codes], options=STEPPED) == codes


def test_each_level_steps_from_the_baseline(image, tmp_path):
    # a 40 ns stage 1 leaves its residue 0.18 of the way back at stage 2's freeze when the level steps from
    # the baseline, and settled when the level repeats
    params = parameters(tmp_path, s1_tau=40)
    assert convert(image, tmp_path, [middle(90)] * 2, params)[1] == 90
    stepped = convert(image, tmp_path, [middle(90)] * 2, params, options=STEPPED)
    assert stepped[0] == stepped[1] and stepped[0] <= 88


@pytest.mark.parametrize("options", [("+baseline=0.3005",), ("+rest=200",), ("+baseline=0.3005V", "+rest=200"),
                                     ("+baseline=low", "+rest=200"), ("+baseline=0.3005", "+rest=0"),
                                     ("+baseline=0.3005", "+rest=-5"), ("+baseline=0.3005", "+rest=long")])
def test_bad_baseline_stops_the_runner(image, tmp_path, options):
    levels_path = tmp_path / "levels.txt"
    levels_path.write_text("0.6\n")
    result = subprocess.run(["vvp", "-N", image, f"+params={IDEAL}", f"+levels={levels_path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+period=400", *options],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dawpa_run" in result.stdout + result.stderr


@pytest.mark.parametrize("vcm", [0.599996, 0.600004])
def test_vcm_off_the_first_input(image, tmp_path, vcm):
    # the chain starts at vcm and the runner's input at 0.6 V, so the first step may move away from a trip
    # point already passed; a crossing extrapolated beyond the step once held stage 1's h low for good
    params = parameters(tmp_path, vcm=vcm)
    assert convert(image, tmp_path, [0.6, middle(152), middle(200), middle(60)], params)[1:] == [152, 200, 60]
