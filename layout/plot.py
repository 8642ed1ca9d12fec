import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

CORE = "strongarm,sr_latch,ref_switch"
SHOWN = {
    (1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (8, 0): "Metal1",
    (19, 0): "Via1", (10, 0): "Metal2", (29, 0): "Via2", (30, 0): "Metal3",
    (49, 0): "Via3", (50, 0): "Metal4", (66, 0): "Via4", (67, 0): "Metal5",
    (31, 0): "NWell",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc/plots/core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--cells", default=CORE, help="comma-separated cell names")
    parser.add_argument("--top", default="quantizer_core")
    args = parser.parse_args()

    # CELLS IN SHELVES
    # Cells are placed left to right and a new shelf is started once a shelf
    # is wider than the square root of the total area, tallest cells first.
    parts = []
    for name in args.cells.split(","):
        path = os.path.join(args.gds, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"missing layout {path}")
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        if source is None:
            sys.exit(f"{path} has no cell {name}")
        parts.append((name, part, source))

    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell(args.top)
    area = sum(source.dbbox().area() for _, _, source in parts)
    shelf_width = max(max(source.dbbox().width() for _, _, source in parts), area ** 0.5)
    gap = max(3.0, 0.02 * shelf_width)
    x = y = shelf_height = 0.0
    for name, part, source in sorted(parts, key=lambda item: -item[2].dbbox().height()):
        box = source.dbbox()
        if x > 0 and x + box.width() > shelf_width:
            x, y, shelf_height = 0.0, y - shelf_height - 2 * gap, 0.0
        target = core.create_cell(name)
        target.copy_tree(source)
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, y - box.top)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = db.DText(name, db.DTrans(x, y + gap / 3))
        top.shapes(core.layer(63, 0)).insert(label)
        x += max(box.width(), 0.3 * gap * len(name)) + gap
        shelf_height = max(shelf_height, box.height())
    note = "plotted by layout/plot.py"
    top.shapes(core.layer(63, 0)).insert(db.DText(note, db.DTrans(0.0, y - shelf_height - gap)))

    # RENDER
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.active_cellview().layout().assign(core)
    view.active_cellview().cell_name = args.top
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    text = lay.LayerProperties()
    text.source = "63/0"
    text.fill_color = text.frame_color = 0x000000
    view.insert_layer(view.end_layers(), text)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", f"{gap / 3:.2f}")
    view.set_config("text-font", "0")
    bbox = top.dbbox().enlarged(gap, gap)
    view.zoom_box(bbox)
    height = int(args.width * bbox.height() / bbox.width()) + 40
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
