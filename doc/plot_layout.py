#!/usr/bin/env python3
# ============================================================================
# plot_layout.py: renders drawn cells to PNG for the documents
# ============================================================================
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# longer side of the picture in pixels
SIZE = 900


def render(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        sys.exit(f"plot_layout: {gds} is missing (make layout writes it)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    view.zoom_box(box)
    if box.width() >= box.height():
        width, height = SIZE, max(1, round(SIZE * box.height() / box.width()))
    else:
        width, height = max(1, round(SIZE * box.width() / box.height())), SIZE
    out = ROOT / "doc" / f"layout_{name}.png"
    view.save_image(str(out), width, height)
    return out


def main():
    names = sys.argv[1:] or ["ea", "bias", "miller"]
    for name in names:
        print(render(name))


if __name__ == "__main__":
    main()
