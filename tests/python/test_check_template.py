import functools
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from records import nm, records

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "build" / "cmake" / "viaretarget"
CHECK = ROOT / "checks" / "template.py"
CASES = ROOT / "tests" / "cases"
TEMPLATES = ROOT / "tech" / "templates"
RULES = ROOT / "tech" / "sky130A.rules"

# key: (source layout, cell, template)
CELLS = {
    "hd": ("tmpl_hd_inv.lay", "vrtest__hdinv_1", "hd1"),
    "dh": ("tmpl_dh_lvt.lay", "vrtest__dhlvt_1", "dh1"),
    "tap": ("dh_tap.lay", "vrtest__tap_1", "dh1"),
}
CLASS = {"hd": "logic", "dh": "logic", "tap": "welltap"}
STEP = 5  # nm, one grid step


# INPUTS READ HERE

def template(key):
    return records(TEMPLATES / (CELLS[key][2] + ".tmpl"))


def template_record(key, kind, *first):
    rows = [(n, f) for n, f in template(key) if f[0] == kind and tuple(f[1:1 + len(first)]) == first]
    assert rows, f"{CELLS[key][2]}: no '{kind} {' '.join(first)}' record"
    return rows


def applies(key, fields):
    cls = [f[4:] for f in fields if f.startswith("for=")]
    return not cls or cls[0] == CLASS[key]


def site(key):
    (_, f), = template_record(key, "site")
    return nm(f[2]), nm(f[3])


@functools.lru_cache(maxsize=None)
def layers():
    rows = {}
    for _, f in records(RULES):
        if f[0] == "layer":
            rows[(f[1], f[2])] = (int(f[3]), int(f[4]))
    return rows


def lvtn_rule():
    values = {nm(f[5]) for _, f in records(RULES) if f[:2] == ["rule", "lvtn.4b"]}
    assert len(values) == 1, f"{RULES}: expected one value for rule lvtn.4b, got {values}"
    return values.pop()


# RUNS

