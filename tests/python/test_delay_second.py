import collections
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
SIZES = ROOT / "sizing" / "table.tsv"
FASTER, SLOWER = 1.0, 1.8  # extracted over plain
TT = delay.Corner("tt_027C_0v50", "tt", 0.5, 27.0)
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Z")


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
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends {CELL}\n")
    return tmp_path / "kit", netlist


def stand_in_schematic(tmp_path):
    schematic = tmp_path / f"{CELL}.cdl"
    schematic.write_text(re.sub(r"(?m)^(\.SUBCKT|\.ENDS) plain", rf"\1 {CELL}", (CASES / "plain.cdl").read_text()))
    return schematic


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


@pytest.mark.parametrize("ports,message", [
    ("A B VGND VNB VPB VPWR", "has no port Z"),
    ("A B VGND VPB VPWR Z", "has no port VNB"),
    ("A B VGND VPWR Z", "has no port VNB VPB"),
    ("A B VGND VNB VPB VPWR Z VSUBS", r"has port VSUBS, which is no input \(A B C D\), supply "
                                      r"\(VGND VNB VPB VPWR\) or Z"),
    ("A E VGND VNB VPB VPWR Z", "has port E, which is no input"),
    ("a B VGND VNB VPB VPWR Z", "has port a, which is no input"),
    ("A B VGND VNB VPB VPWR Z B", "has port B twice"),
    ("VGND VNB VPB VPWR Z", r"has no input \(A B C D\)"),
])
def test_netlist_with_wrong_ports_fails_at_its_line(tmp_path, ports, message):
    kit, netlist = stand_in_kit(tmp_path)
    netlist.write_text(f"* {CELL}\n\n.subckt {CELL} {ports}\n.ends {CELL}\n")
    with pytest.raises(delay.DelayError, match=rf"{CELL}\.spice:3: {CELL} {message}"):
        delay.bench(netlist, CELL, TT, tmp_path / "run", kit)


