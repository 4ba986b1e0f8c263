"""Conversion bench under both step controls: writes the two decks and compares their trip-point slots."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "benches", "conversion.sp")
OPTION = re.compile(r"^\.option method=gear reltol=1e-3 klu( xtrtol=7)?$", re.MULTILINE)
TRAN = re.compile(r"^tran 2n (\S+)( 0 \S+n)? uic$", re.MULTILINE)
SLOT = re.compile(r"^slot (\d+) vin ([0-9.]+) V code +(\d+) error ([-+]\d+) LSB .* decisions ((?:[-+]\d ){5}[-+]\d) "
                  r"flash (\d)")
TRIP_SLOTS = range(2, 8)
SETTINGS = {"trtol1": ("", " 0 0.5n"), "xtrtol7": (" xtrtol=7", " 0 1n")}


class CompareError(Exception):
    pass


def variant(text, setting):
    """The deck with the logic's forced trtol of 1 and a 0.5 ns maximum step, or with xtrtol 7 and a 1 ns one."""
    option, step = SETTINGS[setting]
    if len(OPTION.findall(text)) != 1 or len(TRAN.findall(text)) != 1:
        raise CompareError("the conversion deck has no single option line and tran line of the expected form")
    text = OPTION.sub(f".option method=gear reltol=1e-3 klu{option}", text)
    return TRAN.sub(lambda match: f"tran 2n {match.group(1)}{step} uic", text)


def slots(text):
    found = {}
    for line in text.splitlines():
        match = SLOT.match(line.strip())
        if match:
            found[int(match.group(1))] = (int(match.group(3)), match.group(5).split(), int(match.group(6)))
    return found


def compare(first, second, wanted=TRIP_SLOTS):
    """Trip-point slots whose frozen decisions differ or whose codes differ by more than 1 LSB."""
    a, b = slots(first), slots(second)
    differences = []
    for slot in wanted:
        if slot not in a or slot not in b:
            raise CompareError(f"slot {slot} is missing from a run")
        (code_a, decisions_a, flash_a), (code_b, decisions_b, flash_b) = a[slot], b[slot]
        if decisions_a != decisions_b or abs(code_a - code_b) > 1:
            differences.append(f"slot {slot}: code {code_a} against {code_b}, decisions {' '.join(decisions_a)}"
                               f" against {' '.join(decisions_b)}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="action", required=True)
    deck = sub.add_parser("deck")
    deck.add_argument("setting", choices=sorted(SETTINGS))
    deck.add_argument("output")
    both = sub.add_parser("compare")
    both.add_argument("first")
    both.add_argument("second")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            with open(SOURCE) as handle:
                text = variant(handle.read(), args.setting)
            os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
            with open(args.output, "w") as handle:
                handle.write(text)
            return 0
        texts = []
        for path in (args.first, args.second):
            if not os.path.isfile(path):
                raise CompareError(f"no log at {path}")
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
        differences = compare(*texts)
        for line in differences:
            print(line)
        print(f"trip-point slots that differ: {len(differences)}")
        return 1 if differences else 0
    except CompareError as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
