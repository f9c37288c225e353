import pathlib
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))

import study_th22 as study  # noqa: E402
import table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
STEP = 5  # nm, one grid step
N_LIMITS = (420, 455)  # Wmin, Fmax of tests/cases/sizing/limits.*
P_LIMITS = (420, 1000)
DEVICES = [d for group in study.GROUPS.values() for d in group]


def point(name, tr, tf, extra=0, reason=None):
    """A point with all devices at 0.42 um and MPO wider by extra nm."""
    widths = {d: 420 for d in DEVICES}
    widths["MPO"] += extra
    return study.Point(name, widths, {d: 1 for d in DEVICES}, tr=tr, tf=tf, dr=1e-9, df=1e-9, reason=reason)


def imbalanced(name, imbalance, extra=0, reason=None):
    return point(name, 100e-9, 100e-9 * (1 - imbalance), extra, reason)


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
    assert p.imbalance == pytest.approx(abs(8.464584e-08 - 1.412731e-07) / 1.412731e-07)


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
    circuit = types.SimpleNamespace(pins=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"), cell="th22",
                                    subckt=lambda: [])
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


def study_file(tmp_path, rows):
    path = tmp_path / "th22_0v5.tsv"
    lines = [table.STUDY_FIRST_LINE, "\t".join(table.STUDY_HEADER)]
    lines += ["\t".join(r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rows_of_cdl(w_of=None):
    _, _, devices = table.read_cdl(table.CDL)
    model = {"n": "nfet_01v8_lvt", "p": "pfet_01v8"}
    return [(d.name, model[d.model[0]], (w_of or {}).get(d.name, "0.42"), d.l) for d in devices]


def test_unbuildable_width_fails_naming_the_device(tmp_path):
    path = study_file(tmp_path, rows_of_cdl({"MNSB": "0.5"}))
    with pytest.raises(table.InputError, match=r"th22_0v5.tsv:4: MNSB: W 0.5 um"):
        table.rows(study=path, rules=CASES / "limits.rules", template=CASES / "limits.tmpl")


def test_table_rows_follow_cdl_order_with_fingers(tmp_path):
    path = study_file(tmp_path, rows_of_cdl({"MPO": "1.3"})[::-1])
    out = table.rows(study=path, rules=CASES / "limits.rules", template=CASES / "limits.tmpl")
    _, _, devices = table.read_cdl(table.CDL)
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
        table.rows(study=path, rules=CASES / "limits.rules", template=CASES / "limits.tmpl")


# GRID

def test_grid_is_buildable_and_short():
    circuit = study.Circuit()
    bounds = table.limits(CASES / "limits.rules", CASES / "limits.tmpl")
    points, values, _ = study.grid(circuit, bounds)
    assert len(points) <= study.GRID_LIMIT
    assert values["set"] == [420, 455] and values["reset"][0] == 420 and values["reset"][-1] == 1000
    assert min(values["pout"]) == 420 and max(values["pout"]) == 2000
    for p in points:
        assert all(p.fingers[d] == 1 for g in study.CHAINS for d in study.GROUPS[g])


# GENERATED TABLE

def test_committed_table_is_what_table_py_writes(tmp_path):
    out = tmp_path / "table.tsv"
    subprocess.run([sys.executable, str(ROOT / "sizing" / "table.py"), "--out", str(out)], check=True,
                   capture_output=True, text=True)
    assert (ROOT / "sizing" / "table.tsv").read_text() == out.read_text()
