#!/usr/bin/env python3

import argparse
import dataclasses
import operator
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import table
from table import InputError, shown, um

PROG = "study.py"
ROOT = table.ROOT
DECKS = ROOT / "tests" / "cases" / "sizing"
RUNS = ROOT / "build" / "sizing"

KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPINIT = "sky130A/libs.tech/ngspice/spinit"
KIT_SYMBOLS = "sky130A/libs.tech/xschem/sky130_fd_pr"
MODELS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8"}  # by the first letter of the source model

# BENCH
VDD = 0.5  # V
LOAD = 10  # fF on Z
CORNERS = {"tt": 27, "ss": -40}  # C
PHASE = {"tt": 2e-6, "ss": 200e-6}  # s, one of NULL, DATA, NULL
STEPS = 4000  # time steps per phase
RAMP = 10e-9  # s, input edge 0 to 100 %
LOW, HIGH, HALF = 0.1, 0.9, 0.5  # of VDD

# GRID
GROUP_NAMES = ("set", "reset", "nhold", "phold", "nout", "pout")
CHAINS = ("set", "reset")
OUTPUT_P = (700, 1300, 1600)  # nm, besides Wmin, Fmax and 2 Fmax
GRID_LIMIT = 150
INPUTS = ("A", "B", "C", "D")
RAILS = {"VGND": "0", "VNB": "0", "VPB": "vdd{}", "VPWR": "vdd{}"}

# SELECTION
TIE = 0.005  # imbalance within which the smaller total width wins
SS_TRIES = 5

MEASURES = ("z0", "tr", "dr", "zd", "tf", "df", "zn")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")


class StudyError(Exception):
    pass


# CELLS

@dataclasses.dataclass(frozen=True)
class Cell:
    name: str  # cells/NAME/NAME.cdl
    title: str
    groups: dict  # group -> devices of one width
    folds: dict  # chain -> most fingers a device
    reset_bands: tuple  # (step nm, top in Fmax), from Wmin up
    set_label: str = "set network (N)"

    @property
    def cdl(self):
        return table.sources(self.name)[0]

    @property
    def sizes(self):
        return table.sources(self.name)[1]

    @property
    def report(self):
        return table.sources(self.name)[2]

    @property
    def deck(self):
        return DECKS / f"{self.name}_0v5.sp"

    def lead(self, group):
        return self.groups[group][0]


CELLS = {
    "th22": Cell(
        "th22", "TH22",
        groups={
            "set": ("MNSA", "MNSB"),
            "reset": ("MPRA", "MPRB"),
            "nhold": ("MNHZ", "MNHA", "MNHB"),
            "phold": ("MPHZ", "MPHA", "MPHB"),
            "nout": ("MNO",),
            "pout": ("MPO",),
        },
        folds={"set": 1, "reset": 1},  # as run before the layout folded a chain
        reset_bands=((100, 1),),
        set_label="set chain (N)"),
    "th23w2": Cell(
        "th23w2", "TH23w2",
        groups={
            "set": ("MNSA", "MNSB", "MNSC"),
            "reset": ("MPRA", "MPRB", "MPRC"),
            "nhold": ("MNHZ", "MNHA", "MNHB", "MNHC"),
            "phold": ("MPHZ", "MPHA", "MPHB", "MPHC"),
            "nout": ("MNO",),
            "pout": ("MPO",),
        },
        folds={"set": 1, "reset": 2},
        reset_bands=((100, 1), (200, 2))),
    "th34w2": Cell(
        "th34w2", "TH34w2",
        groups={
            "set": ("MNSA", "MNSB1", "MNSC1", "MNSD1", "MNSB2", "MNSC2", "MNSD2"),
            "reset": ("MPRA", "MPRB", "MPRC", "MPRD"),
            "nhold": ("MNHZ", "MNHA", "MNHB", "MNHC", "MNHD"),
            "phold": ("MPHZ", "MPHB2", "MPHC2", "MPHD2", "MPHA", "MPHB1", "MPHC1", "MPHD1"),
            "nout": ("MNO",),
            "pout": ("MPO",),
        },
        folds={"set": 1, "reset": 2},
        reset_bands=((100, 1), (200, 2))),
    "thand0": Cell(
        "thand0", "THand0",
        groups={
            "set": ("MNSB", "MNSA1", "MNSC", "MNSA2", "MNSD"),
            "reset": ("MPRA", "MPRB", "MPRC", "MPRD"),
            "nhold": ("MNHZ", "MNHA", "MNHB", "MNHC", "MNHD"),
            "phold": ("MPHZ", "MPHA2", "MPHD", "MPHB", "MPHA1", "MPHC"),
            "nout": ("MNO",),
            "pout": ("MPO",),
        },
        folds={"set": 1, "reset": 2},
        reset_bands=((100, 1), (200, 2))),
}


class MeasureError(Exception):
    pass


def spread(rise, fall):
    return abs(rise - fall) / max(rise, fall)


