import decimal
import hashlib
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(
    __file__))))
GEN = os.path.join(ROOT, "tech", "gen_rules.py")
COMMITTED = os.path.join(ROOT, "tech", "sky130A.rules")

# Expected layer rows (name, purpose) -> (GDS layer, datatype), as the
# kit's Magic tech file (cifoutput style gdsii) and the kit's cells give them.
EXPECTED = {
    ("boundary", "drawing"): (235, 4),
    ("areaid.sc", "drawing"): (81, 4),
    ("diff", "drawing"): (65, 20),
    ("diff", "pin"): (65, 16),
    ("diff", "label"): (65, 6),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("poly", "pin"): (66, 16),
    ("poly", "label"): (66, 5),
    ("licon1", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("nwell", "drawing"): (64, 20),
    ("nwell", "pin"): (64, 16),
    ("nwell", "label"): (64, 5),
    ("pwell", "pin"): (122, 16),
    ("pwell", "label"): (64, 59),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("hvtp", "drawing"): (78, 44),
    ("npc", "drawing"): (95, 20),
}


@pytest.fixture
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    tech = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.tech")
    lmap = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech",
                        "sky130A.map")
    for f in (tech, lmap):
        if not os.path.isfile(f):
            pytest.fail("kit file missing: %s" % f)
    return tech, lmap


def run_gen(*args, env=None):
    return subprocess.run([sys.executable, GEN] + list(args),
                          capture_output=True, text=True, env=env)


def read_lines(path):
    with open(path, encoding="utf-8") as f:
        return f.read().splitlines(keepends=True)


def write_lines(path, lines):
    with open(path, "w", encoding="utf-8") as f:
        f.writelines(lines)
    return str(path)


def gdsii_style_range(lines):
    """Indices [start, stop) of cifoutput style gdsii in a tech file."""
    start = next(i for i, s in enumerate(lines) if s.split() == ["style",
                                                                 "gdsii"])
    stop = next(i for i in range(start + 1, len(lines))
                if lines[i].split()[:1] == ["style"])
    return start, stop


def block_range(lines, cif):
    """Indices [start, stop) of the first `layer CIF` block of style gdsii."""
    lo, hi = gdsii_style_range(lines)
    start = next(i for i in range(lo, hi)
                 if lines[i].split()[:2] == ["layer", cif])
    stop = next((i for i in range(start + 1, hi)
                 if lines[i].split()[:1] in (["layer"], ["templayer"])), hi)
    return start, stop


def calma_index(lines, cif, nth=0):
    """Index of the calma line of the NTH `layer CIF` block of style gdsii."""
    lo, hi = gdsii_style_range(lines)
    starts = [i for i in range(lo, hi) if lines[i].split()[:2] == ["layer",
                                                                   cif]]
    start = starts[nth]
    return next(i for i in range(start + 1, hi)
                if lines[i].split()[:1] == ["calma"])


def map_index(lines, pred):
    return next(i for i, s in enumerate(lines) if s.split() and pred(s.split()))


def layer_rows(path):
    rows = {}
    for line in read_lines(path)[1:]:
        w = line.split()
        if not w or w[0].startswith("#") or w[0] == "rule":
            continue
        assert w[0] == "layer" and len(w) == 6, line
        rows[(w[1], w[2])] = (int(w[3]), int(w[4]), w[5])
    return rows


def rule_rows(path):
    """[(id, kind, layers, classes, value, source line)] of a rules file."""
    rows = []
    for line in read_lines(path)[1:]:
        w = line.split()
        if not w or w[0] != "rule":
            continue
        assert len(w) == 7, line
        base, no = w[6].split(":")
        assert base == "sky130A.tech", line
        classes = () if w[4] == "-" else tuple(w[4].split(","))
        rows.append((w[1], w[2], w[3], classes, decimal.Decimal(w[5]),
                     int(no)))
    return rows


def rule_value(rows, rid, kind, layers, cls=None):
    """Value of the one row of (rid, kind, layers) listing CLS (or none)."""
    found = [r for r in rows if r[:3] == (rid, kind, layers)
             and ((cls in r[3]) if cls else not r[3])]
    assert len(found) == 1, (rid, kind, layers, cls, found)
    return found[0][4]


