import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise ValueError("PDK_ROOT and PDK must be set to find the kit's layer properties")
    path = Path(root) / kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path


def render(gds, png, cell=None, width=1200, height=1200):
    """A picture of the cell with every level of hierarchy drawn, in the kit's colours."""
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    names = [top.name for top in layout.top_cells()]
    if cell is None:
        if len(names) != 1:
            raise ValueError(f"{gds} has top cells {', '.join(names)}; name one")
        cell = names[0]
    elif not layout.has_cell(cell):
        raise ValueError(f"{gds} has no cell {cell}")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.cellview(index).cell_name = cell
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.render")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=1200)
    options = parser.parse_args(arguments)
    try:
        render(options.gds, options.png, options.cell, options.width, options.height)
    except ValueError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
