# ------------------------------------------------------------------------------
# plot_layout.py : PNG of each drawn cell
# ------------------------------------------------------------------------------
import glob
import os

import pya

LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SIDE = 640


def drawn_cells():
    """The cells named on the command line (-rd cells="a b"), else every tools/draw_CELL.py."""
    named = globals().get("cells", "").split()
    if named:
        return named
    return sorted(os.path.basename(path)[len("draw_"):-len(".py")] for path in glob.glob("tools/draw_*.py"))


def plot(cell):
    source = f"build/gds/{cell}.gds"
    if not os.path.isfile(source):
        raise RuntimeError(f"no layout {source}, run make layout first")
    view = pya.LayoutView()
    view.load_layout(source, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # longer side at SIDE pixels, the other in proportion
    extent = view.active_cellview().cell.dbbox()
    scale = SIDE / max(extent.width(), extent.height())
    width = max(1, round(extent.width() * scale))
    height = max(1, round(extent.height() * scale))
    view.zoom_fit()
    view.save_image(f"doc/{cell}_layout.png", width, height)
    print(f"doc/{cell}_layout.png: {width} x {height}")


for name in drawn_cells():
    plot(name)
