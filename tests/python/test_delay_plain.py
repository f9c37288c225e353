import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "tests" / "python"))

import delay  # noqa: E402
import study  # noqa: E402
import test_delay_second as second  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CELL = second.CELL
TT, SS = second.TT, second.SS
JUNCTIONS = (1.0, 1.5)  # study point over plain netlist: the junctions of the kit's symbols alone


# CDL TO NETLIST

def test_cdl_becomes_instances_of_the_kit_devices(tmp_path):
    text = delay.plain_netlist(CASES / "plain.cdl", "plain")
    assert text == (CASES / "plain.spice").read_text()
    netlist = tmp_path / "plain.spice"
    netlist.write_text(text)
    assert delay.ports(netlist, "plain") == ("Z", "VPWR", "A", "VGND", "B", "VNB", "VPB")


def garbled(tmp_path, line, replacement):
    path = tmp_path / "plain.cdl"
    path.write_text(re.sub(rf"^{line}", replacement, (CASES / "plain.cdl").read_text(), count=1, flags=re.M))
    return path


@pytest.mark.parametrize("line,replacement,message", [
    (r"MNB .*", "MNB X B n1 VNB nfet_01v8_lvt w=0.42", r":4: expected 'MNAME D G S B MODEL w=W l=L'"),
    (r"MNA .*", "MNA n1 A VGND VNB nfet_99 w=0.42 l=0.15", r":3: expected 'MNAME D G S B MODEL w=W l=L'"),
    (r"MPA_2 .*", "MPA_2 p1_2 A VPWR VPB pfet_01v8 w=0.8x l=0.15", r":6: '0.8x' is not a width"),
    (r"MPA_2 (.*)", r"MPA_2 \1 m=2", r":6: MPA_2 has 'w=0.8 l=0.15 m=2' after its model, not w=W l=L"),
    (r"MPA_2 (.*)", r"MPA_2 \1 w=0.8", r":6: MPA_2 has 'w=0.8 l=0.15 w=0.8' after its model"),
    (r"MPB_1 .*", "MPA_1 X B p1_1 VPB pfet_01v8 w=0.8 l=0.15", r":7: second device MPA_1"),
    (r"MNO .*", "XNO Z X VGND VNB inverter", r":9: unexpected line 'XNO"),
    (r"MNO (.*)", r"MNO \1\n+ m=2", r":10: unexpected line '\+ m=2'"),
    (r"\.SUBCKT plain", ".SUBCKT other", r":2: subcircuit other, not plain"),
    (r"\.SUBCKT plain .*", ".SUBCKT plain Z VPWR A VGND B VNB", r":2: plain has no port VPB"),
    (r"\.ENDS plain", "", r": no complete \.SUBCKT with devices"),
])
def test_garbled_cdl_fails_at_its_line(tmp_path, line, replacement, message):
    with pytest.raises(delay.DelayError, match=rf"plain\.cdl{message}"):
        delay.plain_netlist(garbled(tmp_path, line, replacement), "plain")


def test_missing_cdl_fails_with_its_path(tmp_path):
    with pytest.raises(delay.DelayError, match=rf"{re.escape(str(tmp_path))}/none\.cdl: no such file"):
        delay.plain_netlist(tmp_path / "none.cdl", "plain")


# LAYOUT'S COST

def figures(delay_rise, delay_fall, slew_rise=100e-9, slew_fall=100e-9):
    return {"delay_rise": delay_rise, "delay_fall": delay_fall, "slew_rise": slew_rise, "slew_fall": slew_fall}


@pytest.mark.parametrize("extracted,edge,cost", [
    (figures(300e-9, 250e-9), "rise", 2.0),
    (figures(250e-9, 400e-9), "fall", 2.0),
    (figures(210.0021e-9, 279.99e-9, slew_rise=500e-9), "rise", 1.400014),
])
def test_cost_is_the_greater_delay_ratio(extracted, edge, cost):
    plain = figures(150e-9, 200e-9)
    ratios, found, which = delay.layout_cost(extracted, plain)
    assert (found, which) == (pytest.approx(cost), edge)
    assert ratios["slew_rise"] == pytest.approx(extracted["slew_rise"] / 100e-9)


