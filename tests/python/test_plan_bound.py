import os
import re
import shutil
import subprocess
from decimal import Decimal

import pytest

from records import written

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOL = os.path.join(ROOT, "build", "cmake", "viaretarget")
CASES = "tests/cases/retarget"

PLAN = r"row \d+ cut after column \d+(?:, top turned)?, top offset -?\d+"
UM = r"\d+\.\d{3}"
ROUTED = re.compile(rf"({PLAN}): bound ({UM}) um, estimate ({UM}) um, extent ({UM}) um, width ({UM}) um")
HELD = re.compile(r"\w+: the right edge is held by")
KNOWN = [
    re.compile(rf"\w+: \d+ rows in \d+ search steps, \d+ plans, the least bound {UM} um"),
    HELD,
    re.compile(r"row \d+:(?: \w+\([^()]*\))+"),
    re.compile(rf"{PLAN}: bound {UM} um: .+"),  # failed to route or compact in x
    re.compile(rf"{PLAN}: (?!bound ).+"),  # failed to compact in y
]


def retarget(out, cell, table="sizing/table.tsv", template="dh1", templates="tech/templates", verbose=True):
    command = [TOOL, "retarget", f"cells/{cell}/{cell}.lay", f"cells/{cell}/{cell}.cdl", "--name", f"vr_dh__{cell}_1",
               "--template", template, "--table", table, "--templates", templates, "--out", str(out)]
    return subprocess.run(command + (["--verbose"] if verbose else []), cwd=ROOT, capture_output=True, text=True)


def routed_plans(stderr):
    """The routed plans of a verbose run as (plan, bound, extent); any line of no known form, or no routed plan, is an error."""
    plans = []
    held = False  # within the arcs that hold the right edge
    for line in stderr.splitlines():
        m = ROUTED.fullmatch(line)
        if m:
            plans.append((m.group(1), Decimal(m.group(2)), Decimal(m.group(4))))
        elif held and re.fullmatch(r"  \S.*", line):
            continue
        elif not any(form.fullmatch(line) for form in KNOWN):
            raise ValueError(f"unknown line on stderr: {line!r}")
        held = bool(HELD.fullmatch(line))
    if not plans:
        raise ValueError("no routed plan on stderr")
    return plans


def over_extent(plans):
    return [p for p in plans if p[1] > p[2]]


# PARSER

LINE = "row 13 cut after column 3, top offset -2: bound {} um, estimate 3.260 um, extent 2.685 um, width 2.760 um"


def test_bound_above_extent_is_a_miss():
    plans = routed_plans(LINE.format("2.690"))
    assert plans == [("row 13 cut after column 3, top offset -2", Decimal("2.690"), Decimal("2.685"))]
    assert over_extent(plans) == plans


@pytest.mark.parametrize("bound", ["2.685", "2.680"], ids=["equal", "below"])
def test_bound_up_to_extent_passes(bound):
    assert over_extent(routed_plans(LINE.format(bound))) == []


def test_every_known_form_parses():
    stderr = "\n".join([
        "vr_dh__th22_1: 16 rows in 4742 search steps, 339 plans, the least bound 2.170 um",
        "row 0: B(n2>VGND/p2>VPWR) A(VGND>n1/VPWR>p1) X(-/Z>VPWR)",
        "row 1 cut after column 3, top turned, top offset 0: bound 2.600 um: positive cycle: gate diffusion #38 W/size",
        LINE.format("2.240"),
        "row 2 cut after column 5, top offset 2: solver moved fixed node VPWR from 2.480 um to 2.490 um",
        "vr_dh__th22_1: the right edge is held by",
        "  gate diffusion #15 L/size",
        "  poly B #36 / poly pad Z #41 poly.2",
    ])
    assert len(routed_plans(stderr)) == 1


