"""Picture of a drawn cell for the documents, with the kit's layer colours.

    python3 layout/plot.py build/layout/bagwick_core.gds doc/img/core.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 layout/plot.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    layout, picture = map(Path, arguments)
    if not layout.is_file() or not LAYER_PROPERTIES.is_file():
        print(f"layout/plot.py: {layout if not layout.is_file() else LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.max_hier()
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.zoom_fit()
    view.save_image(str(picture), 900, 620)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
