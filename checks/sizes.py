#!/usr/bin/env python3

import argparse
import collections
import os
import pathlib
import re
import sys

import klayout.db as db

from common import InputError, layer_row, shown, um

PROG = "sizes.py"
ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 5  # nm
DBU = 0.001  # um
HEADER = ("library", "cell", "device", "model", "w_um", "l_um", "fingers", "source")
LAYERS = ("diff", "poly", "nsdm", "psdm", "lvtn", "hvtp")
MODELS = {
    ("nsdm", None): "nfet_01v8",
    ("nsdm", "lvtn"): "nfet_01v8_lvt",
    ("psdm", None): "pfet_01v8",
    ("psdm", "lvtn"): "pfet_01v8_lvt",
    ("psdm", "hvtp"): "pfet_01v8_hvt",
}

NAME = re.compile(r"\S+\Z")
NUMBER = re.compile(r"(\d{1,6})(?:\.(\d+))?\Z")
COUNT = re.compile(r"[1-9]\d{0,2}\Z")


def read_lines(path):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(shown(path), 0, f"cannot read ({e.__class__.__name__})")


def length(path, line, what, text):
    """Positive integer nm from a um string on the 0.005 grid."""
    m = NUMBER.match(text)
    if not m:
        raise InputError(path, line, f"{what} '{text}' is not a number")
    fraction = m.group(2) or ""
    if len(fraction) > 3 or int(fraction.ljust(3, "0")) % GRID:
        raise InputError(path, line, f"{what} {text} is off the 0.005 grid")
    value = int(m.group(1)) * 1000 + int(fraction.ljust(3, "0"))
    if value <= 0:
        raise InputError(path, line, f"{what} {text} is not positive")
    return value


# RULES

def read_layers(path):
    where = shown(path)
    lines = read_lines(path)
    found = {}
    for number, text in enumerate(lines, 1):
        f = text.split("#", 1)[0].split()
        if f and f[0] == "layer":
            layer_row(where, number, f, found)
    for name in LAYERS:
        if (name, "drawing") not in found:
            raise InputError(where, max(len(lines), 1), f"no row 'layer {name} drawing'")
    return {name: found[(name, "drawing")] for name in LAYERS}


# TABLE

Row = collections.namedtuple("Row", "line library cell device model w l fingers")


def finger_widths(w, fingers):
    """Fingers of a total W in grid steps: the first W % n one step wider."""
    q, r = divmod(w // GRID, fingers)
    return [(q + 1) * GRID] * r + [q * GRID] * (fingers - r)


def read_table(path):
    where = shown(path)
    lines = read_lines(path)
    rows, seen, library_of = [], {}, {}
    header = False
    for number, text in enumerate(lines, 1):
        if text.startswith("#") or not text.strip():
            continue
        fields = text.split("\t")
        if not header:
            if tuple(fields) != HEADER:
                raise InputError(where, number, f"expected the header '{' '.join(HEADER)}', separated by tabs")
            header = True
            continue
        if len(fields) != len(HEADER):
            raise InputError(where, number, f"{len(fields)} tab-separated fields, expected {len(HEADER)}")
        library, cell, device, model, w_text, l_text, count, source = fields
        for what, value in (("library", library), ("cell", cell), ("device", device), ("source", source)):
            if not value.strip() or (what != "source" and not NAME.match(value)):
                raise InputError(where, number, f"bad {what} '{value}'")
        if model not in MODELS.values():
            raise InputError(where, number, f"unknown model '{model}' ({', '.join(sorted(set(MODELS.values())))})")
        w = length(where, number, "w_um", w_text)
        l = length(where, number, "l_um", l_text)
        if not COUNT.match(count):
            raise InputError(where, number, f"fingers '{count}' is not a count from 1 to 999")
        fingers = int(count)
        if w // GRID < fingers:
            raise InputError(where, number, f"w_um {w_text} is less than {fingers} fingers of 0.005")

        # one row a device, one library a cell
        if (cell, device) in seen:
            raise InputError(where, number, f"device {device} of {cell} is also at line {seen[(cell, device)]}")
        seen[(cell, device)] = number
        first = library_of.setdefault(cell, (library, number))
        if first[0] != library:
            raise InputError(where, number, f"cell {cell} in library {library}, at line {first[1]} in {first[0]}")
        rows.append(Row(number, library, cell, device, model, w, l, fingers))
    if not header:
        raise InputError(where, max(len(lines), 1), "no header line")
    return rows


# GATES

class Written:
    def __init__(self, path, layers):
        self.gds = shown(path)
        if not os.path.isfile(path):
            raise InputError(self.gds, 0, "cannot open")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as e:
            raise InputError(self.gds, 0, f"cannot read ({str(e).splitlines()[0]})")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(c.name for c in tops)) or "none"
            raise InputError(self.gds, 0, f"{len(tops)} top cells ({names}), expected one")
        if abs(self.layout.dbu - DBU) > 1e-9:
            raise InputError(self.gds, 0, f"database unit {self.layout.dbu} um, expected {DBU}")
        self.cell = tops[0]
        self.name = self.cell.name
        self.regions = {}
        for name, (number, datatype) in layers.items():
            region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(number, datatype)))
            region.merge()
            self.regions[name] = region


