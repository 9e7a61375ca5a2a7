# Layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py LAYOUT.gds OUT.png")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"error: {source} is missing, run make layout first")

    # Load the layout with the kit's layer colours
    print(f"layout_png: drawing {source}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(source))
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio and size small
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(target), WIDTH, min(height, 1200))
    print(f"layout_png: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
