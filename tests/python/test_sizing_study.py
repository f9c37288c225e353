import itertools
import os
import pathlib
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))

import study  # noqa: E402
import table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
STEP = 5  # nm, one grid step
N_LIMITS = (420, 455)  # Wmin, Fmax of tests/cases/sizing/limits.*
P_LIMITS = (420, 1000)
TH22 = study.CELLS["th22"]
DEVICES = [d for group in TH22.groups.values() for d in group]


def point(name, tr, tf, extra=0, reason=None):
    """A point with all devices at 0.42 um and MPO wider by extra nm."""
    widths = {d: 420 for d in DEVICES}
    widths["MPO"] += extra
    return study.Point(name, widths, {d: 1 for d in DEVICES}, tr=tr, tf=tf, dr=1e-9, df=1e-9, reason=reason)


def imbalanced(name, imbalance, extra=0, reason=None):
    return point(name, 100e-9, 100e-9 * (1 - imbalance), extra, reason)


def timed(name, edge, delay, extra=0, reason=None):
    """A point of the given edge and delay imbalances, the fall slower than the rise."""
    p = point(name, 100e-9, 100e-9 * (1 - edge), extra, reason)
    p.dr, p.df = 200e-9 * (1 - delay), 200e-9
    return p


# SELECTOR

def test_selector_takes_least_imbalance_in_both_orders():
    points = [imbalanced("a", 0.20), imbalanced("b", 0.05, extra=500), imbalanced("c", 0.12)]
    assert study.select(points).name == "b"
    assert study.select(points[::-1]).name == "b"


def test_tie_within_half_percent_goes_to_smaller_total_width():
    points = [imbalanced("wide", 0.100, extra=300), imbalanced("narrow", 0.104)]
    assert study.select(points).name == "narrow"
    assert study.select(points[::-1]).name == "narrow"


def test_just_past_half_percent_is_no_tie():
    points = [imbalanced("wide", 0.100, extra=300), imbalanced("narrow", 0.1051)]
    assert study.select(points).name == "wide"
    assert study.select(points[::-1]).name == "wide"


def test_failed_point_is_never_picked():
    failed = [
        point("no_tr", None, 100e-9, reason="measure tr failed"),
        imbalanced("unsettled", 0.0, reason="Z does not pass 90 % in DATA"),
    ]
    good = imbalanced("good", 0.30, extra=900)
    for points in (failed + [good], [good] + failed):
        assert study.select(points).name == "good"
        assert [p.name for p in study.ranking(points)] == ["good"]
    with pytest.raises(study.StudyError):
        study.select(failed)


def test_imbalance_is_the_larger_of_edge_and_delay():
    p = timed("p", 0.10, 0.30)
    assert p.edge_imbalance == pytest.approx(0.10)
    assert p.delay_imbalance == pytest.approx(0.30)
    assert p.imbalance == pytest.approx(0.30)
    q = timed("q", 0.25, 0.05)
    assert q.imbalance == pytest.approx(0.25)
    q.dr, q.df = q.df, q.dr
    assert q.delay_imbalance == pytest.approx(0.05)


def test_selection_on_a_table_is_the_same_in_every_order():
    table_points = [timed("edge_only", 0.01, 0.60), timed("even", 0.20, 0.21, extra=600),
                    timed("delay_only", 0.45, 0.02), timed("narrow_even", 0.213, 0.20),
                    timed("failed", 0.00, 0.00, reason="measure df failed")]
    for order in itertools.permutations(table_points):
        assert study.select(order).name == "narrow_even"
        assert [p.name for p in study.ranking(order)] == ["narrow_even", "even", "delay_only", "edge_only"]


def test_least_edge_imbalance_with_a_large_delay_imbalance_is_not_picked():
    points = [timed("fast_edges", 0.005, 0.69), timed("balanced", 0.12, 0.10, extra=1200)]
    for order in (points, points[::-1]):
        assert study.select(order).name == "balanced"
        assert study.select(order, study.operator.attrgetter("edge_imbalance")).name == "fast_edges"


