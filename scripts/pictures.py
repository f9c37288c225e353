#!/usr/bin/env python3

import argparse
import os
import re
import sys
import tempfile

import klayout.lay as lay

PROG = "pictures"
LYP = ("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SCALE = 200  # px per um
CAP = 3000  # px, longer side
MARGIN = 0.05  # of the longer side
BACKGROUND = "#ffffff"


class InputError(Exception):
    pass


def reason(error):
    """KLayout's first line without the trailing ' in Class.method'."""
    return re.sub(r" in \w+\.\w+\Z", "", str(error).splitlines()[0])


def shown(path):
    path = os.path.abspath(path)
    rel = os.path.relpath(path)
    return path if rel.startswith("..") else rel


# INPUTS

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(f"PDK_ROOT is not set (layer properties are read from $PDK_ROOT/{'/'.join(LYP)})")
    path = os.path.join(root, *LYP)
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file (layer properties of the kit)")
    return path


def open_cell(path, lyp):
    if not os.path.isfile(path):
        raise InputError(f"{shown(path)}: no such file")
    view = lay.LayoutView()
    try:
        index = view.load_layout(path, True)
    except RuntimeError as e:
        raise InputError(f"{shown(path)}: cannot read ({reason(e)})")
    tops = view.cellview(index).layout().top_cells()
    if len(tops) != 1:
        raise InputError(f"{shown(path)}: expected one top cell, found {len(tops)}")
    view.cellview(index).cell = tops[0]

    # kit colours, lyp layers with shapes only
    try:
        view.load_layer_props(lyp, index, False)
    except RuntimeError as e:
        raise InputError(f"{lyp}: cannot read ({reason(e)})")
    view.remove_unused_layers()
    node = view.begin_layers()
    if node.at_end():
        raise InputError(f"{shown(path)}: cell {tops[0].name} has no shape on a layer of {lyp}")
    while not node.at_end():
        node.current().visible = True
        node.next()
    return tops[0].name, view


# DRAWING

def frame(view):
    box = view.cellview(0).cell.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = min(SCALE, CAP / max(box.width(), box.height()))
    return box, max(1, round(box.width() * scale)), max(1, round(box.height() * scale))


def draw(view, path):
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.max_hier()
    box, width, height = frame(view)
    view.zoom_box(box)

    # temporary file beside the picture, renamed when complete
    fd, temporary = tempfile.mkstemp(dir=os.path.dirname(path) or ".", prefix=".pictures.", suffix=".png")
    os.close(fd)
    try:
        view.save_image_with_options(temporary, width, height, 0, 2, 0, box, False)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog=PROG, description="Draw written cells as PNG pictures in the kit's colours.")
    parser.add_argument("--out", default="build/pictures", help="folder for CELL.png (default build/pictures)")
    parser.add_argument("gds", nargs="+", metavar="GDS", help="cell layout, one top cell")
    args = parser.parse_args(argv)
    try:
        lyp = layer_properties()
        cells = [open_cell(path, lyp) for path in args.gds]
        names = [name for name, _ in cells]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise InputError(f"cell {twice[0]} given twice, its pictures would share one file")
        os.makedirs(args.out, exist_ok=True)
        for name, view in cells:
            path = os.path.join(args.out, name + ".png")
            draw(view, path)
            print(f"{PROG}: wrote {shown(path)}")
    except InputError as e:
        print(f"{PROG}: {e}", file=sys.stderr)
        return 2
    except (OSError, RuntimeError) as e:
        print(f"{PROG}: {shown(args.out)}: cannot write ({reason(e)})", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
