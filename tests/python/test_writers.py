import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from records import nm, records

ROOT = pathlib.Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "cmake" / "viaretarget"
CASES = ROOT / "tests" / "cases"
TEMPLATES = ROOT / "tech" / "templates"
CLEAN = CASES / "lay" / "clean.lay"
# The hand-written test table and the generated one; a missing file fails.
RULES = {
    "test.rules": CASES / "rules" / "test.rules",
    "sky130A.rules": ROOT / "tech" / "sky130A.rules",
}
# The kit cell whose LEF gives how far each supply and body pin reaches past
# the cell outline (rails centred on the edges, the well's overhang).
KIT_CELL = "sky130_fd_sc_hd__inv_1"


def read_lay(path):
    cell, rects, pins = None, [], []
    for _, f in records(path):
        if f[0] == "cell":
            cell = {"name": f[1], "template": f[3], "width": nm(f[5]), "class": f[6] if len(f) > 6 else "logic"}
        elif f[0] == "rect":
            rects.append({"layer": f[1], "box": tuple(nm(v) for v in f[2:6])})
        elif f[0] == "pin":
            pins.append({"name": f[1], "layer": f[2], "box": tuple(nm(v) for v in f[3:7])})
        else:
            raise AssertionError(f"{path}: unexpected record {f[0]}")
    assert cell, f"{path}: no cell record"
    return cell, rects, pins


def read_template(path, cell_class="logic", width=None):
    """The site, body ports and the shapes the writer draws from the template
    into a cell of this class and width: (layer, box) drawn, (layer, box, net) pins."""
    site, body, drawn, pins = None, [], [], []
    applies = lambda f: all(not k.startswith("for=") or k == "for=" + cell_class for k in f)
    for _, f in records(path):
        if f[0] == "site":
            site = {"name": f[1], "width": nm(f[2]), "height": nm(f[3])}
        elif f[0] == "body" and applies(f):
            body.append({"name": f[1], "layer": f[2], "box": tuple(nm(v) for v in f[3:7])})
        elif f[0] == "outline":
            drawn.append((f[1], (0, 0, width, site["height"])))
        elif f[0] == "rail":
            box = (0, nm(f[3]), width, nm(f[4]))
            if len(f) > 5:
                pins.append({"name": f[1], "layer": f[2], "box": box})
            else:
                drawn.append((f[2], box))
        elif f[0] == "vias":
            x, pitch, size = nm(f[3]), nm(f[4]), nm(f[5])
            while x + size <= width:
                drawn.append((f[1], (x, nm(f[6]), x + size, nm(f[7]))))
                x += pitch
        elif f[0] == "band" and applies(f):
            side = nm(f[4])
            drawn.append((f[1], (-side, nm(f[2]), width + side, nm(f[3]))))
    assert site, f"{path}: no site record"
    return site, body, drawn, pins


def read_rules(path):
    rows = {}
    for _, f in records(path):
        if f[0] == "layer":
            rows[(f[1], f[2])] = (int(f[3]), int(f[4]))
    return rows


