import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "sizing"))

import delay  # noqa: E402
import study  # noqa: E402
import table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CELL = "vr_dh__th22_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
SIZES = ROOT / "sizing" / "table.tsv"
FASTER, SLOWER = 0.95, 2.0  # extracted over plain
TT = delay.Corner("tt_027C_0v50", "tt", 0.5, 27.0)


# CORNERS

def test_corners_of_the_specification_are_read():
    tt = delay.read_corner(delay.LIMITS, "tt_027C_0v50")
    ss = delay.read_corner(delay.LIMITS, "ss_n40C_0v50")
    assert (tt.process, tt.vdd, tt.temp) == ("tt", 0.5, 27.0)
    assert (ss.process, ss.vdd, ss.temp) == ("ss", 0.5, -40.0)


def test_corner_is_picked_by_name():
    assert delay.read_corner(CASES / "corners.toml", "ss_n40C_0v50").temp == -40.0
    assert delay.read_corner(CASES / "corners.toml", "tt_027C_0v50").temp == 27.0


def test_missing_corner_fails():
    with pytest.raises(delay.DelayError, match=r"corners\.toml: no corner ff_n40C_0v50 \(corners: "
                                               r"tt_027C_0v50, ss_n40C_0v50\)"):
        delay.read_corner(CASES / "corners.toml", "ff_n40C_0v50")


def test_garbled_file_fails_at_its_line():
    with pytest.raises(delay.DelayError, match=r"garbled\.toml:6: "):
        delay.read_corner(CASES / "garbled.toml", "tt_027C_0v50")


def test_corner_without_vdd_fails_at_its_table():
    assert delay.read_corner(CASES / "no_vdd.toml", "tt_027C_0v50").vdd == 0.5
    with pytest.raises(delay.DelayError, match=r"no_vdd\.toml:9: corner ss_n40C_0v50 has no number vdd"):
        delay.read_corner(CASES / "no_vdd.toml", "ss_n40C_0v50")


def test_corner_given_twice_fails():
    with pytest.raises(delay.DelayError, match=r"twice\.toml:7: corner tt_027C_0v50 given twice"):
        delay.read_corner(CASES / "twice.toml", "tt_027C_0v50")


def test_missing_limits_file_fails():
    with pytest.raises(delay.DelayError, match=r"none\.toml: cannot read"):
        delay.read_corner(CASES / "none.toml", "tt_027C_0v50")


# VECTOR TIME

@pytest.mark.parametrize("slowest,expected", [
    (45e-6, 90000),
    (45.0005e-6, 100000),
    (44.9995e-6, 90000),
    (40e-6, 80000),
    (40.00001e-6, 90000),
    (63.80826e-6, 130000),
])
def test_step_ns_rounds_up_to_whole_10_us(slowest, expected):
    assert delay.step_ns(slowest) == expected


def test_step_ns_refuses_a_margin_under_2():
    assert delay.step_ns(10e-6, margin=2) == 20000
    with pytest.raises(ValueError, match="under 2"):
        delay.step_ns(10e-6, margin=1.99)


def test_worst_takes_the_slower_transition_in_both_orders():
    assert delay.worst(30e-6, 40e-6) == 40e-6
    assert delay.worst(40e-6, 30e-6) == 40e-6


# BENCH WITHOUT NGSPICE

def stand_in_kit(tmp_path):
    combined = tmp_path / "kit" / study.KIT_LIB
    combined.parent.mkdir(parents=True)
    combined.write_text(".lib tt\n.endl tt\n.lib ss\n.endl ss\n")
    spinit = tmp_path / "kit" / study.KIT_SPINIT
    spinit.parent.mkdir(parents=True)
    spinit.write_text("set ngbehavior=hsa\n")
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A B VGND VNB VPB VPWR Z\n.ends {CELL}\n")
    return tmp_path / "kit", netlist