def assert_failed(res, out, *words):
    """Exit 2, one line on stderr naming WORDS, OUT not written."""
    assert res.returncode == 2, res.stderr
    err = res.stderr.strip()
    assert len(err.splitlines()) == 1, err
    for w in words:
        assert w in err, (w, err)
    assert not os.path.exists(out)
    folder = os.path.dirname(out)
    assert not [f for f in os.listdir(folder) if f.endswith(".tmp")]


# THE KIT

def test_committed_rules_equal_fresh_run(kit, tmp_path):
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--out", out)
    assert res.returncode == 0, res.stderr
    assert os.path.isfile(COMMITTED), "tech/sky130A.rules is not there"
    with open(COMMITTED, encoding="utf-8") as a, \
            open(out, encoding="utf-8") as b:
        assert a.read() == b.read()


def test_kit_pin_and_label_numbers(kit, tmp_path):
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", kit[0], "--map", kit[1], "--out", out)
    assert res.returncode == 0, res.stderr
    rows = layer_rows(out)
    assert rows[("li1", "pin")][:2] == (67, 16)
    assert rows[("li1", "label")][:2] == (67, 5)
    assert rows[("pwell", "pin")][:2] == (122, 16)


def test_rows_with_agreeing_map(kit, tmp_path):
    """The whole table, from the kit's tech file and a copy of the kit's
    map whose pwell label row is set to the tech file's SUBTXT numbers."""
    tech, lmap = kit
    lines = read_lines(lmap)
    i = map_index(lines, lambda w: w[0] == "NAME"
                  and "pwell/LABEL" in w[1].split(","))
    w = lines[i].split()
    lines[i] = "%s %s 64 59\n" % (w[0], w[1])
    agreeing = write_lines(tmp_path / "sky130A.map", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", agreeing, "--out", out)
    assert res.returncode == 0, res.stderr

    text = read_lines(out)
    sha = hashlib.sha256(open(agreeing, "rb").read()).hexdigest()
    assert re.fullmatch(
        r"# generated by tech/gen_rules\.py from sky130A\.tech \(Magic tech "
        r"version 1\.0\.\d+\) and sky130A\.map \(sha256 " + sha +
        r"\); do not edit\n", text[0]), text[0]

    rows = layer_rows(out)
    assert {k: v[:2] for k, v in rows.items()} == EXPECTED
    tech_lines = read_lines(tech)
    for (name, purpose), (l, d, src) in rows.items():
        base, no = src.split(":")
        assert base == "sky130A.tech"
        assert tech_lines[int(no) - 1].split() == ["calma", str(l), str(d)]


def kit_rules(kit, tmp_path, tech=None):
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech or kit[0], "--map", kit[1], "--out", out)
    assert res.returncode == 0, res.stderr
    return rule_rows(out)


def logical_line(lines, no):
    """Tech file line NO (1-based) with its continuation lines."""
    text = ""
    i = no - 1
    while True:
        s = lines[i].rstrip("\n")
        if not s.rstrip().endswith("\\"):
            return text + s
        text += s.rstrip()[:-1] + " "
        i += 1


def test_licon11_by_device_class(kit, tmp_path):
    rows = kit_rules(kit, tmp_path)
    key = ("licon.11", "spacing", "licon1,gate")
    assert rule_value(rows, *key, "nfetlvt") == decimal.Decimal("0.055")
    assert rule_value(rows, *key, "nfet") == decimal.Decimal("0.055")
    assert rule_value(rows, *key, "scnfet") == decimal.Decimal("0.050")
    assert rule_value(rows, *key, "scpfet") == decimal.Decimal("0.050")
    assert rule_value(rows, *key, "scpfethvt") == decimal.Decimal("0.050")  # the hd1 source cells' P devices
    # no SRAM (0.04), SONOS (0.075) or MV row
    assert sorted(r[3] for r in rows if r[0] == "licon.11") == [
        ("nfet", "nfetlvt", "pfet", "pfethvt"), ("scnfet", "scpfet", "scpfethvt")]


