"""A PNG of each built layout, for the documents, since the GDS is not committed.

KLayout's LayoutView draws the cell with the kit's layer properties (sg13g2.lyp), so the
colours and stipples are the ones a designer sees in KLayout. matplotlib then puts the picture
on axes in um, with the cell's name above, a key of the layers drawn beside it and the
command that made it at its foot.
Usage (from the project root): python layout/figures.py GDS PNG [GDS PNG ...]
"""
import os
import sys
from io import BytesIO
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.image import imread
from matplotlib.patches import Patch

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN_UM = 1.0
SIZE_IN, DPI = (10, 8), 150
AXES = (0.08, 0.1, 0.62, 0.82)   # left, bottom, width, height as parts of the figure


class FigureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set: the kit's layer properties cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise FigureError(f"no layer properties at $PDK_ROOT/{LAYER_PROPERTIES}")
    return path


def render(gds, lyp):
    """The cell drawn by KLayout: PNG bytes, the box they show (um), the layers drawn and the
    top cell's texts (the ports)."""
    if not Path(gds).is_file():
        raise FigureError(f"no GDS {gds}; `make gds` builds it")
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), 0)
    except RuntimeError as e:
        raise FigureError(f"{gds} cannot be read: {e}") from e
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FigureError(f"{gds} holds {len(tops)} top cells, one expected")
    cell = tops[0]
    if cell.bbox().empty():
        raise FigureError(f"{gds}: cell {cell.name} is empty")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # the devices' own texts would crowd the picture; the top cell's are put on the axes
    view.set_config("text-visible", "false")

    # key: every visible layer that holds a shape in the cell, in the lyp's order
    drawn, names = [], {}
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        index = props.layer_index()
        names.setdefault(index, props.name)
        if props.visible and props.valid and index >= 0 and not cell.bbox(index).empty() \
                and props.name.endswith(".drawing") and props.name != "TEXT.drawing":
            drawn.append((props.name.removesuffix(".drawing"), props.fill_color,
                          props.frame_color))
        entry.next()
    if not drawn:
        raise FigureError(f"{gds}: no layer of the kit's layer properties holds a shape")

    # the text "inductor2" on TEXT marks a device for LVS and is no port
    ports = {}
    for index in layout.layer_indexes():
        if names.get(index) == "TEXT.drawing":
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            ports.setdefault(text.string, (text.x, text.y))

    # drawn at the axes' own size in pixels, so matplotlib does not resample thin wires away
    box = cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    scale = min(SIZE_IN[0] * DPI * AXES[2] / box.width(), SIZE_IN[1] * DPI * AXES[3] / box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 1, 3, 0, box)
    return cell.name, pixels.to_png_data(), box, drawn, ports


def draw(gds, png, lyp, command):
    name, data, box, drawn, ports = render(gds, lyp)
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    ax = fig.add_axes(AXES)
    ax.imshow(imread(BytesIO(data), format="png"), interpolation="none",
              extent=(box.left, box.right, box.bottom, box.top))
    for port, (x, y) in sorted(ports.items()):
        ax.annotate(port, (x, y), fontsize=8, weight="bold", ha="center", va="center",
                    bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "0.4", "alpha": 0.8})
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{name}  ({box.width() - 2 * MARGIN_UM:.2f} x "
                 f"{box.height() - 2 * MARGIN_UM:.2f} um)")

    def colour(argb):
        return f"#{argb & 0xffffff:06x}"

    keys = [Patch(facecolor=colour(fill), edgecolor=colour(frame), alpha=0.8,
                  label=label) for label, fill, frame in drawn]
    fig.legend(handles=keys, loc="upper left", bbox_to_anchor=(0.72, 0.92), fontsize=7,
               ncols=1 if len(keys) <= 24 else 2, frameon=False)

    # the command is text, so a $ in a path must not start mathtext
    fig.text(0.005, 0.005, f"{command}  (layers: $PDK_ROOT/{LAYER_PROPERTIES})", fontsize=7,
             color="0.3", ha="left", va="bottom", parse_math=False)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    FigureCanvasAgg(fig).print_png(str(png), metadata={"Software": None})


def main(argv):
    if not argv or len(argv) % 2:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    pairs = list(zip(argv[0::2], argv[1::2]))
    for gds, png in pairs:
        if not png.endswith(".png"):
            print(f"layout/figures.py: {png} is not a .png path (arguments go GDS PNG)",
                  file=sys.stderr)
            return 2
    try:
        lyp = layer_properties()
        for gds, png in pairs:
            # an old picture must not outlive a failed drawing
            Path(png).unlink(missing_ok=True)
            draw(gds, png, lyp, f"python layout/figures.py {gds} {png}")
            print(f"wrote {png} from {gds}")
    except FigureError as e:
        print(f"layout/figures.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
