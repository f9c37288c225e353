import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))

import loop  # noqa: E402
import study  # noqa: E402
import table  # noqa: E402

BOUNDS = table.limits()
INV_MODELS = {"MNO": "nfet_01v8_lvt", "MPO": "pfet_01v8"}


def inv_sweep(points):
    return loop.Sweep("inv-0v5", "inv", "vr_dh", "dh1", 0.5, "inv", points, {"Wn": [420], "Wp": [700]}, {})


def inv_point(i, wn=420, wp=700):
    return loop.make_point("vr_dh", "inv", i, {"MNO": wn, "MPO": wp}, INV_MODELS, BOUNDS)


def netlist(folder, name, ports="A VGND VNB VPB VPWR Z"):
    path = folder / f"{name}.spice"
    path.write_text(f"* test netlist\n.subckt {name} {ports}\n.ends\n")
    return path


# values of the inverter bench that pass: Z high, low in DATA, high again
INV_GOOD = {"vsp": 0.25, "z0": 0.5, "tf": 2e-8, "df": 1.5e-8, "zd": 0.0, "tr": 3e-8, "dr": 2e-8, "zn": 0.5}


def inv_log(points, values=INV_GOOD, failed=()):
    lines = ["Circuit: * test", "Doing analysis at TEMP = 27.000000"]
    for p in points:
        for m, v in values.items():
            if m in failed:
                lines.append(f" meas tran {m}_{p.index} TRIG v(z_{p.index}) VAL=0.05 RISE=1 failed!")
            else:
                lines.append(f"{m}_{p.index}             =  {v:e}")
    return "\n".join(lines) + "\n"


# NAMES, TABLES AND CONFIGURATION (O4, L4)

def test_each_point_has_its_own_name_and_table():
    points = [inv_point(1), inv_point(2, wp=1300)]
    sweep = inv_sweep(points)
    assert [p.name for p in points] == ["vr_dh__inv_1__g01", "vr_dh__inv_1__g02"]
    texts = [loop.point_table(sweep, p) for p in points]
    assert texts[0] != texts[1]
    for p, text in zip(points, texts):
        rows = [x.split("\t") for x in text.splitlines() if x and not x.startswith("#")]
        assert rows[0] == list(table.HEADER)
        assert {r[1] for r in rows[1:]} == {p.name}
        assert {r[7] for r in rows[1:]} == {"reports/grid-0v5.md#inv-0v5"}
    assert "\tMPO\tpfet_01v8\t1.3\t0.15\t2\t" in texts[1]


def test_configuration_lists_each_point_with_its_own_files(tmp_path):
    points = [inv_point(1), inv_point(2, wp=1300)]
    text = loop.configuration(inv_sweep(points), points, loop.RUNS / "inv-0v5" / "cells")
    assert text.startswith(loop.FIRST_LINE + "\n")
    assert 'include = "signoff/vr_dh.limits.toml"' in text
    assert 'name = "sizing-inv-0v5"' in text
    assert 'cells = ["vr_dh__inv_1__g01", "vr_dh__inv_1__g02"]' in text
    for p in points:
        assert f'schematic = "build/sizing/inv-0v5/cells/vr_dh/cdl/{p.name}.cdl"' in text
    assert 'init = ["set num_threads=1"]' in text


def test_unbuildable_point_is_out_with_its_reason():
    bad = inv_point(2, wn=500)  # two fingers of at least 0.42 um exceed 0.5 um, one finger exceeds the row
    assert bad.reason and bad.reason.startswith("not buildable: MNO: W 0.5 um cannot be laid")
    assert not bad.ok
    assert inv_point(1).reason is None


def test_study_templates_leave_out_hvtp_of_hd1_only(tmp_path):
    folder = loop.study_templates(tmp_path / "t")
    hd1 = (folder / "hd1.tmpl").read_text()
    assert not re.search(r"^band hvtp", hd1, re.M)
    assert (loop.TEMPLATES / "hd1.tmpl").read_text().count("\n") == hd1.count("\n") + 1
    assert (folder / "dh1.tmpl").read_text() == (loop.TEMPLATES / "dh1.tmpl").read_text()


