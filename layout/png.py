# Layout picture from a GDS
import os
import sys

import klayout.lay as lay


def main(gds, png, size=1000):
    v = lay.LayoutView()
    v.load_layout(gds, True)
    v.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    v.max_hier()
    v.zoom_fit()
    b = v.box()
    k = size / max(b.width(), b.height())
    v.save_image(png, int(b.width() * k), int(b.height() * k))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tomeli_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/tomeli_core.png")