@dataclasses.dataclass
class Point:
    name: str
    widths: dict  # device -> nm
    fingers: dict  # device -> count
    tr: float = None  # s
    tf: float = None
    dr: float = None
    df: float = None
    reason: str = None

    @property
    def total(self):
        return sum(self.widths.values())

    @property
    def ok(self):
        return self.reason is None and None not in (self.tr, self.tf, self.dr, self.df)

    @property
    def edge_imbalance(self):
        return spread(self.tr, self.tf) if self.ok else None

    @property
    def delay_imbalance(self):
        return spread(self.dr, self.df) if self.ok else None

    @property
    def imbalance(self):
        """The larger of the edge and delay imbalances; the selector ranks by it."""
        if not self.ok:
            return None
        return max(self.edge_imbalance, self.delay_imbalance)

    def size(self, device):
        return self.widths[device], self.fingers[device]


# CIRCUIT

class Circuit:
    """The source schematic mapped to the kit's 0.5 V devices."""

    def __init__(self, description, cdl=None, pdk_root=None):
        cdl = cdl or description.cdl
        self.description = description
        self.cell, self.pins, self.devices = table.read_cdl(cdl)
        names = [d.name for d in self.devices]
        groups = description.groups
        grouped = [n for devices in groups.values() for n in devices]
        if tuple(groups) != GROUP_NAMES:
            raise StudyError(f"groups of {description.name} are not {' '.join(GROUP_NAMES)}")
        if sorted(names) != sorted(grouped):
            raise InputError(shown(cdl), 0, f"devices {' '.join(names)} are not those of the study "
                             f"({' '.join(grouped)})")
        self.group_of = {n: g for g, devices in groups.items() for n in devices}
        self.model = {d.name: MODELS[d.model[0]] for d in self.devices}
        for g, devices in groups.items():
            if len({self.model[n] for n in devices}) != 1:
                raise InputError(shown(cdl), 0, f"group {g} mixes N and P devices")
        self.inputs = [pin for pin in self.pins if pin in INPUTS]
        if not self.inputs or set(self.pins) != set(self.inputs) | set(RAILS) | {"Z"}:
            raise InputError(shown(cdl), 0, f"pins {' '.join(self.pins)} are not inputs of "
                             f"{' '.join(INPUTS)}, then {' '.join(RAILS)} Z")
        self.diffusion = None
        if pdk_root:
            folder = pathlib.Path(pdk_root) / KIT_SYMBOLS
            self.diffusion = {m: symbol_expressions(folder / f"{m}.sym") for m in MODELS.values()}

    def subckt(self):
        if self.diffusion is None:
            raise StudyError("the kit's symbols were not read")
        params = " ".join(f"w{g}=1 nf{g}=1" for g in GROUP_NAMES)
        out = [f".subckt {self.description.name} {' '.join(self.pins)} {params}"]
        for d in self.devices:
            g = self.group_of[d.name]
            model = self.model[d.name]
            fields = {k: re.sub(r"\bW\b", f"w{g}", re.sub(r"\bnf\b", f"nf{g}", v))
                      for k, v in self.diffusion[model].items()}
            sized = " ".join(f"{k}={{{v}}}" if k in ("ad", "as", "pd", "ps", "nrd", "nrs") else f"{k}={v}"
                             for k, v in fields.items())
            out.append(f"X{d.name} {' '.join(d.nets)} sky130_fd_pr__{model} L={d.l} W={{w{g}}} nf={{nf{g}}}")
            out.append(f"+ {sized}")
        out.append(f".ends {self.description.name}")
        return out