@pytest.mark.parametrize("line", [
    LINE.format("2.24"),
    LINE.format("2.240").replace(", width 2.760 um", ""),
    "row 13 cut after column 3, top offset -2: bound 2.240 um; estimate 3.260 um",
    "row 13 cut after column 3: bound 2.240 um, estimate 3.260 um, extent 2.685 um, width 2.760 um",
    "viaretarget: cells/th22/th22.lay: vr_dh__th22_1: none of the first 80 plans",
    "vr_dh__th22_1: 16 rows in 4176 search steps, 282 plans",
    "  gate diffusion #15 L/size",
], ids=["two-decimals", "no-width", "semicolon", "no-offset", "error", "no-least-bound", "arc-unheld"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError, match="unknown line"):
        routed_plans(LINE.format("2.240") + "\n" + line)


NONE_ROUTED = ("vr_dh__th22_1: 16 rows in 4176 search steps, 282 plans, the least bound 1.810 um\n"
               "row 1 cut after column 3, top offset 0: bound 1.810 um: nets A Z still share grid nodes after 12 rounds\n")


@pytest.mark.parametrize("stderr", ["", NONE_ROUTED], ids=["empty", "none-routed"])
def test_no_routed_plan_fails(stderr):
    with pytest.raises(ValueError, match="no routed plan"):
        routed_plans(stderr)


# BOUND AND EXTENT

RUNS = {
    "th22": ("th22", "sizing/table.tsv"),
    "th23w2": ("th23w2", "sizing/table.tsv"),
    "th34w2": ("th34w2", "sizing/table.tsv"),
    "thand0": ("thand0", "sizing/table.tsv"),
    "th22-fold-chain": ("th22", f"{CASES}/fold_chain.tsv"),
    "th22-fold-output": ("th22", f"{CASES}/fold_output.tsv"),
}


@pytest.fixture(scope="module", params=list(RUNS))
def run(request, tmp_path_factory):
    cell, table = RUNS[request.param]
    return retarget(tmp_path_factory.mktemp(request.param), cell, table=table)


def test_bound_within_extent(run):
    assert run.returncode == 0, run.stderr
    plans = routed_plans(run.stderr)
    assert over_extent(plans) == [], "bound above the compacted extent"


# PLAN COUNT

def low_p_row(folder):
    """tech/templates/dh1.tmpl with its P row 0.4 um lower, so that no gate contact fits between the N and P rows."""
    text = open(os.path.join(ROOT, "tech/templates/dh1.tmpl")).read()
    assert "\nrow p 1.485 2.485\n" in text, "tech/templates/dh1.tmpl has no 'row p 1.485 2.485' to lower"
    (folder / "dh1_low_p_row.tmpl").write_text(text.replace("\nrow p 1.485 2.485\n", "\nrow p 1.085 2.085\n"))
    shutil.copy(os.path.join(ROOT, "tech/templates/hd1.tmpl"), folder)


COUNT = re.compile(r"none of the first (\d+) plans by estimate routes and compacts at any of the (\d+) routing costs")


def test_no_plan_routes(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    low_p_row(templates)
    out = tmp_path / "out"
    r = retarget(out, "th22", template="dh1_low_p_row", templates=str(templates), verbose=False)
    assert r.returncode == 2, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("viaretarget: cells/th22/th22.lay: vr_dh__th22_1: none of the first "), lines[0]
    m = COUNT.search(lines[0])
    assert m, lines[0]
    assert "has no level for its contact" in lines[0], lines[0]
    assert written(out) == [], "a refused run left files behind"

    # the count is that of the plans tried at each cost: a verbose run prints one failed line a plan and cost
    plans, costs = int(m.group(1)), int(m.group(2))
    v = retarget(tmp_path / "verbose", "th22", template="dh1_low_p_row", templates=str(templates))
    failed = [line for line in v.stderr.splitlines() if re.fullmatch(rf"{PLAN}: bound {UM} um: .+", line)]
    assert plans > 0 and costs > 0 and len(failed) == plans * costs, (plans, costs, len(failed))
