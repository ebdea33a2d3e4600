import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = Path(PDK_ROOT) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
RENDER_WIDTH = 900  # pixels of the drawn cell
DPI = 100
MAX_BYTES = 200_000
COLOURS = 48  # palette of the saved PNG, which keeps it small
LABEL_DATATYPE = 5
LABEL_SPACING = 0.045  # least distance between two pin labels, as a share of the cell's height
MARGIN = 0.28  # label columns beside the cell, as a share of its width
SCALE_STEPS = (1, 2, 5, 10, 20, 50, 100)


def layer_colours(view):
    """Name and fill colour of each layer in the properties, by (layer, datatype)."""
    found = {}
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        name = node.name.split(" - ")[0].removesuffix(".drawing") if node.name else \
            f"{node.source_layer}/{node.source_datatype}"
        colour = node.fill_color if node.has_fill_color() else node.frame_color
        found[(node.source_layer, node.source_datatype)] = (name, f"#{colour & 0xFFFFFF:06x}")
        entry.next()
    return found


def drawn_layers(layout, cell):
    """(layer, datatype) of every layer with shapes under the cell, labels left out."""
    present = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == LABEL_DATATYPE or cell.begin_shapes_rec(index).at_end():
            continue
        present.append((info.layer, info.datatype))
    return sorted(present)


def pin_labels(layout, cell):
    """Text and position (um) of every label on the top cell."""
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                labels.append((shape.dtext.string, position.x, position.y))
    return sorted(labels, key=lambda label: label[2])


def spread(positions, spacing, low, high):
    """Label heights near the pins' heights, at least spacing apart, inside low to high."""
    placed = []
    for position in sorted(positions):
        placed.append(max(position, placed[-1] + spacing) if placed else position)
    overflow = placed[-1] - high if placed else 0
    if overflow > 0:
        placed = [position - overflow for position in placed]
        for index in range(len(placed) - 2, -1, -1):
            placed[index] = min(placed[index], placed[index + 1] - spacing)
    return [max(position, low) for position in placed]


def scale_length(width):
    """A round length near a fifth of the cell's width."""
    return min(SCALE_STEPS, key=lambda step: abs(step - width / 5))


def render(gds, box, width, height, path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.save_image_with_options(str(path), width, height, 0, 0, 0, box, False)
    return view


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"{gds}: empty layout")

    # CELL IMAGE
    width = RENDER_WIDTH
    height = round(width * box.height() / box.width())
    with tempfile.TemporaryDirectory() as folder:
        image_path = Path(folder) / "cell.png"
        view = render(gds, box, width, height, image_path)
        image = mpimg.imread(image_path)
    colours = layer_colours(view)

    labels = pin_labels(layout, cell)
    sides = {"left": [label for label in labels if label[1] < box.center().x],
             "right": [label for label in labels if label[1] >= box.center().x]}
    used = [side for side in sides if sides[side]]
    figure_width = width * (1 + MARGIN * len(used)) / DPI + 2.0
    figure_height = max(height / DPI + 0.9, 4.0)
    figure, axis = plt.subplots(figsize=(figure_width, figure_height))
    axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    margin = MARGIN * box.width()
    axis.set_xlim(box.left - margin * ("left" in used), box.right + margin * ("right" in used))
    axis.set_ylim(box.bottom - 0.08 * box.height(), box.top + 0.02 * box.height())
    axis.set_axis_off()
    axis.set_title(f"{cell.name}, {box.width():.1f} x {box.height():.1f} um", fontsize=11)

    # PIN LABELS
    spacing = LABEL_SPACING * box.height()
    for side, anchor in (("left", "right"), ("right", "left")):
        chosen = sides[side]
        heights = spread([label[2] for label in chosen], spacing, box.bottom, box.top)
        column = box.left - 0.12 * margin if side == "left" else box.right + 0.12 * margin
        for (text, x, y), label_y in zip(sorted(chosen, key=lambda label: label[2]), heights):
            axis.annotate(text, xy=(x, y), xytext=(column, label_y), ha=anchor, va="center", fontsize=9,
                          arrowprops={"arrowstyle": "-", "color": "0.3", "linewidth": 0.6})
            axis.plot(x, y, "o", color="0.1", markersize=2.5)

    # SCALE BAR
    length = scale_length(box.width())
    bar_y = box.bottom - 0.04 * box.height()
    axis.plot([box.left, box.left + length], [bar_y, bar_y], color="k", linewidth=3, solid_capstyle="butt")
    axis.text(box.left + length / 2, bar_y - 0.012 * box.height(), f"{length} um", ha="center", va="top",
              fontsize=9)

    # LAYER LEGEND
    handles = []
    for key in drawn_layers(layout, cell):
        name, colour = colours.get(key, (f"{key[0]}/{key[1]}", "#808080"))
        handles.append(patches.Patch(facecolor=colour, edgecolor="0.3", linewidth=0.4, label=name))
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False,
                title="layers", title_fontsize=9)

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI, bbox_inches="tight")
    plt.close(figure)
    Image.open(png).convert("RGB").quantize(COLOURS).save(png, optimize=True)
    size = Path(png).stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"{png}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