def log_of(phase, slowest=None, temp=27, swapped=False, failed=()):
    """An ngspice log of the delay deck; Z completes when slowest (s) is given."""
    lines = [f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000", "  Measurements for Transient Analysis"]
    if slowest is None:
        values = {"z_null": 0.0, "z_data": 0.0, "z_last": 0.0}
        failed = set(failed) | set(delay.TIMES)
    else:
        half = slowest / 2
        rise, fall = (2.5, 1.5) if swapped else (1, 2)
        values = {"z_null": 0.0, "z_data": 0.5, "z_last": 0.0, "delay_rise": half, "slew_rise": half,
                  "delay_fall": half, "slew_fall": half, "settle_rise": half, "settle_fall": half,
                  "cross_rise": rise * phase + half, "cross_fall": fall * phase + half}
    for name in delay.MEASURES:
        if name in failed:
            lines.append(f" .meas tran {name} trig v(z) val=0.05 rise=1 targ v(z) val=0.45 rise=1 failed!")
        else:
            lines.append(f"{name:<20}=  {values[name]:.6e}")
    return "\n".join(lines) + "\n"


def fake_ngspice(monkeypatch, answer):
    runs = []

    def run(folder, name, deck_text):
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck_text, re.M).group(1))
        runs.append(stop / 3)
        code, log = answer(stop / 3, len(runs))
        return code, log, 0.0

    monkeypatch.setattr(delay, "ngspice", run)
    return runs


def test_missing_netlist_fails(tmp_path):
    kit, _ = stand_in_kit(tmp_path)
    with pytest.raises(delay.DelayError, match=r"none\.spice: no such file"):
        delay.bench(tmp_path / "none.spice", CELL, TT, tmp_path / "run", kit)


