#!/usr/bin/env python3
"""Core layout plot"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Layers drawn, as GDS layer/datatype: wells, diffusion, poly, li, met1, met2
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/seisense_core.gds",
                        help="GDS that layout/seisense_core.tcl writes")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures/core_layout.png")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    arguments = parser.parse_args()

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
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = source in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()

    # Fit the top cell and write the image
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(arguments.width * box.height() / box.width())
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.width, height)
    size = arguments.out.stat().st_size
    print(f"plot_layout: wrote {arguments.out} ({arguments.width} x {height} px, {size // 1024} kB, "
          f"core {box.width():.2f} x {box.height():.2f} um)", flush=True)


if __name__ == "__main__":
    main()