@pytest.mark.parametrize("rid,kind,layers,cls,value", [
    ("poly.2", "spacing", "poly,poly", None, "0.21"),
    ("li.3", "spacing", "li1,li1", None, "0.17"),
    ("diff/tap.2", "width", "gate", "nfetlvt", "0.42"),
    ("diff/tap.2", "width", "gate", "scnfet", "0.36"),
    ("lvtn.4b", "enclosure", "gate,lvtn", "nfetlvt", "0.18"),
    ("licon.15", "enclosure", "licon1,npc", None, "0.1"),
    ("met1.6", "area", "met1", None, "0.083"),
])
def test_kit_rule_values(kit, tmp_path, rid, kind, layers, cls, value):
    rows = kit_rules(kit, tmp_path)
    assert rule_value(rows, rid, kind, layers, cls) == decimal.Decimal(value)


def test_rule_rows_name_their_tech_lines(kit, tmp_path):
    rows = kit_rules(kit, tmp_path)
    lines = read_lines(kit[0])
    drc = next(i for i, s in enumerate(lines) if s.strip() == "drc") + 1
    kit_layers = set(l for l, _ in EXPECTED) | {"gate"}
    for rid, kind, layers, classes, value, no in rows:
        text = logical_line(lines, no)
        words = text.split()
        scale = 1000000 if kind == "area" else 1000
        assert str(int(value * scale)) in words, (rid, text)
        if no > drc:
            assert "(%s)" % rid in "".join(text.split()), (rid, text)
        else:
            assert words[0] in ("grow", "bridge", "bloat-or"), (rid, text)
        assert set(layers.split(",")) <= kit_layers
        assert set(classes) <= {"nfet", "nfetlvt", "pfet", "pfethvt", "scnfet", "scpfet", "scpfethvt"}
        if kind != "area":
            assert value > 0 and (value * 1000) % 5 == 0, (rid, value)


def test_implant_encloses_diff_and_tap(kit, tmp_path):
    rows = kit_rules(kit, tmp_path)
    for implant in ("nsdm", "psdm"):
        for inner in ("diff", "tap"):
            rid = implant[0] + "sd.5a"
            assert rule_value(rows, rid, "enclosure", inner + "," + implant) == decimal.Decimal("0.125")


def test_drc_scalefactor_is_read(kit, tmp_path):
    lines = read_lines(kit[0])
    start = next(i for i, s in enumerate(lines) if s.strip() == "drc")
    i = next(i for i in range(start, len(lines))
             if lines[i].split()[:1] == ["scalefactor"])
    assert lines[i].split() == ["scalefactor", "10"]
    lines[i] = " scalefactor 5\n"
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    rows = kit_rules(kit, tmp_path, tech)
    assert rule_value(rows, "poly.2", "spacing", "poly,poly") == \
        decimal.Decimal("0.42")
    assert rule_value(rows, "li.6", "area", "li1") == \
        decimal.Decimal("0.2244")
    # cifoutput values are in nm there and stay as they are
    assert rule_value(rows, "npc.1", "width", "npc") == \
        decimal.Decimal("0.27")


# FAILURES

@pytest.mark.parametrize("cif,name", [
    ("LI", "li1"), ("SUBPIN", "pwell"), ("STDCELL", "areaid.sc"),
    ("BOUND", "boundary"),
])
def test_missing_wanted_layer_fails(kit, tmp_path, cif, name):
    lines = read_lines(kit[0])
    start, stop = block_range(lines, cif)
    del lines[start:stop]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, name, cif, tech)


@pytest.mark.parametrize("cif", ["LIPIN", "BOUND", "SUBTXT"])
@pytest.mark.parametrize("garbled", [
    "calma 67", "calma 67 16 0", "calma 67 1x6", "calma 67 -16",
    "calma 67.0 16", "calma",
])
def test_garbled_calma_fails(kit, tmp_path, cif, garbled):
    lines = read_lines(kit[0])
    i = calma_index(lines, cif)
    lines[i] = "\t" + garbled + "\n"
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "%s:%d:" % (tech, i + 1))