@pytest.mark.parametrize("delay_fall,verdict", [
    (280e-9, "the figure meets it"),
    (280.001e-9, "the figure is above it"),
])
def test_goal_is_met_up_to_its_limit(delay_fall, verdict):
    extracted = dict(figures(150e-9, delay_fall), corner=TT.name)
    text = "\n".join(delay.cost_text([extracted], figures(150e-9, 200e-9), CASES / "plain.cdl", "0" * 64))
    assert f"The goal is 1.4 or less, and {verdict}." in text


def write_plain_record(folder, figures_of, **about):
    path = folder / CELL / f"{figures_of.corner.name}{delay.PLAIN}" / delay.RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(delay.record_text(CELL, figures_of, dict(second.ABOUT, **about)))
    return path


def cost_section(text):
    return text.split("## Layout's cost\n", 1)[1].split("\n## ", 1)[0]


def test_report_shows_the_layouts_cost(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(second.PORTS)}\n.ends\n")
    second.write_record(tmp_path, second.figures_of(TT, rise=(60e-9, 50e-9), fall=(90e-9, 40e-9)))
    write_plain_record(tmp_path, second.figures_of(TT, rise=(40e-9, 40e-9), fall=(50e-9, 32e-9)),
                       netlist="build/vr_dh/cdl/vr_dh__th22_1.cdl", digest="1" * 64)
    names = ["tt_027C_0v50", "ss_n40C_0v50"]
    records, left_out = delay.records_for(tmp_path / CELL, CELL, "0" * 64, names)
    plain, more = delay.plain_record_for(tmp_path / CELL, CELL, "1" * 64)
    assert [r["corner"] for r in records] == ["tt_027C_0v50"] and left_out == [] and more == []
    text = delay.report_text(CELL, netlist, records, names, [], CASES / "plain.cdl", "1" * 64, plain)
    section = cost_section(text)
    assert "tests/cases/char/plain.cdl (SHA-256 1111111111111111)" in section
    assert "junction areas and perimeters" in section and "wiring capacitance" in section
    assert "| delay rise | 60 | 40 | 1.500 |" in section and "| delay fall | 90 | 50 | 1.800 |" in section
    assert "| slew rise | 50 | 40 | 1.250 |" in section and "| slew fall | 40 | 32 | 1.250 |" in section
    assert "1.800 (delay fall)" in section and "the figure is above it" in section
    assert "- The same command ran the plain netlist at tt_027C_0v50: 2 runs" in text


def test_plain_record_of_another_cdl_is_left_out(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(second.PORTS)}\n.ends\n")
    second.write_record(tmp_path, second.figures_of(TT))
    write_plain_record(tmp_path, second.figures_of(TT), digest="1" * 64)
    plain, left_out = delay.plain_record_for(tmp_path / CELL, CELL, "2" * 64)
    assert plain is None and len(left_out) == 1 and "was run on another CDL" in left_out[0]
    records, _ = delay.records_for(tmp_path / CELL, CELL, "0" * 64, ["tt_027C_0v50"])
    text = delay.report_text(CELL, netlist, records, ["tt_027C_0v50"], left_out, CASES / "plain.cdl", "2" * 64)
    assert "The plain netlist was not run on this CDL" in text and "| delay rise |" not in cost_section(text)
    assert "- Left out: the plain netlist at tt_027C_0v50 (" in text


