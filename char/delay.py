#!/usr/bin/env python3

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import study  # noqa: E402
import table  # noqa: E402

PROG = "delay.py"
LIMITS = ROOT / "signoff" / "vr_dh.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char"
PINS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Z")
NETS = {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Z": "z"}

# BENCH
LOAD = 10  # fF on Z
RAMP = 10e-9  # s, input edge 0 to 100 %
STEPS = 4000  # time steps per phase
LOW, HIGH, HALF = 0.1, 0.9, 0.5  # of VDD

# PHASES
FIRST_PHASE = 1e-6  # s
GROW = 10  # phase factor after a run where Z does not complete
SETTLE = 10  # least phase over the slowest delay + slew
SETTLE_MAX = 50  # greatest phase over the slowest delay + slew
TRIES = 6  # runs at most

# VECTOR TIME
MARGIN = 2  # over the slowest ss delay + slew
GRAIN_NS = 10000

MEASURES = ("z_null", "slew_rise", "delay_rise", "settle_rise", "z_data", "slew_fall", "delay_fall",
            "settle_fall", "z_last", "cross_rise", "cross_fall")
TIMES = ("delay_rise", "slew_rise", "delay_fall", "slew_fall", "settle_rise", "settle_fall", "cross_rise",
         "cross_fall")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")
SUBCKT = re.compile(r"\s*\.subckt\s+(\S+)(.*)", re.I)


class DelayError(Exception):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C


@dataclasses.dataclass
class Figures:
    corner: Corner
    phase: float  # s
    delay_rise: float  # s
    slew_rise: float
    delay_fall: float
    slew_fall: float
    settle_rise: float  # A at 50 % to Z at 90 %
    settle_fall: float  # A at 50 % to Z at 10 %
    cross_rise: float  # first 50 % rise of Z, from time 0
    cross_fall: float
    runs: list  # (phase, seconds)

    @property
    def worst(self):
        return worst(self.delay_rise + self.slew_rise, self.delay_fall + self.slew_fall)


# CORNERS

def read_corner(path, name):
    """Process, vdd and temp of the named [[corner]] of a limits file."""
    where = table.shown(path)
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise DelayError(f"{where}: cannot read ({e.__class__.__name__})")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        found = re.search(r"\(at line (\d+), column \d+\)", str(e))
        reason = re.sub(r"\s*\(at line \d+, column \d+\)", "", str(e))
        if found:
            raise DelayError(f"{where}:{found.group(1)}: {reason}")
        raise DelayError(f"{where}: {reason}")

    corners = data.get("corner")
    if not isinstance(corners, list) or not all(isinstance(c, dict) for c in corners):
        raise DelayError(f"{where}: no [[corner]] tables")
    headers = [n for n, line in enumerate(text.splitlines(), 1) if line.strip() == "[[corner]]"]
    lines = headers if len(headers) == len(corners) else [0] * len(corners)

    chosen = None
    for entry, line in zip(corners, lines):
        at = f"{where}:{line}" if line else where
        if not isinstance(entry.get("name"), str):
            raise DelayError(f"{at}: [[corner]] has no name")
        if entry["name"] != name:
            continue
        if chosen is not None:
            raise DelayError(f"{at}: corner {name} given twice")
        if not isinstance(entry.get("process"), str) or not entry["process"]:
            raise DelayError(f"{at}: corner {name} has no process")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DelayError(f"{at}: corner {name} has no number {key}")
        if entry["vdd"] <= 0:
            raise DelayError(f"{at}: corner {name} has vdd {entry['vdd']}, not above 0")
        chosen = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if chosen is None:
        names = ", ".join(c["name"] for c in corners)
        raise DelayError(f"{where}: no corner {name} (corners: {names})")
    return chosen


# NETLIST

def ports(netlist, cell):
    """Port order of the cell's subcircuit in a SPICE netlist."""
    where = table.shown(netlist)
    if not pathlib.Path(netlist).is_file():
        raise DelayError(f"{where}: no such file (signoff extract writes it)")
    try:
        text = pathlib.Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise DelayError(f"{where}: cannot read ({e.__class__.__name__})")
    for number, line in enumerate(text.splitlines(), 1):
        found = SUBCKT.match(line)
        if found and found.group(1) == cell:
            names = tuple(f for f in found.group(2).split() if "=" not in f)
            if sorted(names) != sorted(PINS):
                raise DelayError(f"{where}:{number}: {cell} has ports {' '.join(names)}, "
                                 f"not {' '.join(PINS)}")
            return names
    raise DelayError(f"{where}: no subcircuit {cell}")


# DECK

def seconds(value):
    return f"{value:.9g}"


def volts(value):
    return f"{value:.9g}"


def deck(netlist, cell, order, corner, phase):
    vdd, step = corner.vdd, phase / STEPS
    low, high, half = LOW * vdd, HIGH * vdd, HALF * vdd
    t1, t2, t3 = seconds(phase), seconds(2 * phase), seconds(3 * phase)
    pwl = (f"PWL(0 0 {t1} 0 {seconds(phase + RAMP)} {volts(vdd)} "
           f"{t2} {volts(vdd)} {seconds(2 * phase + RAMP)} 0)")
    z, a = "v(z)", "v(a)"
    return "\n".join([
        f"* {cell} at {corner.name}, delay bench, phases of {seconds(phase)} s; generated by char/{PROG}; do not edit",
        f'.lib "$PDK_ROOT/{study.KIT_LIB}" {corner.process}',
        f'.include "{pathlib.Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        "",
        "* CELL",
        f"Vdd vdd 0 {volts(vdd)}",
        f"Va a 0 {pwl}",
        f"Vb b 0 {pwl}",
        f"X1 {' '.join(NETS[p] for p in order)} {cell}",
        f"Cl z 0 {LOAD}f",
        "",
        "* ANALYSIS",
        ".save v(a) v(b) v(z)",
        f".tran {seconds(step)} {t3} 0 {seconds(step)}",
        f".meas tran z_null FIND {z} AT={t1}",
        f".meas tran slew_rise TRIG {z} VAL={volts(low)} RISE=1 TD={t1} TARG {z} VAL={volts(high)} RISE=1 TD={t1}",
        f".meas tran delay_rise TRIG {a} VAL={volts(half)} RISE=1 TARG {z} VAL={volts(half)} RISE=1 TD={t1}",
        f".meas tran settle_rise TRIG {a} VAL={volts(half)} RISE=1 TARG {z} VAL={volts(high)} RISE=1 TD={t1}",
        f".meas tran z_data FIND {z} AT={t2}",
        f".meas tran slew_fall TRIG {z} VAL={volts(high)} FALL=1 TD={t2} TARG {z} VAL={volts(low)} FALL=1 TD={t2}",
        f".meas tran delay_fall TRIG {a} VAL={volts(half)} FALL=1 TARG {z} VAL={volts(half)} FALL=1 TD={t2}",
        f".meas tran settle_fall TRIG {a} VAL={volts(half)} FALL=1 TARG {z} VAL={volts(low)} FALL=1 TD={t2}",
        f".meas tran z_last FIND {z} AT={t3}",
        f".meas tran cross_rise WHEN {z}={volts(half)} RISE=1",
        f".meas tran cross_fall WHEN {z}={volts(half)} FALL=1",
        ".end",
    ]) + "\n"


# MEASURES

def read_measures(text, source):
    """Measures of the deck in an ngspice log (None for a failed one), and the temperature it ran at."""
    found, temp = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        analysis = re.match(r"\s*Doing analysis at TEMP = (\S+)", line)
        failed = re.match(r"\s*\.meas\w*\s+\w+\s+(\w+)\s.*\bfailed!", line, re.I)
        value = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if analysis:
            if not NUMBER.match(analysis.group(1)):
                raise DelayError(f"{source}:{number}: temperature '{analysis.group(1)}' is not a number")
            temp = float(analysis.group(1))
            continue
        if failed and failed.group(1).lower() in MEASURES:
            name, result = failed.group(1).lower(), None
        elif value and value.group(1).lower() in MEASURES:
            name = value.group(1).lower()
            if not NUMBER.match(value.group(2)):
                raise DelayError(f"{source}:{number}: measure {name}: '{value.group(2)}' is not a number")
            result = float(value.group(2))
        else:
            continue
        if name in found:
            raise DelayError(f"{source}:{number}: measure {name} given twice")
        found[name] = result
    missing = [m for m in MEASURES if m not in found]
    if missing:
        raise DelayError(f"{source}: no result for measure {missing[0]} ({len(missing)} missing)")
    if temp is None:
        raise DelayError(f"{source}: no 'Doing analysis at TEMP' line")
    return found, temp


def incomplete(values, vdd, source):
    """Reasons that Z did not complete a transition in its phase."""
    for name in ("z_null", "z_data", "z_last"):
        if values[name] is None:
            raise DelayError(f"{source}: measure {name} failed")
    reasons = []
    if values["z_null"] > LOW * vdd:
        reasons.append(f"Z is at {values['z_null']:.4g} V, not under 10 % at the end of the first NULL")
    if values["z_data"] < HIGH * vdd:
        reasons.append(f"Z is at {values['z_data']:.4g} V, not over 90 % at the end of DATA")
    if values["z_last"] > LOW * vdd:
        reasons.append(f"Z is at {values['z_last']:.4g} V, not under 10 % at the end of the last NULL")
    return reasons


def judge(values, corner, phase, temp, source):
    """Figures of one complete run; a swapped or out-of-phase edge is an error."""
    if abs(temp - corner.temp) > 1e-6:
        raise DelayError(f"{source}: ran at {temp:g} C, not {corner.temp:g} C")
    for name in TIMES:
        if values[name] is None:
            raise DelayError(f"{source}: measure {name} failed")
        if values[name] <= 0:
            raise DelayError(f"{source}: measure {name} is {values[name]:.4g}, not above 0")
    if not phase < values["cross_rise"] < 2 * phase:
        raise DelayError(f"{source}: Z first rises through 50 % at {values['cross_rise']:.4g} s, not in DATA "
                         f"({seconds(phase)} to {seconds(2 * phase)} s)")
    if not 2 * phase < values["cross_fall"] < 3 * phase:
        raise DelayError(f"{source}: Z first falls through 50 % at {values['cross_fall']:.4g} s, not in the "
                         f"last NULL ({seconds(2 * phase)} to {seconds(3 * phase)} s)")
    return {k: values[k] for k in TIMES}


# RUNS

def ngspice(folder, name, deck_text):
    """Run one deck in batch mode in the folder; (exit code, log, seconds)."""
    (folder / f"{name}.sp").write_text(deck_text)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as e:
        raise DelayError(f"ngspice cannot be run ({e.__class__.__name__})")
    (folder / f"{name}.log").write_text(result.stdout)
    return result.returncode, result.stdout, time.monotonic() - start


def nice_up(value):
    """Least 1, 2 or 5 times a power of ten at or above value."""
    exponent = math.floor(math.log10(value))
    for mantissa in (1, 2, 5, 10):
        candidate = float(f"{mantissa}e{exponent}")
        if candidate >= value * (1 - 1e-12):
            return candidate
    raise AssertionError(value)


def bench(netlist, cell, corner, folder, pdk_root):
    """Delays and slews of Z with phases scaled to the corner."""
    order = ports(netlist, cell)
    lib = pathlib.Path(pdk_root) / study.KIT_LIB
    if not lib.is_file():
        raise DelayError(f"{lib}: no such file")
    sections = re.findall(r"^\.lib\s+(\S+)", lib.read_text(errors="replace"), re.M)
    if corner.process not in sections:
        raise DelayError(f"{lib}: no section {corner.process} for corner {corner.name}")
    try:
        init = study.spiceinit(pdk_root)
    except table.InputError as e:
        raise DelayError(str(e))

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)

    phase, runs, last = FIRST_PHASE, [], []
    for attempt in range(1, TRIES + 1):
        name = f"run{attempt}"
        code, log, spent = ngspice(folder, name, deck(netlist, cell, order, corner, phase))
        runs.append((phase, spent))
        source = table.shown(folder / f"{name}.log")
        if code != 0:
            raise DelayError(f"{source}: ngspice exited with {code}")
        values, temp = read_measures(log, source)
        last = incomplete(values, corner.vdd, source)
        if last:
            phase = float(seconds(phase * GROW))
            continue
        figures = judge(values, corner, phase, temp, source)
        slowest = worst(figures["delay_rise"] + figures["slew_rise"], figures["delay_fall"] + figures["slew_fall"])
        if SETTLE * slowest <= phase <= SETTLE_MAX * slowest:
            return Figures(corner, phase, runs=runs, **figures)
        phase = nice_up(SETTLE * slowest)
    if last:
        raise DelayError(f"{table.shown(folder)}: Z does not complete a transition with phases up to "
                         f"{seconds(runs[-1][0])} s ({'; '.join(last)})")
    raise DelayError(f"{table.shown(folder)}: no phase between {SETTLE} and {SETTLE_MAX} times the slowest "
                     f"delay + slew in {TRIES} runs")


