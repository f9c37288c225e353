import os
import pathlib
import re
import subprocess
from decimal import Decimal

import klayout.db as kdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOL = os.path.join(ROOT, "build", "cmake", "viaretarget")
LAY = "cells/th34w2/th34w2.lay"
CDL = "cells/th34w2/th34w2.cdl"
NAME = "vr_dh__th34w2_1"
CHAIN = ["MPRA", "MPRB", "MPRC", "MPRD"]  # the reset chain
DIFF, POLY, PSDM = (65, 20), (66, 20), (94, 20)
MIDDLE = Decimal("2.72")  # between the halves of dh1
GRID = Decimal("0.005")


def fmax_p():
    """The tallest P finger of dh1: the height of its p row."""
    with open(os.path.join(ROOT, "tech/templates/dh1.tmpl")) as f:
        for line in f:
            fields = line.split("#", 1)[0].split()
            if fields[:2] == ["row", "p"]:
                return Decimal(fields[3]) - Decimal(fields[2])
    raise AssertionError("tech/templates/dh1.tmpl has no 'row p'")


def schematic_devices():
    """(name, n or p) of every device of the source CDL."""
    with open(os.path.join(ROOT, CDL)) as f:
        rows = [line.split() for line in f]
    return [(r[0], r[5][0]) for r in rows if r and r[0][0] in "Mm"]


def write_table(path, chain_w, chain_fingers):
    rows = [f"# {NAME} at W 0.42, the reset chain at W {chain_w} in {chain_fingers} finger(s)",
            "library\tcell\tdevice\tmodel\tw_um\tl_um\tfingers\tsource"]
    for name, kind in schematic_devices():
        model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8"
        w, fingers = (chain_w, chain_fingers) if name in CHAIN else ("0.42", 1)
        rows.append(f"vr_dh\t{NAME}\t{name}\t{model}\t{w}\t0.15\t{fingers}\ttests/python/test_fold_split.py")
    path.write_text("\n".join(rows) + "\n")


def retarget(folder, chain_w, chain_fingers):
    table = folder / "table.tsv"
    write_table(table, chain_w, chain_fingers)
    out = folder / "out"
    run = subprocess.run([TOOL, "retarget", LAY, CDL, "--name", NAME, "--template", "dh1", "--table", str(table),
                          "--out", str(out), "--verbose"], cwd=ROOT, capture_output=True, text=True)
    return run, out


def cdl_widths(out):
    """W of every device of the written CDL, by name."""
    text = (out / f"vr_dh/cdl/{NAME}.cdl").read_text()
    return {m.group(1): Decimal(m.group(2)) for m in re.finditer(r"^(M\S+) .* w=(\S+) ", text, re.M)}


def p_gates(out, name=NAME):
    """Heights, y spans and x spans in um of the P gates (poly over diff in psdm) of the written GDS."""
    layout = kdb.Layout()
    layout.read(str(out / f"vr_dh/gds/{name}.gds"))
    cell = layout.cell(name)

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    um = Decimal(str(layout.dbu))
    boxes = [p.bbox() for p in (region(POLY) & region(DIFF) & region(PSDM)).each()]
    return [(b.height() * um, b.bottom * um, b.top * um, b.left * um, b.right * um) for b in boxes]


@pytest.fixture(scope="module")
def split(tmp_path_factory):
    return retarget(tmp_path_factory.mktemp("split"), fmax_p() + GRID, 2)


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    return retarget(tmp_path_factory.mktemp("whole"), fmax_p(), 1)


# CHAIN ONE GRID STEP ABOVE FMAX

def test_split_runs(split):
    run, _ = split
    assert run.returncode == 0, run.stderr


def test_split_fingers_add_up_to_the_table(split):
    run, out = split
    assert run.returncode == 0, run.stderr
    widths = cdl_widths(out)
    for device in CHAIN:
        assert device not in widths, device
        assert device + "_3" not in widths, device
        assert widths[device + "_1"] + widths[device + "_2"] == fmax_p() + GRID, device


def test_split_chain_in_both_halves_lines_up(split):
    """A chain with fingers in both halves has each gate one poly column through the middle."""
    run, out = split
    assert run.returncode == 0, run.stderr
    widths = cdl_widths(out)
    finger_w = {widths[d + s] for d in CHAIN for s in ("_1", "_2")}
    chain = [g for g in p_gates(out) if g[0] in finger_w]
    assert len(chain) == 2 * len(CHAIN), chain
    below = sorted(g[3:] for g in chain if g[2] <= MIDDLE)
    above = sorted(g[3:] for g in chain if g[1] >= MIDDLE)
    assert below == above or not below or not above, chain


# CHAIN AT FMAX

def test_whole_runs(whole):
    run, _ = whole
    assert run.returncode == 0, run.stderr


def test_whole_chain_is_not_folded(whole):
    run, out = whole
    assert run.returncode == 0, run.stderr
    widths = cdl_widths(out)
    for device in CHAIN:
        assert widths.get(device) == fmax_p(), device
        assert device + "_1" not in widths and device + "_2" not in widths, device


def test_whole_chain_gates_in_one_half(whole):
    run, out = whole
    assert run.returncode == 0, run.stderr
    chain = [g for g in p_gates(out) if g[0] == fmax_p()]
    below = [g for g in chain if g[2] <= MIDDLE]
    above = [g for g in chain if g[1] >= MIDDLE]
    assert len(chain) == len(CHAIN), chain
    assert not (below and above), chain


# THE WRITTEN THAND0

def test_thand0_chain_in_both_halves_lines_up():
    """vr_dh__thand0_1 as make writes it: a reset chain finger (half the table's W) in both halves is one poly column."""
    out = pathlib.Path(ROOT) / "build"
    assert (out / "vr_dh/gds/vr_dh__thand0_1.gds").is_file(), "run make first"
    table = pathlib.Path(ROOT, "sizing/table.tsv").read_text().splitlines()
    rows = {f[2]: Decimal(f[4]) for f in (line.split("\t") for line in table) if f[:2] == ["vr_dh", "vr_dh__thand0_1"]}
    w = rows["MPRA"]
    # the output P device is one finger of its own width, which may be that of a chain finger
    chain = [g for g in p_gates(out, "vr_dh__thand0_1") if g[0] == w / 2]
    assert len(chain) == 2 * len(CHAIN) + (rows["MPO"] == w / 2), chain
    below = sorted(g[3:] for g in chain if g[2] <= MIDDLE)
    above = sorted(g[3:] for g in chain if g[1] >= MIDDLE)
    if below and above:
        assert len(set(below) & set(above)) == len(CHAIN), chain