def symbol_expressions(path):
    """Diffusion area, perimeter and square expressions of the kit's xschem symbol, in W and nf."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(shown(path), 0, f"cannot read ({e.__class__.__name__})")
    block = re.search(r'template="(.*?)\n"', text, re.S)
    if not block:
        raise InputError(shown(path), 0, "no template of the symbol")
    found = dict(re.findall(r"\b(ad|as|pd|ps|nrd|nrs)=\\\\\"'([^']*)'\\\\\"", block.group(1)))
    found.update(re.findall(r"\b(sa|sb|sd)=(\d+)\b", block.group(1)))
    keys = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
    missing = [k for k in keys if k not in found]
    if missing:
        raise InputError(shown(path), 0, f"template has no {' '.join(missing)}")
    return {k: found[k] for k in keys}


def reset_widths(bands, wmin, fmax):
    """Wmin, then each band in its step from above the last width up to its top in Fmax."""
    widths = [wmin]
    for step, top in bands:
        first = (widths[-1] // step + 1) * step
        widths += range(first, top * fmax + 1, step)
    return widths


def finger_counts(circuit, widths, bounds):
    """Fingers of each device of a point; a chain device over the folds of its chain is not buildable."""
    folds = circuit.description.folds
    counts = {}
    for device, w in widths.items():
        try:
            counts[device] = table.fingers(device, w, *bounds[circuit.model[device]])
        except ValueError as e:
            raise StudyError(f"grid point is not buildable: {e}")
        chain = circuit.group_of[device]
        if chain in CHAINS and counts[device] > folds[chain]:
            raise StudyError(f"grid point puts {device} of the {chain} chain in {counts[device]} fingers, "
                             f"over {folds[chain]}")
    return counts


def grid(circuit, bounds):
    """Points of the sweep in nm, every one buildable."""
    n_model, p_model = MODELS["n"], MODELS["p"]
    wmin_n, fmax_n = bounds[n_model]
    wmin_p, fmax_p = bounds[p_model]
    values = {
        "set": [wmin_n, fmax_n],
        "reset": reset_widths(circuit.description.reset_bands, wmin_p, fmax_p),
        "pout": sorted({wmin_p, fmax_p, 2 * fmax_p, *OUTPUT_P}),
    }
    fixed = {"nhold": wmin_n, "phold": wmin_p, "nout": wmin_n}
    points = []
    for s in values["set"]:
        for r in values["reset"]:
            for p in values["pout"]:
                chosen = dict(fixed, set=s, reset=r, pout=p)
                widths = {d.name: chosen[circuit.group_of[d.name]] for d in circuit.devices}
                points.append(Point(f"p{len(points) + 1:03d}", widths, finger_counts(circuit, widths, bounds)))
    if len(points) > GRID_LIMIT:
        raise StudyError(f"grid of {len(points)} points is over {GRID_LIMIT}")
    return points, values, fixed


# DECK

def seconds(value):
    return f"{value:.9g}"


def volts(value):
    return f"{value:.9g}"


def deck(circuit, points, corner):
    phase = PHASE[corner]
    step = phase / STEPS
    low, high, half = LOW * VDD, HIGH * VDD, HALF * VDD
    pwl = (f"PWL(0 0 {seconds(phase)} 0 {seconds(phase + RAMP)} {volts(VDD)} "
           f"{seconds(2 * phase)} {volts(VDD)} {seconds(2 * phase + RAMP)} 0)")
    what = "sweep" if len(points) > 1 else f"point {points[0].name}"
    cell = circuit.description
    out = [
        f"* {cell.title} at {VDD:g} V, sizing {what} at {corner} {CORNERS[corner]} C; generated by sizing/{PROG}; "
        "do not edit",
        "* Run with the kit's spinit lines (ngbehavior=hsa) and set num_threads=1 in .spiceinit.",
        "* Without hsa, ngspice bins a device of two fingers on its total width.",
        f'.lib "$PDK_ROOT/{KIT_LIB}" {corner}',
        f".temp {CORNERS[corner]}",
        "",
        "* CELL",
    ]
    out += circuit.subckt()
    out += ["", "* POINTS"]
    nets = dict(RAILS, Z="z{}", **{pin: pin.lower() + "{}" for pin in circuit.inputs})
    for p in points:
        i = p.name
        sizes = ", ".join(f"{g} {um(p.size(cell.lead(g))[0])}" for g in GROUP_NAMES)
        params = " ".join(f"w{g}={um(p.size(cell.lead(g))[0])} nf{g}={p.size(cell.lead(g))[1]}" for g in GROUP_NAMES)
        out += [f"* {i}: {sizes}", f"Vdd{i} vdd{i} 0 {volts(VDD)}"]
        out += [f"V{pin.lower()}{i} {pin.lower()}{i} 0 {pwl}" for pin in circuit.inputs]
        out += [
            f"X{i} {' '.join(nets[pin].format(i) for pin in circuit.pins)} {cell.name}",
            f"+ {params}",
            f"Cl{i} z{i} 0 {LOAD}f",
        ]
    out += ["", "* ANALYSIS", ".save " + " ".join(f"v(a{p.name}) v(z{p.name})" for p in points)]
    out.append(f".tran {seconds(step)} {seconds(3 * phase)} 0 {seconds(step)}")
    for p in points:
        i = p.name
        z, a = f"v(z{i})", f"v(a{i})"
        t1, t2 = seconds(phase), seconds(2 * phase)
        out += [
            f".meas tran z0_{i} FIND {z} AT={t1}",
            f".meas tran tr_{i} TRIG {z} VAL={volts(low)} RISE=1 TD={t1} TARG {z} VAL={volts(high)} RISE=1 TD={t1}",
            f".meas tran dr_{i} TRIG {a} VAL={volts(half)} RISE=1 TARG {z} VAL={volts(half)} RISE=1 TD={t1}",
            f".meas tran zd_{i} FIND {z} AT={t2}",
            f".meas tran tf_{i} TRIG {z} VAL={volts(high)} FALL=1 TD={t2} TARG {z} VAL={volts(low)} FALL=1 TD={t2}",
            f".meas tran df_{i} TRIG {a} VAL={volts(half)} FALL=1 TARG {z} VAL={volts(half)} FALL=1 TD={t2}",
            f".meas tran zn_{i} FIND {z} AT={seconds(3 * phase)}",
        ]
    out.append(".end")
    return "\n".join(out) + "\n"


def measure_names(points):
    return [f"{m}_{p.name}" for p in points for m in MEASURES]


# MEASURES

def read_measures(text, names, source):
    """Values of the named measures in an ngspice log; None for a measure that failed."""
    wanted = {n.lower() for n in names}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        failed = re.match(r"\s*\.meas\w*\s+\w+\s+(\w+)\s.*\bfailed!", line, re.I)
        value = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if failed and failed.group(1).lower() in wanted:
            name, result = failed.group(1).lower(), None
        elif value and value.group(1).lower() in wanted:
            name, text_value = value.group(1).lower(), value.group(2)
            if not NUMBER.match(text_value):
                raise MeasureError(f"{source}:{number}: measure {name}: '{text_value}' is not a number")
            result = float(text_value)
        else:
            continue
        if name in found:
            raise MeasureError(f"{source}:{number}: measure {name} given twice")
        found[name] = result
    if not found:
        raise MeasureError(f"{source}: no measure of the deck in the log")
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise MeasureError(f"{source}: no result for measure {missing[0]} ({len(missing)} missing)")
    return found


def judge(point, values):
    """Fill a point from its measures; a failed or unsettled measure puts it out with its reason."""
    v = {m: values[f"{m}_{point.name}".lower()] for m in MEASURES}
    low, high = LOW * VDD, HIGH * VDD
    reasons = []
    if v["z0"] is None or v["z0"] > low:
        reasons.append("Z is not under 10 % at the end of the first NULL")
    if v["zd"] is None or v["zd"] < high:
        reasons.append("Z does not pass 90 % in DATA")
    if v["zn"] is None or v["zn"] > low:
        reasons.append("Z does not pass 10 % in NULL")
    for m in ("tr", "dr", "tf", "df"):
        if v[m] is None:
            reasons.append(f"measure {m} failed")
        elif v[m] <= 0:
            reasons.append(f"measure {m} is not positive")
    point.tr, point.dr, point.tf, point.df = v["tr"], v["dr"], v["tf"], v["df"]
    point.reason = "; ".join(reasons) or None


# SELECTION

def select(points, rate=operator.attrgetter("imbalance")):
    """Least rate; within TIE of it, the smaller total width."""
    good = [p for p in points if p.ok]
    if not good:
        raise StudyError("no point passed")
    least = min(rate(p) for p in good)
    tied = [p for p in good if rate(p) - least <= TIE]
    return min(tied, key=lambda p: (p.total, rate(p), tuple(sorted(p.widths.items()))))


def ranking(points, rate=operator.attrgetter("imbalance")):
    """Passing points in the order the selector takes them."""
    left, order = [p for p in points if p.ok], []
    while left:
        chosen = select(left, rate)
        order.append(chosen)
        left.remove(chosen)
    return order


def check_at_ss(circuit, order, init, runs):
    """The first of the ranked points that completes every transition at ss; (point, attempts, seconds)."""
    attempts, spent = [], 0.0
    for candidate in order[:SS_TRIES]:
        check = Point(candidate.name, dict(candidate.widths), dict(candidate.fingers))
        _, seconds_taken = simulate(circuit, [check], "ss", init, runs / f"ss-{candidate.name}")
        spent += seconds_taken
        attempts.append({"point": candidate, "point_ss": check})
        if check.ok:
            return candidate, attempts, spent
    raise StudyError(f"none of the first {len(attempts)} points completes every transition at ss: "
                     + "; ".join(f"{a['point'].name}: {a['point_ss'].reason}" for a in attempts))


def previous_point(description, points):
    """The grid point of the sizes written before this run; (found, point or None)."""
    if not description.sizes.exists():
        return False, None
    sizes = table.read_study(description.sizes)
    widths = {device: table.nm(shown(description.sizes), line, w) for device, (line, _, w, _) in sizes.items()}
    return True, next((p for p in points if p.widths == widths), None)


# RUNS

def spiceinit(pdk_root):
    path = pathlib.Path(pdk_root) / KIT_SPINIT
    try:
        kit = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(shown(path), 0, f"cannot read ({e.__class__.__name__})")
    return kit.rstrip("\n") + "\nset num_threads=1\n"


def ngspice(folder, deck_text, init):
    """Run one deck in batch mode in a fresh folder; (exit code, log, seconds)."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck_text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "ngspice.log").write_text(result.stdout)
    return result.returncode, result.stdout, time.monotonic() - start


