import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402


def test_figures_read_in_order():
    text = "loop 1 crossover 20.1 MHz\nphase_margin_deg = 71.5\nphase_margin_deg = -3e1\nx = y\n"
    assert crossings.figures(text) == [("phase_margin_deg", 71.5), ("phase_margin_deg", -30.0)]


def test_verdict_both_bounds():
    assert crossings.verdict(19.9, (20, 45)) == "missed"
    assert crossings.verdict(45.1, (20, 45)) == "missed"
    assert crossings.verdict(30, (20, 45)) == "met"
    assert crossings.verdict(30, None) == ""


def test_failed_run_is_listed(tmp_path):
    folder = tmp_path / "loop" / "spec" / "loop" / "ff_hot_low"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("phase_margin_deg = 50\n")
    rows = crossings.collect(str(tmp_path), ["loop"], ["ff_hot_low", "ss_cold_bcs"], {"loop.phase_margin_deg": (55, None)})
    assert rows[0][2:] == ("phase_margin_deg", "50", "at least 55", "missed")
    assert rows[1][1] == "ss_cold_bcs" and rows[1][5] == "failed"


def test_bounds_from_limits_and_own_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nfigure = "loop.phase_margin_deg"\nmin = 55\n\n'
                      '[[spec]]\nfigure = "conversion.time_ns"\nmax = 300\nstretch = true\n')
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nfigure = "eoc.missing_valid"\nmax = 0\n')
    found = crossings.bounds(str(limits), str(own))
    assert found["loop.phase_margin_deg"] == (55, None)
    assert found["eoc.missing_valid"] == (None, 0)
    assert "conversion.time_ns" not in found
    assert crossings.verdict(6, found["eoc.missing_valid"]) == "missed"


def test_bounds_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.bounds(str(tmp_path / "none.toml"))
