import glob
import math
import os
import re
import sys

import pya

TOP = "dawpa_stage1"
OUT = globals().get("out", "build/layout/dawpa_stage1.gds")

# matching-critical placement
UNIT_ORDER = ["xui1", "xuf", "xud", "xui2"]
COMMON_CENTROID = {"dawpa_opamp": ("xm_in_l", "xm_in_r"), "dawpa_comparator": ("xm2", "xm3")}
END_DUMMIES = 2
UNIT_SEGMENTS = 8

# routing grid, um
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
VIA = 0.19
DEVICE_GAP = 1.0
ROW_MARGIN = 1.0
RES_GAP = 1.2
CAP_GAP = 4.0

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "nwell": (31, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "label3": (30, 25),
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*", re.I)
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def number(match):
    mantissa = float(match.group(1) + (match.group(2) or ""))
    return repr(mantissa * SUFFIX.get((match.group(3) or "").lower(), 1))


def value(text, params):
    expr = NUMBER.sub(number, text.strip().strip("{}'\""))
    return float(eval(expr, {"__builtins__": {}}, params))


def read_spice(paths):
    subckts = {}
    current = None
    for path in paths:
        lines = []
        for raw in open(path):
            line = re.split(r";|\s\$", raw)[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            tokens = line.replace(" = ", "=").split()
            if tokens[0] == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                defaults = dict(t.split("=", 1) for t in tokens[2:] if "=" in t)
                current = {"ports": ports, "defaults": defaults, "elements": []}
                subckts[tokens[1]] = current
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current["elements"].append(tokens)
    return subckts


def flatten(subckts, cell, prefix, netmap, params, devices, ideal):
    sub = subckts[cell]
    context = {}
    for key, text in sub["defaults"].items():
        context[key] = value(text, context)
    context.update(params)

    def net(name):
        return netmap.get(name, prefix + name)

    for tokens in sub["elements"]:
        name = tokens[0]
        positional = [t for t in tokens[1:] if "=" not in t]
        values = {k: value(v, context) for k, v in (t.split("=", 1) for t in tokens[1:] if "=" in t)}
        if name.startswith("x"):
            model = positional[-1]
            nets = [net(n) for n in positional[:-1]]
            if model in subckts:
                ports = subckts[model]["ports"]
                flatten(subckts, model, prefix + name + ".", dict(zip(ports, nets)), values, devices, ideal)
            elif model in KIT:
                devices.append({"name": prefix + name, "model": model, "nets": nets, "cell": cell,
                                "w": values.get("w"), "l": values.get("l"),
                                "ng": int(values.get("ng", 1)), "m": int(values.get("m", 1))})
            else:
                sys.exit(f"unknown model {model} in {prefix + name}")
        else:
            ideal.append(prefix + name)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        self.cells = {}
        self.dry = False

    def box(self, layer, x0, y0, x1, y1):
        if self.dry:
            return
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            declaration = self.library.layout().pcell_declaration(name)
            values = {p.name: p.default for p in declaration.get_parameters()}
            values.update(params)
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.cells[key]

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer]))
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.merged().each()]

    def place(self, cell, x, y, mirror=False):
        if not self.dry:
            trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)
            self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def microns(x):
    return f"{round(x * 1e6, 3)}u"


def snap(x, grid=0.005):
    return round(round(x / grid) * grid, 4)


def symmetric(groups):
    """members of each group in a row mirrored about its centre"""
    odd = [g for g, members in groups if len(members) % 2]
    if len(odd) > 1:
        sys.exit(f"no symmetric row for groups {odd} of odd size")
    slots = []
    for g, members in groups:
        half = len(members) // 2
        slots += [((i + 0.5) / half, g) for i in range(half)]
    left = [g for _, g in sorted(slots, key=lambda s: s[0])]
    order = left + odd + left[::-1]
    pools = {g: list(members) for g, members in groups}
    return [pools[g].pop(0) for g in order]


def split_pairs(devices):
    """common-centroid pairs as single-finger devices in parallel"""
    by_name = {d["name"]: d for d in devices}
    placed = set()
    row = []
    for d in devices:
        if d["name"] in placed:
            continue
        parent, _, leaf = d["name"].rpartition(".")
        pair = COMMON_CENTROID.get(d["cell"], ())
        if leaf not in pair:
            row.append(d)
            placed.add(d["name"])
            continue
        members = [by_name[f"{parent}.{n}"] for n in pair]
        groups = []
        for member in members:
            parts = member["ng"] * member["m"] * (2 if member["ng"] * member["m"] % 2 else 1)
            fingers = [dict(member, w=member["w"] * member["m"] / parts, ng=1, m=1) for _ in range(parts)]
            groups.append((member["name"], fingers))
            placed.add(member["name"])
        row += symmetric(groups)
    return row


