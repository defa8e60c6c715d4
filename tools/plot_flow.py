#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# name, gds layer, colour, stipple (0 solid, 1 hollow, others hatched or dotted)
LAYERS = [
    ("li", (67, 20), "#9467bd", 5),
    ("met1", (68, 20), "#1f77b4", 9),
    ("met2", (69, 20), "#ff7f0e", 5),
    ("met3", (70, 20), "#17becf", 9),
    ("met4", (71, 20), "#8c564b", 13),
    ("met5", (72, 20), "#7f7f7f", 12),
]
OUTLINE = (235, 4)
ANNOTATION = (1000, 0)
LETTERING = (1000, 1)

# pixels
WIDTH = 560
MARGIN = 16
LINE = 20
CHAR_WIDTH = 11
SWATCH = 12
BAR_HEIGHT = 4


def scale_bar_length(target):
    best = 1
    for decade in [1, 10, 100]:
        for step in [1, 2, 5]:
            if step * decade <= target:
                best = step * decade
    return best


def text(layout, cell, string, x, y):
    label = db.DText(string, db.DTrans(db.DVector(x, y)))
    label.valign = db.VAlign.VAlignCenter
    cell.shapes(layout.layer(*LETTERING)).insert(label)


def plot(gds, cell_name, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    if top is None:
        sys.exit(f"plot_flow: {gds} holds no cell named {cell_name}")
    present = [entry for entry in LAYERS
               if not top.begin_shapes_rec(layout.layer(*entry[1])).at_end()]
    if not present:
        sys.exit(f"plot_flow: {cell_name} in {gds} has no routing layers")

    # the view draws every text in one bitmap font, so the layout's own labels are removed
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                cell.shapes(index).erase(shape)

    box = top.dbbox()
    scale = (WIDTH - 2 * MARGIN) / box.width()
    um = 1.0 / scale
    shapes = top.shapes(layout.layer(*ANNOTATION))
    left = box.left
    text(layout, top, cell_name, left, box.top + (MARGIN + LINE / 2) * um)

    # scale bar and legend below the layout, added to this copy only
    y = box.bottom - (MARGIN + LINE / 2) * um
    bar = scale_bar_length(box.width() / 4)
    shapes.insert(db.DBox(left, y - BAR_HEIGHT / 2 * um, left + bar, y + BAR_HEIGHT / 2 * um))
    for x in (left, left + bar):
        shapes.insert(db.DBox(x - um, y - 3 * BAR_HEIGHT * um, x + um, y + BAR_HEIGHT / 2 * um))
    text(layout, top, f"{bar:g} um", left + bar + 8 * um, y)

    y -= (LINE + MARGIN) * um
    x = left
    for name, pair, _colour, _stipple in present:
        width = (SWATCH + 6 + len(name) * CHAR_WIDTH + 16) * um
        if x > left and x + width > box.right:
            x = left
            y -= LINE * um
        top.shapes(layout.layer(*pair)).insert(
            db.DBox(x, y - SWATCH / 2 * um, x + SWATCH * um, y + SWATCH / 2 * um))
        text(layout, top, name, x + (SWATCH + 6) * um, y)
        x += width

    frame = top.dbbox().enlarged(MARGIN * um, MARGIN * um)
    width = int(frame.width() * scale)
    height = int(frame.height() * scale)

    view = lay.LayoutView()
    for key, value in [
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("inst-visible", "false"),
        ("text-visible", "true"),
        ("text-color", "#000000"),
        ("text-font", "0"),
        ("default-font-size", "2"),
        ("bitmap-oversampling", "1"),
    ]:
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.clear_layers()
    looks = [(pair, colour, stipple) for _name, pair, colour, stipple in present]
    looks.append((OUTLINE, "#000000", 1))
    looks.append((ANNOTATION, "#000000", 0))
    # the text origin marker takes the frame colour, so it is hidden in white
    looks.append((LETTERING, "#ffffff", 1))
    for pair, colour, stipple in looks:
        props = lay.LayerProperties()
        props.source = f"{pair[0]}/{pair[1]}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.save_image_with_options(png, width, height, 0, 1, 0, frame, False)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Top view of the routed sequencer.")
    parser.add_argument("gds", nargs="?",
                        default="build/flow/results/sky130hd/ikalna_seq/base/6_final.gds",
                        help="the flow's final GDS")
    parser.add_argument("--cell", default="ikalna_seq")
    parser.add_argument("--out", default="doc/img/ikalna_seq_layout.png")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_flow: no {args.gds}; run the flow first")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    width, height = plot(args.gds, args.cell, args.out)
    print(f"{args.out}: {width} x {height} px, {os.path.getsize(args.out)} bytes")


if __name__ == "__main__":
    main()
