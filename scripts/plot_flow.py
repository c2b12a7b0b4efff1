"""Picture of the routed controller from the flow's final GDS, in the flow's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="fairtap_ctrl")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    layers = os.path.join(flow_home, "platforms/sky130hd/sky130hd.lyp")
    if not os.path.exists(layers):
        sys.exit(f"plot_flow: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    layout = view.cellview(0).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"plot_flow: {args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.load_layer_props(layers)
    view.max_hier()

    # Routing layers only, so the wires are not lost under the cells' own shapes
    shown = {f"met{level}.drawing" for level in range(1, 6)} | {"via.drawing"} | \
            {f"via{level}.drawing" for level in range(2, 5)} | {"prBoundary.boundary"}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.name.split(" ")[0] in shown
        view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_flow: wrote {args.png} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