def test_second_block_disagreeing_fails(kit, tmp_path):
    lines = read_lines(kit[0])
    i = calma_index(lines, "CONT", nth=1)
    lines[i] = "\tcalma 66 45\n"
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "%s:%d:" % (tech, i + 1), "CONT")


@pytest.mark.parametrize("layer,purpose,cif", [
    ("li1", "pin", "LIPIN"), ("li1", "label", "LITXT"),
])
def test_map_disagreement_fails(kit, tmp_path, layer, purpose, cif):
    tech, lmap = kit
    lines = read_lines(lmap)
    if purpose == "pin":
        i = map_index(lines, lambda w: w[0] == layer
                      and set(w[1].split(",")) <= {"PIN", "LEFPIN"})
    else:
        i = map_index(lines, lambda w: w[0] == "NAME"
                      and layer + "/LABEL" in w[1].split(","))
    w = lines[i].split()
    lines[i] = "%s %s %s %d\n" % (w[0], w[1], w[2], int(w[3]) + 1)
    bad = write_lines(tmp_path / "sky130A.map", lines)
    tech_line = calma_index(read_lines(tech), cif) + 1
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", bad, "--out", out)
    assert_failed(res, out, "%s:%d:" % (bad, i + 1),
                  "%s:%d" % (tech, tech_line), layer, purpose)


def test_garbled_map_row_fails(kit, tmp_path):
    lines = read_lines(kit[1])
    lines.insert(1, "li1 LEFPIN 67\n")
    bad = write_lines(tmp_path / "sky130A.map", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", kit[0], "--map", bad, "--out", out)
    assert_failed(res, out, "%s:2:" % bad)


def test_missing_tech_file_fails(kit, tmp_path):
    tech = str(tmp_path / "nothere.tech")
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, tech)


def test_missing_map_file_fails(kit, tmp_path):
    lmap = str(tmp_path / "nothere.map")
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", kit[0], "--map", lmap, "--out", out)
    assert_failed(res, out, lmap)


def test_missing_pdk_root_fails(kit, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--out", out, env=env)
    assert_failed(res, out, "PDK_ROOT")


def s_end(line):
    return line.strip() == "end"


def test_missing_version_section_fails(kit, tmp_path):
    lines = read_lines(kit[0])
    start = next(i for i, s in enumerate(lines) if s.strip() == "version")
    stop = next(i for i in range(start, len(lines)) if s_end(lines[i]))
    del lines[start:stop + 1]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, tech, "version")


def test_error_leaves_old_output(kit, tmp_path):
    out = tmp_path / "sky130A.rules"
    out.write_text("old\n")
    res = run_gen("--tech", str(tmp_path / "nothere.tech"), "--map", kit[1],
                  "--out", str(out))
    assert res.returncode == 2
    assert out.read_text() == "old\n"
    assert not [f for f in os.listdir(tmp_path) if f.endswith(".tmp")]


def drc_index(lines, text):
    """Index of the first drc section line containing TEXT."""
    start = next(i for i, s in enumerate(lines) if s.strip() == "drc")
    return next(i for i in range(start, len(lines)) if text in lines[i])


POLY2 = "spacing allpoly,polyfill allpoly,polyfill 210"
POLY1A = "width allpoly,polyfill 150"
LICON11 = "spacing ndc,pdc nfet,nfetlvt,pfet,pfethvt,pfetlvt,pfetmvt 55"


@pytest.mark.parametrize("rid", ["poly.2", "licon.11", "li.6", "mcon.1"])
def test_missing_wanted_rule_fails(kit, tmp_path, rid):
    lines = [s.replace("(%s)" % rid, "(%sx)" % rid)
             for s in read_lines(kit[0])]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "wanted rule %s:" % rid, tech)


@pytest.mark.parametrize("cif,op,rid", [
    ("LVTN", "bridge", "lvtn.1a"), ("LVTN", "grow", "lvtn.4b"),
    ("NPC", "grow", "licon.15"),
])
def test_missing_wanted_cif_rule_fails(kit, tmp_path, cif, op, rid):
    lines = read_lines(kit[0])
    start, stop = block_range(lines, cif)
    lines[start:stop] = [s for s in lines[start:stop]
                         if s.split()[:1] != [op]]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "wanted rule %s:" % rid, tech)


