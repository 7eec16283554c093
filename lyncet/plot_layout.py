"""Layout plot of a drawn block"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawing layers of the kit shown in the plot: wells, diffusion, poly, contacts and the metals
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def kit_layer_properties():
    """The kit's KLayout layer colours, or None where the kit is not installed."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/tech/sky130A.lyp"
    return path if path.is_file() else None


def render(gds, png, width=560):
    """Write a PNG of the top cell of gds, width pixels wide, and return its size in um."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist (make layout writes it)")
    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        raise ValueError(f"{gds} holds no drawn top cell")
    box = layout.top_cell().dbbox()

    # one view of the top cell with the kit's colours, drawing layers only
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = kit_layer_properties()
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = round(width * (box.height() + 1) / (box.width() + 1))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS of the block")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--width", type=int, default=560, help="image width in pixels")
    arguments = parser.parse_args()
    width, height = render(arguments.gds, arguments.output, arguments.width)
    print(f"plot_layout: wrote {arguments.output} from {arguments.gds} ({width:.2f} x {height:.2f} um)")


if __name__ == "__main__":
    main()