# DECKS

def test_deck_holds_every_point_with_its_own_source_and_load(tmp_path):
    points = [inv_point(1), inv_point(2, wp=1300)]
    netlists = {p.name: netlist(tmp_path, p.name) for p in points}
    text = loop.deck(inv_sweep(points), points, "tt", netlists)
    assert text.count(".lib ") == 1
    for p in points:
        i = p.index
        assert f".include {p.name}.spice" in text
        assert f"Vdd_{i} vdd_{i} 0 0.5" in text
        assert f"Ea_{i} a_{i} 0 drive 0 1" in text
        assert f"Cl_{i} z_{i} 0 10f" in text
        assert f"X{i} a_{i} 0 0 vdd_{i} vdd_{i} z_{i} {p.name}" in text
    lines = text.splitlines()
    assert lines.index("reset") > max(i for i, x in enumerate(lines) if x.startswith("dc "))
    assert lines.index("reset") < min(i for i, x in enumerate(lines) if x.startswith("tran "))
    tran = next(x for x in lines if x.startswith("tran "))
    step, stop = float(tran.split()[1]), float(tran.split()[2])
    assert round(stop / step) == 3 * loop.PHASE_STEPS


def test_gate_deck_sweeps_up_then_down(tmp_path):
    sweep = loop.gate_sweep("th22", BOUNDS, {"MNO": 420, "MPO": 1000}, set_wn=(420,), reset_wp=(700,))
    p = sweep.points[0]
    text = loop.deck(sweep, [p], "tt", {p.name: netlist(tmp_path, p.name, "A B VGND VNB VPB VPWR Z")})
    dcs = [x for x in text.splitlines() if x.startswith("dc ")]
    assert dcs == ["dc Vdrive 0 0.5 0.005", "dc Vdrive 0.5 0 -0.005"]
    assert "meas dc vspset_g01 when v(z_g01)=v(a_g01) RISE=1" in text
    assert "meas dc vspreset_g01 when v(z_g01)=v(a_g01) FALL=1" in text


def test_deck_on_a_missing_netlist_fails(tmp_path):
    p = inv_point(1)
    with pytest.raises(table.InputError, match=r"vr_dh__inv_1__g01\.spice: cannot read"):
        loop.deck(inv_sweep([p]), [p], "tt", {p.name: tmp_path / f"{p.name}.spice"})


def test_deck_on_a_netlist_without_the_point_fails(tmp_path):
    p = inv_point(1)
    other = netlist(tmp_path, "vr_dh__inv_1__g02")
    with pytest.raises(table.InputError, match="no subcircuit vr_dh__inv_1__g01"):
        loop.deck(inv_sweep([p]), [p], "tt", {p.name: other})


# MEASURES

def test_inverter_measures_are_read_and_judged():
    p = inv_point(1)
    sweep = inv_sweep([p])
    loop.judge(sweep, p, study.read_measures(inv_log([p]), loop.measure_names(sweep, [p], "tt"), "log"), "tt")
    assert p.ok and p.vsp() == 0.25 and (p.tr, p.tf, p.dr, p.df) == (3e-8, 2e-8, 2e-8, 1.5e-8)
    assert p.edge_imbalance == pytest.approx(1 / 3)


@pytest.mark.parametrize("measure", ["vsp", "tr", "df"])
def test_failed_measure_puts_the_point_out(measure):
    p = inv_point(1)
    sweep = inv_sweep([p])
    values = study.read_measures(inv_log([p], failed=(measure,)), loop.measure_names(sweep, [p], "tt"), "log")
    assert values[f"{measure}_g01"] is None
    loop.judge(sweep, p, values, "tt")
    assert not p.ok and f"measure {measure} failed" in p.reason


