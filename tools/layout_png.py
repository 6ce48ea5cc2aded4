"""Picture of a drawn block from its GDS, in the kit's KLayout layer colours."""

import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 900


def main(argv):
    if len(argv) != 4:
        print("usage: layout_png.py CELL.gds LAYERS.lyp OUT.png", file=sys.stderr)
        return 2
    gds, layers, out = (Path(arg) for arg in argv[1:])
    for path in (gds, layers):
        if not path.is_file():
            print(f"layout_png: no {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        print(f"layout_png: {gds} has an empty top cell", file=sys.stderr)
        return 1
    longest = max(box.width(), box.height())
    width = max(1, round(SIZE * box.width() / longest))
    height = max(1, round(SIZE * box.height() / longest))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(out), width, height)
    if not out.is_file() or out.stat().st_size == 0:
        print(f"layout_png: nothing written to {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
