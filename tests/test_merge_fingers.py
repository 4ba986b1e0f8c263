import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    return text, merge_fingers.convert(text, name)


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_parallel_fingers_merge_with_summed_size():
    _, (text, before, after) = merged("merge_parallel.spice")
    assert (before, after) == (4, 3)
    first = params(devices(text)["X0"])
    assert "X1" not in devices(text)
    assert (first["w"], first["ng"], first["l"], first["pre_layout"]) == ("1u", "2", "0.13u", "0")


def test_swapped_drain_and_source_add_to_the_right_side():
    _, (text, _, _) = merged("merge_parallel.spice")
    first = params(devices(text)["X0"])
    assert (first["ad"], first["as"]) == ("0.5p", "0.5p")
    assert (first["pd"], first["ps"]) == ("5u", "5u")
    assert devices(text)["X0"].split()[1:4] == ["a", "g", "b"]


def test_junction_totals_kept_by_net():
    original, (text, _, _) = merged("merge_parallel.spice")
    before = merge_fingers.totals(merge_fingers.read(original))
    after = merge_fingers.totals(merge_fingers.read(text))
    assert before == after
    assert after[0] == 4
    assert after[2][("a", "a")] == pytest.approx(0.1e-12 + 0.4e-12 + 0.1e-12 + 0.1e-12)
    assert after[2][("b", "a")] == pytest.approx(0.2e-12 + 0.3e-12 + 0.1e-12)


def test_changed_junction_total_fails():
    original, _ = merged("merge_parallel.spice")
    before = merge_fingers.totals(merge_fingers.read(original))
    after = merge_fingers.totals(merge_fingers.read(original.replace("as=0.4p", "as=0.8p")))
    with pytest.raises(merge_fingers.NetlistError, match="junction"):
        merge_fingers.check_totals(before, after)


def test_other_length_or_nets_stay_apart():
    original, (text, _, _) = merged("merge_parallel.spice")
    for name in ("X2", "X3"):
        assert devices(text)[name] == devices(original)[name]


def test_resistors_capacitors_and_subcircuit_lines_untouched():
    original, (text, _, _) = merged("merge_parallel.spice")
    kept = [line for line in original.splitlines() if not line.startswith(("X0", "X1"))]
    assert [line for line in text.splitlines() if not line.startswith("X0")] == kept


def test_fingers_merge_in_either_order():
    original, _ = merged("merge_parallel.spice")
    lines = original.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    text, _, after = merge_fingers.convert("\n".join(lines) + "\n")
    first = params(devices(text)["X1"])
    assert after == 3
    assert (first["w"], first["ng"], first["ad"], first["pd"]) == ("1u", "2", "0.5p", "5u")
    assert devices(text)["X1"].split()[1:4] == ["b", "g", "a"]


def test_garbled_line_fails(capsys):
    with pytest.raises(merge_fingers.NetlistError, match="'half' is not a number"):
        merged("merge_garbled.spice")
    assert merge_fingers.main([os.path.join(CASES, "merge_garbled.spice"), os.devnull]) == 1
    assert "not a number" in capsys.readouterr().err


def test_transistor_with_five_nets_fails():
    with pytest.raises(merge_fingers.NetlistError, match="four nets"):
        merge_fingers.convert(".subckt cell a vss\nX0 a a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_unknown_element_fails():
    with pytest.raises(merge_fingers.NetlistError, match="cannot read"):
        merge_fingers.convert(".subckt cell a vss\nV1 a vss 1\n.ends\n")


def test_missing_subcircuit_line_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no subcircuit"):
        merge_fingers.convert("C0 a vss 1f\n")


def test_missing_file_fails(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(output)]) == 1
    assert not output.exists()
    assert "absent.spice" in capsys.readouterr().err
