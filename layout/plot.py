"""Core layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    # Load the top cell with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    view.max_hier()
    view.zoom_fit()

    # Save a small image
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, 900, 750)
    print(f"wrote {png} from {gds}")


if __name__ == "__main__":
    main()