def simulate(circuit, points, corner, init, folder):
    """Measure points in one deck; if that deck fails, one deck per point. Returns notes and seconds."""
    text = deck(circuit, points, corner)
    code, log, spent = ngspice(folder, text, init)
    source = shown(folder / "ngspice.log")
    try:
        if code != 0:
            raise MeasureError(f"{source}: ngspice exited with {code}")
        values = read_measures(log, measure_names(points), source)
    except MeasureError as e:
        if len(points) == 1:
            points[0].reason = f"ngspice run failed ({e})"
            return [], spent
        for p in points:
            _, more = simulate(circuit, [p], corner, init, folder.parent / f"{folder.name}-{p.name}")
            spent += more
        return [f"The shared deck failed ({e}), so each point was run in its own deck."], spent
    for p in points:
        judge(p, values)
    return [], spent


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        raise StudyError(f"ngspice cannot be run ({e.__class__.__name__})")
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise StudyError("ngspice -v does not give a version")
    return found.group(0)


def revision():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        if result.returncode != 0:
            raise StudyError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    return commit, len(changed)


# OUTPUTS

def ns(value):
    return "-" if value is None else f"{value * 1e9:.7g}"


def us(value):
    return f"{value * 1e6:.7g}"


def percent(value):
    return "-" if value is None else f"{value * 100:.3f}"


