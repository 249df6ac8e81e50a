#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py  ·  PNG views of the drawn blocks
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("furl_capbank", "furl_tuning", "furl_rxamp")
WIDTH = 800


def plot(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.add_missing_layers()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    output = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(output), WIDTH, height)
    print(f"wrote {output.relative_to(ROOT)} ({box.width() - 4:.1f} x {box.height() - 4:.1f} um)")


if __name__ == "__main__":
    try:
        for name in sys.argv[1:] or CELLS:
            plot(name)
    except (FileNotFoundError, RuntimeError) as error:
        sys.exit(f"error: {error}")