def parse_lef(text):
    """SIZE, SITE and, per PIN, its USE and its (layer, rect in nm) list."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", text, re.M)
    pins = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        rects, layer = [], None
        for line in body.splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                rects.append((layer, tuple(nm(v) for v in t[1:5])))
        pins[name] = {"use": use.group(1) if use else None, "rects": rects}
    return size, site, pins


def kit_overhang():
    """Per pin name of the kit cell: how far its rects reach past the outline."""
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    assert root, "PDK_ROOT is not set"
    path = pathlib.Path(root) / pdk / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    assert path.is_file(), f"{path}: missing"
    text = path.read_text()
    m = re.search(rf"^MACRO {KIT_CELL}\n(.*?)^END {KIT_CELL}$", text, re.M | re.S)
    assert m, f"{path}: no MACRO {KIT_CELL}"
    size, _, pins = parse_lef(m.group(1))
    w, h = nm(size.group(1)), nm(size.group(2))
    out = {}
    for name, pin in pins.items():
        reach = 0
        for _, (x1, y1, x2, y2) in pin["rects"]:
            reach = max(reach, -x1, -y1, x2 - w, y2 - h)
        out[name] = reach
    return out


def run(*args):
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing: build it with cmake -S . -B build/cmake && cmake --build build/cmake")
    return subprocess.run([str(BINARY), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def files_under(folder):
    return sorted(p for p in pathlib.Path(folder).rglob("*") if p.is_file())


def centre_on_grid(box):
    """The box centre rounded down to the 5 nm grid (as the writer places labels)."""
    return tuple(((a + b) // 10) * 5 for a, b in ((box[0], box[2]), (box[1], box[3])))


@pytest.fixture(params=sorted(RULES), ids=sorted(RULES))
def rules_path(request):
    path = RULES[request.param]
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture
def written(tmp_path, rules_path):
    """Writes the clean cell with the given rules; returns the parsed inputs and output paths."""
    result = run("write", CLEAN, "--out", tmp_path, "--rules", rules_path, "--templates", TEMPLATES)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    cell, rects, pins = read_lay(CLEAN)
    lib = cell["name"].split("__")[0]
    gds = tmp_path / lib / "gds" / (cell["name"] + ".gds")
    lef = tmp_path / lib / "lef" / (cell["name"] + ".lef")
    mag = tmp_path / lib / "mag" / (cell["name"] + ".mag")
    assert files_under(tmp_path) == sorted([gds, lef, mag])
    site, body, drawn, rail_pins = read_template(TEMPLATES / (cell["template"] + ".tmpl"), cell["class"], cell["width"])
    rects += [{"layer": layer, "box": box} for layer, box in drawn]
    pins += rail_pins
    return {"cell": cell, "rects": rects, "pins": pins, "site": site, "body": body,
            "rules_path": rules_path, "rules": read_rules(rules_path), "gds": gds, "lef": lef}


def test_gds_units_grid_layers_and_texts(written):
    layout = db.Layout()
    layout.read(str(written["gds"]))
    assert abs(layout.dbu - 0.001) < 1e-12
    tops = [c.name for c in layout.top_cells()]
    assert tops == [written["cell"]["name"]]
    top = layout.top_cell()

    rules = written["rules"]
    expected = set()
    for r in written["rects"]:
        expected.add(rules[(r["layer"], "drawing")])
    for p in written["pins"]:
        for purpose in ("drawing", "pin", "label"):
            expected.add(rules[(p["layer"], purpose)])
    for b in written["body"]:
        for purpose in ("pin", "label"):
            expected.add(rules[(b["layer"], purpose)])

    seen = set()
    texts = {}
    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            seen.add(key)
            if shape.is_text():
                t = shape.text
                assert t.x % 5 == 0 and t.y % 5 == 0, f"text {t} off the 5 nm grid"
                texts.setdefault(key, []).append((t.string, t.x, t.y))
            else:
                polygon = shape.polygon
                assert polygon is not None, f"unexpected shape {shape}"
                for point in polygon.each_point_hull():
                    assert point.x % 5 == 0 and point.y % 5 == 0, f"vertex {point} of {shape} off the 5 nm grid"
                if polygon.is_box():
                    b = polygon.bbox()
                    boxes.setdefault(key, []).append((b.left, b.bottom, b.right, b.top))
    assert seen == expected

    # Each pin: its box on the pin purpose and its name at the box centre on the label purpose.
    for p in written["pins"] + written["body"]:
        assert p["box"] in boxes.get(rules[(p["layer"], "pin")], []), f"no pin box for {p['name']}"
        x, y = centre_on_grid(p["box"])
        assert (p["name"], x, y) in texts.get(rules[(p["layer"], "label")], []), f"no text {p['name']}"
    # each drawn rect on its layer
    for r in written["rects"]:
        assert r["box"] in boxes.get(rules[(r["layer"], "drawing")], []), f"no {r['layer']} rect {r['box']}"
    assert boxes[rules[("boundary", "drawing")]] == [(0, 0, written["cell"]["width"], written["site"]["height"])]


def test_gds_is_byte_reproducible(written, tmp_path):
    again = tmp_path / "again"
    result = run("write", CLEAN, "--out", again, "--rules", written["rules_path"], "--templates", TEMPLATES)
    assert result.returncode == 0, result.stderr
    copy = again / written["gds"].relative_to(written["gds"].parents[2])
    assert copy.read_bytes() == written["gds"].read_bytes()


def test_lef_size_and_pins_inside_outline(written):
    text = written["lef"].read_text()
    assert text.startswith("# generated by viaretarget write clean.lay")
    assert text.rstrip().endswith("END LIBRARY")
    size, site, pins = parse_lef(text)
    assert size and site
    w, h = nm(size.group(1)), nm(size.group(2))
    assert site.group(1) == written["site"]["name"]
    assert w > 0 and w % written["site"]["width"] == 0, f"SIZE {size.group(1)} is not a whole number of sites"
    assert h == written["site"]["height"]

    names = {p["name"] for p in written["pins"]} | {b["name"] for b in written["body"]}
    assert set(pins) == names
    assert list(pins) == sorted(pins)

    reach = kit_overhang()
    nwell_body = {b["name"] for b in written["body"] if b["layer"] == "nwell"}
    assert nwell_body, "the template has no nwell body port"
    for name, pin in pins.items():
        assert pin["rects"], f"PIN {name} has no RECT"
        # Signal pins stay inside the outline; a supply or body pin may reach
        # past it no further than the kit's pin of the same name does.
        allowed = 0 if pin["use"] == "SIGNAL" else reach.get(name, 0)
        for layer, (x1, y1, x2, y2) in pin["rects"]:
            if name not in nwell_body:
                assert x1 >= 0 and x2 <= w, f"PIN {name} {layer} rect {x1} {y1} {x2} {y2} outside 0..{w} in x"
            assert (x1 >= -allowed and y1 >= -allowed and x2 <= w + allowed and y2 <= h + allowed), \
                f"PIN {name} {layer} rect {x1} {y1} {x2} {y2} past the outline by more than {allowed} nm"
    for name in nwell_body:
        assert all(layer == "nwell" for layer, _ in pins[name]["rects"])


BAD = [
    ("garbled.lay", 4),
    ("unknown_layer.lay", 4),
    ("off_grid.lay", 4),
    ("pin_on_poly.lay", 4),
    ("short_site.lay", 2),
    ("no_width.lay", 2),
    ("template_layer.lay", 4),
    ("missing_template.lay", 2),
]


@pytest.mark.parametrize("name,line", BAD, ids=[b[0] for b in BAD])
def test_bad_lay_leaves_nothing(tmp_path, name, line):
    lay = pathlib.Path("tests/cases/lay") / name
    result = run("write", lay, "--out", tmp_path, "--rules", RULES["test.rules"], "--templates", "tech/templates")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"viaretarget: {lay}:{line}: ")
    assert result.stderr.count("\n") == 1
    assert files_under(tmp_path) == []


def test_missing_rules_row_leaves_nothing(tmp_path):
    rules = pathlib.Path("tests/cases/rules/no_li1_pin.rules")
    result = run("write", "tests/cases/lay/clean.lay", "--out", tmp_path, "--rules", rules,
                 "--templates", "tech/templates")
    assert result.returncode == 2
    assert result.stderr == f"viaretarget: {rules}: no layer row for li1 pin\n"
    assert files_under(tmp_path) == []


def test_missing_lay_fails(tmp_path):
    result = run("write", "tests/cases/lay/nosuch.lay", "--out", tmp_path, "--rules", RULES["test.rules"])
    assert result.returncode == 2
    assert result.stderr == "viaretarget: tests/cases/lay/nosuch.lay: cannot open\n"
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("args", [[], ["nosuch"], ["write"], ["write", "a.lay", "b.lay"],
                                  ["write", "a.lay", "--bogus", "x"], ["write", "a.lay", "--out"],
                                  ["version", "x"], ["rules", "x"]])
def test_usage_errors(args):
    result = run(*args)
    assert result.returncode == 2
    assert result.stderr.startswith("viaretarget: ") and result.stderr.count("\n") == 1


def test_version():
    result = run("version")
    assert result.returncode == 0
    assert re.fullmatch(r"viaretarget \d+\.\d+\.\d+\n", result.stdout)


def test_rules_command_prints_the_layer_rows(rules_path):
    result = run("rules", "--rules", rules_path)
    assert result.returncode == 0, result.stderr
    printed, printed_rules = {}, []
    for line in result.stdout.splitlines():
        f = line.split()
        if f[0] == "rule":
            assert not line.startswith(" ") and "  " not in line, line
            printed_rules.append(f)
            continue
        assert f[0] == "layer" and len(f) == 6, line
        assert not printed_rules, f"layer row after the rule rows: {line}"
        printed[(f[1], f[2])] = (int(f[3]), int(f[4]))
    assert printed == read_rules(rules_path)
    # the file's values are written as the tool prints them (0.055, 0.056100)
    rule_rows = [f for _, f in records(rules_path) if f[0] == "rule"]
    assert len(rule_rows) >= 14
    assert printed_rules == rule_rows