def test_ports_go_on_over_continuation_lines(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B C\n+ D VGND VNB\n+ VPB VPWR Z\n.ends cell\n")
    assert delay.ports(netlist, "cell") == ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Z")
    netlist.write_text(".subckt cell A B C\n+ D VGND VNB\n.ends cell\n")
    with pytest.raises(delay.DelayError, match=r"cell\.spice:1: cell has no port VPB VPWR Z"):
        delay.ports(netlist, "cell")


def test_deck_follows_the_input_order_of_the_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell Z VPWR C A VGND B VNB VPB\n.ends cell\n")
    order = delay.ports(netlist, "cell")
    assert order == ("Z", "VPWR", "C", "A", "VGND", "B", "VNB", "VPB")
    text = delay.deck(netlist, "cell", order, TT, 1e-6)
    assert re.findall(r"^X1 (.*)$", text, re.M) == ["z vdd c a 0 b 0 vdd cell"]
    sources = re.findall(r"^V(\w+) (\w+) 0 (PWL.*)$", text, re.M)
    assert [(name, net) for name, net, _ in sources] == [("c", "c"), ("a", "a"), ("b", "b")]
    assert len({pwl for _, _, pwl in sources}) == 1
    assert re.search(r"^\.save v\(c\) v\(a\) v\(b\) v\(z\)$", text, re.M)
    assert re.search(r"^\.meas tran delay_rise TRIG v\(c\) ", text, re.M)


def test_th22_deck_is_the_committed_one():
    netlist = pathlib.Path("/netlist") / f"{CELL}.spice"
    assert delay.deck(netlist, CELL, PORTS, TT, 1e-5) == (CASES / "th22_deck_tt.sp").read_text()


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


# RECORDS AND REPORT

ABOUT = {"netlist": "build/extracted/vr_dh__th22_1.spice", "digest": "0" * 64,
         "command": "python3 char/delay.py vr_dh__th22_1 tt_027C_0v50", "commit": "0000000", "changed": 0,
         "ngspice": "ngspice-45"}
SS = delay.Corner("ss_n40C_0v50", "ss", 0.5, -40.0)


def figures_of(corner, rise=(30e-6, 20e-6), fall=(40e-6, 25e-6)):
    phase = 1e-3
    return delay.Figures(corner, phase, delay_rise=rise[0], slew_rise=rise[1], delay_fall=fall[0],
                         slew_fall=fall[1], settle_rise=rise[0] + rise[1] / 2, settle_fall=fall[0] + fall[1] / 2,
                         cross_rise=phase + rise[0], cross_fall=2 * phase + fall[0],
                         runs=[(1e-6, 5.0), (1e-3, 6.25)], ports=PORTS)


def write_record(folder, figures, **about):
    path = folder / CELL / figures.corner.name / delay.RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(delay.record_text(CELL, figures, dict(ABOUT, **about)))
    return path


def test_record_reads_back_to_the_same_figures(tmp_path):
    figures = figures_of(SS)
    record = delay.read_record(write_record(tmp_path, figures))
    assert record["ports"] == list(PORTS) and record["runs"] == [[1e-6, 5.0], [1e-3, 6.2]]
    assert all(record[name] == getattr(figures, name) for name in delay.TIMES)
    assert record["command"] == ABOUT["command"] and record["temp"] == -40.0


@pytest.mark.parametrize("line,replacement,message", [
    (r"# generated .*", "# figures", r"figures\.toml:1: first line must be"),
    (r"slew_fall = .*\n", "", r"figures\.toml: slew_fall is missing or not a number"),
    (r"slew_fall = .*", 'slew_fall = "fast"', r"figures\.toml:\d+: slew_fall is missing or not a number"),
    (r"delay_rise = .*", "delay_rise = 0.0", r"figures\.toml:\d+: delay_rise is 0.0, not above 0"),
    (r"ports = .*", 'ports = ["A", "VGND", "VNB", "VPB", "VPWR"]', r"figures\.toml:\d+: vr_dh__th22_1 has no port Z"),
    (r"runs = .*", "runs = [[1e-06]]", r"figures\.toml:\d+: runs is not a list of \[phase, seconds\]"),
    (r"phase = ", "phase = = ", r"figures\.toml:\d+: "),
])
def test_garbled_record_fails_at_its_line(tmp_path, line, replacement, message):
    path = write_record(tmp_path, figures_of(SS))
    path.write_text(re.sub(rf"^{line}", replacement, path.read_text(), count=1, flags=re.M))
    with pytest.raises(delay.DelayError, match=message):
        delay.read_record(path)


def test_records_of_another_netlist_are_left_out(tmp_path):
    write_record(tmp_path, figures_of(TT))
    write_record(tmp_path, figures_of(SS), digest="1" * 64)
    names = ["tt_027C_0v50", "ss_n40C_0v50"]
    records, left_out = delay.records_for(tmp_path / CELL, CELL, "0" * 64, names)
    assert [r["corner"] for r in records] == ["tt_027C_0v50"]
    assert len(left_out) == 1 and "ss_n40C_0v50" in left_out[0] and "another netlist" in left_out[0]
    records, _ = delay.records_for(tmp_path / CELL, CELL, "1" * 64, names[::-1])
    assert [r["corner"] for r in records] == ["ss_n40C_0v50"]


def test_record_in_the_folder_of_another_corner_fails(tmp_path):
    path = write_record(tmp_path, figures_of(SS))
    path.parent.rename(path.parent.parent / "tt_027C_0v50")
    with pytest.raises(delay.DelayError, match="record of vr_dh__th22_1 at ss_n40C_0v50, not of vr_dh__th22_1 at "
                                               "tt_027C_0v50"):
        delay.records_for(tmp_path / CELL, CELL, "0" * 64, ["tt_027C_0v50", "ss_n40C_0v50"])


@pytest.mark.parametrize("rise,fall,edge,slowest,step", [
    ((30e-6, 20e-6), (40e-6, 25e-6), "fall", "65000", 130000),
    ((40e-6, 25e-6), (30e-6, 20e-6), "rise", "65000", 130000),
    ((45e-6, 20e-6), (40e-6, 25.0005e-6), "fall", "65000.5", 140000),
])
def test_report_takes_the_slower_ss_transition(tmp_path, rise, fall, edge, slowest, step):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42\n.ends\n")
    records = [delay.read_record(write_record(tmp_path, figures_of(SS, rise, fall)))]
    text = delay.report_text(CELL, netlist, records, ["tt_027C_0v50", "ss_n40C_0v50"], [], CASES / "plain.cdl",
                             "1" * 64)
    assert text.splitlines()[0] == "<!-- generated by char/delay.py; do not edit -->"
    assert f"that of the {edge} at ss_n40C_0v50" in text and f"= {slowest} ns" in text
    assert f"    step_ns = {step}\n" in text
    assert "Not run on this netlist: tt_027C_0v50." in text and ABOUT["command"] in text


def test_report_without_ss_gives_no_step(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends\n")
    records = [delay.read_record(write_record(tmp_path, figures_of(TT)))]
    text = delay.report_text(CELL, netlist, records, ["tt_027C_0v50", "ss_n40C_0v50"], [], CASES / "plain.cdl",
                             "1" * 64)
    assert "step_ns =" not in text and "no step_ns" in text


def test_report_path_drops_library_and_drive_1():
    assert delay.report_path("vr_dh__th22_1") == delay.REPORTS / "th22-extracted-delay.md"
    assert delay.report_path("vr_dh__th34w2_1") == delay.REPORTS / "th34w2-extracted-delay.md"
    assert delay.report_path("vr_dh__th22_2") == delay.REPORTS / "th22_2-extracted-delay.md"


def test_each_corner_adds_to_the_report_of_its_netlist(monkeypatch, tmp_path):
    kit, netlist = stand_in_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(study, "revision", lambda: ("0000000", 0))
    monkeypatch.setattr(study, "ngspice_version", lambda: "ngspice-45")

    def run(folder, name, deck_text):
        phase = float(re.search(r"^\.tran \S+ (\S+)", deck_text, re.M).group(1)) / 3
        temp = float(re.search(r"^\.temp (\S+)", deck_text, re.M).group(1))
        return 0, log_of(phase, 3e-6 if phase > 5e-6 else None, temp=temp), 0.0

    monkeypatch.setattr(delay, "ngspice", run)
    report = tmp_path / "report.md"
    options = ["--netlist", str(netlist), "--schematic", str(stand_in_schematic(tmp_path)), "--runs",
               str(tmp_path / "runs"), "--report", str(report)]
    assert delay.main([CELL, "tt_027C_0v50", *options]) == 0
    assert "Not run on this netlist: ss_n40C_0v50." in report.read_text()
    assert delay.main([CELL, "ss_n40C_0v50", *options]) == 0
    text = report.read_text()
    assert "| tt_027C_0v50 | 50 |" in text and "| ss_n40C_0v50 |" in text and "step_ns = " in text
    assert f"`python3 char/delay.py {CELL} ss_n40C_0v50 --netlist" in text

    netlist.write_text(netlist.read_text() + "* changed\n")
    assert delay.main([CELL, "tt_027C_0v50", *options]) == 0
    text = report.read_text()
    assert "| ss_n40C_0v50 |" not in text and "ss_n40C_0v50 (" in text and "another netlist" in text


# SECOND SIMULATION

class Disagreement(AssertionError):
    pass


def disagreements(extracted, plain):
    """Figures where the extracted cell is faster than the plain netlist or slower than SLOWER times it."""
    found = []
    for name in extracted:
        e, p = extracted[name], plain[name]
        if e < FASTER * p:
            found.append(f"{name}: extracted {e:.4g} s is faster than {FASTER} times plain {p:.4g} s")
        if e > SLOWER * p:
            found.append(f"{name}: extracted {e:.4g} s is slower than {SLOWER} times plain {p:.4g} s")
    return found


@pytest.mark.parametrize("ratio,agrees", [
    (FASTER, True), (FASTER - 1e-4, False), (1.5, True), (SLOWER, True), (SLOWER + 1e-4, False), (2.0, False),
])
def test_agreement_limits(ratio, agrees):
    plain = {"delay_rise": 160e-9, "slew_fall": 146e-9}
    for name in plain:
        extracted = dict(plain, **{name: ratio * plain[name]})
        assert (disagreements(extracted, plain) == []) == agrees


def table_point(cell, description):
    """The plain-netlist point of the cell's vr_dh rows of sizing/table.tsv."""
    rows = [line.split("\t") for line in SIZES.read_text().splitlines()[2:]]
    rows = [r for r in rows if r[0] == "vr_dh" and r[1] == cell]
    widths = {r[2]: table.nm(SIZES, 0, r[4]) for r in rows}
    fingers = {r[2]: int(r[6]) for r in rows}
    devices = [d for group in description.groups.values() for d in group]
    assert sorted(widths) == sorted(devices), f"{SIZES}: rows of {cell} are not the devices of the study"
    for group in description.groups.values():
        assert len({(widths[d], fingers[d]) for d in group}) == 1, f"{SIZES}: {' '.join(group)} differ in size"
    return study.Point("table", widths, fingers), {r[2]: r[3] for r in rows}


def widths_by_model(netlist):
    """Total W in nm of each model of an extracted netlist; a folded device is one line a finger."""
    found = collections.Counter()
    for line in netlist.read_text().splitlines():
        device = re.match(r"X\S*\s.*\bsky130_fd_pr__(\S+)\s.*\bw=(\S+)", line)
        if device:
            found[device.group(1)] += round(float(device.group(2)) * 1000)
    return found


def swapped(figures):
    """Rise and fall figures exchanged."""
    other = {"rise": "fall", "fall": "rise"}
    return {name: figures[re.sub(r"rise|fall", lambda m: other[m.group(0)], name)] for name in figures}


SECOND = [("vr_dh__th22_1", "th22"), ("vr_dh__th34w2_1", "th34w2")]


@pytest.mark.parametrize("cell,key", SECOND)
def test_extracted_agrees_with_plain_netlist_at_tt(tmp_path, cell, key):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    netlist = delay.EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run signoff extract signoff/vr_dh.toml {cell}"
    corner = delay.read_corner(delay.LIMITS, "tt_027C_0v50")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", study.VDD, study.CORNERS["tt"])

    description = study.CELLS[key]
    point, models = table_point(cell, description)
    table_widths = collections.Counter()
    for device, width in point.widths.items():
        table_widths[models[device]] += width
    assert widths_by_model(netlist) == table_widths, f"{netlist} is not built with the sizes of {SIZES}"

    extracted = delay.bench(netlist, cell, corner, tmp_path / "extracted", pdk_root)
    assert extracted.phase < extracted.cross_rise < 2 * extracted.phase
    assert 2 * extracted.phase < extracted.cross_fall < 3 * extracted.phase

    circuit = study.Circuit(description, pdk_root=pdk_root)
    assert list(circuit.inputs) == delay.inputs_of(extracted.ports)
    code, log, _ = study.ngspice(tmp_path / "plain", study.deck(circuit, [point], "tt"), study.spiceinit(pdk_root))
    assert code == 0, f"plain deck: ngspice exited with {code}"
    study.judge(point, study.read_measures(log, study.measure_names([point]), "plain"))
    assert point.ok, point.reason

    measured = {"delay_rise": extracted.delay_rise, "delay_fall": extracted.delay_fall,
                "slew_rise": extracted.slew_rise, "slew_fall": extracted.slew_fall}
    plain = {"delay_rise": point.dr, "delay_fall": point.df, "slew_rise": point.tr, "slew_fall": point.tf}
    # a cell whose rise and fall are close hides a swap from the ratios; the first crossings
    # of Z, checked above to fall in DATA and in the last NULL, then hold the edges apart
    if abs(plain["delay_rise"] - plain["delay_fall"]) > 0.25 * max(plain["delay_rise"], plain["delay_fall"]):
        assert disagreements(swapped(measured), plain), "a swap of rise and fall would pass"
    assert disagreements({k: 2 * v for k, v in measured.items()}, plain), "twice the figures would pass"
    assert disagreements({k: v / 2 for k, v in measured.items()}, plain), "half the figures would pass"
    found = disagreements(measured, plain)
    if found:
        raise Disagreement("; ".join(found))


def test_netlist_changed_during_the_run_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A B VGND VNB VPB VPWR Z\n.ends\n")
    report = tmp_path / "report.md"

    def changing(path, cell, corner, folder, pdk_root):
        pathlib.Path(path).write_text(pathlib.Path(path).read_text() + "* rewritten\n")
        return None

    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    monkeypatch.setattr(delay, "bench", changing)
    code = delay.main([CELL, "tt_027C_0v50", "--netlist", str(netlist), "--schematic",
                       str(stand_in_schematic(tmp_path)), "--runs", str(tmp_path / "runs"), "--report", str(report)])
    assert code == 2
    assert "changed during the run" in capsys.readouterr().err
    assert not report.exists()