def test_wanted_rule_outside_the_full_variant_fails(kit, tmp_path):
    lines = read_lines(kit[0])
    i = drc_index(lines, POLY2)
    lines[i:i + 1] = [" variants (fast)\n", lines[i],
                      " variants (fast),(full)\n"]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "wanted rule poly.2:", tech)


@pytest.mark.parametrize("find,old,new", [
    (POLY2, " 210 ", " 21O "),
    (POLY2, "allpoly,polyfill allpoly,polyfill", "allpoly,polyfill"),
    (POLY2, "allpoly,polyfill 210", "allpoly,polyfil 210"),
    (LICON11, " 55 ", " 5.5 "),
    (LICON11, " 55 touching_illegal", " 55 touching"),
    ("(licon.11)\"", "(licon.11)\"", "(licon.11)"),
    ("scalefactor 10 \n", "10", "ten"),
])
def test_garbled_rule_line_fails(kit, tmp_path, find, old, new):
    lines = read_lines(kit[0])
    i = drc_index(lines, find)
    assert old in lines[i]
    lines[i] = lines[i].replace(old, new)
    # a message line reports the line its rule starts on
    while i > 0 and lines[i - 1].rstrip().endswith("\\"):
        i -= 1
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "%s:%d:" % (tech, i + 1))


@pytest.mark.parametrize("cif,old,new", [
    ("LVTN", "grow 180", "grow 18O"),
    ("LVTN", "bridge\t380 380", "bridge\t380"),
    ("NPC", "grow 100", "grow 10.0"),
    ("NPC", "grow 100", "grow 102"),
])
def test_garbled_cif_rule_fails(kit, tmp_path, cif, old, new):
    lines = read_lines(kit[0])
    start, stop = block_range(lines, cif)
    i = next(i for i in range(start, stop) if old in lines[i])
    lines[i] = lines[i].replace(old, new)
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "%s:%d:" % (tech, i + 1))


def test_missing_drc_scalefactor_fails(kit, tmp_path):
    lines = read_lines(kit[0])
    i = drc_index(lines, "scalefactor 10 \n")
    del lines[i]
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, tech, "scalefactor")


@pytest.mark.parametrize("where_", ["after", "before"])
def test_same_rule_two_values_fails(kit, tmp_path, where_):
    lines = read_lines(kit[0])
    i = drc_index(lines, POLY2)
    extra = ' spacing *poly *poly 200 touching_ok "poly spacing < %d ' \
            '(poly.2)"\n'
    lines.insert(i + 1 if where_ == "after" else i, extra)
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, "%s:%d:" % (tech, i + 2), "line %d" % (i + 1),
                  "poly.2")


@pytest.mark.parametrize("where_", ["after", "before"])
def test_same_rule_same_value_collapses(kit, tmp_path, where_):
    lines = read_lines(kit[0])
    i = drc_index(lines, POLY1A)
    extra = ' width *poly 150 "poly width < %d (poly.1a)"\n'
    lines.insert(i + 1 if where_ == "after" else i, extra)
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    rows = [r for r in kit_rules(kit, tmp_path, tech) if r[0] == "poly.1a"]
    assert rows == [("poly.1a", "width", "poly", (), decimal.Decimal("0.15"),
                     i + 1)]


@pytest.mark.parametrize("new", [" scalefactor 10 nanometres\n",
                                 " scalefactor 0 nanometers\n", None])
def test_garbled_cif_scalefactor_fails(kit, tmp_path, new):
    lines = read_lines(kit[0])
    lo, hi = gdsii_style_range(lines)
    i = next(i for i in range(lo, hi)
             if lines[i].split()[:1] == ["scalefactor"])
    if new is None:
        del lines[i]
        words = ("scalefactor", "gdsii")
    else:
        lines[i] = new
        words = ("%s:%d:" % (tmp_path / "sky130A.tech", i + 1),)
    tech = write_lines(tmp_path / "sky130A.tech", lines)
    out = str(tmp_path / "sky130A.rules")
    res = run_gen("--tech", tech, "--map", kit[1], "--out", out)
    assert_failed(res, out, tech, *words)
