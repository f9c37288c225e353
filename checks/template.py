#!/usr/bin/env python3

import argparse
import math
import os
import pathlib
import re
import sys
from fractions import Fraction

import klayout.db as db

from common import InputError, layer_row, shown, um

PROG = "template.py"
ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 5  # nm
OWNED = ("nwell", "nsdm", "psdm", "lvtn", "hvtp")
LVTN_RULE = "lvtn.4b"
CONDUCTORS = ("li1", "met1")
CLASSES = {("CORE",): "logic", ("CORE", "WELLTAP"): "welltap"}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
LAYER = re.compile(r"[a-z][a-z0-9_.]*\Z")
NUMBER = re.compile(r"(-?)(\d{1,6})(?:\.(\d+))?\Z")


def span(box):
    return f"x {um(box.left)}..{um(box.right)} y {um(box.bottom)}..{um(box.top)}"


def records(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(shown(path), 0, f"cannot read ({e.__class__.__name__})")
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            out.append((number, fields))
    return out, max(len(text.splitlines()), 1)


def coord(path, line, text):
    """Integer nm from a um string on the 0.005 grid."""
    m = NUMBER.match(text)
    if not m:
        raise InputError(path, line, f"'{text}' is not a number")
    fraction = m.group(3) or ""
    if len(fraction) > 3 or int(fraction.ljust(3, "0") or 0) % GRID:
        raise InputError(path, line, f"{text} is off the 0.005 grid")
    value = int(m.group(2)) * 1000 + int(fraction.ljust(3, "0") or 0)
    return -value if m.group(1) else value


# TEMPLATES

# positional field kinds per record, then the keys it may carry
FORMS = {
    "site": ("site NAME WIDTH HEIGHT", ("name", "length", "length"), ()),
    "tracks": ("tracks LAYER X0 XPITCH Y0 YPITCH", ("layer", "coord", "length", "coord", "length"), ()),
    "pins": ("pins LAYER N", ("layer", "count"), ()),
    "outline": ("outline LAYER", ("layer",), ()),
    "rail": ("rail NET LAYER Y1 Y2 [use=ground|power]", ("name", "layer", "coord", "coord"), ("use",)),
    "vias": ("vias LAYER NET X0 PITCH SIZE Y1 Y2",
             ("layer", "name", "coord", "length", "length", "coord", "coord"), ()),
    "band": ("band LAYER Y1 Y2 SIDE [for=logic|welltap] [net=NET]",
             ("layer", "coord", "coord", "coord"), ("for", "net")),
    "neighbour": ("neighbour NLAYER Y1 Y2 OWN_LAYER SPACE rule=ID [net=NET]",
                  ("layer", "coord", "coord", "layer", "length"), ("rule", "net")),
    "body": ("body PORT LAYER X1 Y1 X2 Y2 [for=logic|welltap]",
             ("name", "layer", "coord", "coord", "coord", "coord"), ("for",)),
    "row": ("row n|p Y1 Y2", ("name", "coord", "coord"), ()),
}
LAYERS = {
    "tracks": ("li1",),
    "pins": ("li1",),
    "outline": ("boundary", "areaid.sc"),
    "rail": ("li1", "met1"),
    "vias": ("mcon",),
    "band": OWNED,
    "body": ("pwell", "nwell"),
}
SINGLE = ("site", "symmetry", "tracks", "pins")


class Record:
    def __init__(self, kind, line, values, keys):
        self.kind, self.line, self.values, self.keys = kind, line, values, keys


class Template:
    def __init__(self, path):
        self.path = path
        self.name = pathlib.Path(path).stem
        self.records = []

    def where(self, record):
        return f"{self.path}:{record.line}"

    def of(self, kind, cell_class=None):
        return [r for r in self.records if r.kind == kind
                and (cell_class is None or r.keys.get("for", cell_class) == cell_class)]

    def one(self, kind):
        return self.of(kind)[0]


def parse_record(path, line, fields):
    kind = fields[0]
    if kind == "symmetry":
        axes = fields[1:]
        if not axes:
            raise InputError(path, line, "expected 'symmetry AXES...'")
        for axis in axes:
            if axis not in ("X", "Y", "R90"):
                raise InputError(path, line, f"unknown symmetry '{axis}' (X, Y or R90)")
        if len(set(axes)) != len(axes):
            raise InputError(path, line, "a symmetry axis given twice")
        return Record(kind, line, axes, {})
    if kind not in FORMS:
        raise InputError(path, line, f"unknown record '{kind}'")
    form, kinds, allowed = FORMS[kind]

    # positional fields, then key=value fields
    values, keys = [], {}
    for field in fields[1:]:
        if "=" not in field:
            if keys:
                raise InputError(path, line, f"field '{field}' after a key=value field (expected '{form}')")
            values.append(field)
            continue
        key, value = field.split("=", 1)
        if key not in allowed:
            raise InputError(path, line, f"unknown key '{key}' (expected '{form}')")
        if key in keys:
            raise InputError(path, line, f"key '{key}' given twice")
        keys[key] = value
    if len(values) != len(kinds):
        raise InputError(path, line, f"{len(values)} fields, expected '{form}'")

    # field values
    parsed = []
    for text, what in zip(values, kinds):
        if what == "name":
            if not NAME.match(text):
                raise InputError(path, line, f"bad name '{text}'")
            parsed.append(text)
        elif what == "layer":
            if not LAYER.match(text):
                raise InputError(path, line, f"bad layer name '{text}'")
            parsed.append(text)
        elif what == "count":
            if not re.fullmatch(r"[1-9]\d{0,2}", text):
                raise InputError(path, line, f"'{text}' is not a count from 1 to 999")
            parsed.append(int(text))
        else:
            value = coord(path, line, text)
            if what == "length" and value <= 0:
                raise InputError(path, line, f"{text} must be positive")
            parsed.append(value)
    if kind in LAYERS:
        layer = parsed[1] if kind in ("rail", "body") else parsed[0]
        if layer not in LAYERS[kind]:
            raise InputError(path, line, f"{kind} on layer '{layer}' ({' or '.join(LAYERS[kind])})")

    # keys
    if keys.get("use", "ground") not in ("ground", "power"):
        raise InputError(path, line, f"bad 'use={keys['use']}' (ground or power)")
    if "use" in keys and parsed[1] != "met1":
        raise InputError(path, line, "a rail pin must be on met1")
    if keys.get("for", "logic") not in ("logic", "welltap"):
        raise InputError(path, line, f"bad 'for={keys['for']}' (logic or welltap)")
    if "net" in keys and not NAME.match(keys["net"]):
        raise InputError(path, line, f"bad net name '{keys['net']}'")
    if kind == "neighbour" and not keys.get("rule"):
        raise InputError(path, line, "neighbour without 'rule=ID'")
    if kind == "neighbour" and "net" in keys and parsed[3] not in CONDUCTORS:
        raise InputError(path, line, f"net= on layer {parsed[3]} ({' or '.join(CONDUCTORS)})")

    # order
    if kind == "row" and parsed[0] not in ("n", "p"):
        raise InputError(path, line, f"row type '{parsed[0]}' (n or p)")
    pairs = {"rail": [(2, 3)], "vias": [(5, 6)], "band": [(1, 2)], "neighbour": [(1, 2)], "body": [(2, 4), (3, 5)],
             "row": [(1, 2)]}
    for a, b in pairs.get(kind, []):
        if parsed[a] >= parsed[b]:
            raise InputError(path, line, f"{values[a]} is not less than {values[b]}")
    if kind == "band" and parsed[3] < 0:
        raise InputError(path, line, f"side extension {values[3]} is negative")
    if kind == "vias" and parsed[2] < 0:
        raise InputError(path, line, f"first via at x {values[2]}, left of the cell")
    return Record(kind, line, parsed, keys)


def read_template(path):
    shown_path = shown(path)
    rows, last = records(path)
    t = Template(shown_path)
    for line, fields in rows:
        r = parse_record(shown_path, line, fields)
        if r.kind in SINGLE and t.of(r.kind):
            raise InputError(shown_path, line, f"second {r.kind} record")
        if r.kind == "outline" and any(o.values == r.values for o in t.of("outline")):
            raise InputError(shown_path, line, f"outline {r.values[0]} given twice")
        if r.kind == "body" and any(o.values[0] == r.values[0] for o in t.of("body")):
            raise InputError(shown_path, line, f"body port {r.values[0]} given twice")
        t.records.append(r)
    for kind in SINGLE + ("outline",):
        if not t.of(kind):
            raise InputError(shown_path, last, f"no {kind} record")
    if not any("use" in r.keys for r in t.of("rail")):
        raise InputError(shown_path, last, "no rail with use=ground or use=power")
    return t


def read_templates(folder):
    if not os.path.isdir(folder):
        raise InputError(shown(folder), 0, "not a folder")
    by_site = {}
    for path in sorted(pathlib.Path(folder).glob("*.tmpl")):
        t = read_template(path)
        site = t.one("site")
        if site.values[0] in by_site:
            other = by_site[site.values[0]]
            raise InputError(t.path, site.line,
                             f"site {site.values[0]} is also the site of {other.where(other.one('site'))}")
        by_site[site.values[0]] = t
    if not by_site:
        raise InputError(shown(folder), 0, "no .tmpl file")
    return by_site


# RULES

class Rules:
    def __init__(self, path):
        self.path = shown(path)
        self.layers, self.rules = {}, {}
        rows, _ = records(path)
        for line, f in rows:
            if f[0] == "layer":
                layer_row(self.path, line, f, self.layers)
            elif f[0] == "rule" and len(f) > 1 and f[1] == LVTN_RULE:
                if len(f) != 7:
                    raise InputError(self.path, line, "expected 'rule ID KIND LAYERS CLASS VALUE SOURCE'")
                self.rules.setdefault(f[1], []).append((line, coord(self.path, line, f[5])))

    def gds(self, layer, purpose="drawing"):
        if (layer, purpose) not in self.layers:
            raise InputError(self.path, 0, f"no row 'layer {layer} {purpose}'")
        return self.layers[(layer, purpose)]

    def value(self, rule):
        rows = self.rules.get(rule)
        if not rows:
            raise InputError(self.path, 0, f"no row 'rule {rule}' (needed for the lvt gates of lvtn bands)")
        if len({v for _, v in rows}) > 1:
            raise InputError(self.path, rows[1][0], f"rule {rule} has another value at line {rows[0][0]}")
        return rows[0]


# WRITTEN CELLS

class Written:
    def __init__(self, gds, templates, rules):
        self.gds = shown(gds)
        self.name = pathlib.Path(gds).stem
        self.rules = rules
        self.layout = db.Layout()
        if not os.path.isfile(gds):
            raise InputError(self.gds, 0, "cannot open")
        try:
            self.layout.read(str(gds))
        except RuntimeError as e:
            raise InputError(self.gds, 0, f"cannot read ({str(e).splitlines()[0]})")
        if not self.layout.has_cell(self.name):
            raise InputError(self.gds, 0, f"no cell {self.name}")
        self.cell = self.layout.cell(self.name)
        lef = pathlib.Path(gds).parent.parent / "lef" / (self.name + ".lef")
        self.lef = shown(lef)
        site, self.cell_class = self.read_lef(lef, templates)
        self.template = templates[site]

    def read_lef(self, lef, templates):
        if not os.path.isfile(lef):
            raise InputError(self.lef, 0, "cannot open")
        rows, last = records(lef)
        site = cls = None
        for line, f in rows:
            if f[0] == "MACRO" and f[1:] != [self.name]:
                raise InputError(self.lef, line, f"MACRO {' '.join(f[1:])}, expected {self.name}")
            if f[0] == "SITE":
                if len(f) != 3 or f[2] != ";":
                    raise InputError(self.lef, line, "expected 'SITE NAME ;'")
                if f[1] not in templates:
                    raise InputError(self.lef, line, f"SITE {f[1]} matches no template site")
                site = f[1]
            if f[0] == "CLASS":
                kind = tuple(f[1:-1]) if f[-1] == ";" else None
                if kind not in CLASSES:
                    raise InputError(self.lef, line, f"'{' '.join(f)}' is neither CLASS CORE nor CLASS CORE WELLTAP")
                cls = CLASSES[kind]
        if site is None:
            raise InputError(self.lef, last, "no SITE statement")
        if cls is None:
            raise InputError(self.lef, last, "no CLASS statement")
        return site, cls

    def index(self, layer, purpose):
        number, datatype = self.rules.gds(layer, purpose)
        return self.layout.layer(number, datatype)

    def region(self, layer, purpose="drawing"):
        r = db.Region(self.cell.begin_shapes_rec(self.index(layer, purpose)))
        r.merge()
        return r

    def texts(self, layer):
        return list(db.Texts(self.cell.begin_shapes_rec(self.index(layer, "label"))).each())


# GEOMETRY

def point_segment_d2(p, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    px, py = p[0] - a[0], p[1] - a[1]
    length2 = dx * dx + dy * dy
    t = Fraction(0) if length2 == 0 else min(max(Fraction(px * dx + py * dy, length2), Fraction(0)), Fraction(1))
    ex, ey = px - t * dx, py - t * dy
    return ex * ex + ey * ey


def crosses(a, b, c, d):
    def side(p, q, r):
        v = (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
        return (v > 0) - (v < 0)

    def on(p, q, r):
        return min(p[0], q[0]) <= r[0] <= max(p[0], q[0]) and min(p[1], q[1]) <= r[1] <= max(p[1], q[1])

    s1, s2, s3, s4 = side(a, b, c), side(a, b, d), side(c, d, a), side(c, d, b)
    if s1 * s2 < 0 and s3 * s4 < 0:
        return True
    return ((s1 == 0 and on(a, b, c)) or (s2 == 0 and on(a, b, d))
            or (s3 == 0 and on(c, d, a)) or (s4 == 0 and on(c, d, b)))


def segment_d2(a, b, c, d):
    if crosses(a, b, c, d):
        return Fraction(0)
    return min(point_segment_d2(a, c, d), point_segment_d2(b, c, d),
               point_segment_d2(c, a, b), point_segment_d2(d, a, b))


def edges(polygon):
    return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()]


def polygon_segment_d2(polygon, a, b):
    if polygon.inside(db.Point(*a)):
        return Fraction(0)
    return min(segment_d2(p, q, a, b) for p, q in edges(polygon))


def boundary_d2(inner, outer):
    return min(segment_d2(p, q, r, s) for p, q in edges(inner) for r, s in edges(outer))


def distance(d2):
    """The distance, rounded down to the nm, so that a miss never prints as the limit."""
    return um(math.isqrt(math.floor(d2)))


# CHECKS

def band_box(record, width):
    _, y1, y2, side = record.values
    return db.Box(-side, y1, width + side, y2)


def check_cell(w):
    t, misses = w.template, []

    def miss(what, *rows):
        where = ", ".join(t.where(r) for r in rows) if rows else t.path
        misses.append(f"{w.name}: {what} ({where})")

    site = t.one("site")
    site_width, height = site.values[1], site.values[2]

    # OUTLINE
    outlines = t.of("outline")
    first = w.region(outlines[0].values[0])
    if first.is_empty():
        miss(f"outline {outlines[0].values[0]} missing", outlines[0])
        return misses
    width = first.bbox().right
    box = db.Box(0, 0, width, height)
    for r in outlines:
        got = w.region(r.values[0])
        if got.count() != 1 or got.bbox() != box or not got.is_box():
            found = "; ".join(span(p.bbox()) for p in got.each()) or "nothing"
            miss(f"outline {r.values[0]} is {found}, not {span(box)}", r)
    if width <= 0 or width % site_width:
        miss(f"width {um(width)} is not a whole number of {site.values[0]} sites ({um(site_width)})", site)

    # RAILS
    for r in t.of("rail"):
        net, layer, y1, y2 = r.values
        rail = db.Box(0, y1, width, y2)
        gap = db.Region(rail) - w.region(layer)
        if not gap.is_empty():
            miss(f"rail {net} {layer} y {um(y1)}..{um(y2)} not covered, missing {span(gap.bbox())}", r)
        if "use" not in r.keys:
            continue
        pins = w.region(layer, "pin")
        if not any(p.bbox() == rail and p.is_box() for p in pins.each()):
            near = [span(p.bbox()) for p in pins.each() if p.bbox().overlaps(rail)] or ["none"]
            miss(f"rail {net} {layer} pin box is not {span(rail)} (found {'; '.join(near)})", r)
        if not any(x.string == net and rail.contains(x.position()) for x in w.texts(layer)):
            miss(f"rail {net} {layer} has no label {net} inside {span(rail)}", r)

    # VIAS
    for r in t.of("vias"):
        layer, net, x0, pitch, size, y1, y2 = r.values
        shapes = {p.bbox() for p in w.region(layer).each() if p.is_box()}
        x = x0
        while x + size <= width:
            square = db.Box(x, y1, x + size, y2)
            if square not in shapes:
                miss(f"vias {layer} {net} square {span(square)} missing", r)
            x += pitch

    # WELLS, IMPLANTS, LVTN
    for layer in OWNED:
        bands = [r for r in t.of("band", w.cell_class) if r.values[0] == layer]
        want = db.Region()
        for r in bands:
            want.insert(band_box(r, width))
        want.merge()
        got = w.region(layer)
        for what, region in (("extra", got - want), ("missing", want - got)):
            for p in region.each():
                near = [r for r in bands if band_box(r, width).touches(p.bbox())]
                label = f"{layer} {what} at {span(p.bbox())}"
                if near or bands:
                    miss(label + " against its bands", *(near or bands))
                else:
                    miss(label + f", the template has no {layer} band for {w.cell_class} cells")

    # LVT AND P GATES
    gates = w.region("poly") & w.region("diff")
    lvtn = w.region("lvtn")
    bands = [r for r in t.of("band", w.cell_class) if r.values[0] == "lvtn"]
    lvt = gates.overlapping(lvtn)
    if bands or not lvt.is_empty():
        line, value = w.rules.value(LVTN_RULE)
    for gate in lvt.each():
        holder = [r for r in bands if band_box(r, width).overlaps(gate.bbox())]
        out = db.Region(gate) - lvtn
        if not out.is_empty():
            miss(f"lvt gate at {span(gate.bbox())} is not inside lvtn, outside at {span(out.bbox())}",
                 *(holder or bands))
            continue
        enclosure = min(boundary_d2(gate, p) for p in lvtn.interacting(db.Region(gate)).each())
        if enclosure < value * value:
            miss(f"lvt gate at {span(gate.bbox())} is {distance(enclosure)} inside lvtn, "
                 f"needs {um(value)} ({LVTN_RULE}, {w.rules.path}:{line})", *(holder or bands))
    for gate in gates.overlapping(w.region("psdm")).interacting(lvtn).each():
        miss(f"P gate at {span(gate.bbox())} touches lvtn", *(bands or [site]))

    # NEIGHBOURS
    for r in t.of("neighbour"):
        nlayer, y1, y2, layer, space = r.values
        shapes = w.region(layer)
        on_net = net_shapes(w, r.keys["net"], layer) if "net" in r.keys else db.Region()
        for polygon in shapes.each():
            joined = not on_net.interacting(db.Region(polygon)).is_empty()
            for side, x in (("left", 0), ("right", width)):
                # a shape of the neighbour's net that meets the edge along all of y1..y2 continues its rail
                edge = db.Region(db.Box(x, y1, x + 1, y2) if x == 0 else db.Box(x - 1, y1, x, y2))
                if joined and (edge - db.Region(polygon)).is_empty():
                    continue
                d2 = polygon_segment_d2(polygon, (x, y1), (x, y2))
                if d2 < space * space:
                    miss(f"{layer} at {span(polygon.bbox())} is {distance(d2)} from the {side} edge over y "
                         f"{um(y1)}..{um(y2)} (kit {nlayer} beside), needs {um(space)} ({r.keys['rule']})", r)

    # SIGNAL PINS
    tracks, pins = t.one("tracks"), t.one("pins")
    layer, x0, x_pitch, y0, y_pitch = tracks.values
    power = {r.values[0] for r in t.of("rail")} | {r.values[0] for r in t.of("body")}
    boxes = list(w.region(layer, "pin").each())
    names = {}
    for text in w.texts(layer):
        if text.string in power:
            continue
        for p in boxes:
            if p.inside(text.position()):
                names.setdefault(text.string, []).append(p)
    for name, polygons in sorted(names.items()):
        points = set()
        for p in polygons:
            b = p.bbox()
            for i in range(-(-(b.left - x0) // x_pitch), (b.right - x0) // x_pitch + 1):
                for j in range(-(-(b.bottom - y0) // y_pitch), (b.top - y0) // y_pitch + 1):
                    point = db.Point(x0 + x_pitch * i, y0 + y_pitch * j)
                    if p.inside(point):  # the pin's edge counts
                        points.add((point.x, point.y))
        if len(points) < pins.values[1]:
            miss(f"pin {name} {layer} covers {len(points)} track point(s), needs {pins.values[1]}", pins, tracks)

    # BODY PORTS
    for r in t.of("body", w.cell_class):
        name, layer, x1, y1, x2, y2 = r.values
        port = db.Box(x1, y1, x2, y2)
        if not any(p.bbox() == port and p.is_box() for p in w.region(layer, "pin").each()):
            miss(f"body {name} {layer} pin box {span(port)} missing", r)
        if not any(x.string == name and port.contains(x.position()) for x in w.texts(layer)):
            miss(f"body {name} {layer} has no label {name} inside {span(port)}", r)
    return misses


def net_shapes(w, net, layer):
    """Shapes on layer connected to a net named by a label (li1 through licon1 and mcon to met1)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(w.layout, w.cell, []))
    made = {name: l2n.make_layer(w.index(name, "drawing"), name)
            for name in ("li1", "mcon", "met1", "licon1", "poly", "diff", "tap")}
    sdiff = made["diff"] - made["poly"]
    l2n.register(sdiff, "sdiff")
    for name in ("li1", "met1"):
        label = l2n.make_text_layer(w.index(name, "label"), name + ".label")
        l2n.connect(made[name], label)
    for name in ("li1", "mcon", "met1", "licon1", "poly", "tap"):
        l2n.connect(made[name])
    l2n.connect(sdiff)
    for a, b in (("li1", "mcon"), ("mcon", "met1"), ("licon1", "li1"), ("licon1", "poly"), ("licon1", "tap")):
        l2n.connect(made[a], made[b])
    l2n.connect(made["licon1"], sdiff)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(w.name)
    out = db.Region()
    for n in circuit.each_net():
        if net in (n.name or "").split(","):
            out += l2n.shapes_of_net(n, made[layer], True)
    return out


def main(argv):
    parser = argparse.ArgumentParser(prog=PROG, description="Hold written cells to their templates.")
    parser.add_argument("--templates", default=str(ROOT / "tech" / "templates"), help="folder of .tmpl files")
    parser.add_argument("--rules", default=str(ROOT / "tech" / "sky130A.rules"), help="rule table")
    parser.add_argument("gds", nargs="+", metavar="GDS", help="written cell, with ../lef/CELL.lef beside it")
    args = parser.parse_args(argv)
    try:
        templates = read_templates(args.templates)
        rules = Rules(args.rules)
        cells = [Written(path, templates, rules) for path in args.gds]
        misses = [m for w in cells for m in check_cell(w)]
    except InputError as e:
        print(f"{PROG}: {e}", file=sys.stderr)
        return 2
    if misses:
        print("\n".join(misses))
        return 1
    used = sorted({w.template.name for w in cells})
    print(f"{PROG}: {len(cells)} cell(s) match their templates ({', '.join(used)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
