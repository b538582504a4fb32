"""Draw a PNG of a drawn block from its GDS, with the PDK's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 800  # pixels along the longer side


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"no GDS at {args.gds}: run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.is_file():
        sys.exit(f"no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(str(args.png), max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
