import os
import sys

import klayout.lay as lay

WIDTH = 600


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 1
    gds, png = argv[1:]
    if not os.path.isfile(gds):
        print(f"picture.py: no layout {gds}", file=sys.stderr)
        return 1
    picture(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
