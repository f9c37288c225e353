import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "cmake" / "viaretarget"
RULES = ROOT / "tech" / "sky130A.rules"
CASES = ROOT / "tests" / "cases"

# CELLS
# Written by make cells; each must be there.
BUILT = ["vr_sh/vr_sh__th22_1", "vr_dh/vr_dh__tap_1", "vr_dh/vr_dh__th22_1"]
# Written into the test's own folder.
LAYS = [
    CASES / "lay" / "clean.lay",
    CASES / "lay" / "dh_tap.lay",
    CASES / "mag" / "dh_inv_lvt.lay",
    CASES / "mag" / "dh_taps.lay",
]

# EXPECTED DIFFERENCES
# GDS layers (layer, datatype) that Magic draws itself and where its GDS may
# differ from the project's, with the reason. None: the MASKHINTS_* properties
# carry nsdm, psdm, lvtn, hvtp, npc and areaid.sc as drawn, and FIXED_BBOX the
# boundary.
EXPECTED_XOR = {}

# Paint types of Magic's own reading of the project's GDS that the .mag need
# not hold, with the reason.
EXPECTED_TYPES = {
    "checkpaint": "Magic's record of the area it must check again, not paint",
}

# MAGIC OUTPUT
# Lines Magic prints while it loads a .mag, reads a GDS or writes one; any
# other line fails the run.
MAGIC_STDOUT = [
    r"Cell \S+ read from path \S+",
    r"\s*Generating output for cell \S+",
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release 6\.0",
    r"Library name: \S+",
    r'Reading "\S+"\.',
]
MAGIC_STDERR = [
    # Magic 8.3.629 prints this for every group of four values, also on the
    # kit's own cells; the values are read (the XOR shows the implants).
    r"Mask-hint property number of values is not divisible by four\.  Truncated\.",
    # The .mag is written with timestamp 0 so that its bytes depend on the input alone.
    r'"\S+" has a zero timestamp; it should be written out',
    r"\s*to establish a correct timestamp\.",
]