def sizes_text(circuit, point):
    rows = [table.STUDY_FIRST_LINE, "\t".join(table.STUDY_HEADER)]
    for d in circuit.devices:
        rows.append("\t".join((d.name, circuit.model[d.name], um(point.widths[d.name]), d.l)))
    return "\n".join(rows) + "\n"


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def chains_text(cell, bounds):
    if all(n == 1 for n in cell.folds.values()):
        pairs = ", ".join(" with ".join(cell.groups[g]) for g in CHAINS)
        return (f"The series chains ({pairs}) are kept at one finger per device in this study, which was set up "
                "before the layout could fold a chain. The other devices may take more fingers.")
    wmin_n, fmax_n = bounds[MODELS["n"]]
    wmin_p, fmax_p = bounds[MODELS["p"]]
    folds = cell.folds["reset"]
    return (f"The layout folds a series chain as a whole, so the reset chain ({', '.join(cell.groups['reset'])}) "
            f"may take up to {folds} fingers per device, each finger between {um(wmin_p)} and {um(fmax_p)} um. "
            f"Its grid reaches {um(folds * fmax_p)} um. The set network is swept at one finger per device, "
            f"{um(wmin_n)} and {um(fmax_n)} um, as for TH22. The other devices may take more fingers.")


def fingers_text(count):
    return f"{count} finger" + ("s" if count > 1 else "")


def place(cell, point):
    """Set, reset and output P widths of a point."""
    set_width = point.size(cell.lead("set"))[0]
    reset_width, reset_count = point.size(cell.lead("reset"))
    pout_width, pout_count = point.size(cell.lead("pout"))
    return (f"set {um(set_width)} um, reset {um(reset_width)} um in {fingers_text(reset_count)}, "
            f"output P {um(pout_width)} um in {fingers_text(pout_count)}")


def figures(point):
    return (f"tr {ns(point.tr)} ns, tf {ns(point.tf)} ns, delay rise {ns(point.dr)} ns, delay fall {ns(point.df)} ns, "
            f"edge imbalance {percent(point.edge_imbalance)} %, delay imbalance {percent(point.delay_imbalance)} %")


def imbalance_cells(point):
    return f"{percent(point.edge_imbalance)} | {percent(point.delay_imbalance)} | {percent(point.imbalance)}"