def test_delay_tie_within_half_percent_goes_to_smaller_total_width():
    points = [timed("wide", 0.02, 0.300, extra=300), timed("narrow", 0.02, 0.3049)]
    for order in (points, points[::-1]):
        assert study.select(order).name == "narrow"


def test_delay_just_past_half_percent_is_no_tie():
    points = [timed("wide", 0.02, 0.300, extra=300), timed("narrow", 0.02, 0.3051)]
    for order in (points, points[::-1]):
        assert study.select(order).name == "wide"


@pytest.mark.parametrize("measure", ["tr", "tf", "dr", "df"])
def test_point_with_a_failed_measure_is_never_picked(measure):
    flagged = timed("flagged", 0.0, 0.0, reason=f"measure {measure} failed")
    setattr(flagged, measure, None)
    unflagged = timed("unflagged", 0.0, 0.0)
    setattr(unflagged, measure, None)
    good = timed("good", 0.40, 0.45, extra=900)
    for order in itertools.permutations([flagged, unflagged, good]):
        assert study.select(order).name == "good"
        assert [p.name for p in study.ranking(order)] == ["good"]
    assert flagged.imbalance is None and unflagged.delay_imbalance is None
    with pytest.raises(study.StudyError):
        study.select([flagged, unflagged])


def test_ranking_follows_the_selector():
    points = [imbalanced("a", 0.100, extra=300), imbalanced("b", 0.103), imbalanced("c", 0.30)]
    assert [p.name for p in study.ranking(points)] == ["b", "a", "c"]
    assert [p.name for p in study.ranking(points[::-1])] == ["b", "a", "c"]


# MEASURES

