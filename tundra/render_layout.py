"""Picture of a cell's layout for its datasheet, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, by the kit's names; the rest (pins, text, boundary markers) would hide the devices
SHOWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args()

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (args.gds, kit):
        if not os.path.isfile(path):
            sys.exit(f"render_layout: {path}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"render_layout: {args.gds} has no cell {args.cell}")
    view.cellview(index).cell = cell
    view.load_layer_props(kit)

    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = node.name.split(".")[0].split(" ")[0] if node.name else ""
        keep = name in SHOWN and node.source_datatype == 0
        node.visible = keep
        shown += keep
        iterator.next()
    if shown == 0:
        sys.exit("render_layout: none of the kit's layers in the picture were found")

    view.max_hier()
    box = cell.dbbox()
    width = max(1, round(args.height * box.width() / box.height()))
    view.zoom_box(box.enlarged(0.2, 0.2))
    view.save_image(args.out, width + 2 * round(args.height * 0.2 / box.height()) + 1, args.height)
    if not os.path.getsize(args.out):
        sys.exit(f"render_layout: {args.out} is empty")


if __name__ == "__main__":
    main()
