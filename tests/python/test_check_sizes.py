import functools
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from records import records

ROOT = pathlib.Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "sizes.py"
CASES = ROOT / "tests" / "cases" / "sizes"
RULES = ROOT / "tech" / "sky130A.rules"
CELL = "vrtest__sizes_1"
STEP = 5  # nm, one grid step
HEADER = ("library", "cell", "device", "model", "w_um", "l_um", "fingers", "source")

N_GATE = (1000, 1000)  # lower-left corner of the lvt N gate, nm
P_GATES = ((3000, 3000), (5000, 3000))  # of the two P fingers
CLEAN = [("MN", "nfet_01v8_lvt", "0.42", "0.15", "1"), ("MP", "pfet_01v8", "0.945", "0.15", "2")]


@functools.lru_cache(maxsize=None)
def layers():
    return {(f[1], f[2]): (int(f[3]), int(f[4])) for _, f in records(RULES) if f[0] == "layer"}


def um(value):
    return f"{value // 1000}.{value % 1000:03d}"


# DRAWINGS

class Drawing:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*layers()[(layer, "drawing")])).insert(box)

    def gate(self, corner, w, l, implant="nsdm", vt=None, turned=False):
        """A gate of W by L with its lower-left corner at corner, its own diff, poly and implant;
        turned, the current runs along y instead of x."""
        x, y = corner
        if turned:
            shapes = {"gate": (0, 0, w, l), "diff": (0, -270, w, l + 270), "poly": (-130, 0, w + 130, l)}
        else:
            shapes = {"gate": (0, 0, l, w), "diff": (-270, 0, l + 270, w), "poly": (0, -130, l, w + 130)}
        move = db.Trans(x, y)
        self.add("diff", db.Box(*shapes["diff"]).transformed(move))
        self.add("poly", db.Box(*shapes["poly"]).transformed(move))
        if implant:
            self.add(implant, db.Box(*shapes["diff"]).enlarged(130, 130).transformed(move))
        if vt:
            self.add(vt, db.Box(*shapes["gate"]).enlarged(180, 180).transformed(move))

    def save(self, path):
        self.layout.write(str(path))
        return path


def clean(fingers=(475, 470), n_w=420, n_l=150):
    d = Drawing()
    d.gate(N_GATE, n_w, n_l, "nsdm", "lvtn")
    for corner, w in zip(P_GATES, fingers):
        d.gate(corner, w, 150, "psdm")
    return d


def table(folder, rows, cell=CELL, name="table.tsv"):
    lines = ["# test input: sizing table", "\t".join(HEADER)]
    lines += ["\t".join(("vrtest", cell) + tuple(r) + ("test",)) for r in rows]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# RUNS

def check(*gds, table_path=None, rules=None):
    args = [sys.executable, str(CHECK)]
    if table_path:
        args += ["--table", str(table_path)]
    if rules:
        args += ["--rules", str(rules)]
    return subprocess.run(args + [str(g) for g in gds], cwd=ROOT, capture_output=True, text=True)


def passes(gds, table_path, gates, cell=CELL):
    done = check(gds, table_path=table_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"{cell}: {gates} gates match the table\n", done.stdout
    assert done.stderr == "", done.stderr


def fails(gds, table_path, *lines):
    """Exit 1 with exactly these miss lines, in any order."""
    done = check(gds, table_path=table_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert sorted(done.stdout.splitlines()) == sorted(f"{CELL}: {line}" for line in lines), done.stdout


def bad_input(done, *words):
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == "", done.stdout
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert all(w in lines[0] for w in words), lines[0]


def gate_line(corner, model, w, l):
    return f"gate at ({um(corner[0])}, {um(corner[1])}) {model} {um(w)} {um(l)} has no table row"


def row_line(device, model, w, l, k, n):
    return f"table row {device} ({model} {um(w)} {um(l)}, finger {k} of {n}) has no gate"


# CLEAN CELLS

@pytest.mark.parametrize("fingers", [(475, 470), (470, 475)], ids=["wide-first", "wide-second"])
def test_clean_cell_passes(tmp_path, fingers):
    passes(clean(fingers).save(tmp_path / "a.gds"), table(tmp_path, CLEAN), 3)


@pytest.mark.parametrize("order", [(335, 335, 330), (330, 335, 335), (335, 330, 335)])
def test_three_fingers_split_as_the_table(tmp_path, order):
    d = Drawing()
    for i, w in enumerate(order):
        d.gate((1000 + 2000 * i, 1000), w, 150)
    passes(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "1.0", "0.15", "3")]), 3)