def test_inverter_output_of_the_wrong_sense_is_out():
    p = inv_point(1)
    sweep = inv_sweep([p])
    values = dict(INV_GOOD, z0=0.0, zd=0.5, zn=0.0)  # Z follows A: not an inverter
    loop.judge(sweep, p, study.read_measures(inv_log([p], values), loop.measure_names(sweep, [p], "tt"), "log"),
               "tt")
    assert not p.ok and "NULL rail" in p.reason


@pytest.mark.parametrize("log", ["", "Circuit: * test\nno simulations run!\n", "vsp_g01 = nan\n"],
                         ids=["empty", "no measure", "garbled"])
def test_empty_or_garbled_log_fails(log):
    p = inv_point(1)
    with pytest.raises(study.MeasureError):
        study.read_measures(log, loop.measure_names(inv_sweep([p]), [p], "tt"), "log")


def test_selector_never_takes_a_point_whose_vsp_failed():
    good, flagged = inv_point(1), inv_point(2, wp=420)
    sweep = inv_sweep([good, flagged])
    values = study.read_measures(inv_log([good]), loop.measure_names(sweep, [good], "tt"), "log")
    loop.judge(sweep, good, values, "tt")
    balanced = dict(INV_GOOD, tr=2e-8, dr=1.5e-8)  # no imbalance at all, but no Vsp
    values = study.read_measures(inv_log([flagged], balanced, failed=("vsp",)),
                                loop.measure_names(sweep, [flagged], "tt"), "log")
    loop.judge(sweep, flagged, values, "tt")
    for order in ([good, flagged], [flagged, good]):
        assert study.select(order) is good


def measured(i, wp, tr, tf, vsp):
    p = inv_point(i, wp=wp)
    p.values = dict(INV_GOOD, vsp=vsp, tr=tr, tf=tf, dr=tr, df=tf)
    p.tr, p.tf, p.dr, p.df = tr, tf, tr, tf
    return p


def test_selector_on_a_non_monotonic_grid_is_the_same_in_every_order():
    # Vsp and the imbalance do not grow with Wp (a model bin between 1.0 and 1.3 um)
    points = [measured(1, 700, 90e-9, 60e-9, 0.29), measured(2, 1000, 70e-9, 66e-9, 0.31),
              measured(3, 1300, 80e-9, 60e-9, 0.30), measured(4, 1600, 66e-9, 70e-9, 0.32),
              measured(5, 2000, 69.8e-9, 66e-9, 0.33)]
    for order in (points, points[::-1], points[2:] + points[:2]):
        # g05 is least (5.44 %); g02 and g04 (5.71 %) tie with it, and g02 is the narrowest
        assert study.select(order) is points[1]
        assert [p.index for p in study.ranking(order)] == ["g02", "g04", "g05", "g03", "g01"]


# RUNS: SHARED DECK, CRASH, MISSING NETLIST (L4)

def test_failed_shared_deck_runs_points_one_by_one(monkeypatch, tmp_path):
    points = [inv_point(1), inv_point(2, wp=1300)]
    netlists = {p.name: netlist(tmp_path, p.name) for p in points}
    sweep = inv_sweep(points)
    runs = []

    def fake(folder, text, init, mine):
        runs.append(folder.name)
        if len(mine) > 1:
            return 1, "Error: no simulations run!\n", 0.0
        if "vr_dh__inv_1__g01" in mine:
            return 0, inv_log(points[:1]), 0.0
        return 139, "", 0.0  # a crash of the point's own run

    monkeypatch.setattr(loop, "run_deck", fake)
    notes, _ = loop.simulate(sweep, points, "tt", "set num_threads=1\n", tmp_path / "tt", netlists)
    assert runs == ["tt", "tt-g01", "tt-g02"]
    assert notes and "own deck" in notes[0]
    assert points[0].ok
    assert not points[1].ok and "ngspice exited with 139" in points[1].reason
    assert points[1].tr is None


