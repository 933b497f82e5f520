import os
import sys

import klayout.lay


def main(gds="build/layout/pixel.gds", png="doc/pixel_layout.png"):
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main(*sys.argv[1:])
