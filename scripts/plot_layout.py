#!/usr/bin/env python3
# Layout plot

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a small PNG with the kit's layer colours.")
    parser.add_argument("--gds", required=True, help="GDS file")
    parser.add_argument("--cell", required=True, help="top cell to show")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels (default: %(default)s)")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout.py: no GDS at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Load the layout and the kit's layer properties
    print(f"plot_layout.py: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        print(f"plot_layout.py: no layer properties at {properties}, default colours")
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout.py: no cell {args.cell} in {gds}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # Draw at the cell's aspect ratio
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"plot_layout.py: wrote {args.out}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
