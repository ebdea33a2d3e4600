import os
import sys
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = Path(PDK_ROOT) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTHS = (900, 700, 500)  # the first that keeps the image under MAX_BYTES
MAX_BYTES = 150_000


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    # The kit's layer colours where its properties file is present, KLayout's own otherwise.
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"{gds}: empty layout")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    for width in WIDTHS:
        height = max(200, min(4 * width // 3, round(width * box.height() / box.width())))
        view.save_image(str(png), width, height)
        if Path(png).stat().st_size <= MAX_BYTES:
            break


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
