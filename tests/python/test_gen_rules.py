"""Tests of tech/gen_rules.py against the kit under $PDK_ROOT.

Modified inputs are made at test time from the kit's files, in tmp_path.
"""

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
        if not w or w[0].startswith("#"):
            continue
        assert w[0] == "layer" and len(w) == 6, line
        rows[(w[1], w[2])] = (int(w[3]), int(w[4]), w[5])
    return rows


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


# ---------------------------------------------------------------- the kit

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


# ---------------------------------------------------------------- failures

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
