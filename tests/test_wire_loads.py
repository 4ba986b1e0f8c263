import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wire_loads  # noqa: E402


def write_cells(folder):
    (folder / "a.sp").write_text(
        ".subckt dawpa_adc in out vss\n"
        "xstage1 in mid vss dawpa_stage\n"
        "xstage2 mid out vss dawpa_stage\n"
        ".ends\n"
        ".subckt dawpa_stage in out vss\n"
        "r1 in node vss 1k ; plain element\n"
        "xamp node out vss dawpa_opamp\n"
        ".ends\n"
        ".subckt dawpa_opamp inp out vss\n"
        "xm1 out inp tail vss sg13_lv_nmos\n"
        "+ w=1u\n"
        ".ends\n")


def test_loads_skip_the_drawn_stage(tmp_path):
    write_cells(tmp_path)
    cells = wire_loads.read_cells(str(tmp_path))
    assert wire_loads.loads(cells, "dawpa_adc", "", False) == ["xstage2.node", "xstage2.xamp.tail"]


def test_committed_loads_are_current():
    cells = wire_loads.read_cells(wire_loads.CIRCUITS)
    names = wire_loads.loads(cells, wire_loads.TOP, "", False)
    with open(wire_loads.OUTPUT) as handle:
        committed = [line.split()[1] for line in handle if not line.startswith("*")]
    assert committed == names
