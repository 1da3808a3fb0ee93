import os
import sys

try:
    import pya as lay
    import pya as db
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

WIDTH = 1000

# fill, text and pin shapes hide the drawing at this scale
HIDDEN_PURPOSES = {22, 25}


def render(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_datatype in HIDDEN_PURPOSES:
            node.visible = False
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    if "gds" in globals() and "png" in globals():
        render(gds, png)
    elif len(sys.argv) in (3, 4):
        render(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
    else:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png [WIDTH] (or klayout -zz -r layout_png.py -rd gds=... -rd png=...)")