def test_every_model(tmp_path):
    d = Drawing()
    rows = []
    for i, (implant, vt, model) in enumerate([("nsdm", None, "nfet_01v8"), ("nsdm", "lvtn", "nfet_01v8_lvt"),
                                              ("psdm", None, "pfet_01v8"), ("psdm", "lvtn", "pfet_01v8_lvt"),
                                              ("psdm", "hvtp", "pfet_01v8_hvt")]):
        d.gate((1000 + 2000 * i, 1000), 420, 150, implant, vt)
        rows.append((f"M{i}", model, "0.42", "0.15", "1"))
    passes(d.save(tmp_path / "a.gds"), table(tmp_path, rows), 5)


@pytest.mark.parametrize("turned", [False, True], ids=["along-x", "along-y"])
def test_turned_gate_keeps_w_and_l(tmp_path, turned):
    """L 0.50 over W 0.42: the longer side is L here, whichever way the gate lies."""
    d = Drawing()
    d.gate(N_GATE, 420, 500, "nsdm", turned=turned)
    passes(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.5", "1")]), 1)


def test_turned_cell_passes(tmp_path):
    d = clean()
    d.top.transform(db.Trans(db.Trans.R90))
    passes(d.save(tmp_path / "a.gds"), table(tmp_path, CLEAN), 3)


def test_cell_without_gates_or_rows_passes(tmp_path):
    d = Drawing()
    d.add("diff", db.Box(0, 0, 500, 500))
    d.add("nsdm", db.Box(-130, -130, 630, 630))
    passes(d.save(tmp_path / "a.gds"), table(tmp_path, CLEAN, cell="vrtest__other_1"), 0)


# SIZES

@pytest.mark.parametrize("step", [STEP, -STEP], ids=["wider", "narrower"])
def test_n_gate_w_off_by_a_step_fails(tmp_path, step):
    gds = clean(n_w=420 + step).save(tmp_path / "a.gds")
    fails(gds, table(tmp_path, CLEAN), gate_line(N_GATE, "nfet_01v8_lvt", 420 + step, 150),
          row_line("MN", "nfet_01v8_lvt", 420, 150, 1, 1))


@pytest.mark.parametrize("drawn,k", [(475, 2), (470, 1)], ids=["wider", "narrower"])
def test_p_finger_w_off_by_a_step_fails(tmp_path, drawn, k):
    """Both fingers drawn alike: the first one drawn takes its table finger, the second is left over."""
    gds = clean((drawn, drawn)).save(tmp_path / "a.gds")
    fails(gds, table(tmp_path, CLEAN), gate_line(P_GATES[1], "pfet_01v8", drawn, 150),
          row_line("MP", "pfet_01v8", 945 - drawn, 150, k, 2))


@pytest.mark.parametrize("step", [STEP, -STEP], ids=["longer", "shorter"])
def test_l_off_by_a_step_fails(tmp_path, step):
    gds = clean(n_l=150 + step).save(tmp_path / "a.gds")
    fails(gds, table(tmp_path, CLEAN), gate_line(N_GATE, "nfet_01v8_lvt", 420, 150 + step),
          row_line("MN", "nfet_01v8_lvt", 420, 150, 1, 1))


# LAYERS OVER THE GATE

def test_lvtn_missing_fails(tmp_path):
    d = clean()
    d.top.shapes(d.layout.layer(*layers()[("lvtn", "drawing")])).clear()
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, CLEAN), gate_line(N_GATE, "nfet_01v8", 420, 150),
          row_line("MN", "nfet_01v8_lvt", 420, 150, 1, 1))


@pytest.mark.parametrize("cover", [(-180, -180, 75, 600), (-180, -180, 330, 210), (-180, 205, 330, 600)],
                         ids=["half-of-l", "lower-half-of-w", "upper-half-of-w"])
def test_lvtn_over_part_of_the_gate_fails(tmp_path, cover):
    d = Drawing()
    d.gate(N_GATE, 420, 150, "nsdm")
    d.add("lvtn", db.Box(*cover).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [CLEAN[0]]), "gate at (1.000, 1.000) is only partly under lvtn",
          row_line("MN", "nfet_01v8_lvt", 420, 150, 1, 1))


def test_hvtp_over_part_of_the_gate_fails(tmp_path):
    d = Drawing()
    d.gate(N_GATE, 420, 150, "psdm")
    d.add("hvtp", db.Box(-180, -180, 75, 600).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MP", "pfet_01v8_hvt", "0.42", "0.15", "1")]),
          "gate at (1.000, 1.000) is only partly under hvtp", row_line("MP", "pfet_01v8_hvt", 420, 150, 1, 1))


@pytest.mark.parametrize("implants,why", [((), "is under no implant (nsdm or psdm)"),
                                          (("nsdm", "psdm"), "is under both nsdm and psdm")],
                         ids=["none", "both"])