def test_plain_record_of_another_run_or_corner(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(second.PORTS)}\n.ends\n")
    second.write_record(tmp_path, second.figures_of(TT))
    write_plain_record(tmp_path, second.figures_of(TT), commit="1111111")
    write_plain_record(tmp_path, second.figures_of(SS))
    plain, left_out = delay.plain_record_for(tmp_path / CELL, CELL, "0" * 64)
    assert plain["corner"] == "tt_027C_0v50" and len(left_out) == 1
    assert "the plain netlist at ss_n40C_0v50" in left_out[0] and "is not at tt_027C_0v50" in left_out[0]
    records, _ = delay.records_for(tmp_path / CELL, CELL, "0" * 64, ["tt_027C_0v50"])
    text = delay.report_text(CELL, netlist, records, ["tt_027C_0v50"], left_out, CASES / "plain.cdl", "0" * 64,
                             plain)
    assert f"- The plain netlist at tt_027C_0v50: `{second.ABOUT['command']}` on commit 1111111" in text
    assert "The same command" not in text


def test_plain_record_in_the_folder_of_another_corner_fails(tmp_path):
    path = write_plain_record(tmp_path, second.figures_of(SS))
    path.parent.rename(path.parent.with_name(f"tt_027C_0v50{delay.PLAIN}"))
    with pytest.raises(delay.DelayError, match="record of vr_dh__th22_1 at ss_n40C_0v50, not of the plain "
                                               "vr_dh__th22_1 at tt_027C_0v50"):
        delay.plain_record_for(tmp_path / CELL, CELL, "0" * 64)


# MAIN WITHOUT NGSPICE

