import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import levels  # noqa: E402


def test_levels_fixed_and_inside_the_range():
    drawn = levels.draw()
    assert drawn == levels.draw()
    assert len(drawn) == 16 and len(set(drawn)) == 16
    assert all(0.3 < level < 0.9 for level in drawn)
    assert levels.draw(seed=1) != drawn


def test_committed_deck_is_current():
    with open(levels.DECK) as handle:
        assert handle.read() == levels.deck(levels.draw())


def test_stimulus_holds_each_level_400_ns():
    text = levels.stimulus([0.4, 0.5, 0.6])
    assert "1200n 0.4 1201n 0.5" in text and "1600n 0.5 1601n 0.6" in text
    assert text.rstrip().endswith(")")


def write_log(folder, corner, text):
    path = folder / "spec" / "levels" / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_record_reads_codes_and_marks_a_failed_run(tmp_path):
    write_log(tmp_path, "tt", "level  0 vin 0.596354 V code 126 ideal 126\ncode_error_lsb = 1\n")
    found = levels.collect(str(tmp_path), ("tt", "ff_cold"))
    assert found["tt"] == ([(0, 0.596354, 126, 126)], 1.0)
    assert found["ff_cold"] == ([], None)
    output = tmp_path / "levels.rst"
    levels.record(found, str(output))
    text = output.read_text()
    assert "run failed" in text and "1 LSB" in text and "no code" in text
