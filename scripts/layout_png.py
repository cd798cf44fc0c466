import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(sys.argv[1])
WIDTH = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: layout_png.py PDK_ROOT GDS PNG [GDS PNG ...]")
    for gds, png in zip(sys.argv[2::2], sys.argv[3::2]):
        if not Path(gds).is_file():
            sys.exit(f"{gds}: no such file")
        render(gds, png)