def pdk_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = pathlib.Path(root, "sky130A", *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def magic(folder, name, commands):
    """Runs Magic on a Tcl script in `folder`; fails on any line not in MAGIC_STDOUT or MAGIC_STDERR."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    script = folder / (name + ".tcl")
    script.write_text('puts "VR-BEGIN"\nif {[catch {\n' + "\n".join(commands) + '\n} message]} {\n'
                      '    puts "VR-ERROR $message"\n}\nputs "VR-END"\nquit -noprompt\n')
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"magic exited {result.returncode}: {result.stderr}"
    out = result.stdout.splitlines()
    assert "VR-BEGIN" in out and "VR-END" in out, f"magic did not run {script}:\n{result.stdout}\n{result.stderr}"
    inside = out[out.index("VR-BEGIN") + 1:out.index("VR-END")]
    unknown = [line for line in inside if not any(re.fullmatch(p, line) for p in MAGIC_STDOUT)]
    unknown += [line for line in result.stderr.splitlines() if not any(re.fullmatch(p, line) for p in MAGIC_STDERR)]
    assert not unknown, f"magic ({script}) printed:\n" + "\n".join(unknown)


def read_gds(path, cell):
    assert path.is_file() and path.stat().st_size > 0, f"{path} is missing or empty"
    layout = db.Layout()
    layout.read(str(path))
    tops = [c.name for c in layout.top_cells()]
    assert tops == [cell], f"{path}: top cells {tops}, expected {cell}"
    return layout


def layers(layout):
    """(layer, datatype) -> merged region in nm, and (layer, datatype) -> [(text, x, y)] in nm."""
    top = layout.top_cell()
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index)).transformed(scale).merged()
        if not region.is_empty():
            regions[key] = region
        for shape in top.shapes(index).each():
            if shape.is_text():
                t = shape.text.transformed(scale)
                texts.setdefault(key, []).append((t.string, t.x, t.y))
    return regions, texts


def mag_types(path):
    """Paint type -> region in nm of a .mag file (magscale n d: one unit is 10 n / d nm)."""
    unit, types, section = 10.0, {}, None
    for line in path.read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "magscale":
            unit = 10.0 * int(f[1]) / int(f[2])
        elif f[0] == "<<":
            section = f[1]
        elif f[0] == "rect" and section not in (None, "labels", "properties"):
            x1, y1, x2, y2 = (round(int(v) * unit) for v in f[1:5])
            types.setdefault(section, db.Region()).insert(db.Box(x1, y1, x2, y2))
    return {t: r.merged() for t, r in types.items()}


def label_to_pin():
    """GDS label (layer, datatype) -> pin (layer, datatype), from the rules' layer rows."""
    rows = {}
    for line in RULES.read_text().splitlines():
        f = line.split("#", 1)[0].split()
        if f[:1] == ["layer"]:
            rows[(f[1], f[2])] = (int(f[3]), int(f[4]))
    return {rows[(name, "label")]: rows[(name, "pin")] for name, purpose in rows
            if purpose == "label" and (name, "pin") in rows}


def built_cells():
    found = {f"{p.parent.parent.name}/{p.stem}" for p in (ROOT / "build").glob("*/mag/*.mag")}
    return sorted(found | set(BUILT))


def write_cell(lay, folder):
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing: run make tool")
    result = subprocess.run([str(BINARY), "write", str(lay), "--out", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    mags = sorted(folder.glob("*/mag/*.mag"))
    assert len(mags) == 1, f"{lay}: wrote {mags}"
    return mags[0], folder / mags[0].parent.parent.name / "gds" / (mags[0].stem + ".gds")


def round_trip(mag, gds, folder):
    cell = mag.stem
    ours = read_gds(gds, cell)

    # MAGIC: THE .MAG TO GDS
    magic(folder, "write", [f"load {mag.with_suffix('')}", f"gds write {folder / 'magic.gds'}"])
    theirs = read_gds(folder / "magic.gds", cell)

    # XOR OF EVERY LAYER
    our_regions, our_texts = layers(ours)
    their_regions, their_texts = layers(theirs)
    assert our_regions, f"{gds}: no shapes"
    for key in sorted(set(our_regions) | set(their_regions)):
        a, b = our_regions.get(key, db.Region()), their_regions.get(key, db.Region())
        xor = a ^ b
        if key in EXPECTED_XOR or xor.is_empty():
            continue
        only_ours, only_magic = a - b, b - a
        pytest.fail(f"{cell}: layer {key[0]}/{key[1]} differs: project only {only_ours.area()} nm2 "
                    f"{[str(x) for x in list(only_ours.each())[:3]]}, Magic only {only_magic.area()} nm2 "
                    f"{[str(x) for x in list(only_magic.each())[:3]]}")

    # LABELS
    pins = label_to_pin()
    assert our_texts, f"{gds}: no labels"
    for key, texts in our_texts.items():
        assert key in pins, f"{gds}: text on {key}, which is no label layer of {RULES.name}"
        boxes = [b for b in our_regions.get(pins[key], db.Region()).each()]
        for name, x, y in texts:
            around = [b for b in boxes if b.bbox().contains(db.Point(x, y))]
            assert around, f"{gds}: label {name} at {x} {y} lies on no pin shape"
            found = [t for t in their_texts.get(key, [])
                     if t[0] == name and any(b.bbox().contains(db.Point(t[1], t[2])) for b in around)]
            assert found, f"{cell}: Magic wrote no label {name} on {key[0]}/{key[1]} inside its pin"
        assert sorted(t[0] for t in texts) == sorted(t[0] for t in their_texts.get(key, [])), \
            f"{cell}: labels on {key[0]}/{key[1]} differ"
    assert set(their_texts) <= set(our_texts), f"{cell}: Magic wrote labels on {set(their_texts) - set(our_texts)}"

    # TYPES AS MAGIC READS THE PROJECT'S GDS
    magic(folder, "read", [f"gds read {gds}", f"load {cell}", f"save {folder / 'magic_read'}"])
    written, read = mag_types(mag), mag_types(folder / "magic_read.mag")
    for t in sorted(set(written) | set(read)):
        if t in EXPECTED_TYPES:
            continue
        a, b = written.get(t, db.Region()), read.get(t, db.Region())
        assert (a ^ b).is_empty(), (f"{cell}: type {t}: .mag only {(a - b).area()} nm2, "
                                    f"Magic's reading only {(b - a).area()} nm2")


@pytest.mark.parametrize("name", built_cells())
def test_built_cell_round_trip(name, tmp_path):
    lib, cell = name.split("/")
    mag = ROOT / "build" / lib / "mag" / (cell + ".mag")
    gds = ROOT / "build" / lib / "gds" / (cell + ".gds")
    for path in (mag, gds):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make cells")
    round_trip(mag, gds, tmp_path)


@pytest.mark.parametrize("lay", LAYS, ids=[p.name for p in LAYS])
def test_written_cell_round_trip(lay, tmp_path):
    mag, gds = write_cell(lay, tmp_path / "out")
    round_trip(mag, gds, tmp_path)


def test_mag_is_byte_reproducible(tmp_path):
    first, _ = write_cell(LAYS[0], tmp_path / "first")
    second, _ = write_cell(LAYS[0], tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().startswith("magic\n# generated by viaretarget write clean.lay; do not edit\n")


def test_unexpected_magic_line_fails(tmp_path):
    with pytest.raises(AssertionError, match="invalid command name"):
        magic(tmp_path, "bad", ["nosuchcommand"])


def test_load_of_missing_mag_fails(tmp_path):
    with pytest.raises(AssertionError, match="couldn't be read|Creating new cell"):
        magic(tmp_path, "missing", [f"load {tmp_path / 'nosuch'}", f"gds write {tmp_path / 'x.gds'}"])


def test_missing_maskhint_shows_in_the_xor(tmp_path):
    mag, gds = write_cell(LAYS[0], tmp_path / "out")
    text = mag.read_text()
    assert "\nstring MASKHINTS_NPC " in text
    mag.write_text(re.sub(r"\nstring MASKHINTS_NPC [^\n]*", "", text))
    with pytest.raises(pytest.fail.Exception, match="layer 95/20 differs"):
        round_trip(mag, gds, tmp_path)


@pytest.mark.parametrize("data", [b"", b"\x00\x06\x00\x02\x02"], ids=["empty", "garbled"])
def test_empty_or_garbled_gds_fails(tmp_path, data):
    path = tmp_path / "bad.gds"
    path.write_bytes(data)
    with pytest.raises((AssertionError, RuntimeError)):
        read_gds(path, "bad")