def balance_table(points, first, cell, group, label):
    out = [f"| {label} (um) | fingers | tr (ns) | tf (ns) | delay rise (ns) | delay fall (ns) | edge (%) | "
           "delay (%) | imbalance (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for p in points:
        if all(p.size(cell.lead(g)) == first.size(cell.lead(g)) for g in GROUP_NAMES if g != group):
            width, count = p.size(cell.lead(group))
            out.append(f"| {um(width)} | {count} | {ns(p.tr)} | {ns(p.tf)} | {ns(p.dr)} | {ns(p.df)} | "
                       f"{imbalance_cells(p)} |")
    return out


def folding_text(run):
    """Whether the chosen reset chain folds, with the best point of the other finger count."""
    cell, chosen = run["circuit"].description, run["chosen"]
    lead = cell.lead("reset")
    count = chosen.fingers[lead]
    others = [p for p in run["order"] if p.fingers[lead] != count]
    if count == 1:
        text = "The chosen reset chain has one finger per device."
    else:
        text = (f"The chosen reset chain has {count} fingers per device, "
                f"{um(chosen.widths[lead])} um in all.")
    if others:
        best = others[0]
        text += (f" The best point whose reset chain has {fingers_text(best.fingers[lead])} per device is "
                 f"{best.name} (reset {um(best.widths[lead])} um, total {um(best.total)} um, edge "
                 f"{percent(best.edge_imbalance)} %, delay {percent(best.delay_imbalance)} %, imbalance "
                 f"{percent(best.imbalance)} %, delay fall {ns(best.df)} ns), against {um(chosen.total)} um, "
                 f"{percent(chosen.imbalance)} % and {ns(chosen.df)} ns for {chosen.name}.")
    return text


def rule_text(run):
    """The edge-only choice and the sizes written before this run, against the chosen point."""
    cell, chosen, edge_only = run["circuit"].description, run["chosen"], run["edge_only"]
    out = [
        "Earlier runs of this study ranked the points by the edge imbalance alone. The delay imbalance was "
        "added because an NCL gate passes DATA and NULL wavefronts in turn, and its rise and fall delays "
        "matter as much as its two edges.",
        "",
    ]
    if edge_only is chosen:
        out.append(f"By the edge imbalance alone the selector would also take {chosen.name} at tt.")
    else:
        ratio = max(edge_only.dr, edge_only.df) / min(edge_only.dr, edge_only.df)
        out.append(f"By the edge imbalance alone the selector would take {edge_only.name} at tt "
                   f"({place(cell, edge_only)}; {figures(edge_only)}). Its slower delay is {ratio:.2f} times "
                   "its faster one.")
    found, before = run["before"]
    out.append("")
    if not found:
        out.append("No sizes of this cell were written before this run.")
    elif before is None:
        out.append(f"The sizes written before this run ({shown(cell.sizes)}) match no point of this grid.")
    elif before is chosen:
        out.append(f"The sizes written before this run were those of {before.name}, and this run keeps them.")
    else:
        out.append(f"The sizes written before this run were those of {before.name} ({place(cell, before)}). "
                   f"This run replaces them with those of {chosen.name} ({place(cell, chosen)}).")
    return out


def report_text(run):
    c, chosen = run["circuit"], run["chosen"]
    cell = c.description
    bounds, values, fixed = run["bounds"], run["values"], run["fixed"]
    n_model, p_model = MODELS["n"], MODELS["p"]
    dh_cell = table.LIBRARIES[1] + c.cell[len(table.LIBRARIES[0]):]
    folded = cell.folds["reset"] > 1
    commit, changed = run["revision"]
    tree = (f"The working tree had {changed} changed or untracked files, so the figures may not be "
            "those of the commit alone." if changed else "The working tree was clean.")
    out = [
        f"# {cell.title} at {VDD:g} V: first sizing of {dh_cell}",
        "",
        f"{dh_cell} is the circuit of {c.cell} (the source schematic, {len(c.devices)} devices) "
        f"re-sized for a {VDD:g} V supply, with {n_model} for every N device and {p_model} for every P "
        f"device, L {c.devices[0].l} um. This study picks the widths of its first layout from a short "
        "grid of buildable points at tt and checks the choice at ss. The ss figures stand in for the "
        "cell until the extracted cell is measured.",
        "",
        "## Buildable widths",
        "",
        "A device of width W is laid as n fingers side by side, n being the least count with "
        "Wmin n <= W <= Fmax n. Wmin is the gate width rule diff/tap.2 of the rule table and Fmax is "
        "the height of the device row of the double-height template dh1.",
        "",
        "| model | Wmin (um) | Fmax (um) |",
        "|---|---|---|",
    ]
    for model in (n_model, p_model):
        out.append(f"| {model} | {um(bounds[model][0])} | {um(bounds[model][1])} |")
    inputs = c.inputs
    out += [
        "",
        chains_text(cell, bounds),
        "",
        "## Bench",
        "",
        f"- Corner tt at {CORNERS['tt']} C, VDD {VDD:g} V, section tt of the kit's combined model "
        "library (sky130.lib.spice).",
        f"- Every point of the grid is in one deck with its own supply, its own sources on {words(inputs)} and "
        f"{LOAD} fF on Z. The models are loaded once.",
        "- Diffusion areas, perimeters and squares of each device follow the template of the kit's "
        "xschem symbol of its model, as in the inverter study (\"Chapter 5: Measuring characteristics\"). "
        "Note that each device of a series chain gets the full diffusion of its own at the inner node.",
        f"- Three phases of {us(PHASE['tt'])} us each: NULL ({' = '.join(inputs)} = 0, from the operating point), "
        f"DATA ({words(inputs)} rise together) and NULL ({'both' if len(inputs) == 2 else 'all'} fall). Input "
        f"edges are linear ramps of {ns(RAMP)} ns from 0 to VDD. The time step is the phase over {STEPS} and is "
        "also the largest step.",
        "- tr and tf are the 10 % to 90 % times of Z. The delays dr (rise) and df (fall) run from 50 % of A "
        "to 50 % of Z.",
        "- The edge imbalance is |tr - tf| / max(tr, tf) and the delay imbalance is |dr - df| / max(dr, df). "
        "The imbalance of a point is the larger of the two.",
        "- A point is out when any measure fails, when Z is not under 10 % at the end of the first NULL, "
        "or when Z has not passed 90 % at the end of DATA or 10 % at the end of the second NULL.",
        "",
        "## Grid",
        "",
        "| group | devices | widths (um) |",
        "|---|---|---|",
        f"| {cell.set_label} | {', '.join(cell.groups['set'])} | {', '.join(um(w) for w in values['set'])} |",
        f"| reset chain (P) | {', '.join(cell.groups['reset'])} | {', '.join(um(w) for w in values['reset'])} |",
        f"| N hold | {', '.join(cell.groups['nhold'])} | {um(fixed['nhold'])} |",
        f"| P hold | {', '.join(cell.groups['phold'])} | {um(fixed['phold'])} |",
        f"| output N | {', '.join(cell.groups['nout'])} | {um(fixed['nout'])} |",
        f"| output P | {', '.join(cell.groups['pout'])} | {', '.join(um(w) for w in values['pout'])} |",
        "",
        f"That is {len(run['points'])} points. Devices of a group have equal widths.",
        "",
        "## Results at tt",
        "",
    ]
    out += [f"{note}" for note in run["notes"]]
    if run["notes"]:
        out.append("")
    reset_column = " fingers reset |" if folded else ""
    out += [
        "Times in ns, widths in um, imbalances in %. The total is the sum of the widths of all "
        f"{len(c.devices)} devices. The last three figures are the edge imbalance, the delay imbalance and "
        "the imbalance the selector ranks by.",
        "",
        f"| point | set | reset |{reset_column} output P | fingers P | total | tr | delay rise | tf | delay fall | "
        "edge | delay | imbalance | status |",
        "|---|---|---|" + ("---|" if folded else "") + "---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for p in run["points"]:
        status = "chosen" if p is chosen else ("pass" if p.ok else f"out: {p.reason}")
        width, count = p.size(cell.lead("pout"))
        reset_width, reset_count = p.size(cell.lead("reset"))
        reset = f"{um(reset_width)} | {reset_count}" if folded else um(reset_width)
        out.append(f"| {p.name} | {um(p.size(cell.lead('set'))[0])} | {reset} | {um(width)} | {count} | "
                   f"{um(p.total)} | {ns(p.tr)} | {ns(p.dr)} | {ns(p.tf)} | {ns(p.df)} | "
                   f"{imbalance_cells(p)} | {status} |")
    failed = [p for p in run["points"] if not p.ok]
    passed = [p for p in run["points"] if p.ok]
    out += ["", f"{len(passed)} points pass and {len(failed)} are out."]
    if passed:
        out += ["", f"Over the passing points tr runs from {ns(min(p.tr for p in passed))} to "
                f"{ns(max(p.tr for p in passed))} ns and tf from {ns(min(p.tf for p in passed))} to "
                f"{ns(max(p.tf for p in passed))} ns. The delay rise runs from {ns(min(p.dr for p in passed))} to "
                f"{ns(max(p.dr for p in passed))} ns and the delay fall from {ns(min(p.df for p in passed))} to "
                f"{ns(max(p.df for p in passed))} ns."]
    out.append("")
    least = min(p.imbalance for p in run["points"] if p.ok)
    tied = [p for p in run["points"] if p.ok and p.imbalance - least <= TIE]
    first = run["order"][0]
    larger = "delay" if first.delay_imbalance >= first.edge_imbalance else "edge"
    out += [
        "## Choice",
        "",
        "The selector takes the least imbalance, and among the points whose imbalance is at most "
        f"{TIE * 100:g} % (absolute) above the least, the smaller total width. A point that is out is never "
        "taken. If the taken point does not complete every transition at ss, the next point by the same "
        "order is taken.",
        "",
        f"At tt the least imbalance is {percent(least)} %. The points at most {TIE * 100:g} % above it are "
        + ", ".join(f"{p.name} (total {um(p.total)} um, {percent(p.imbalance)} %)" for p in tied)
        + f", and the selector takes {first.name}. At {first.name} the {larger} imbalance is the larger "
        f"({percent(first.edge_imbalance)} % edge, {percent(first.delay_imbalance)} % delay).",
        "",
    ]
    out += rule_text(run)
    out += ["", f"With the chains of {first.name}, the output P device sets the balance:", ""]
    out += balance_table(run["points"], first, cell, "pout", "output P")
    if folded:
        out += ["", f"With the set network and output P of {first.name}, the reset chain sets the balance:", ""]
        out += balance_table(run["points"], first, cell, "reset", "reset")
    for attempt in run["ss"]:
        if attempt["point"] is not chosen:
            out += ["", f"{attempt['point'].name} does not complete every transition at ss "
                    f"({attempt['point_ss'].reason}). The next point by the same order is taken."]
    if folded:
        out += ["", folding_text(run)]
    out += [
        "",
        f"The chosen point is {chosen.name}. Its sizes are written to {shown(cell.sizes)}.",
        "",
        "| device | model | W (um) | L (um) | fingers |",
        "|---|---|---|---|---|",
    ]
    for d in c.devices:
        out.append(f"| {d.name} | {c.model[d.name]} | {um(chosen.widths[d.name])} | {d.l} | {chosen.fingers[d.name]} |")
    last = run["ss"][-1]["point_ss"]
    out += [
        "",
        "## Check at ss",
        "",
        f"The chosen point was simulated alone at ss, {CORNERS['ss']} C, VDD {VDD:g} V (section ss of the same "
        f"library) with phases of {us(PHASE['ss'])} us and the same input ramps, steps and checks. Every "
        "transition completes. The ss delays and slews stand in for the cell until the extracted cell is "
        "measured.",
        "",
        "| corner | tr (ns) | delay rise (ns) | tf (ns) | delay fall (ns) | edge (%) | delay (%) | imbalance (%) |",
        "|---|---|---|---|---|---|---|---|",
        f"| tt, {CORNERS['tt']} C | {ns(chosen.tr)} | {ns(chosen.dr)} | {ns(chosen.tf)} | {ns(chosen.df)} | "
        f"{imbalance_cells(chosen)} |",
        f"| ss, {CORNERS['ss']} C | {ns(last.tr)} | {ns(last.dr)} | {ns(last.tf)} | {ns(last.df)} | "
        f"{imbalance_cells(last)} |",
        "",
        "## Run",
        "",
        f"- Command: `{run['command']}` from the project root, with PDK_ROOT set to the kit.",
        f"- {run['ngspice']}, batch mode, one thread, the kit's spinit lines in each run folder's .spiceinit.",
        f"- Commit {commit}. {tree}",
        f"- The tt sweep took {run['seconds']['tt']:.1f} s and the ss runs {run['seconds']['ss']:.1f} s of wall "
        f"time, {run['seconds']['all']:.1f} s in all.",
        f"- The sweep deck is {shown(cell.deck)}. It runs as it is with ngspice given PDK_ROOT and the "
        ".spiceinit above.",
        "- Not run: other corners, supplies or loads, and the extracted cell.",
    ]
    return "\n".join(out) + "\n"


# MAIN

def study(description, pdk_root, runs):
    started = time.monotonic()
    circuit = Circuit(description, pdk_root=pdk_root)
    lib = pathlib.Path(pdk_root) / KIT_LIB
    if not lib.is_file():
        raise InputError(shown(lib), 0, "no such file")
    init = spiceinit(pdk_root)
    version = ngspice_version()
    bounds = table.limits()
    points, values, fixed = grid(circuit, bounds)
    before = previous_point(description, points)

    notes, tt_seconds = simulate(circuit, points, "tt", init, runs / "tt-sweep")
    sweep_deck = deck(circuit, points, "tt")
    order = ranking(points)
    if not order:
        raise StudyError("no point passed at tt")

    chosen, ss_runs, ss_seconds = check_at_ss(circuit, order, init, runs)

    return {
        "circuit": circuit, "bounds": bounds, "values": values, "fixed": fixed, "points": points,
        "order": order, "chosen": chosen, "ss": ss_runs, "before": before,
        "edge_only": select(points, operator.attrgetter("edge_imbalance")), "notes": notes, "ngspice": version,
        "revision": revision(), "deck": sweep_deck,
        "command": " ".join(["python3", f"sizing/{PROG}"] + sys.argv[1:]),
        "seconds": {"tt": tt_seconds, "ss": ss_seconds, "all": time.monotonic() - started},
    }


def main(argv):
    parser = argparse.ArgumentParser(prog=PROG, description="Size a vr_dh cell for 0.5 V with ngspice.")
    parser.add_argument("cell", choices=sorted(CELLS), help="cell of the study")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders, one a cell")
    args = parser.parse_args(argv)
    description = CELLS[args.cell]
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on PATH")
        run = study(description, pdk_root, pathlib.Path(args.runs).resolve() / description.name)
    except (InputError, StudyError) as e:
        print(f"{PROG}: {e}", file=sys.stderr)
        return 2
    outputs = {description.deck: run["deck"], description.sizes: sizes_text(run["circuit"], run["chosen"]),
               description.report: report_text(run)}
    for path, text in outputs.items():
        table.write(path, text)
    c = run["chosen"]
    print("point\tedge %\tdelay %\timbalance %\tstatus")
    for p in run["points"]:
        status = "chosen" if p is c else ("pass" if p.ok else f"out: {p.reason}")
        print(f"{p.name}\t{percent(p.edge_imbalance)}\t{percent(p.delay_imbalance)}\t{percent(p.imbalance)}\t{status}")
    print(f"{PROG}: chose {c.name} at tt (edge {percent(c.edge_imbalance)} %, delay {percent(c.delay_imbalance)} %, "
          f"imbalance {percent(c.imbalance)} %), complete at ss; wrote {shown(description.deck)}, "
          f"{shown(description.sizes)}, {shown(description.report)} in {run['seconds']['all']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
