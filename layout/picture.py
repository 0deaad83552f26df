# ------------------------------------------------------------------------------
# picture.py    PNG of a GDS in the kit's layer colours
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH      = 800


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py GDS PNG", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(argv[2], WIDTH, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