def test_point_that_signoff_does_not_extract_is_out(monkeypatch, tmp_path):
    points = [inv_point(1), inv_point(2, wp=1300)]
    sweep = inv_sweep(points)
    folder = tmp_path / "inv-0v5"
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    monkeypatch.setattr(loop, "EXTRACTED", extracted)

    def fake(command, **kwargs):
        names = command[3:]
        if len(names) > 1:
            return subprocess.CompletedProcess(command, 1, "error: vr_dh__inv_1__g02: no layout\n")
        if names == ["vr_dh__inv_1__g01"]:
            netlist(extracted, names[0])
            return subprocess.CompletedProcess(command, 0, "wrote it\n")
        return subprocess.CompletedProcess(command, 1, "error: vr_dh__inv_1__g02: no layout\n")

    monkeypatch.setattr(loop.subprocess, "run", fake)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    folder.mkdir()
    notes = loop.extract(sweep, points, folder)
    assert notes and "each point was extracted alone" in notes[0]
    assert points[0].reason is None and (folder / "netlists" / "vr_dh__inv_1__g01.spice").is_file()
    assert points[1].reason == "not extracted: error: vr_dh__inv_1__g02: no layout"
    assert 'cells = ["vr_dh__inv_1__g01"]' in (folder / "points.toml").read_text()


def test_extraction_that_writes_no_netlist_is_a_failure(monkeypatch, tmp_path):
    p = inv_point(1)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    monkeypatch.setattr(loop, "EXTRACTED", extracted)
    monkeypatch.setattr(loop.subprocess, "run", lambda command, **k: subprocess.CompletedProcess(command, 0, ""))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    (tmp_path / "f").mkdir()
    loop.extract(inv_sweep([p]), [p], tmp_path / "f")
    assert p.reason.startswith("not extracted: signoff extract wrote no")


def test_point_the_tool_refuses_is_out_with_its_message(monkeypatch, tmp_path):
    p = inv_point(1)
    message = "viaretarget: cells/inv/inv.lay: vr_dh__inv_1__g01: none of the first 80 plans routes"
    monkeypatch.setattr(loop.subprocess, "run",
                        lambda command, **k: subprocess.CompletedProcess(command, 2, f"{message}\n"))
    loop.retarget(inv_sweep([p]), p, tmp_path)
    assert p.reason == f"not retargeted: {message}"
    assert (tmp_path / "tables" / "vr_dh__inv_1__g01.tsv").is_file()


def test_point_whose_width_the_tool_does_not_print_is_out(monkeypatch, tmp_path):
    p = inv_point(1)
    monkeypatch.setattr(loop.subprocess, "run", lambda command, **k: subprocess.CompletedProcess(command, 0, "\n"))
    loop.retarget(inv_sweep([p]), p, tmp_path)
    assert p.reason == "not retargeted: the tool printed no width"
    good = inv_point(2)
    line = "vr_dh__inv_1__g02: 1.380 um wide, 2 plans tried, row 0 cut after column 1, top offset 0, 0.006 s\n"
    monkeypatch.setattr(loop.subprocess, "run", lambda command, **k: subprocess.CompletedProcess(command, 0, line))
    loop.retarget(inv_sweep([good]), good, tmp_path)
    assert good.reason is None and good.width_um == "1.380"


# SECOND SIMULATION

PLAIN = {"vsp": 0.836, "tr": 152e-12, "tf": 46.5e-12, "imbalance": study.spread(152e-12, 46.5e-12)}


def figures(vsp=0.84, tr=170e-12, tf=50e-12, imbalance=None):
    return {"vsp": vsp, "tr": tr, "tf": tf, "imbalance": study.spread(tr, tf) if imbalance is None else imbalance}


def test_second_simulation_passes_a_close_point():
    assert all(row[4] for row in loop.compare(figures(), PLAIN))


