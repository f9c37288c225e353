import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOL = os.path.join(ROOT, "build", "cmake", "viaretarget")
SOURCE = "cells/th23w2/th23w2.lay"
CDL = "cells/th23w2/th23w2.cdl"
SWAPPED = "tests/cases/recognise/th23w2_swapped.lay"
SWAP = "tests/cases/recognise/swap.py"


def devices(cdl):
    with open(os.path.join(ROOT, cdl)) as f:
        return [line.split()[0] for line in f if line[:1] in "Mm"]


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("swapped") / "out"
    run = subprocess.run([TOOL, "retarget", SWAPPED, CDL, "--name", "vr_dh__th23w2_1", "--template", "dh1",
                          "--table", "sizing/table.tsv", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    return run, out


# CASE FILE

def test_swap_regenerates_the_case():
    made = subprocess.run([sys.executable, SWAP], cwd=ROOT, capture_output=True, check=True).stdout
    with open(os.path.join(ROOT, SWAPPED), "rb") as f:
        assert made == f.read(), f"{SWAPPED} differs from the output of {SWAP}"


def test_case_differs_from_its_source_only_in_nets_a_and_b():
    with open(os.path.join(ROOT, SOURCE)) as f:
        source = f.read().splitlines()
    with open(os.path.join(ROOT, SWAPPED)) as f:
        case = f.read().splitlines()
    assert len(case) == len(source)
    changed = [(a, b) for a, b in zip(source[1:], case[1:]) if a != b]
    assert changed
    for a, b in changed:
        assert {a.rsplit("=", 1)[1], b.rsplit("=", 1)[1]} == {"A", "B"}, (a, b)
        assert a.rsplit("=", 1)[0] == b.rsplit("=", 1)[0], (a, b)


# REFUSAL

def test_swapped_case_is_refused(swapped):
    run, _ = swapped
    assert run.returncode != 0, run.stdout
    assert len(run.stderr.splitlines()) == 1, run.stderr


def test_refusal_names_the_lay(swapped):
    run, _ = swapped
    assert run.stderr.startswith(f"viaretarget: {SWAPPED}:"), run.stderr


def test_refusal_points_at_a_swapped_line(swapped):
    run, _ = swapped
    m = re.match(rf"viaretarget: {re.escape(SWAPPED)}:(\d+): ", run.stderr)
    assert m, run.stderr
    with open(os.path.join(ROOT, SWAPPED)) as f:
        line = f.read().splitlines()[int(m.group(1)) - 1]
    assert re.search(r" net=[AB]$", line), line


def test_refusal_names_a_place(swapped):
    run, _ = swapped
    assert re.search(r"\(-?\d+\.\d+, -?\d+\.\d+\)", run.stderr), run.stderr


def test_refusal_names_a_device(swapped):
    run, _ = swapped
    named = [d for d in devices(CDL) if re.search(rf"\b{d}\b", run.stderr)]
    assert named, run.stderr


def test_refused_run_writes_nothing(swapped):
    _, out = swapped
    assert not out.exists() or not any(out.rglob("*"))