def place(box):
    return f"({um(box.left)}, {um(box.bottom)})"


def cover(gate, region):
    """'all', 'part' or None: how much of gate the region covers."""
    if (gate - region).is_empty():
        return "all"
    return None if (gate & region).is_empty() else "part"


def channel(gate, box, source_drain):
    """((W, L) in nm, None) or (None, why they can't be told)."""
    sides = {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }
    found = {side: cover(db.Region(probe), source_drain) for side, probe in sides.items()}
    across = (found["left"], found["right"])
    along = (found["bottom"], found["top"])
    if across == ("all", "all") and along == (None, None):
        return (box.height(), box.width()), None
    if along == ("all", "all") and across == (None, None):
        return (box.width(), box.height()), None
    seen = [f"{side} ({'whole' if how == 'all' else 'part'})" for side, how in found.items() if how]
    return None, f"has diffusion on {', '.join(seen) or 'no side'}, not on the whole of two opposite sides only"


def model_of(gate, w):
    """(model, None) or (None, why the gate has none)."""
    implants = {layer: cover(gate, w.regions[layer]) for layer in ("nsdm", "psdm")}
    touched = [layer for layer, how in implants.items() if how]
    if not touched:
        return None, "is under no implant (nsdm or psdm)"
    if len(touched) == 2:
        return None, "is under both nsdm and psdm"
    implant = touched[0]
    if implants[implant] == "part":
        return None, f"is only partly under {implant}"
    thresholds = {layer: cover(gate, w.regions[layer]) for layer in ("lvtn", "hvtp")}
    for layer, how in thresholds.items():
        if how == "part":
            return None, f"is only partly under {layer}"
    over = [layer for layer, how in thresholds.items() if how]
    if len(over) == 2:
        return None, "is under both lvtn and hvtp"
    key = (implant, over[0] if over else None)
    if key not in MODELS:
        return None, f"is under {implant} and {key[1]}, which make no model"
    return MODELS[key], None


def check_cell(w, rows):
    misses, found = [], []
    gates = w.regions["poly"] & w.regions["diff"]
    gates.merge()
    source_drain = w.regions["diff"] - w.regions["poly"]
    for polygon in sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        box = polygon.bbox()
        gate = db.Region(polygon)
        if not polygon.is_box():
            misses.append(f"{w.name}: gate at {place(box)} is not a rectangle (bounding box "
                          f"x {um(box.left)}..{um(box.right)} y {um(box.bottom)}..{um(box.top)})")
            continue
        sizes, odd_shape = channel(gate, box, source_drain)
        model, odd_layers = model_of(gate, w)
        whys = [why for why in (odd_shape, odd_layers) if why]
        for why in whys:
            misses.append(f"{w.name}: gate at {place(box)} {why}")
        if not whys:
            found.append(((model, *sizes), box))
    count = gates.count()

    # gates against table fingers
    mine = [r for r in rows if r.cell == w.name]
    if count and not mine:
        misses.append(f"{w.name}: {count} gate(s) and no table row for the cell")
    fingers = [(r, k, (r.model, width, r.l)) for r in mine for k, width in enumerate(finger_widths(r.w, r.fingers), 1)]
    for key, box in found:
        match = next((f for f in fingers if f[2] == key), None)
        if match:
            fingers.remove(match)
        else:
            model, width, l = key
            misses.append(f"{w.name}: gate at {place(box)} {model} {um(width)} {um(l)} has no table row")
    for r, k, (model, width, l) in fingers:
        misses.append(f"{w.name}: table row {r.device} ({model} {um(width)} {um(l)}, finger {k} of {r.fingers}) "
                      "has no gate")
    return misses, count


def main(argv):
    parser = argparse.ArgumentParser(prog=PROG, description="Hold the gates of written cells to the sizing table.")
    parser.add_argument("--table", default=str(ROOT / "sizing" / "table.tsv"), help="sizing table")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "sky130A.rules"), help="rule table (layer rows)")
    parser.add_argument("gds", nargs="+", metavar="GDS", help="written cell, its top cell named as in the table")
    args = parser.parse_args(argv)
    try:
        layers = read_layers(args.rules)
        rows = read_table(args.table)
        cells = [Written(path, layers) for path in args.gds]
        results = [(w, *check_cell(w, rows)) for w in cells]
    except InputError as e:
        print(f"{PROG}: {e}", file=sys.stderr)
        return 2
    failed = False
    for w, misses, count in results:
        if misses:
            failed = True
            print("\n".join(misses))
        else:
            print(f"{w.name}: {count} gates match the table")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