@pytest.mark.parametrize("wrong,figure", [
    (figures(tr=2 * 152e-12), "tr"),                        # a factor of 2
    (figures(tf=46.5e-12 / 2), "tf"),
    (figures(tr=50e-12, tf=170e-12), "tr"),                 # rise and fall swapped
    (figures(vsp=1.8 - 0.84), "vsp"),                       # Vsp measured from the other rail
    (figures(imbalance=(170 - 50) / 50), "imbalance"),      # over the smaller edge
    (figures(vsp=0.84 + 0.051), "vsp"),                     # just past the bound
])
def test_second_simulation_catches(wrong, figure):
    rows = {row[0]: row[4] for row in loop.compare(wrong, PLAIN)}
    assert not rows[figure]


def test_plain_figures_with_a_failed_measure_fail():
    log = "vsp = 8.36e-01\n meas tran tr TRIG v(out) VAL=0.18 RISE=1 failed!\ntf = 4.6e-11\n"
    with pytest.raises(loop.LoopError, match="measure tr of the plain deck failed"):
        loop.plain_figures(log, "plain")


def test_published_table_is_read():
    book = loop.published()
    assert sorted(book) == ["1.0", "2.0", "2.5", "3.0", "3.5", "4.0"]
    assert book["3.5"]["vsp_v"] == 0.9002 and book["1.0"]["tr_ps"] == 141.7


def test_garbled_published_table_fails(monkeypatch, tmp_path):
    bad = tmp_path / "tables.tsv"
    bad.write_text("wp_wn\twp_um\tvsp_v\ttf_ps\ttr_ps\timbalance_pct\n1.0\t1.0\t0.8390\t49.4\tx\t65.1\n")
    monkeypatch.setattr(loop, "PUBLISHED", bad)
    with pytest.raises(table.InputError, match="is not 6 numbers"):
        loop.published()


# RUN FOLDERS (B4)

def test_every_spiceinit_the_loop_writes_holds_one_thread(monkeypatch, tmp_path):
    init = study.spiceinit(os.environ["PDK_ROOT"])
    monkeypatch.setattr(loop.subprocess, "run", lambda command, **k: subprocess.CompletedProcess(command, 0, ""))
    loop.run_deck(tmp_path / "run", "* deck\n.end\n", init, {})
    written = list(tmp_path.rglob(".spiceinit"))
    assert written
    for path in written:
        assert "set num_threads=1" in path.read_text().splitlines()


# THROUGH THE TOOLS: two INV points and one the folder cannot build (O4, L4)

@pytest.mark.skipif(shutil.which("signoff") is None or not loop.TOOL.is_file(), reason="needs signoff and make")
def test_two_inv_points_through_retarget_and_extraction(tmp_path):
    init = study.spiceinit(os.environ["PDK_ROOT"])
    sweep = loop.inv_0v5_sweep(BOUNDS, wn=(420, 500), wp=(700, 1300))
    run = loop.run_sweep(sweep, tmp_path, init, 2, choose=False)
    built = [p for p in sweep.points if p.reason is None]
    assert [p.name for p in built] == ["vr_dh__inv_1__g01", "vr_dh__inv_1__g02"]
    for p in sweep.points[2:]:
        assert p.reason.startswith("not buildable: MNO: W 0.5 um")
    folder = run["folder"]
    config = (folder / "points.toml").read_text()
    assert 'cells = ["vr_dh__inv_1__g01", "vr_dh__inv_1__g02"]' in config
    for p in built:
        assert p.ok, p.reason
        assert (folder / "tables" / f"{p.name}.tsv").is_file()
        spice = (folder / "netlists" / f"{p.name}.spice").read_text()
        assert f".subckt {p.name} " in spice
        assert not (loop.EXTRACTED / f"{p.name}.spice").exists()
    # the wider P pulls up faster and moves Vsp up
    g01, g02 = built
    assert g02.tr < g01.tr and g02.vsp() > g01.vsp()
    for path in tmp_path.rglob(".spiceinit"):
        assert "set num_threads=1" in path.read_text().splitlines()
