"""Draws a drawn cell, titled with the signoff run that checked and extracted it; needs the klayout module."""

import argparse
import hashlib
import json
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0), (128, 0)}
TITLE_LAYER = (1000, 0)


def title_of(report, cell):
    checks = report["checks"]
    for check in ("drc", "lvs", "pex"):
        if checks.get(check, {}).get("status") != "pass":
            sys.exit(f"the run did not pass {check}, so it made no extracted layout to show")
    figures = report["figures"]
    return [f"{cell}, extracted layout of the signoff {report['version']} run of {report['name']}",
            f"verdict {report['verdict']}, {figures[cell + '.area_um2']:.0f} um2, "
            f"{figures[cell + '.wiring_fF']:.0f} fF of wiring"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report", help="report.json of the signoff run")
    parser.add_argument("output")
    parser.add_argument("--cell", default="dawpa_stage1")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    with open(args.report) as handle:
        report = json.load(handle)
    layouts = [path for path in report["inputs"] if path.endswith(f"{args.cell}.gds")]
    if len(layouts) != 1:
        sys.exit(f"the report names no single layout of {args.cell}")
    with open(layouts[0], "rb") as handle:
        if hashlib.sha256(handle.read()).hexdigest() != report["inputs"][layouts[0]]:
            sys.exit(f"{layouts[0]} has changed since the run")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(layouts[0], True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()

    # the title is a text on a layer of the picture's own, above the cell
    size = box.width() / 60
    layer = view.cellview(index).layout().layer(db.LayerInfo(*TITLE_LAYER))
    lines = title_of(report, args.cell)
    for number, line in enumerate(lines):
        top.shapes(layer).insert(db.DText(line, db.DTrans(box.left, box.top + size * (len(lines) - number) * 2.5), size, 0))
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        if (node.source_layer, node.source_datatype) not in SHOWN:
            node.visible = False
            view.set_layer_properties(shown, node)
        shown.next()
    title = lay.LayerProperties()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}"
    title.frame_color = 0x000000
    view.insert_layer(view.end_layers(), title)

    frame = db.DBox(box.left, box.bottom, box.right, box.top + 2.5 * size * (len(lines) + 1)).enlarged(size, size)
    height = int(args.width * frame.height() / frame.width())
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0, frame, False)


main()