def test_gate_implants_fail(tmp_path, implants, why):
    d = Drawing()
    d.gate(N_GATE, 420, 150, None)
    for layer in implants:
        d.add(layer, db.Box(-400, -130, 550, 550).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.15", "1")]),
          f"gate at (1.000, 1.000) {why}", row_line("MN", "nfet_01v8", 420, 150, 1, 1))


def test_gate_partly_under_nsdm_fails(tmp_path):
    d = Drawing()
    d.gate(N_GATE, 420, 150, None)
    d.add("nsdm", db.Box(-400, -130, 550, 210).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.15", "1")]),
          "gate at (1.000, 1.000) is only partly under nsdm", row_line("MN", "nfet_01v8", 420, 150, 1, 1))


def test_n_gate_under_hvtp_fails(tmp_path):
    d = Drawing()
    d.gate(N_GATE, 420, 150, "nsdm", "hvtp")
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.15", "1")]),
          "gate at (1.000, 1.000) is under nsdm and hvtp, which make no model",
          row_line("MN", "nfet_01v8", 420, 150, 1, 1))


# GATE SHAPES

def test_gate_not_a_rectangle_fails(tmp_path):
    d = Drawing()
    d.gate(N_GATE, 420, 150)
    d.add("diff", db.Box(0, 420, 100, 500).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.15", "1")]),
          "gate at (1.000, 1.000) is not a rectangle (bounding box x 1.000..1.150 y 1.000..1.500)",
          row_line("MN", "nfet_01v8", 420, 150, 1, 1))


@pytest.mark.parametrize("diff,sides", [((-270, 0, 150, 420), "left (whole)"),
                                        ((-270, 0, 420, 300), "left (part), right (part)"),
                                        ((-270, -100, 420, 420), "left (whole), right (whole), bottom (whole)")],
                         ids=["one-side", "part-sides", "three-sides"])
def test_gate_without_source_and_drain_fails(tmp_path, diff, sides):
    d = Drawing()
    d.add("poly", db.Box(0, -50, 150, 550).moved(*N_GATE))
    d.add("diff", db.Box(0, 0, 150, 420).moved(*N_GATE))
    d.add("diff", db.Box(*diff).moved(*N_GATE))
    d.add("nsdm", db.Box(-400, -500, 550, 550).moved(*N_GATE))
    if sides.endswith("bottom (whole)"):
        d.top.shapes(d.layout.layer(*layers()[("poly", "drawing")])).clear()
        d.add("poly", db.Box(0, 0, 150, 550).moved(*N_GATE))
    fails(d.save(tmp_path / "a.gds"), table(tmp_path, [("MN", "nfet_01v8", "0.42", "0.15", "1")]),
          f"gate at (1.000, 1.000) has diffusion on {sides}, not on the whole of two opposite sides only",
          row_line("MN", "nfet_01v8", 420, 150, 1, 1))


# TABLE ROWS

def test_missing_table_row_fails(tmp_path):
    fails(clean().save(tmp_path / "a.gds"), table(tmp_path, CLEAN[:1]),
          gate_line(P_GATES[0], "pfet_01v8", 475, 150), gate_line(P_GATES[1], "pfet_01v8", 470, 150))


def test_extra_table_row_fails(tmp_path):
    rows = CLEAN + [("MX", "pfet_01v8", "0.5", "0.15", "1")]
    fails(clean().save(tmp_path / "a.gds"), table(tmp_path, rows), row_line("MX", "pfet_01v8", 500, 150, 1, 1))


def test_extra_finger_fails(tmp_path):
    rows = [CLEAN[0], ("MP", "pfet_01v8", "1.415", "0.15", "3")]
    fails(clean().save(tmp_path / "a.gds"), table(tmp_path, rows), row_line("MP", "pfet_01v8", 470, 150, 3, 3))


def test_cell_missing_from_the_table_fails(tmp_path):
    fails(clean().save(tmp_path / "a.gds"), table(tmp_path, CLEAN, cell="vrtest__other_1"),
          "3 gate(s) and no table row for the cell", gate_line(N_GATE, "nfet_01v8_lvt", 420, 150),
          gate_line(P_GATES[0], "pfet_01v8", 475, 150), gate_line(P_GATES[1], "pfet_01v8", 470, 150))


def test_one_failing_cell_of_two(tmp_path):
    good = clean().save(tmp_path / "good.gds")
    other = Drawing("vrtest__other_1")
    other.gate(N_GATE, 420, 150)
    bad = other.save(tmp_path / "bad.gds")
    done = check(good, bad, table_path=table(tmp_path, CLEAN))
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        f"{CELL}: 3 gates match the table",
        "vrtest__other_1: 1 gate(s) and no table row for the cell",
        "vrtest__other_1: " + gate_line(N_GATE, "nfet_01v8", 420, 150)], done.stdout