def test_netlist_without_the_cell_fails(tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    with pytest.raises(delay.DelayError, match=rf"{CELL}\.spice: no subcircuit vr_dh__th22_2"):
        delay.bench(netlist, "vr_dh__th22_2", TT, tmp_path / "run", kit)
    netlist.write_text(f".subckt {CELL} A B VGND VPWR Z\n.ends {CELL}\n")
    with pytest.raises(delay.DelayError, match=rf"{CELL}\.spice:1: {CELL} has ports A B VGND VPWR Z"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


def test_process_missing_from_the_kit_fails(tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    corner = delay.Corner("nokit_027C_0v50", "nokit", 0.5, 27.0)
    with pytest.raises(delay.DelayError, match="no section nokit"):
        delay.bench(netlist, CELL, corner, tmp_path / "run", kit)


def test_phases_grow_until_z_completes_then_fit_the_delay(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    runs = fake_ngspice(monkeypatch, lambda phase, n: (0, log_of(phase, 3e-6 if phase > 5e-6 else None)))
    figures = delay.bench(netlist, CELL, TT, tmp_path / "run", kit)
    assert runs == pytest.approx([1e-6, 1e-5, 5e-5])
    assert figures.phase == 5e-5 and figures.worst == pytest.approx(3e-6)
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_transition_that_never_completes_fails(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    runs = fake_ngspice(monkeypatch, lambda phase, n: (0, log_of(phase)))
    with pytest.raises(delay.DelayError, match="Z does not complete a transition with phases up to 0.1 s"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)
    assert len(runs) == delay.TRIES


def test_ngspice_crash_fails(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    fake_ngspice(monkeypatch, lambda phase, n: (-11, "Error: timestep too small\n"))
    with pytest.raises(delay.DelayError, match=r"run1\.log: ngspice exited with -11"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


def test_failed_measure_of_a_complete_run_fails(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    fake_ngspice(monkeypatch, lambda phase, n: (0, log_of(phase, 3e-7, failed=("slew_fall",))))
    with pytest.raises(delay.DelayError, match=r"run1\.log: measure slew_fall failed"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


@pytest.mark.parametrize("log", [
    "",
    log_of(1e-6, 3e-7).replace("=  5.000000e-01", "=  5.0x0000e-01"),
    log_of(1e-6, 3e-7).replace("Doing analysis", "Analysis"),
    log_of(1e-6, 3e-7) + "z_last              =  0.000000e+00\n",
    "\n".join(line for line in log_of(1e-6, 3e-7).splitlines() if not line.startswith("cross_fall")),
])
def test_empty_or_garbled_log_fails(monkeypatch, tmp_path, log):
    kit, netlist = stand_in_kit(tmp_path)
    fake_ngspice(monkeypatch, lambda phase, n: (0, log))
    with pytest.raises(delay.DelayError, match=r"run1\.log"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


def test_swapped_edges_fail(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    fake_ngspice(monkeypatch, lambda phase, n: (0, log_of(phase, 3e-8, swapped=True)))
    with pytest.raises(delay.DelayError, match="Z first rises through 50 % at .* not in DATA"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


def test_run_at_another_temperature_fails(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    fake_ngspice(monkeypatch, lambda phase, n: (0, log_of(phase, 3e-8, temp=-40)))
    with pytest.raises(delay.DelayError, match="ran at -40 C, not 27 C"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


# SECOND SIMULATION

def disagreements(extracted, plain):
    """Figures where the extracted cell is faster than 95 % or slower than twice the plain netlist."""
    found = []
    for name in extracted:
        e, p = extracted[name], plain[name]
        if e < FASTER * p:
            found.append(f"{name}: extracted {e:.4g} s is faster than {FASTER} times plain {p:.4g} s")
        if e > SLOWER * p:
            found.append(f"{name}: extracted {e:.4g} s is slower than {SLOWER} times plain {p:.4g} s")
    return found


@pytest.mark.parametrize("ratio,agrees", [
    (FASTER, True), (FASTER - 1e-4, False), (1.0, True), (SLOWER, True), (SLOWER + 1e-4, False),
])
def test_agreement_limits(ratio, agrees):
    plain = {"delay_rise": 160e-9, "slew_fall": 146e-9}
    for name in plain:
        extracted = dict(plain, **{name: ratio * plain[name]})
        assert (disagreements(extracted, plain) == []) == agrees


def p045():
    """The plain-netlist study point of the vr_dh rows of sizing/table.tsv."""
    rows = [line.split("\t") for line in SIZES.read_text().splitlines()[2:]]
    rows = [r for r in rows if r[0] == "vr_dh" and r[1] == CELL]
    widths = {r[2]: table.nm(SIZES, 0, r[4]) for r in rows}
    fingers = {r[2]: int(r[6]) for r in rows}
    for devices in study.CELLS["th22"].groups.values():
        assert len({widths[d] for d in devices}) == 1, f"{SIZES}: a group of {devices} has unequal widths"
    return study.Point("p045", widths, fingers)


def test_extracted_agrees_with_plain_netlist_at_tt(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert NETLIST.is_file(), f"{NETLIST} is missing: run signoff extract signoff/vr_dh.toml {CELL}"
    corner = delay.read_corner(delay.LIMITS, "tt_027C_0v50")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", study.VDD, study.CORNERS["tt"])

    extracted = delay.bench(NETLIST, CELL, corner, tmp_path / "extracted", pdk_root)
    assert extracted.phase < extracted.cross_rise < 2 * extracted.phase
    assert 2 * extracted.phase < extracted.cross_fall < 3 * extracted.phase

    point = p045()
    circuit = study.Circuit(study.CELLS["th22"], pdk_root=pdk_root)
    code, log, _ = study.ngspice(tmp_path / "plain", study.deck(circuit, [point], "tt"), study.spiceinit(pdk_root))
    assert code == 0, f"plain deck: ngspice exited with {code}"
    study.judge(point, study.read_measures(log, study.measure_names([point]), "plain"))
    assert point.ok, point.reason

    found = disagreements(
        {"delay_rise": extracted.delay_rise, "delay_fall": extracted.delay_fall,
         "slew_rise": extracted.slew_rise, "slew_fall": extracted.slew_fall},
        {"delay_rise": point.dr, "delay_fall": point.df, "slew_rise": point.tr, "slew_fall": point.tf})
    assert found == []