def mos_cell(drawing, d):
    finger = d["w"] * 1e6 / d["ng"]
    if abs(finger - snap(finger, 0.01)) > 1e-6:
        sys.exit(f"{d['name']}: finger of {finger:.4f} um is off the 10 nm grid")
    kind = "pmos" if d["model"] == "sg13_lv_pmos" else "nmos"
    return drawing.pcell(kind, w=microns(d["w"]), l=microns(d["l"]), ng=str(d["ng"]))


def block_width(drawing, devices):
    width = 0.0
    for d in devices:
        active = drawing.shapes(mos_cell(drawing, d), "activ")
        width += (max(b.right for b in active) - min(b.left for b in active) + DEVICE_GAP + 0.6) * d["m"]
    return width


def mos_row(drawing, blocks, starts, y, x0, tap_net, well_net, flip):
    """one row of MOS over a tap strip, gates joined by a bar on the tap side, stubs away from it"""
    tap_h = 1.0 if well_net else 0.78
    y_act = tap_h + 1.4
    top = y_act
    for _, devices in blocks:
        for d in devices:
            cell = mos_cell(drawing, d)
            active = drawing.shapes(cell, "activ")
            bottom = min(b.bottom for b in active)
            top = max(top, y_act + max(b.top for b in drawing.shapes(cell, "metal1")) - bottom)
    height = top + 0.6

    def at(v):
        return y + height - v if flip else y + v

    def put(cell, ox, oy):
        drawing.place(cell, ox, at(oy), flip)

    x = x0 + 1.6
    stubs = []
    for key, devices in blocks:
        x = max(x, starts.get(key, x))
        for d in devices:
            for _ in range(d["m"]):
                cell = mos_cell(drawing, d)
                active = drawing.shapes(cell, "activ")
                left = min(b.left for b in active)
                right = max(b.right for b in active)
                ox = x - left
                oy = y_act - min(b.bottom for b in active)
                put(cell, ox, oy)
                stripes = sorted(drawing.shapes(cell, "metal1"), key=lambda b: b.left)
                nets = [d["nets"][2] if i % 2 == 0 else d["nets"][0] for i in range(len(stripes))]
                strapped = tap_net in nets and len(set(nets)) == 2
                signal = []
                for stripe, net in zip(stripes, nets):
                    cx = ox + stripe.center().x
                    if net == tap_net:
                        drawing.box("metal1", cx - 0.08, at(tap_h - 0.2), cx + 0.08, at(oy + stripe.bottom))
                        continue
                    end = oy + stripe.top
                    drawing.box("metal1", cx - 0.145, at(end - 0.34), cx + 0.145, at(end))
                    drawing.via("via1", cx, at(end - 0.145))
                    signal.append((cx, end, net))
                if strapped and len(signal) > 1:
                    end = signal[0][1]
                    drawing.box("metal2", signal[0][0] - 0.13, at(end - 0.29), signal[-1][0] + 0.13, at(end))
                    signal = [signal[len(signal) // 2]]
                stubs += [(cx, at(end - 0.29), net) for cx, end, net in signal]
                gates = drawing.shapes(cell, "gatpoly")
                bar = oy + min(g.bottom for g in gates)
                gx = x - 0.45
                drawing.box("gatpoly", gx - 0.15, at(bar - 0.3), ox + max(g.right for g in gates), at(bar))
                drawing.via("cont", gx, at(bar - 0.15), 0.16)
                drawing.box("metal1", gx - 0.18, at(bar - 0.33), gx + 0.18, at(bar + 0.03))
                drawing.via("via1", gx, at(bar - 0.15))
                stubs.append((gx, at(bar - 0.3), d["nets"][1]))
                x = ox + right + DEVICE_GAP + 0.6
    tap = drawing.pcell("ntap1" if well_net else "ptap1", w=microns((x - x0) * 1e-6), l=microns(tap_h * 1e-6))
    put(tap, x0, 0)
    drawing.via("via1", x0 + 0.4, at(tap_h / 2))
    stubs.append((x0 + 0.4, at(tap_h / 2 - 0.15), tap_net))
    if well_net:
        drawing.box("nwell", x0 - 0.5, at(-0.5), x + 0.5, at(height))
    return stubs, y + height, x


def blocks(devices, model):
    """devices of one model in blocks of their instance under the stage, pairs split"""
    grouped = {}
    for d in devices:
        if d["model"] == model:
            grouped.setdefault(".".join(d["name"].split(".")[:2]), []).append(d)
    return [(key, split_pairs(row)) for key, row in grouped.items()]


def mos_up(result):
    return result[0], [], result[1]


def mos_down(result):
    return [], result[0], result[1]


def orient(segments):
    """ends of each segment, top first, so that a series chain alternates"""
    side = {}
    ends = []
    for seg in segments:
        a, b = seg["nets"][:2]
        if side.get(a) == "down" or side.get(b) == "up":
            a, b = b, a
        side.setdefault(a, "up")
        side.setdefault(b, "down")
        ends.append((a, b))
    return ends


def resistor_row(drawing, segments, y, x0):
    """segments side by side, terminals up from the top end and down from the bottom end"""
    ups, downs = [], []
    x = x0
    length = max(seg["l"] for seg in segments) * 1e6
    for seg, (a, b) in zip(segments, orient(segments)):
        cell = drawing.pcell("rppd", w=microns(seg["w"]), l=microns(seg["l"]))
        oy = snap(y + 1.0 + (length - seg["l"] * 1e6) / 2)
        drawing.place(cell, x, oy)
        cx = x + seg["w"] * 1e6 / 2
        contacts = sorted(drawing.shapes(cell, "metal1"), key=lambda c: c.bottom)
        top = oy + contacts[-1].center().y
        bottom = oy + contacts[0].center().y
        drawing.via("via1", cx, top)
        drawing.via("via1", cx, bottom)
        ups.append((cx, top - 0.145, a))
        downs.append((cx, bottom + 0.145, b))
        x += seg["w"] * 1e6 + RES_GAP
    return ups, downs, y + 2.0 + length, x


def cap_row(drawing, caps, y, x0):
    """mim caps with both plates brought down on Metal4"""
    downs = []
    x = x0
    for c in caps:
        w, l = c["w"] * 1e6, c["l"] * 1e6
        cell = drawing.pcell("cmim", w=microns(c["w"]), l=microns(c["l"]))
        oy = y + 4.0
        drawing.place(cell, x, oy)
        plate = [x + 1.0, oy - 0.3]
        drawing.via("via4", *plate)
        downs.append((plate[0], plate[1] + 0.145, c["nets"][1]))
        tx = x + w - 1.5
        drawing.box("topmetal1", tx - 0.82, oy - 2.5, tx + 0.82, oy + 1.0)
        drawing.box("metal5", tx - 0.45, oy - 3.6, tx + 0.45, oy - 1.3)
        drawing.via("topvia1", tx, oy - 1.75, 0.42)
        drawing.via("via4", tx, oy - 3.25)
        downs.append((tx, oy - 3.25 + 0.145, c["nets"][0]))
        x += w + CAP_GAP
        top = oy + l + 0.6
    return downs, top + 1.0, x


class Band:
    """horizontal Metal3 tracks that stubs reach from one side, nets that do not overlap share a track"""

    def __init__(self, direction, layer):
        self.direction = direction
        self.layer = layer
        self.stubs = []
        self.tracks = {}
        self.index = {}
        self.height = TRACK_PITCH

    def pack(self, vertical, quiet=()):
        spans = {}
        for x, _, net in self.stubs:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, x in vertical.items():
            if net in spans:
                spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        self.spans = {n: (lo - 0.2, max(hi + 0.2, lo + 0.6)) for n, (lo, hi) in spans.items()}
        tracks = []
        self.index = {}

        def fits(i, net, lo, hi):
            if i < len(tracks) and any(end + 1.0 > lo for _, end, _ in tracks[i]):
                return False
            # keep the tracks beside a quiet net empty along it, so no signal couples into it
            for j in (i - 1, i + 1):
                for start, end, other in tracks[j] if 0 <= j < len(tracks) else ():
                    if (net in quiet or other in quiet) and start < hi and lo < end:
                        return False
            return True

        for net, (lo, hi) in sorted(self.spans.items(), key=lambda item: item[1][0]):
            free = next(i for i in range(len(tracks) + 2) if fits(i, net, lo, hi))
            while len(tracks) <= free:
                tracks.append([])
            tracks[free].append((lo, hi, net))
            self.index[net] = free
        self.height = (len(tracks) + 1) * TRACK_PITCH

    def place(self, y):
        for net, i in self.index.items():
            self.tracks[net] = snap(y + TRACK_PITCH * (i + 1) if self.direction == "up"
                                    else y + self.height - TRACK_PITCH * (i + 1))


def verticals(bands):
    """one Metal4 column a net with tracks in several bands, near its stubs, clear of other columns"""
    xs, spread = {}, {}
    taken = []
    for number, band in enumerate(bands):
        for x, _, net in band.stubs:
            xs.setdefault(net, []).append(x)
            lo, hi = spread.get(net, (number, number))
            spread[net] = (min(lo, number), max(hi, number))
            if band.layer == "metal4":
                taken.append((x, number, number))
    column = {}
    multi = [n for n, (lo, hi) in spread.items() if hi > lo]
    for net in sorted(multi, key=lambda n: spread[n][0] - spread[n][1]):
        lo, hi = spread[net]
        target = snap(sorted(xs[net])[len(xs[net]) // 2], TRACK_PITCH)
        for k in range(2000):
            x = target + TRACK_PITCH * (k + 1) // 2 * (1 if k % 2 else -1)
            if all(abs(x - ox) >= TRACK_PITCH - 1e-6 or hi < olo or lo > ohi for ox, olo, ohi in taken):
                break
        column[net] = x
        taken.append((x, lo, hi))
    return column


def route(drawing, bands, column):
    reach = {}
    for band in bands:
        for x, y, net in band.stubs:
            ty = band.tracks[net]
            half = (STUB_WIDTH if band.layer == "metal2" else TRACK_WIDTH) / 2
            end = ty + (0.145 if band.direction == "up" else -0.145)
            drawing.box(band.layer, x - half, y, x + half, end)
            drawing.via("via2" if band.layer == "metal2" else "via3", x, ty)
        for net, ty in band.tracks.items():
            lo, hi = band.spans[net]
            drawing.box("metal3", lo, ty - TRACK_WIDTH / 2, hi, ty + TRACK_WIDTH / 2)
            if net in column:
                drawing.via("via3", column[net], ty)
                low, high = reach.get(net, (ty, ty))
                reach[net] = (min(low, ty), max(high, ty))
    for net, (low, high) in reach.items():
        x = column[net]
        drawing.box("metal4", x - TRACK_WIDTH / 2, low - 0.2, x + TRACK_WIDTH / 2, high + 0.2)


def label(drawing, bands, net, text):
    for band in bands:
        if net in band.tracks:
            x = min(s[0] for s in band.stubs if s[2] == net)
            drawing.top.shapes(drawing.layers["label3"]).insert(pya.DText(text, pya.DTrans(x, band.tracks[net])))
            return
    sys.exit(f"no track for port {net}")


def split_resistor(r, longest):
    count = max(1, math.ceil(r["l"] / longest - 1e-9))
    nets = [r["nets"][0]] + [f"{r['name']}#{i}" for i in range(1, count)] + [r["nets"][1]]
    length = snap(r["l"] * 1e6 / count, 0.01) * 1e-6
    return [dict(r, l=length, nets=[nets[i], nets[i + 1], r["nets"][2]]) for i in range(count)]


def main():
    subckts = read_spice(sorted(glob.glob("circuits/*.sp")))
    ports = subckts[TOP]["ports"]
    devices, ideal = [], []
    flatten(subckts, TOP, "", {p: p for p in ports}, {}, devices, ideal)
    if ideal:
        sys.exit("ideal elements have no layout: " + " ".join(ideal))
    multiplied = [d["name"] for d in devices if d["m"] != 1 and d["model"] in ("rppd", "cap_cmim")]
    if multiplied:
        sys.exit("passives with m are not drawn: " + " ".join(multiplied))
    ground, supply = "vss", "vdd"

    units = {}
    for d in devices:
        parts = d["name"].split(".")
        for i, part in enumerate(parts[:-1]):
            if part in UNIT_ORDER:
                units.setdefault(part, {"path": ".".join(parts[:i + 1]), "devices": []})["devices"].append(d)
    missing = [u for u in UNIT_ORDER if u not in units]
    if missing:
        sys.exit(f"units not found: {missing}")
    stage = units[UNIT_ORDER[0]]["path"].rpartition(".")[0]
    unit_devices = {id(d) for u in units.values() for d in u["devices"]}
    segment = next(d for d in units[UNIT_ORDER[0]]["devices"] if d["model"] == "rppd")
    resistors = [d for d in devices if d["model"] == "rppd"]
    unit_w = segment["w"]
    shunt = [r for r in resistors if id(r) not in unit_devices and r["name"].rpartition(".")[0] == stage
             and abs(r["w"] - unit_w) < 1e-9]
    others = [r for r in resistors if id(r) not in unit_devices and r not in shunt]
    unit_resistors = [d for d in units[UNIT_ORDER[0]]["devices"] if d["model"] == "rppd"]
    longest = max(r["l"] for r in unit_resistors)
    if len(unit_resistors) == 1:
        longest /= UNIT_SEGMENTS
    groups = []
    for u in UNIT_ORDER:
        chain = []
        for r in units[u]["devices"]:
            if r["model"] == "rppd":
                chain += split_resistor(r, longest)
        groups.append((u, chain))
    if shunt:
        groups.append(("shunt", [s for r in shunt for s in split_resistor(r, longest)]))
    matched = symmetric(groups)
    dummy = dict(segment, l=matched[0]["l"], nets=[ground, ground, ground])
    row_r = [dummy] * END_DUMMIES + matched + [dummy] * END_DUMMIES
    row_r += [s for r in others for s in split_resistor(r, longest)]

    caps = [d for d in devices if d["model"] == "cap_cmim"]
    unit_caps = [next(c for c in units[u]["devices"] if c["model"] == "cap_cmim") for u in UNIT_ORDER]
    cap_dummy = dict(unit_caps[0], nets=[ground, ground])
    row_c = [cap_dummy] + unit_caps + [cap_dummy] + [c for c in caps if c not in unit_caps]

    mos = [d for d in devices if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    for d in mos:
        body = d["nets"][3]
        if d["model"] == "sg13_lv_nmos" and body != ground:
            sys.exit(f"{d['name']}: nmos body on {body}")
    amp = [d for d in mos if ".xamp." in d["name"]]
    gates = [d for d in mos if id(d) in unit_devices]
    rest = [d for d in mos if d not in amp and id(d) not in unit_devices]
    wells = sorted({d["nets"][3] for d in gates})
    if len(wells) != 1 or any(d["model"] != "sg13_lv_pmos" for d in gates):
        sys.exit(f"unit gates not pmos in one well: {wells}")
    for d in rest + amp:
        if d["model"] == "sg13_lv_pmos" and d["nets"][3] != supply:
            sys.exit(f"{d['name']}: pmos body on {d['nets'][3]}")

    drawing = Drawing()
    x0 = 0.0
    rows = []
    for group in (amp, rest):
        nrow, prow = blocks(group, "sg13_lv_nmos"), blocks(group, "sg13_lv_pmos")
        starts = {}
        x = x0 + 1.6
        for key in dict.fromkeys([k for k, _ in nrow] + [k for k, _ in prow]):
            starts[key] = x
            x += max(block_width(drawing, dict(nrow).get(key, [])), block_width(drawing, dict(prow).get(key, [])))
        rows.append((lambda y, r=nrow, s=starts: mos_up(mos_row(drawing, r, s, y, x0, ground, None, False)),
                     None, Band("up", "metal2"), 0))
        rows.append((lambda y, r=prow, s=starts: mos_down(mos_row(drawing, r, s, y, x0, supply, supply, True)),
                     Band("down", "metal2"), None, 4.5))
    rows.append((lambda y: mos_up(mos_row(drawing, [("gates", gates)], {}, y, x0, wells[0], wells[0], False)),
                 None, Band("up", "metal2"), 2.0))
    rows.append((lambda y: resistor_row(drawing, row_r, y, x0)[:3], Band("down", "metal2"), Band("up", "metal2"), 0))
    rows.append((lambda y: ([],) + cap_row(drawing, row_c, y, x0)[:2], Band("down", "metal4"), None, 0))

    def stack(y):
        for build, below, above, gap in rows:
            if below:
                below.place(y + ROW_MARGIN)
                y += 2 * ROW_MARGIN + below.height
            ups, downs, y = build(y)
            if below:
                below.stubs = downs
            if above:
                above.stubs = ups
                above.place(y + ROW_MARGIN)
                y += 2 * ROW_MARGIN + above.height
            y += gap
        return y

    bands = [b for _, below, above, _ in rows for b in (below, above) if b]
    drawing.dry = True
    stack(0.0)
    column = verticals(bands)
    sum_net = f"{stage}.sum"
    for band in bands:
        band.pack(column, {sum_net})
    drawing.dry = False
    stack(0.0)
    route(drawing, bands, column)
    for p in ports:
        label(drawing, bands, p, p)
    label(drawing, bands, sum_net, sum_net.replace(".", "/"))

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(OUT, options)
    box = drawing.top.dbbox()
    print(f"{TOP}: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2, written to {OUT}")


main()