# VECTOR TIME

def worst(*values):
    return max(values)


def step_ns(slowest, margin=MARGIN):
    """Vector time in ns: margin times the slowest delay + slew in s, up to a whole GRAIN_NS."""
    if margin < 2:
        raise ValueError(f"margin {margin} is under 2")
    if not slowest > 0:
        raise ValueError(f"slowest delay + slew {slowest} is not above 0")
    wanted = round(margin * slowest * 1e9, 3)
    return math.ceil(wanted / GRAIN_NS) * GRAIN_NS


# MAIN

def ns(value):
    return f"{value * 1e9:.7g}"


def main(argv):
    parser = argparse.ArgumentParser(prog=PROG, description="Delay and slew of Z of a TH22 cell at one corner.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--limits", default=str(LIMITS), help="file of the [[corner]] tables")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    netlist = pathlib.Path(args.netlist or EXTRACTED / f"{args.cell}.spice")
    pdk_root = os.environ.get("PDK_ROOT")
    started = time.monotonic()
    try:
        if not pdk_root:
            raise DelayError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise DelayError("ngspice is not on PATH")
        corner = read_corner(args.limits, args.corner)
        figures = bench(netlist, args.cell, corner, RUNS / args.cell / corner.name, pdk_root)
    except DelayError as e:
        print(f"{PROG}: {e}", file=sys.stderr)
        return 2

    c = figures.corner
    print(f"{args.cell} at {c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C), {LOAD} fF on Z, "
          f"phases of {seconds(figures.phase)} s")
    print("figure\tns")
    for name in ("delay_rise", "slew_rise", "delay_fall", "slew_fall", "settle_rise", "settle_fall"):
        print(f"{name}\t{ns(getattr(figures, name))}")
    print(f"slowest delay + slew\t{ns(figures.worst)}")
    if c.process == "ss":
        print(f"step_ns = {step_ns(figures.worst)} ({MARGIN} times {ns(figures.worst)} ns, up to a whole "
              f"{GRAIN_NS // 1000} us)")
    else:
        print(f"step_ns: from an ss corner only, not from {c.process}")
    spent = " ".join(f"{seconds(p)} s: {t:.1f} s;" for p, t in figures.runs)
    print(f"{len(figures.runs)} runs ({spent.rstrip(';')}), {time.monotonic() - started:.1f} s in all, "
          f"in {table.shown(RUNS / args.cell / c.name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