@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    assert TOOL.is_file(), f"{TOOL} missing; run make tool"
    out = tmp_path_factory.mktemp("clean")
    for lay, _, _ in CELLS.values():
        done = subprocess.run([str(TOOL), "write", str(CASES / "lay" / lay), "--out", str(out)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return out


class Cell:
    def __init__(self, key, folder):
        self.key = key
        self.name = CELLS[key][1]
        self.template = f"tech/templates/{CELLS[key][2]}.tmpl"
        self.gds = folder / "vrtest" / "gds" / (self.name + ".gds")
        self.lef = folder / "vrtest" / "lef" / (self.name + ".lef")
        self.layout = db.Layout()
        self.layout.read(str(self.gds))
        self.top = self.layout.cell(self.name)
        self.width = self.region("boundary").bbox().right

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*layers()[(name, purpose)])

    def shapes(self, name, purpose="drawing"):
        return self.top.shapes(self.layer(name, purpose))

    def region(self, name, purpose="drawing"):
        return db.Region(self.shapes(name, purpose))

    def replace(self, name, old, new, purpose="drawing"):
        found = [s for s in self.shapes(name, purpose).each() if s.is_box() and s.box == old]
        assert found, f"no {name} {purpose} box {old}"
        for s in found:
            s.box = new

    def add(self, name, box, purpose="drawing"):
        self.shapes(name, purpose).insert(box)

    def save(self):
        self.layout.write(str(self.gds))


@pytest.fixture
def cell(request, clean, tmp_path):
    shutil.copytree(clean, tmp_path / "out")
    return Cell(request.param, tmp_path / "out")


def check(*gds, templates=None, rules=None):
    args = [sys.executable, str(CHECK)]
    if templates:
        args += ["--templates", str(templates)]
    if rules:
        args += ["--rules", str(rules)]
    return subprocess.run(args + [str(g) for g in gds], cwd=ROOT, capture_output=True, text=True)


def fails(c, *words):
    """Exit 1, and a line naming the cell that holds every word."""
    done = check(c.gds)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert all(line.startswith(c.name + ": ") for line in lines), done.stdout
    hits = [line for line in lines if all(w in line for w in words)]
    assert hits, f"no line with {words}:\n{done.stdout}"
    return lines


def passes(c):
    done = check(c.gds)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == 1, done.stdout


def bad_input(done, *words):
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == "", done.stdout
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert all(w in lines[0] for w in words), lines[0]


# CLEAN CELLS

@pytest.mark.parametrize("cell", list(CELLS), indirect=True)
def test_clean_cell_passes(cell):
    passes(cell)


def test_clean_cells_together_pass(clean):
    done = check(*sorted((clean / "vrtest" / "gds").glob("*.gds")))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("template.py: 3 cell(s) match"), done.stdout


# OUTLINE AND RAILS

RAILS = [(key, n) for key in CELLS for n, _ in template_record(key, "rail")]


@pytest.mark.parametrize("cell,line", [((k, n)) for k, n in RAILS], indirect=["cell"],
                         ids=[f"{k}-line{n}" for k, n in RAILS])
def test_rail_moved_fails(cell, line):
    (_, f), = [(n, f) for n, f in template(cell.key) if n == line]
    net, layer, y1, y2 = f[1], f[2], nm(f[3]), nm(f[4])
    old, new = db.Box(0, y1, cell.width, y2), db.Box(0, y1 + STEP, cell.width, y2 + STEP)
    cell.replace(layer, old, new)
    if any(k.startswith("use=") for k in f):
        cell.replace(layer, old, new, "pin")
        for s in cell.shapes(layer, "label").each():
            if s.text_string == net and old.contains(s.text_pos):
                s.text = db.Text(net, db.Trans(s.text_pos.x, s.text_pos.y + STEP))
    cell.save()
    fails(cell, f"rail {net} {layer}", f"{cell.template}:{line}")


@pytest.mark.parametrize("cell", list(CELLS), indirect=True)
def test_width_short_of_a_site_fails(cell):
    height = site(cell.key)[1]
    for layer in ("boundary", "areaid.sc"):
        cell.replace(layer, db.Box(0, 0, cell.width, height), db.Box(0, 0, cell.width - STEP, height))
    cell.save()
    (n, _), = template_record(cell.key, "site")
    fails(cell, "width", "not a whole number", f"{cell.template}:{n}")


@pytest.mark.parametrize("cell", ["hd", "dh"], indirect=True)
def test_missing_areaid_fails(cell):
    cell.shapes("areaid.sc").clear()
    cell.save()
    (n, _), = template_record(cell.key, "outline", "areaid.sc")
    fails(cell, "outline areaid.sc", f"{cell.template}:{n}")


@pytest.mark.parametrize("cell", ["hd", "tap"], indirect=True)
def test_missing_via_fails(cell):
    (n, f), = template_record(cell.key, "vias")[:1]
    x0, size, y1, y2 = nm(f[3]), nm(f[5]), nm(f[6]), nm(f[7])
    found = [s for s in cell.shapes("mcon").each() if s.box == db.Box(x0, y1, x0 + size, y2)]
    assert found
    cell.shapes("mcon").erase(found[0])
    cell.save()
    fails(cell, "vias mcon", f"{cell.template}:{n}")


# WELLS, IMPLANTS, LVTN

@pytest.mark.parametrize("cell", list(CELLS), indirect=True)
def test_missing_nwell_fails(cell):
    cell.shapes("nwell").clear()
    cell.save()
    (n, _), = template_record(cell.key, "band", "nwell")
    fails(cell, "nwell missing", f"{cell.template}:{n}")


@pytest.mark.parametrize("cell,half", [("dh", "bottom"), ("dh", "top"), ("tap", "bottom"), ("tap", "top")],
                         indirect=["cell"])
def test_nwell_removed_from_one_half_fails(cell, half):
    middle = site(cell.key)[1] // 2
    keep = db.Box(-10000, middle, 10000, 10000) if half == "bottom" else db.Box(-10000, -10000, 10000, middle)
    left = cell.region("nwell") & db.Region(keep)
    cell.shapes("nwell").clear()
    cell.shapes("nwell").insert(left)
    cell.save()
    (n, _), = template_record(cell.key, "band", "nwell")
    lines = fails(cell, "nwell missing", f"{cell.template}:{n}")
    missing = [line for line in lines if "nwell missing" in line]
    assert len(missing) == 1, lines
    assert (" y 1.305..2.720 " if half == "bottom" else " y 2.720..4.135 ") in missing[0], missing[0]


def band_edges():
    """Each inner edge (inside the cell's height) of every band that applies, moved one step out of the band;
    the lvtn edges also one step in."""
    out = []
    for key in CELLS:
        height = site(key)[1]
        for n, f in template_record(key, "band"):
            if not applies(key, f):
                continue
            for edge, value, outward in (("y1", nm(f[2]), -STEP), ("y2", nm(f[3]), STEP)):
                if 0 < value < height:
                    out.append((key, n, edge, outward))
                    if f[1] == "lvtn":
                        out.append((key, n, edge, -outward))
    return out


EDGES = band_edges()


@pytest.mark.parametrize("cell,line,edge,step", EDGES, indirect=["cell"],
                         ids=[f"{k}-line{n}-{e}{s:+d}" for k, n, e, s in EDGES])
def test_band_edge_moved_fails(cell, line, edge, step):
    (_, f), = [(n, f) for n, f in template(cell.key) if n == line]
    layer, y1, y2, side = f[1], nm(f[2]), nm(f[3]), nm(f[4])
    old = db.Box(-side, y1, cell.width + side, y2)
    new = db.Box(-side, y1 + step, cell.width + side, y2) if edge == "y1" else \
        db.Box(-side, y1, cell.width + side, y2 + step)
    cell.replace(layer, old, new)
    cell.save()
    fails(cell, f"{layer} {'extra' if new.height() > old.height() else 'missing'}", f"{cell.template}:{line}")


# LVT AND P GATES

def gates(c):
    return (c.region("poly") & c.region("diff")).merged()


def add_gate(c, x, y1=300, y2=500):
    """A gate 0.15 wide from x, on its own diff."""
    c.add("poly", db.Box(x, y1 - 130, x + 150, y2 + 130))
    c.add("diff", db.Box(x - 120, y1, x + 270, y2))


def lvtn_bands():
    return [(n, nm(f[2]), nm(f[3])) for n, f in template_record("dh", "band", "lvtn")]


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("short", [STEP, 0])
def test_lvt_gate_near_a_side_edge(cell, side, short):
    space = lvtn_rule() - short
    add_gate(cell, space if side == "left" else cell.width - space - 150)
    cell.save()
    if short:
        fails(cell, "lvt gate", f"is {space / 1000:.3f} inside lvtn", "lvtn.4b")
    else:
        passes(cell)


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("band", [0, 1], ids=["bottom", "top"])
@pytest.mark.parametrize("short", [STEP, 0])
def test_lvt_gate_near_the_inner_lvtn_edge(cell, band, short):
    n, y1, y2 = lvtn_bands()[band]
    space = lvtn_rule() - short
    diff = [p.bbox() for p in cell.region("diff").interacting(cell.region("lvtn")).each()
            if y1 < p.bbox().center().y < y2]
    assert len(diff) == 1, diff
    old = diff[0]
    new = db.Box(old.left, old.bottom, old.right, y2 - space) if band == 0 else \
        db.Box(old.left, y1 + space, old.right, old.top)
    cell.replace("diff", old, new)
    cell.save()
    if short:
        fails(cell, "lvt gate", f"is {space / 1000:.3f} inside lvtn", f"{cell.template}:{n}")
    else:
        passes(cell)


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("short_side", ["left", "right"])
def test_lvt_gates_unequal_both_orders(cell, short_side):
    rule = lvtn_rule()
    left = rule - STEP if short_side == "left" else rule
    right = rule - STEP if short_side == "right" else rule
    add_gate(cell, left)
    add_gate(cell, cell.width - right - 150)
    cell.save()
    lines = [line for line in fails(cell, "lvt gate") if "lvt gate" in line]
    assert len(lines) == 1, lines
    x = left if short_side == "left" else cell.width - right - 150
    assert f"x {x / 1000:.3f}..{(x + 150) / 1000:.3f}" in lines[0], lines[0]


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("side,top", [(STEP, 2 * STEP), (2 * STEP, STEP)], ids=["side-least", "top-least"])
def test_lvt_gate_least_enclosure_both_orders(cell, side, top):
    n, y1, y2 = lvtn_bands()[0]
    rule = lvtn_rule()
    add_gate(cell, rule - side, 300, y2 - rule + top)
    cell.save()
    lines = [line for line in fails(cell, "lvt gate") if "lvt gate" in line]
    assert len(lines) == 1 and f"is {(rule - 2 * STEP) / 1000:.3f} inside lvtn" in lines[0], lines


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
def test_lvt_gate_out_of_lvtn_fails(cell):
    n, y1, y2 = lvtn_bands()[0]
    add_gate(cell, 600, y2 - 100, y2 + 100)
    cell.save()
    fails(cell, "lvt gate", "not inside lvtn", f"{cell.template}:{n}")


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
def test_p_gate_under_lvtn_fails(cell):
    p = gates(cell).interacting(cell.region("psdm"))
    assert p.count() == 1
    cell.add("lvtn", p.bbox().enlarged(50, 50))
    cell.save()
    fails(cell, "P gate", "touches lvtn")


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("gap,touches", [(0, True), (STEP, False)])
def test_p_gate_beside_lvtn(cell, gap, touches):
    p = gates(cell).interacting(cell.region("psdm")).bbox()
    cell.add("lvtn", db.Box(p.left - 400 - gap, p.bottom, p.left - gap, p.top))
    cell.save()
    lines = fails(cell, "lvtn extra")
    assert any("P gate" in line for line in lines) == touches, lines


# NEIGHBOURS

def li1_neighbour():
    (n, f), = template_record("dh", "neighbour", "li1")
    return n, nm(f[2]), nm(f[3]), nm(f[5])


@pytest.mark.parametrize("cell", ["dh", "tap"], indirect=True)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("short", [STEP, 0])
@pytest.mark.parametrize("inset", [0, 45], ids=["full", "middle"])
def test_li1_near_kit_rail(cell, side, short, inset):
    """The shape over the rail's whole y span, then over its middle only (nearest the segment's inside)."""
    n, y1, y2, space = li1_neighbour()
    d = space - short
    wide = min(300, cell.width - 2 * space)  # clear of the other edge, also in a one-site tap
    x1 = d if side == "left" else cell.width - d - wide
    cell.add("li1", db.Box(x1, y1 + inset, x1 + wide, y2 - inset))
    cell.save()
    if short:
        fails(cell, "li1", f"is {d / 1000:.3f} from the {side} edge", "li.3", f"{cell.template}:{n}")
    else:
        passes(cell)


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("short_side", ["left", "right"])
@pytest.mark.parametrize("shapes", ["two", "one"])
def test_li1_near_kit_rail_unequal_both_orders(cell, short_side, shapes):
    n, y1, y2, space = li1_neighbour()
    left = space - STEP if short_side == "left" else space
    right = space - STEP if short_side == "right" else space
    if shapes == "two":
        cell.add("li1", db.Box(left, y1, left + 300, y2))
        cell.add("li1", db.Box(cell.width - right - 300, y1, cell.width - right, y2))
    else:
        cell.add("li1", db.Box(left, y1, cell.width - right, y2))
    cell.save()
    lines = [line for line in fails(cell, "li.3") if "li.3" in line]
    assert len(lines) == 1, lines
    assert f"from the {short_side} edge" in lines[0] and f"is {(space - STEP) / 1000:.3f}" in lines[0], lines[0]


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("rise,ok", [(135, False), (140, True)])
def test_li1_beyond_the_rail_end_is_euclidean(cell, rise, ok):
    """0.10 from the side and above the rail's end: sqrt(0.10^2 + 0.135^2) < 0.17 <= sqrt(0.10^2 + 0.14^2)."""
    n, y1, y2, space = li1_neighbour()
    cell.add("li1", db.Box(100, y2 + rise, 400, y2 + rise + 200))
    cell.save()
    if ok:
        passes(cell)
    else:
        fails(cell, "li1", "from the left edge", "li.3")


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("x,cut,ok", [(0, 0, True), (STEP, 0, False), (0, STEP, False)],
                         ids=["meets-edge", "one-step-in", "short-of-rail"])
def test_li1_on_vpwr_near_kit_rail(cell, side, x, cut, ok):
    """VPWR li1 that meets the edge along the whole rail span continues the kit's rail; else li.3 holds for it too."""
    n, y1, y2, space = li1_neighbour()
    x1 = x if side == "left" else cell.width - x - 300
    cell.add("li1", db.Box(x1, y1 + cut, x1 + 300, y2))
    cell.add("mcon", db.Box(x1 + 65, y1 + cut, x1 + 235, y1 + cut + 170))
    cell.save()
    if ok:
        passes(cell)
    else:
        fails(cell, "li1", f"from the {side} edge", "li.3")


# PINS AND BODY PORTS

def tracks(key):
    (_, f), = template_record(key, "tracks")
    (_, p), = template_record(key, "pins")
    return nm(f[2]), nm(f[3]), nm(f[4]), nm(f[5]), int(p[2])


@pytest.mark.parametrize("cell,pin", [("hd", "A"), ("dh", "A"), ("dh", "B")], indirect=["cell"])
@pytest.mark.parametrize("cut", [STEP, 0])
def test_pin_track_points(cell, pin, cut):
    """The pin's top edge just below its upper track point (one point left), then on it (two)."""
    x0, xp, y0, yp, need = tracks(cell.key)
    label = next(s for s in cell.shapes("li1", "label").each() if s.text_string == pin)
    box = next(s.box for s in cell.shapes("li1", "pin").each() if s.box.contains(label.text_pos))
    ys = [y for y in range(y0 + yp * ((box.bottom - y0) // yp), box.top + 1, yp) if box.bottom <= y <= box.top]
    assert len(ys) == need, ys
    cell.replace("li1", box, db.Box(box.left, box.bottom, box.right, ys[-1] - cut), "pin")
    cell.save()
    if cut:
        fails(cell, f"pin {pin} li1 covers {need - 1} track point(s), needs {need}")
    else:
        passes(cell)


@pytest.mark.parametrize("cell", ["hd", "dh"], indirect=True)
def test_missing_body_port_fails(cell):
    (n, f), = template_record(cell.key, "body", "VPB")
    cell.shapes("nwell", "pin").clear()
    cell.save()
    fails(cell, "body VPB nwell", f"{cell.template}:{n}")


# BAD INPUT

GARBLED = sorted((CASES / "template").glob("dh1_*.tmpl"))


@pytest.mark.parametrize("path", GARBLED, ids=[p.stem for p in GARBLED])
def test_garbled_template_fails(clean, tmp_path, path):
    line = re.search(r"at line (\d+)", path.read_text().splitlines()[0]).group(1)
    folder = tmp_path / "templates"
    folder.mkdir()
    shutil.copy(TEMPLATES / "hd1.tmpl", folder)
    shutil.copy(path, folder)
    done = check(clean / "vrtest" / "gds" / "vrtest__dhlvt_1.gds", templates=folder)
    bad_input(done, f"{folder / path.name}:{line}:")


def test_missing_gds_fails(clean):
    gds = clean / "vrtest" / "gds" / "vrtest__none_1.gds"
    bad_input(check(gds), str(gds), "cannot open")


def test_unreadable_gds_fails(clean, tmp_path):
    shutil.copytree(clean, tmp_path / "out")
    gds = tmp_path / "out" / "vrtest" / "gds" / "vrtest__dhlvt_1.gds"
    gds.write_bytes(b"no stream\n")
    bad_input(check(gds), str(gds), "cannot read")


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
def test_missing_lef_fails(cell):
    cell.lef.unlink()
    bad_input(check(cell.gds), str(cell.lef), "cannot open")


@pytest.mark.parametrize("cell", ["dh", "tap"], indirect=True)
def test_lef_with_unknown_site_fails(cell):
    text = cell.lef.read_text()
    (_, f), = template_record(cell.key, "site")
    assert f"SITE {f[1]} ;" in text
    cell.lef.write_text(text.replace(f"SITE {f[1]} ;", "SITE nosite ;"))
    line = next(i for i, t in enumerate(text.splitlines(), 1) if t.strip().startswith("SITE "))
    bad_input(check(cell.gds), f"{cell.lef}:{line}:", "SITE nosite")


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
@pytest.mark.parametrize("row", ["rule lvtn.4b ", "layer lvtn "])
def test_missing_rules_row_fails(cell, tmp_path, row):
    rules = tmp_path / "short.rules"
    kept = [t for t in RULES.read_text().splitlines(True) if not re.sub(r"\s+", " ", t).startswith(row)]
    assert len(kept) < len(RULES.read_text().splitlines())
    rules.write_text("".join(kept))
    bad_input(check(cell.gds, rules=rules), str(rules), row.split()[1])


@pytest.mark.parametrize("cell", ["dh"], indirect=True)
def test_garbled_rules_value_fails(cell, tmp_path):
    rules = tmp_path / "garbled.rules"
    lines = RULES.read_text().splitlines(True)
    line = next(i for i, t in enumerate(lines, 1) if t.split()[:2] == ["rule", "lvtn.4b"])
    lines[line - 1] = re.sub(r" 0\.(\d+) ", r" 0.\1x ", lines[line - 1], count=1)
    rules.write_text("".join(lines))
    bad_input(check(cell.gds, rules=rules), f"{rules}:{line}:", "not a number")
