"""Picture of the drawn delay line: the row's first stages in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="vcdl")
    parser.add_argument("--stages", type=int, default=2, help="stages shown from the row's left end")
    parser.add_argument("--pitch", type=float, default=13.8, help="stage pitch in um")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        sys.exit(f"plot_layout: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    layout = view.cellview(0).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.load_layer_props(layers)
    view.max_hier()

    # The window covers the first stages, with the capacitors below the row and the pins above it
    whole = layout.cell(args.cell).dbbox()
    window = db.DBox(whole.left - 0.5, whole.bottom - 0.5, whole.left + args.stages * args.pitch + 0.5, whole.top + 0.5)
    view.zoom_box(window)
    height = max(1, int(args.width * window.height() / window.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height} px, {args.stages} stages)")


if __name__ == "__main__":
    main()