def stand_in(monkeypatch, tmp_path):
    kit, netlist = second.stand_in_kit(tmp_path)
    schematic = second.stand_in_schematic(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(study, "revision", lambda: ("0000000", 0))
    monkeypatch.setattr(study, "ngspice_version", lambda: "ngspice-45")
    decks = []

    def run(folder, name, deck_text):
        decks.append(deck_text)
        phase = float(re.search(r"^\.tran \S+ (\S+)", deck_text, re.M).group(1)) / 3
        temp = float(re.search(r"^\.temp (\S+)", deck_text, re.M).group(1))
        slowest = 1.5e-6 if delay.PLAIN in re.search(r"^\.include (.*)", deck_text, re.M).group(1) else 3e-6
        return 0, second.log_of(phase, slowest if phase > 5e-6 else None, temp=temp), 0.0

    monkeypatch.setattr(delay, "ngspice", run)
    report = tmp_path / "report.md"
    options = ["--netlist", str(netlist), "--schematic", str(schematic), "--runs", str(tmp_path / "runs"),
               "--report", str(report)]
    return schematic, report, options, decks


def test_tt_runs_both_netlists_and_ss_keeps_the_cost(monkeypatch, tmp_path):
    schematic, report, options, decks = stand_in(monkeypatch, tmp_path)
    assert delay.main([CELL, "ss_n40C_0v50", *options]) == 0
    assert len(decks) == 3 and "no layout's cost" in report.read_text()

    assert delay.main([CELL, "tt_027C_0v50", *options]) == 0
    assert len([d for d in decks if f"{delay.PLAIN}/{CELL}.spice" in d]) == 3
    plain = tmp_path / "runs" / CELL / "tt_027C_0v50-plain"
    assert (plain / f"{CELL}.spice").read_text().count("sky130_fd_pr__") == 8
    assert delay.read_record(plain / delay.RECORD)["digest"] == delay.digest(schematic)
    text = report.read_text()
    assert "| delay rise | 1500 | 750 | 2.000 |" in text and "the figure is above it" in text

    assert delay.main([CELL, "ss_n40C_0v50", *options]) == 0
    assert "| delay rise | 1500 | 750 | 2.000 |" in report.read_text()

    schematic.write_text(schematic.read_text() + "* changed\n")
    assert delay.main([CELL, "ss_n40C_0v50", *options]) == 0
    text = report.read_text()
    assert "The plain netlist was not run on this CDL" in text and "was run on another CDL" in text


@pytest.mark.parametrize("corner", ["tt_027C_0v50", "ss_n40C_0v50"])
def test_garbled_cdl_fails_before_any_run(monkeypatch, tmp_path, capsys, corner):
    schematic, report, options, decks = stand_in(monkeypatch, tmp_path)
    schematic.write_text(schematic.read_text().replace("w=0.8 l=0.15", "w=0.8", 1))
    assert delay.main([CELL, corner, *options]) == 2
    assert re.search(rf"{CELL}\.cdl:5: expected", capsys.readouterr().err)
    assert decks == [] and not report.exists() and not (tmp_path / "runs").exists()


def test_missing_cdl_fails_before_any_run(monkeypatch, tmp_path, capsys):
    schematic, report, options, decks = stand_in(monkeypatch, tmp_path)
    schematic.unlink()
    assert delay.main([CELL, "tt_027C_0v50", *options]) == 2
    assert f"{CELL}.cdl: no such file" in capsys.readouterr().err
    assert decks == [] and not report.exists()


def test_cdl_changed_during_the_run_fails(monkeypatch, tmp_path, capsys):
    schematic, report, options, decks = stand_in(monkeypatch, tmp_path)
    run = delay.ngspice

    def changing(folder, name, deck_text):
        if delay.PLAIN in str(folder):
            schematic.write_text(schematic.read_text() + "* rewritten\n")
        return run(folder, name, deck_text)

    monkeypatch.setattr(delay, "ngspice", changing)
    assert delay.main([CELL, "tt_027C_0v50", *options]) == 2
    assert f"{CELL}.cdl: changed during the run" in capsys.readouterr().err
    assert not report.exists() and not list((tmp_path / "runs").glob(f"*/*/{delay.RECORD}"))


# PLAIN NETLIST IN NGSPICE

def junction_disagreements(point, plain):
    """Figures where the study point, the same sizes with junctions, is off JUNCTIONS times the plain netlist."""
    found = []
    for name in point:
        ratio = point[name] / plain[name]
        if not JUNCTIONS[0] <= ratio <= JUNCTIONS[1]:
            found.append(f"{name}: study point over plain netlist is {ratio:.4g}, not in {JUNCTIONS}")
    return found


@pytest.mark.parametrize("ratio,agrees", [
    (JUNCTIONS[0], True), (JUNCTIONS[0] - 1e-4, False), (JUNCTIONS[1], True), (JUNCTIONS[1] + 1e-4, False),
])
def test_junction_limits(ratio, agrees):
    plain = figures(150e-9, 200e-9)
    for name in plain:
        point = dict(plain, **{name: ratio * plain[name]})
        assert (junction_disagreements(point, plain) == []) == agrees


def test_plain_netlist_of_th22_runs_at_tt(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    schematic = delay.SCHEMATICS / f"{CELL}.cdl"
    assert schematic.is_file(), f"{schematic} is missing: run make retarget"
    corner = delay.read_corner(delay.LIMITS, delay.PLAIN_CORNER)
    folder = tmp_path / "plain"
    plain = delay.bench(folder / f"{CELL}.spice", CELL, corner, folder, pdk_root,
                        delay.plain_netlist(schematic, CELL))
    assert plain.ports == second.PORTS
    assert plain.phase < plain.cross_rise < 2 * plain.phase
    assert 2 * plain.phase < plain.cross_fall < 3 * plain.phase

    # the study's deck of the same sizes, with the junctions of the kit's symbols
    description = study.CELLS["th22"]
    point, _ = second.table_point(CELL, description)
    circuit = study.Circuit(description, pdk_root=pdk_root)
    code, log, _ = study.ngspice(tmp_path / "study", study.deck(circuit, [point], "tt"), study.spiceinit(pdk_root))
    assert code == 0, f"study deck: ngspice exited with {code}"
    study.judge(point, study.read_measures(log, study.measure_names([point]), "study"))
    assert point.ok, point.reason
    found = junction_disagreements(figures(point.dr, point.df, point.tr, point.tf),
                                   figures(plain.delay_rise, plain.delay_fall, plain.slew_rise, plain.slew_fall))
    assert found == [], "; ".join(found)

