import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import stepcontrol  # noqa: E402

DECK = "title\n.option method=gear reltol=1e-3 klu\n.control\ntran 2n 5300n 0 0.5n uic\n.endc\n"


def log(codes, decisions=None):
    lines = []
    for slot, code in enumerate(codes):
        shown = (decisions or {}).get(slot, "+1 -1 +0 +0 -1 +1")
        lines.append(f"slot {slot} vin 0.54300 V code {code:3d} error +0 LSB residue error +0.100 LSB"
                     f" valid after 230.0 ns decisions {shown} flash 2 (residue gives 2)")
    return "\n".join(lines) + "\n"


def test_variants_of_the_step_control():
    relaxed = stepcontrol.variant(DECK, "xtrtol7")
    assert ".option method=gear reltol=1e-3 klu xtrtol=7\n" in relaxed and "tran 2n 5300n 0 1n uic\n" in relaxed
    assert stepcontrol.variant(relaxed, "trtol1") == DECK


def test_deck_without_its_tran_line_fails():
    with pytest.raises(stepcontrol.CompareError):
        stepcontrol.variant(DECK.replace("tran 2n 5300n 0 0.5n uic", "tran 1n 5300n"), "xtrtol7")


def test_equal_runs_and_one_lsb_pass():
    assert stepcontrol.compare(log([0, 255, 104, 104, 166, 166, 70, 200]),
                               log([0, 255, 103, 104, 167, 166, 70, 201])) == []


@pytest.mark.parametrize("codes", [([0, 255, 104, 104, 166, 166, 70, 200], [0, 255, 104, 104, 164, 166, 70, 200]),
                                   ([0, 255, 104, 104, 164, 166, 70, 200], [0, 255, 104, 104, 166, 166, 70, 200])])
def test_two_lsb_apart_differs_in_either_order(codes):
    assert len(stepcontrol.compare(log(codes[0]), log(codes[1]))) == 1


def test_other_decisions_differ():
    codes = [0, 255, 104, 104, 166, 166, 70, 200]
    other = log(codes, {5: "+1 +0 +0 +0 -1 +1"})
    assert stepcontrol.compare(log(codes), other)[0].startswith("slot 5")


def test_full_scale_slots_are_not_compared():
    assert stepcontrol.compare(log([0, 255, 104, 104, 166, 166, 70, 200]),
                               log([3, 250, 104, 104, 166, 166, 70, 200])) == []


def test_missing_slot_fails():
    with pytest.raises(stepcontrol.CompareError):
        stepcontrol.compare(log([0, 255, 104]), log([0, 255, 104, 104, 166, 166, 70, 200]))
