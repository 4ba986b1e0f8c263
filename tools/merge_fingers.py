"""Merges the parallel fingers of a flat extracted netlist into one device each, keeping every other element."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
TWO_NODE = re.compile(r"^[rc]\S*$", re.I)


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def same(value):
    """A size rounded so that finger widths written differently still compare equal."""
    return float(f"{value:.9g}")


def logical_lines(text, path):
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{path}:{count}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((count, raw.rstrip()))
    return lines


def read_mos(tokens, where):
    if len(tokens) < 6 or "=" in "".join(tokens[:6]) or tokens[5].lower() not in MOS_MODELS:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    params = []
    for token in tokens[6:]:
        key, sign, value = token.partition("=")
        if not sign or not key or not value:
            raise NetlistError(f"{where}: '{token}' is not a parameter")
        params.append((key.lower(), value))
    values = dict(params)
    if len(values) != len(params):
        raise NetlistError(f"{where}: a parameter is given twice")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: the transistor has no {key}")
    fingers = number(values.get("ng", "1"), where) * number(values.get("m", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: ng and m must be whole numbers")
    width = number(values["w"], where) * number(values.get("m", "1"), where)
    junction = {}
    for key in JUNCTION:
        if key in values:
            junction[key] = number(values[key], where) * number(values.get("m", "1"), where)
    if junction and len(junction) != len(JUNCTION):
        raise NetlistError(f"{where}: ad, as, pd and ps must be given together")
    others = tuple(sorted((key, value.lower()) for key, value in params if key not in ("w", "ng", "m") + JUNCTION))
    drain, gate, source, bulk = (net.lower() for net in tokens[1:5])
    return {
        "name": tokens[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "nets": tokens[1:5], "model": tokens[5], "params": params, "fingers": int(fingers),
        "width": width, "junction": junction, "others": others,
        "key": (tokens[5].lower(), gate, bulk, tuple(sorted((drain, source))), same(width / fingers),
                bool(junction), others),
    }


def read(text, path="netlist"):
    """Elements in order: ('line', text) kept as written, or ('mos', device)."""
    elements = []
    for count, line in logical_lines(text, path):
        where = f"{path}:{count}"
        stripped = line.strip()
        tokens = stripped.split()
        if not stripped or stripped.startswith("*"):
            elements.append(("line", line))
        elif stripped.lower().startswith((".subckt", ".ends", ".end")):
            if stripped.lower().startswith(".subckt") and len(tokens) < 2:
                raise NetlistError(f"{where}: a subcircuit line needs a name")
            elements.append(("line", line))
        elif TWO_NODE.match(tokens[0]):
            if len(tokens) < 4:
                raise NetlistError(f"{where}: '{stripped}' needs two nets and a value")
            number(tokens[3], where)
            elements.append(("line", line))
        elif tokens[0][0] in "xX":
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2:
                raise NetlistError(f"{where}: '{stripped}' has no nets or no model")
            if plain[-1].lower() in MOS_MODELS:
                elements.append(("mos", dict(read_mos(tokens, where), line=line)))
            else:
                elements.append(("line", line))
        else:
            raise NetlistError(f"{where}: cannot read '{stripped}'")
    if not any(kind == "line" and text.strip().lower().startswith(".subckt") for kind, text in elements):
        raise NetlistError(f"{path}: no subcircuit line")
    return elements


def size(value, unit, scale):
    return f"{value / scale:.9g}{unit}"


def merge(elements):
    """Elements with each group of parallel transistors as its first member, fingers summed."""
    groups = {}
    order = []
    for kind, item in elements:
        if kind == "mos":
            if item["key"] not in groups:
                groups[item["key"]] = []
                order.append(("mos", item["key"]))
            groups[item["key"]].append(item)
        else:
            order.append((kind, item))
    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(("line", item))
            continue
        members = groups[item]
        first = members[0]
        device = dict(first, width=0.0, fingers=0, junction={key: 0.0 for key in first["junction"]}, members=len(members))
        for member in members:
            device["width"] += member["width"]
            device["fingers"] += member["fingers"]
            flipped = member["drain"] != first["drain"]
            for key, value in member["junction"].items():
                device["junction"][SWAPPED[key] if flipped else key] += value
        merged.append(("mos", device))
    return merged


def mos_line(device):
    if device["members"] == 1:
        return device["line"]
    written = {"w": size(device["width"], "u", 1e-6)}
    for key, value in device["junction"].items():
        written[key] = size(value, "p", 1e-12) if key in ("ad", "as") else size(value, "u", 1e-6)
    params = []
    for key, value in device["params"]:
        if key in ("ng", "m"):
            continue
        params.append(f"{key}={written.get(key, value)}")
        if key == "l":
            params.append(f"ng={device['fingers']}")
    return " ".join([device["name"], *device["nets"], device["model"], *params])


def totals(elements):
    """Finger count, width and junction sums by net, which a merge must keep."""
    count = 0
    width = {}
    junction = {}
    for kind, item in elements:
        if kind != "mos":
            continue
        count += item["fingers"]
        key = (item["model"].lower(), item["gate"], item["bulk"])
        width[key] = width.get(key, 0.0) + item["width"]
        for name, value in item["junction"].items():
            net = item["drain"] if name in ("ad", "pd") else item["source"]
            junction[(net, name[0])] = junction.get((net, name[0]), 0.0) + value
    return count, width, junction


def check_totals(before, after):
    if before[0] != after[0]:
        raise NetlistError(f"merge changed the fingers: {before[0]} before, {after[0]} after")
    for name, first, second in (("width", before[1], after[1]), ("junction", before[2], after[2])):
        if first.keys() != second.keys():
            raise NetlistError(f"merge changed the nets of the {name} sums")
        for key in first:
            if abs(first[key] - second[key]) > 1e-6 * max(abs(first[key]), 1e-18):
                raise NetlistError(f"merge changed the {name} at {key}: {first[key]:g} against {second[key]:g}")


def render(elements):
    lines = []
    for kind, item in elements:
        lines.append(item if kind == "line" else mos_line(item))
    return "\n".join(lines) + "\n"


def convert(text, path="netlist"):
    elements = read(text, path)
    output = render(merge(elements))
    written = read(output, f"{path} merged")
    check_totals(totals(elements), totals(written))
    before = sum(1 for kind, _ in elements if kind == "mos")
    after = sum(1 for kind, _ in written if kind == "mos")
    return output, before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = convert(text, args.netlist)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"{args.output}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
