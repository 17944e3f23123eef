"""Layout picture."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 440


def main() -> int:
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"picture: no layout {gds}")
    print(f"picture: drawing {gds} into {png}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Save a small image
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)
    size = png.stat().st_size
    print(f"picture: wrote {png} ({size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
