#!/usr/bin/env python3
import argparse
import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

# name, gds layers, colour, stipple (0 solid, 1 hollow, others hatched or dotted)
LAYERS = [
    ("n-well", [(64, 20)], "#b0b0b0", 2),
    ("diffusion", [(65, 20), (65, 44)], "#2ca02c", 0),
    ("poly", [(66, 20)], "#d62728", 0),
    ("li", [(67, 20)], "#9467bd", 5),
    ("met1", [(68, 20)], "#1f77b4", 9),
    ("met2", [(69, 20)], "#ff7f0e", 5),
    ("met3", [(70, 20)], "#17becf", 9),
    ("met4", [(71, 20)], "#8c564b", 13),
    ("met5", [(72, 20)], "#7f7f7f", 12),
    ("MIM", [(89, 44)], "#e377c2", 12),
    ("hi-res poly", [(86, 20)], "#bcbd22", 1),
]

ANNOTATION = (1000, 0)
LETTERING = (1000, 1)

# pixels
LONG_SIDE = 800
MARGIN = 16
LINE = 20
CHAR_WIDTH = 11
SWATCH = 12
BAR_HEIGHT = 4


def nice_length(target):
    best = 0.1
    for decade in [0.1, 1, 10, 100, 1000]:
        for step in [1, 2, 5]:
            if step * decade <= target:
                best = step * decade
    return best


def label_width(name):
    return SWATCH + 6 + len(name) * CHAR_WIDTH + 16


def legend_rows(names, width):
    rows = [[]]
    used = 0
    for name in names:
        if rows[-1] and used + label_width(name) > width:
            rows.append([])
            used = 0
        rows[-1].append(name)
        used += label_width(name)
    return rows


def pixel_scale(box, names):
    """Pixels per um, so that the long side of the picture stays within LONG_SIDE."""
    scale = (LONG_SIDE - 2 * MARGIN) / box.width()
    for _ in range(3):
        rows = legend_rows(names, box.width() * scale)
        lettering = LINE + MARGIN + MARGIN + LINE + len(rows) * LINE
        scale = min((LONG_SIDE - 2 * MARGIN) / box.width(),
                    (LONG_SIDE - 2 * MARGIN - lettering) / box.height())
    return scale, legend_rows(names, box.width() * scale)


def text(layout, cell, string, x, y):
    label = db.DText(string, db.DTrans(db.DVector(x, y)))
    label.valign = db.VAlign.VAlignCenter
    cell.shapes(layout.layer(*LETTERING)).insert(label)


def plot(gds, cell_name, png, layers=LAYERS, outline=None):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    if top is None:
        sys.exit(f"plot_layout: {gds} holds no cell named {cell_name}")
    present = [
        entry for entry in layers
        if any(not top.begin_shapes_rec(layout.layer(*pair)).at_end() for pair in entry[1])
    ]
    if not present:
        sys.exit(f"plot_layout: {cell_name} in {gds} has none of the plotted layers")

    # the view draws every text in one bitmap font, so the cell's own labels are removed
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                cell.shapes(index).erase(shape)

    box = top.dbbox()
    scale, rows = pixel_scale(box, [entry[0] for entry in present])
    um = 1.0 / scale

    # lettering and legend, added to this copy only
    shapes = top.shapes(layout.layer(*ANNOTATION))
    left = box.left
    text(layout, top, cell_name, left, box.top + (MARGIN + LINE / 2) * um)

    y = box.bottom - (MARGIN + LINE / 2) * um
    bar = nice_length(box.width() / 4)
    shapes.insert(db.DBox(left, y - BAR_HEIGHT / 2 * um, left + bar, y + BAR_HEIGHT / 2 * um))
    for x in (left, left + bar):
        shapes.insert(db.DBox(x - um, y - 3 * BAR_HEIGHT * um, x + um, y + BAR_HEIGHT / 2 * um))
    text(layout, top, f"{bar:g} um", left + bar + 8 * um, y)

    y -= (LINE + MARGIN) * um
    swatches = {name: pairs[0] for name, pairs, _colour, _stipple in present}
    for row in rows:
        x = left
        for name in row:
            swatch = db.DBox(x, y - SWATCH / 2 * um, x + SWATCH * um, y + SWATCH / 2 * um)
            top.shapes(layout.layer(*swatches[name])).insert(swatch)
            text(layout, top, name, x + (SWATCH + 6) * um, y)
            x += label_width(name) * um
        y -= LINE * um

    frame = top.dbbox().enlarged(MARGIN * um, MARGIN * um)
    width = min(LONG_SIDE, int(frame.width() * scale))
    height = min(LONG_SIDE, int(frame.height() * scale))
    frame.right = frame.left + width * um
    frame.bottom = frame.top - height * um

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
    looks = [(pair, colour, stipple) for _name, pairs, colour, stipple in present for pair in pairs]
    if outline:
        looks.append((outline, "#000000", 1))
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
    parser = argparse.ArgumentParser(description="Top-view plots of the drawn cells for the documentation.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every layout/*.tcl)")
    parser.add_argument("--gds", default="build/gds", help="folder of the cell GDS files")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    args = parser.parse_args()
    cells = args.cells or sorted(
        os.path.splitext(os.path.basename(path))[0] for path in glob.glob("layout/*.tcl"))
    if not cells:
        sys.exit("plot_layout: no cells given and none found in layout/")

    missing = [os.path.join(args.gds, f"{cell}.gds") for cell in cells
               if not os.path.isfile(os.path.join(args.gds, f"{cell}.gds"))]
    if missing:
        sys.exit("plot_layout: missing " + ", ".join(missing))

    os.makedirs(args.out, exist_ok=True)
    for cell in cells:
        png = os.path.join(args.out, f"{cell}_layout.png")
        width, height = plot(os.path.join(args.gds, f"{cell}.gds"), cell, png)
        print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
