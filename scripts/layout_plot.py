# Layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_rules  # noqa: E402

WIDTH = 800
MAXIMUM_HEIGHT = 1600
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")


def fail(text):
    print(f"layout_plot: error: {text}", file=sys.stderr)
    return 2


def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_plot.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = arguments
    print(f"layout_plot: reading {source}", flush=True)

    # Check the input before the view opens it
    # The rule script's reader refuses a missing, unreadable or empty layout.
    try:
        layout, tops = layout_rules.read_layout(source)
    except layout_rules.InputError as error:
        return fail(str(error))
    top = max(tops, key=lambda cell: cell.dbbox().area())
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        return fail(f"top cell {top.name} of {source} holds no shapes")

    # Open the view with the kit's colours where the kit is installed
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES, index, True)
        print(f"layout_plot: colours from {LAYER_PROPERTIES}", flush=True)
    else:
        print("layout_plot: kit layer properties not found, default colours", flush=True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect with a fixed width
    height = max(100, min(MAXIMUM_HEIGHT, int(round(WIDTH * box.height() / box.width()))))
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"layout_plot: wrote {target} ({WIDTH} x {height} px, cell {top.name})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
