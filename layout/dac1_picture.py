# DAC1 layout picture
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac1.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/dac1_layout.png"

    # show every layer in the kit's colours, labels hidden
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, 760)
    print(f"dac1: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
