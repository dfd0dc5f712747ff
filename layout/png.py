"""Renders a block's GDS to a small PNG with the kit's layer colours: png.py BLOCK.gds OUT.png [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width=900):
    for needed in (Path(gds), LYP):
        if not needed.is_file():
            raise SystemExit(f"png.py: no {needed}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * 1.1 * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, min(height, 2 * width))
    if not Path(png).is_file():
        raise SystemExit(f"png.py: KLayout wrote no {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: png.py BLOCK.gds OUT.png [WIDTH]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
