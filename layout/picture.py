import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")
CELLS = ["chasp_pump", "chasp_mirror", "chasp_buf"]
WIDTH_PX = 600


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH_PX, height)


def main(argv):
    source = argv[0] if argv else "build/layout"
    target = argv[1] if len(argv) > 1 else "doc"
    for name in CELLS:
        gds = os.path.join(source, f"{name}.gds")
        if not os.path.isfile(gds):
            print(f"error: {gds} is missing", file=sys.stderr)
            return 1
        picture(gds, os.path.join(target, f"layout_{name}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