NAMES = study.measure_names([point("p001", None, None)])
GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
z0_p001             =  4.866919e-06
tr_p001             =  8.464584e-08 targ=  1.178869e-06 trig=  1.094224e-06
dr_p001             =  1.307028e-07 targ=  1.131203e-06 trig=  1.000500e-06
zd_p001             =  4.999997e-01
tf_p001             =  1.412731e-07 targ=  2.260075e-06 trig=  2.118802e-06
df_p001             =  1.798653e-07 targ=  2.180365e-06 trig=  2.000500e-06
zn_p001             =  4.794531e-06
Total analysis time (seconds) = 0.608406
"""


def test_measures_are_read():
    values = study.read_measures(GOOD_LOG, NAMES, "log")
    assert values["tr_p001"] == 8.464584e-08
    p = point("p001", None, None)
    study.judge(p, values)
    assert p.ok and p.reason is None
    assert p.edge_imbalance == pytest.approx((1.412731e-07 - 8.464584e-08) / 1.412731e-07)
    assert p.delay_imbalance == pytest.approx((1.798653e-07 - 1.307028e-07) / 1.798653e-07)
    assert p.imbalance == p.edge_imbalance


def test_failed_measure_puts_point_out():
    log = GOOD_LOG.replace(
        "tr_p001             =  8.464584e-08 targ=  1.178869e-06 trig=  1.094224e-06",
        " .meas tran tr_p001 trig v(zp001) val=0.05 rise=1 td=2e-06 targ v(zp001) val=0.45 rise=1 td=2e-06 failed!")
    values = study.read_measures(log, NAMES, "log")
    assert values["tr_p001"] is None
    p = point("p001", None, None)
    study.judge(p, values)
    assert not p.ok and "measure tr failed" in p.reason


def test_unsettled_point_is_out():
    log = GOOD_LOG.replace("zd_p001             =  4.999997e-01", "zd_p001             =  4.4e-01")
    p = point("p001", None, None)
    study.judge(p, study.read_measures(log, NAMES, "log"))
    assert not p.ok and "90 %" in p.reason


@pytest.mark.parametrize("log", [
    "",
    "\n\n",
    "Doing analysis at TEMP = 27.000000\nTotal analysis time (seconds) = 0.6\n",
    GOOD_LOG.replace("=  1.412731e-07", "=  1.41x2731e-07"),
    GOOD_LOG.replace("zn_p001             =  4.794531e-06\n", ""),
    GOOD_LOG + "zn_p001             =  4.794531e-06\n",
    GOOD_LOG.replace("=  4.999997e-01", "="),
])
def test_empty_or_garbled_measure_file_fails(log):
    with pytest.raises(study.MeasureError):
        study.read_measures(log, NAMES, "log")


def test_failed_shared_deck_runs_points_one_by_one(monkeypatch, tmp_path):
    circuit = types.SimpleNamespace(pins=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"), inputs=("A", "B"),
                                    cell="vr_sh__th22_1", description=TH22, subckt=lambda: [])
    points = [point("p001", None, None), point("p002", None, None)]
    runs = []

    def fake(folder, deck_text, init):
        runs.append(folder.name)
        if "p001" in deck_text and "p002" in deck_text:
            return 1, "Error: timestep too small\n", 0.0
        if "p001" in deck_text:
            return 0, GOOD_LOG, 0.0
        return 0, "", 0.0

    monkeypatch.setattr(study, "ngspice", fake)
    notes, _ = study.simulate(circuit, points, "tt", "set num_threads=1\n", tmp_path / "tt-sweep")
    assert runs == ["tt-sweep", "tt-sweep-p001", "tt-sweep-p002"]
    assert notes and "own deck" in notes[0]
    assert points[0].ok
    assert not points[1].ok and "ngspice run failed" in points[1].reason


def test_point_that_fails_at_ss_gives_way_to_the_next_in_order(monkeypatch, tmp_path):
    order = [timed("p007", 0.01, 0.02), timed("p003", 0.02, 0.02), timed("p009", 0.03, 0.03)]
    runs = []

    def fake(circuit, points, corner, init, folder):
        assert corner == "ss" and len(points) == 1
        runs.append(folder.name)
        check = points[0]
        check.tr, check.tf, check.dr, check.df = 1e-6, 1e-6, 1e-6, 1e-6
        if check.name == "p007":
            check.reason = "Z does not pass 10 % in NULL"
        return [], 1.0

    monkeypatch.setattr(study, "simulate", fake)
    chosen, attempts, spent = study.check_at_ss(None, order, "", tmp_path)
    assert chosen is order[1] and runs == ["ss-p007", "ss-p003"] and spent == 2.0
    assert [a["point"].name for a in attempts] == ["p007", "p003"]
    assert attempts[0]["point_ss"].reason == "Z does not pass 10 % in NULL"


def test_no_point_complete_at_ss_fails_after_its_count(monkeypatch, tmp_path):
    order = [timed(f"p{i:03d}", 0.01 * i, 0.0) for i in range(1, study.SS_TRIES + 3)]
    runs = []

    def fake(circuit, points, corner, init, folder):
        runs.append(folder.name)
        points[0].reason = "measure tf failed"
        return [], 1.0

    monkeypatch.setattr(study, "simulate", fake)
    with pytest.raises(study.StudyError, match=rf"none of the first {study.SS_TRIES} points .*p001: measure tf failed"):
        study.check_at_ss(None, order, "", tmp_path)
    assert len(runs) == study.SS_TRIES


def test_spiceinit_holds_one_thread(tmp_path):
    spinit = tmp_path / study.KIT_SPINIT
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* kit lines\nset ngbehavior=hsa\n")
    text = study.spiceinit(tmp_path)
    assert text.splitlines() == ["* kit lines", "set ngbehavior=hsa", "set num_threads=1"]


# FINGERS

def test_limits_are_read_from_rules_and_template():
    bounds = table.limits(CASES / "limits.rules", CASES / "limits.tmpl")
    assert bounds["nfet_01v8_lvt"] == N_LIMITS
    assert bounds["pfet_01v8"] == P_LIMITS


@pytest.mark.parametrize("limits,w,count", [
    (N_LIMITS, 420, 1), (N_LIMITS, 420 - STEP, None), (N_LIMITS, 455, 1), (N_LIMITS, 455 + STEP, None),
    (N_LIMITS, 840, 2), (N_LIMITS, 840 - STEP, None), (N_LIMITS, 910, 2), (N_LIMITS, 910 + STEP, None),
    (P_LIMITS, 420, 1), (P_LIMITS, 420 - STEP, None), (P_LIMITS, 1000, 1), (P_LIMITS, 1000 + STEP, 2),
    (P_LIMITS, 840, 1), (P_LIMITS, 2000, 2), (P_LIMITS, 2000 + STEP, 3),
])
def test_finger_count_at_limits(limits, w, count):
    if count is None:
        with pytest.raises(ValueError, match="MX"):
            table.fingers("MX", w, *limits)
    else:
        assert table.fingers("MX", w, *limits) == count


def case_limits():
    return table.limits(CASES / "limits.rules", CASES / "limits.tmpl")


def study_file(tmp_path, rows):
    path = tmp_path / "th22_0v5.tsv"
    lines = [table.STUDY_FIRST_LINE, "\t".join(table.STUDY_HEADER)]
    lines += ["\t".join(r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rows_of_cdl(w_of=None):
    _, _, devices = table.read_cdl(TH22.cdl)
    model = {"n": "nfet_01v8_lvt", "p": "pfet_01v8"}
    return [(d.name, model[d.model[0]], (w_of or {}).get(d.name, "0.42"), d.l) for d in devices]


def test_unbuildable_width_fails_naming_the_device(tmp_path):
    path = study_file(tmp_path, rows_of_cdl({"MNSB": "0.5"}))
    with pytest.raises(table.InputError, match=r"th22_0v5.tsv:4: MNSB: W 0.5 um"):
        table.cell_rows("th22", case_limits(), study=path)


def test_table_rows_follow_cdl_order_with_fingers(tmp_path):
    path = study_file(tmp_path, rows_of_cdl({"MPO": "1.3"})[::-1])
    out = table.cell_rows("th22", case_limits(), study=path)
    _, _, devices = table.read_cdl(TH22.cdl)
    names = [d.name for d in devices]
    assert [r[2] for r in out if r[0] == "vr_sh"] == names
    assert [r[2] for r in out if r[0] == "vr_dh"] == names
    assert {r[2]: r[6] for r in out if r[0] == "vr_dh"}["MPO"] == "2"


@pytest.mark.parametrize("change", ["header", "missing", "extra", "garbled"])
def test_bad_study_file_fails(tmp_path, change):
    rows = rows_of_cdl()
    if change == "missing":
        rows = rows[1:]
    elif change == "extra":
        rows = rows + [("MNX", "nfet_01v8_lvt", "0.42", "0.15")]
    elif change == "garbled":
        rows[3] = (rows[3][0], rows[3][1], "0.4x", rows[3][3])
    path = study_file(tmp_path, rows)
    if change == "header":
        path.write_text(path.read_text().replace("w_um", "width"))
    with pytest.raises(table.InputError, match="th22_0v5.tsv"):
        table.cell_rows("th22", case_limits(), study=path)


# CELL DESCRIPTIONS

def cdl_copy(tmp_path, cell, old=None, new=None):
    text = study.CELLS[cell].cdl.read_text()
    if old:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / f"{cell}.cdl"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", sorted(study.CELLS))
def test_description_matches_its_cdl(cell):
    circuit = study.Circuit(study.CELLS[cell])
    assert [d.name for d in circuit.devices] and circuit.cell == f"vr_sh__{cell}_1"
    assert set(circuit.model.values()) == {"nfet_01v8_lvt", "pfet_01v8"}


@pytest.mark.parametrize("cell,old,new", [
    ("th34w2", "MNSC2 n1 C n2", "MNSX n1 C n2"),
    ("thand0", "MPHC p5 C p6 VPB pfet_01v8_hvt w=0.94 l=0.15\n", ""),
    ("th23w2", "MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15\n",
     "MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15\nMNO2 Z X VGND VNB nfet_01v8 w=0.42 l=0.15\n"),
])
def test_description_with_other_devices_than_the_cdl_fails_naming_the_file(tmp_path, cell, old, new):
    path = cdl_copy(tmp_path, cell, old, new)
    with pytest.raises(table.InputError, match=rf"{cell}\.cdl: devices .* are not those of the study"):
        study.Circuit(study.CELLS[cell], cdl=path)


def test_group_mixing_n_and_p_fails(tmp_path):
    groups = dict(TH22.groups, nhold=("MNHZ", "MNHA", "MNHB", "MPHZ"), phold=("MPHA", "MPHB"))
    with pytest.raises(table.InputError, match=r"th22\.cdl: group nhold mixes N and P"):
        study.Circuit(study.dataclasses.replace(TH22, groups=groups), cdl=cdl_copy(tmp_path, "th22"))


def test_cdl_with_an_unknown_pin_fails(tmp_path):
    path = cdl_copy(tmp_path, "th23w2", "vr_sh__th23w2_1 A B C VGND", "vr_sh__th23w2_1 A B E VGND")
    with pytest.raises(table.InputError, match=r"th23w2\.cdl: pins A B E VGND"):
        study.Circuit(study.CELLS["th23w2"], cdl=path)


def test_deck_drives_every_input_of_a_four_input_cell(monkeypatch):
    circuit = study.Circuit(study.CELLS["thand0"])
    monkeypatch.setattr(circuit, "subckt", lambda: [])
    widths = {d.name: 420 for d in circuit.devices}
    point = study.Point("p001", widths, {d: 1 for d in widths})
    text = study.deck(circuit, [point], "tt").splitlines()
    assert text[0].startswith("* THand0 at 0.5 V, sizing point p001 at tt 27 C; generated by sizing/study.py")
    assert [line.split()[0] for line in text if line.startswith("V")] == ["Vddp001", "Vap001", "Vbp001",
                                                                          "Vcp001", "Vdp001"]
    assert "Xp001 ap001 bp001 cp001 dp001 0 0 vddp001 vddp001 zp001 thand0" in text


# GRID

@pytest.mark.parametrize("cell", sorted(study.CELLS))
def test_grid_is_buildable_and_short(cell):
    description = study.CELLS[cell]
    circuit = study.Circuit(description)
    points, values, _ = study.grid(circuit, case_limits())
    assert len(points) <= study.GRID_LIMIT
    assert values["set"] == [420, 455] and values["reset"][0] == 420
    assert values["reset"][-1] == 1000 * description.folds["reset"]
    assert min(values["pout"]) == 420 and max(values["pout"]) == 2000
    for p in points:
        for g in study.CHAINS:
            assert all(p.fingers[d] <= description.folds[g] for d in description.groups[g])
    if description.folds["reset"] == 2:
        assert {p.fingers[description.lead("reset")] for p in points} == {1, 2}


def test_reset_widths_step_through_fmax():
    assert study.reset_widths(((100, 1),), 420, 1000) == [420, 500, 600, 700, 800, 900, 1000]
    assert study.reset_widths(((100, 1), (200, 2)), 420, 1000) == [420, 500, 600, 700, 800, 900, 1000,
                                                                  1200, 1400, 1600, 1800, 2000]


def chain_widths(circuit, reset):
    widths = {d.name: 420 for d in circuit.devices}
    widths.update({d: reset for d in circuit.description.groups["reset"]})
    return widths


@pytest.mark.parametrize("cell", ["th23w2", "th34w2", "thand0"])
def test_two_finger_reset_chain_is_buildable_up_to_twice_fmax(cell):
    circuit = study.Circuit(study.CELLS[cell])
    bounds = case_limits()
    counts = study.finger_counts(circuit, chain_widths(circuit, 2000), bounds)
    assert {counts[d] for d in circuit.description.groups["reset"]} == {2}
    assert study.finger_counts(circuit, chain_widths(circuit, 840), bounds)["MPRA"] == 1
    assert study.finger_counts(circuit, chain_widths(circuit, 1000 + STEP), bounds)["MPRA"] == 2
    with pytest.raises(study.StudyError, match=r"MPRA of the reset chain in 3 fingers, over 2"):
        study.finger_counts(circuit, chain_widths(circuit, 2000 + STEP), bounds)


def test_th22_reset_chain_stays_at_one_finger():
    circuit = study.Circuit(TH22)
    assert study.finger_counts(circuit, chain_widths(circuit, 1000), case_limits())["MPRB"] == 1
    with pytest.raises(study.StudyError, match=r"MPRA of the reset chain in 2 fingers, over 1"):
        study.finger_counts(circuit, chain_widths(circuit, 1000 + STEP), case_limits())


def test_set_network_over_fmax_is_not_buildable():
    circuit = study.Circuit(study.CELLS["th34w2"])
    widths = {d.name: 420 for d in circuit.devices}
    widths["MNSC2"] = 455 + STEP
    with pytest.raises(study.StudyError, match="MNSC2: W 0.46 um cannot be laid"):
        study.finger_counts(circuit, widths, case_limits())


def test_grid_over_its_limit_fails():
    fine = study.dataclasses.replace(study.CELLS["th34w2"], reset_bands=((50, 1), (100, 2)))
    with pytest.raises(study.StudyError, match=r"grid of \d+ points is over 150"):
        study.grid(study.Circuit(fine), case_limits())


def test_selection_of_folded_and_unfolded_reset_is_order_free():
    circuit = study.Circuit(study.CELLS["th34w2"])
    bounds = case_limits()
    cases = [("one", 840, 0.104, 250e-9), ("two", 1600, 0.100, 300e-9), ("wide", 2000, 0.020, 305e-9),
             ("wider", 1800, 0.024, 310e-9)]
    points = []
    for name, reset, imbalance, tr in cases:
        widths = chain_widths(circuit, reset)
        points.append(study.Point(name, widths, study.finger_counts(circuit, widths, bounds),
                                  tr=tr, tf=tr * (1 - imbalance), dr=1e-9, df=1e-9))
    for order in (points, points[::-1]):
        assert study.select(order).name == "wider"
        assert [p.name for p in study.ranking(order)] == ["wider", "wide", "one", "two"]


def run_of(chosen, others, cell="th34w2"):
    circuit = study.Circuit(study.CELLS[cell])
    return {"circuit": circuit, "chosen": chosen, "order": [chosen] + others}


def folded_point(circuit, name, reset, imbalance):
    widths = chain_widths(circuit, reset)
    return study.Point(name, widths, study.finger_counts(circuit, widths, case_limits()),
                       tr=100e-9, tf=100e-9 * (1 - imbalance), dr=1e-9, df=1e-9)


def test_report_says_when_the_chosen_reset_chain_has_one_finger():
    circuit = study.Circuit(study.CELLS["th34w2"])
    chosen = folded_point(circuit, "p010", 900, 0.05)
    others = [folded_point(circuit, "p011", 1000, 0.06), folded_point(circuit, "p020", 1400, 0.07),
              folded_point(circuit, "p030", 2000, 0.08)]
    text = study.folding_text(run_of(chosen, others))
    assert text.startswith("The chosen reset chain has one finger per device.")
    assert "per device is p020 (reset 1.4 um" in text and "imbalance 7.000 %, delay fall 1 ns" in text


def test_report_says_when_the_chosen_reset_chain_folds():
    circuit = study.Circuit(study.CELLS["th34w2"])
    chosen = folded_point(circuit, "p030", 1600, 0.01)
    text = study.folding_text(run_of(chosen, [folded_point(circuit, "p002", 500, 0.2)]))
    assert text.startswith("The chosen reset chain has 2 fingers per device, 1.6 um in all.")
    assert "1 finger per device is p002" in text


def grid_points(pout_widths):
    """TH22 points named by their MPO width in nm, every other device at 0.42 um."""
    out = []
    for pout in pout_widths:
        widths = {d: 420 for d in DEVICES}
        widths["MPO"] = pout
        out.append(study.Point(f"p{pout}", widths, {d: 1 for d in DEVICES}))
    return out


def plain_file(tmp_path, monkeypatch, rows):
    """Sizes that the plain study wrote before, in its own folder."""
    monkeypatch.setattr(study, "PLAIN", tmp_path)
    path = study_file(tmp_path, rows)
    path.write_text(path.read_text().replace(table.STUDY_FIRST_LINE, study.FIRST_LINE))
    assert TH22.sizes == path
    return path


def test_previous_sizes_name_their_grid_point(tmp_path, monkeypatch):
    path = plain_file(tmp_path, monkeypatch, rows_of_cdl({"MPO": "1.0"}))
    points = grid_points([700, 1000])
    assert study.previous_point(TH22, points) == (True, points[1])
    assert study.previous_point(TH22, points[::-1]) == (True, points[1])
    path.write_text(path.read_text().replace("\t1.0\t", "\t1.3\t"))
    assert study.previous_point(TH22, points) == (True, None)
    path.unlink()
    assert study.previous_point(TH22, points) == (False, None)


def test_garbled_previous_sizes_fail_naming_the_file(tmp_path, monkeypatch):
    plain_file(tmp_path, monkeypatch, rows_of_cdl({"MPO": "1.0x"}))
    with pytest.raises(table.InputError, match=r"th22_0v5.tsv:\d+: '1.0x' is not a width"):
        study.previous_point(TH22, grid_points([1000]))


def rule_run(chosen, edge_only, before):
    return {"circuit": study.Circuit(TH22), "chosen": chosen, "edge_only": edge_only, "before": before}


def test_report_names_the_edge_only_choice_and_the_previous_sizes():
    chosen, edge_only, before = grid_points([1300, 700, 1000])
    chosen.tr, chosen.tf, chosen.dr, chosen.df = 100e-9, 95e-9, 120e-9, 110e-9
    edge_only.tr, edge_only.tf, edge_only.dr, edge_only.df = 100e-9, 99e-9, 100e-9, 320e-9
    text = " ".join(study.rule_text(rule_run(chosen, edge_only, (True, before))))
    assert "ranked the points by the edge imbalance alone" in text
    assert "the selector would take p700 at tt (set 0.42 um, reset 0.42 um in 1 finger, output P 0.7 um" in text
    assert "delay imbalance 68.750 %). Its slower delay is 3.20 times its faster one." in text
    assert ("were those of p1000 (set 0.42 um, reset 0.42 um in 1 finger, output P 1.0 um in 1 finger). "
            "This run replaces them with those of p1300") in text
    text = " ".join(study.rule_text(rule_run(chosen, chosen, (True, chosen))))
    assert "would also take p1300" in text and "this run keeps them" in text
    assert "match no point" in " ".join(study.rule_text(rule_run(chosen, chosen, (True, None))))
    assert "No sizes of this cell" in " ".join(study.rule_text(rule_run(chosen, chosen, (False, None))))


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit) as e:
        study.main(["th99"])
    assert e.value.code == 2
    assert "invalid choice: 'th99'" in capsys.readouterr().err


# GENERATED TABLE

def test_table_holds_every_cell_in_both_libraries():
    out = table.rows(rules=CASES / "limits.rules", template=CASES / "limits.tmpl")
    cells = []
    for r in out:
        if (r[0], r[1]) not in cells:
            cells.append((r[0], r[1]))
    assert cells == [(lib, f"{lib}__{c}_1") for c in table.CELLS for lib in ("vr_sh", "vr_dh")]
    for r in out:
        cell = r[1].split("__")[1][:-2]
        assert r[7] == (f"cells/{cell}/{cell}.cdl" if r[0] == "vr_sh" else f"reports/grid-0v5.md#{cell}-0v5")


def test_cdl_of_another_library_fails(tmp_path, monkeypatch):
    cdl = tmp_path / "th22.cdl"
    cdl.write_text(TH22.cdl.read_text().replace("vr_sh__th22_1", "vr_xx__th22_1"))
    files = (cdl, TH22.sizes, TH22.report)
    monkeypatch.setattr(table, "sources", lambda cell: files)
    with pytest.raises(table.InputError, match=r"th22\.cdl: cell vr_xx__th22_1 is not of vr_sh"):
        table.cell_rows("th22", case_limits())


def test_committed_table_is_what_table_py_writes(tmp_path):
    out = tmp_path / "table.tsv"
    subprocess.run([sys.executable, str(ROOT / "sizing" / "table.py"), "--out", str(out)], check=True,
                   capture_output=True, text=True)
    assert (ROOT / "sizing" / "table.tsv").read_text() == out.read_text()
