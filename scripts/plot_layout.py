#!/usr/bin/env python3
"""Core layout plot"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Layers drawn, as GDS layer/datatype: wells, diffusion, poly, li, met1, met2, met3
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20"}

# Layers of the twist strip: met1 rails, met2, via2 and met3
STRIP_SHOWN = {"68/20", "69/20", "69/44", "70/20"}
VIA2 = (69, 44)

# Window of the strip plot, around the middle of the core: columns 6 to 9 and 2.3 um above and below
STRIP_HALF_WIDTH = 6.5
STRIP_HALF_HEIGHT = 2.3


def strip_box(view):
    """Window around the crossings, centred on the via2 shapes."""
    layout = view.active_cellview().layout()
    cell = view.active_cellview().cell
    layer = layout.find_layer(*VIA2)
    if layer is None:
        raise SystemExit("plot_layout: the GDS has no via2, so it holds no twist strip")
    vias = db.Region(cell.begin_shapes_rec(layer)).bbox().to_dtype(layout.dbu)
    middle_x = cell.dbbox().center().x
    middle_y = vias.center().y
    return db.DBox(middle_x - STRIP_HALF_WIDTH, middle_y - STRIP_HALF_HEIGHT,
                   middle_x + STRIP_HALF_WIDTH, middle_y + STRIP_HALF_HEIGHT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/seisense_core.gds",
                        help="GDS that layout/seisense_core.tcl writes")
    parser.add_argument("--out", type=Path, help="image to write (default doc/figures/core_layout.png, "
                        "or doc/figures/twist_strip.png with --strip)")
    parser.add_argument("--strip", action="store_true", help="draw the twist strip of four columns")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--height", type=int, help="image height in pixels, which sets the width instead "
                        "(for the 64-row core, whose height is about five times its width)")
    arguments = parser.parse_args()
    if arguments.out is None:
        arguments.out = ROOT / "doc/figures" / ("twist_strip.png" if arguments.strip else "core_layout.png")

    # Load the GDS with the kit's layer colours
    print(f"plot_layout: reading {arguments.gds}", flush=True)
    if not arguments.gds.is_file():
        raise SystemExit(f"plot_layout: {arguments.gds} is missing (run make layout)")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Hide every layer but the drawn ones
    shown = STRIP_SHOWN if arguments.strip else SHOWN
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = source in shown
        view.set_layer_properties(layers, properties)
        layers.next()

    # Fit the top cell or the strip and write the image
    if arguments.strip:
        box = strip_box(view)
        view.zoom_box(box)
    else:
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
    if arguments.height is None:
        width, height = arguments.width, round(arguments.width * box.height() / box.width())
    else:
        width, height = round(arguments.height * box.width() / box.height()), arguments.height
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), width, height)
    size = arguments.out.stat().st_size
    print(f"plot_layout: wrote {arguments.out} ({width} x {height} px, {size // 1024} kB, "
          f"window {box.width():.2f} x {box.height():.2f} um)", flush=True)


if __name__ == "__main__":
    main()