# BAD INPUT

GARBLED = sorted(CASES.glob("bad_*.tsv"))


@pytest.mark.parametrize("path", GARBLED, ids=[p.stem for p in GARBLED])
def test_garbled_table_fails(tmp_path, path):
    line = re.search(r"at line (\d+)", path.read_text().splitlines()[0]).group(1)
    done = check(clean().save(tmp_path / "a.gds"), table_path=path)
    bad_input(done, f"{path.relative_to(ROOT)}:{line}:")


def test_garbled_cases_are_there():
    assert {p.stem for p in GARBLED} >= {"bad_header", "bad_fields", "bad_w", "bad_fingers"}, GARBLED


@pytest.mark.parametrize("text", ["", "# comments only\n"], ids=["empty", "comments"])
def test_table_without_header_fails(tmp_path, text):
    path = tmp_path / "table.tsv"
    path.write_text(text)
    bad_input(check(clean().save(tmp_path / "a.gds"), table_path=path), f"{path}:1:", "no header")


def test_missing_table_fails(tmp_path):
    path = tmp_path / "none.tsv"
    bad_input(check(clean().save(tmp_path / "a.gds"), table_path=path), str(path), "cannot read")


def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "none.gds"
    bad_input(check(gds, table_path=table(tmp_path, CLEAN)), str(gds), "cannot open")


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"no stream\n")
    bad_input(check(gds, table_path=table(tmp_path, CLEAN)), str(gds), "cannot read")


def test_two_top_cells_fail(tmp_path):
    d = clean()
    d.layout.create_cell("vrtest__other_1")
    gds = d.save(tmp_path / "a.gds")
    bad_input(check(gds, table_path=table(tmp_path, CLEAN)), str(gds), "2 top cells")


def test_no_gds_fails(tmp_path):
    done = check(table_path=table(tmp_path, CLEAN))
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == "", done.stdout


def test_one_bad_gds_of_two_fails(tmp_path):
    gds = clean().save(tmp_path / "a.gds")
    bad_input(check(gds, tmp_path / "none.gds", table_path=table(tmp_path, CLEAN)), "none.gds", "cannot open")


def test_missing_rules_layer_fails(tmp_path):
    rules = tmp_path / "short.rules"
    kept = [t for t in RULES.read_text().splitlines(True) if not re.match(r"layer\s+lvtn\s+drawing\s", t)]
    assert len(kept) == len(RULES.read_text().splitlines()) - 1
    rules.write_text("".join(kept))
    done = check(clean().save(tmp_path / "a.gds"), table_path=table(tmp_path, CLEAN), rules=rules)
    bad_input(done, f"{rules}:{len(kept)}:", "layer lvtn drawing")


def test_garbled_rules_layer_fails(tmp_path):
    rules = tmp_path / "garbled.rules"
    lines = RULES.read_text().splitlines(True)
    line = next(i for i, t in enumerate(lines, 1) if re.match(r"layer\s+poly\s+drawing\s", t))
    lines[line - 1] = lines[line - 1].replace(" 66 ", " 6x ", 1)
    rules.write_text("".join(lines))
    done = check(clean().save(tmp_path / "a.gds"), table_path=table(tmp_path, CLEAN), rules=rules)
    bad_input(done, f"{rules}:{line}:", "expected 'layer NAME")


def test_missing_rules_fails(tmp_path):
    rules = tmp_path / "none.rules"
    done = check(clean().save(tmp_path / "a.gds"), table_path=table(tmp_path, CLEAN), rules=rules)
    bad_input(done, str(rules), "cannot read")


# WRITTEN CELLS

TH22_TABLE = CASES / "th22.tsv"
TH22_GDS = ROOT / "build" / "vr_sh" / "gds" / "vr_sh__th22_1.gds"
TAP_GDS = ROOT / "build" / "vr_dh" / "gds" / "vr_dh__tap_1.gds"


def test_th22_table_is_its_command_output():
    first, rest = TH22_TABLE.read_text().split("\n", 1)
    command = first.removeprefix("# generated by: ")
    assert command != first, first
    done = subprocess.run(["bash", "-c", command], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == rest, f"{TH22_TABLE.relative_to(ROOT)} is stale; rerun the command of its first line"
    assert len(rest.splitlines()) == 13, rest


@pytest.mark.parametrize("gds,gates", [(TH22_GDS, 12), (TAP_GDS, 0)], ids=["th22", "tap"])
def test_written_cell_matches_its_table(gds, gates):
    assert gds.is_file(), f"{gds.relative_to(ROOT)} missing; make writes it before the Python tests"
    passes(gds, TH22_TABLE, gates, cell=gds.stem)
