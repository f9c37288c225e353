#!/usr/bin/env python3

import argparse
import hashlib
import os
import re
import sys
import tempfile

PROG = "gen_rules.py"
GENERATOR = "tech/gen_rules.py"

# LAYERS

# Kit layer, purpose, and the CIF layer of cifoutput style gdsii whose
# `calma L D` line gives the GDS numbers.  Where the style has several
# `layer X` blocks for one CIF layer (CONT, NPC), the first one is used and
# every later one must give the same numbers.
WANTED_LAYERS = (
    ("boundary", "drawing", "BOUND"),
    ("areaid.sc", "drawing", "STDCELL"),
    ("diff", "drawing", "DIFF"),
    ("diff", "pin", "DIFFPIN"),
    ("diff", "label", "DIFFTXT"),
    ("tap", "drawing", "TAP"),
    ("poly", "drawing", "POLY"),
    ("poly", "pin", "POLYPIN"),
    ("poly", "label", "POLYTXT"),
    ("licon1", "drawing", "CONT"),
    ("li1", "drawing", "LI"),
    ("li1", "pin", "LIPIN"),
    ("li1", "label", "LITXT"),
    ("mcon", "drawing", "MCON"),
    ("met1", "drawing", "MET1"),
    ("met1", "pin", "MET1PIN"),
    ("met1", "label", "MET1TXT"),
    ("nwell", "drawing", "NWELL"),
    ("nwell", "pin", "WELLPIN"),
    ("nwell", "label", "WELLTXT"),
    ("pwell", "pin", "SUBPIN"),
    ("pwell", "label", "SUBTXT"),
    ("nsdm", "drawing", "NSDM"),
    ("psdm", "drawing", "PSDM"),
    ("lvtn", "drawing", "LVTN"),
    ("hvtp", "drawing", "HVTP"),
    ("npc", "drawing", "NPC"),
)

# (kit layer, purpose) pairs whose numbers the layer map must repeat
MAP_CHECKED = (
    ("li1", "pin"),
    ("li1", "label"),
    ("met1", "pin"),
    ("met1", "label"),
    ("nwell", "pin"),
    ("nwell", "label"),
    ("pwell", "pin"),
    # pwell label is not compared: the map's NAME row gives 122/5, while the
    # tech file's SUBTXT (what Magic writes) and the kit's cells carry the
    # VNB text on 64/59, and nothing of the kit's cells is on 122/5.
)

MAP_PIN_PURPOSES = frozenset(("PIN", "LEFPIN"))

# DRC RULES

# Rule ids of the drc section, as Magic's messages name them
WANTED_DRC_IDS = (
    "diff/tap.1", "diff/tap.2", "diff/tap.3", "diff/tap.8", "diff/tap.9",
    "diff/tap.10", "diff/tap.11",
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8",
    "licon.8a", "licon.9+psdm.5a", "licon.11", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2",
    "met1.1", "met1.2", "met1.4", "met1.5", "met1.6",
    "nwell.1", "nwell.2a",
    "nsd.10b", "psd.10b",
    "lvtn.3a", "lvtn.3b", "lvtn.9",
)

# Rules of the layers Magic generates on output, from the operations of
# their cifoutput style gdsii blocks: (id, kind, kit layers, block keyword,
# block name, a type the block must draw from, operation, which one of that
# operation in the block, which argument).  Magic's `bridge S W` fills gaps
# below S with bridges at least W wide.
#
# The ids follow the kit's KLayout decks (libs.tech/klayout/drc): lvtn.1a
# and lvtn.2 as in sky130A_mr.drc, lvtn.4b as in sky130A.lydrc, npc.1 and
# npc.2 as in both.  Both decks call the NPC enclosure of a poly licon
# licon.15 (sky130A.lydrc), not npc.5, and the NPC spacing to a diffusion
# licon licon.4 (sky130A_mr.drc).  The decks disagree on the implant
# ids (sky130A.lydrc: nsdm.1 width; sky130A_mr.drc: nsdm.1 spacing, nsdm.2
# width), so the implants keep the nsd/psd ids of Magic's own messages
# (nsd.10b, psd.5a) with .1 the width and .2 the spacing, as the cell
# exclusion list of sky130A_mr.drc names them.  nsd.5a and psd.5a here are
# the implant's enclosure of diff and tap (the 0.125 of the bloat-or lines);
# Magic's drc section gives the same ids to butted-junction rules, which are
# not wanted.
WANTED_CIF_RULES = (
    ("lvtn.4b", "enclosure", ("gate", "lvtn"), "layer", "LVTN", "nfetlvt",
     "grow", 0, 0),
    ("lvtn.1a", "width", ("lvtn",), "layer", "LVTN", "nfetlvt",
     "bridge", 0, 1),
    ("lvtn.2", "spacing", ("lvtn", "lvtn"), "layer", "LVTN", "nfetlvt",
     "bridge", 0, 0),
    ("nsd.1", "width", ("nsdm",), "templayer", "extendNSDM", "baseNSDM",
     "bridge", 0, 1),
    ("nsd.2", "spacing", ("nsdm", "nsdm"), "templayer", "extendNSDM",
     "baseNSDM", "bridge", 0, 0),
    ("psd.1", "width", ("psdm",), "templayer", "extendPSDM", "basePSDM",
     "bridge", 0, 1),
    ("psd.2", "spacing", ("psdm", "psdm"), "templayer", "extendPSDM",
     "basePSDM", "bridge", 0, 0),
    ("nsd.5a", "enclosure", ("diff", "nsdm"), "templayer", "baseNSDM",
     "ndiffres", "bloat-or", 1, 2),
    ("nsd.5a", "enclosure", ("tap", "nsdm"), "templayer", "baseNSDM",
     "ndiffres", "bloat-or", 0, 2),
    ("psd.5a", "enclosure", ("diff", "psdm"), "templayer", "basePSDM",
     "pdiffres", "bloat-or", 1, 2),
    ("psd.5a", "enclosure", ("tap", "psdm"), "templayer", "basePSDM",
     "pdiffres", "bloat-or", 0, 2),
    ("licon.15", "enclosure", ("licon1", "npc"), "layer", "NPC", "pc",
     "grow", 0, 0),
    ("npc.1", "width", ("npc",), "layer", "NPC", "pc", "bridge", 0, 1),
    ("npc.2", "spacing", ("npc", "npc"), "layer", "NPC", "pc", "bridge", 0, 0),
    ("licon.4", "spacing", ("licon1", "npc"), "templayer", "diffcutarea", "ndc",
     "grow", 0, 0),
)

# Magic types (any of their names) and the kit layer they draw; `*T` in a
# rule is read as T.  FET types become `gate` where a side of a rule names
# no other kit layer; beside diffusion or poly they are that diffusion or
# poly.  Types outside this table and not FETs (MV, SRAM, resistor, diode,
# varactor, deep nwell, fill, obstruction) are left out of a rule.
KIT_LAYER_OF_TYPE = (
    ("ndiff", "diff"), ("pdiff", "diff"),
    ("nsd", "tap"), ("psd", "tap"),
    ("poly", "poly"),
    ("ndc", "licon1"), ("pdc", "licon1"), ("nsc", "licon1"),
    ("psc", "licon1"), ("pc", "licon1"),
    ("locali", "li1"),
    ("mcon", "mcon"),
    ("metal1", "met1"),
    ("nwell", "nwell"),
)

# FET types are the members of these aliases
FET_ALIASES = ("allnfets", "allpfets")

# Device classes this project can make.  Magic's cifinput reads an nfet
# inside areaid.sc as scnfet but keeps nfetlvt there, so nfetlvt has no
# standard-cell class.
MADE_CLASSES = ("nfet", "nfetlvt", "pfet", "pfethvt", "scnfet", "scpfet", "scpfethvt")

LAYER_ORDER = ("diff", "tap", "poly", "gate", "licon1", "li1", "mcon", "met1",
               "nwell", "nsdm", "psdm", "lvtn", "hvtp", "npc")
CUT_LAYERS = frozenset(("licon1", "mcon"))

# words before the message: (least, most)
RULE_FIELDS = {
    "width": (3, 3),
    "spacing": (5, 6),
    "surround": (5, 5),
    "overhang": (4, 4),
    "extend": (4, 5),
    "area": (4, 4),
    "edge4way": (7, 8),
}
SPACING_ADJACENCY = ("touching_ok", "touching_illegal", "surround_ok",
                     "corner_ok")
SURROUND_KIND = {"absence_illegal": "enclosure", "absence_ok": "enclosure",
                 "directional": "enclosure1"}
DRC_SETTINGS = ("style", "scalefactor", "cifstyle", "variants")

# the variant of Magic's DRC style the rows are taken from
DRC_VARIANT = "(full)"


class GenError(Exception):
    pass


def where(path, line):
    return "%s:%d" % (path, line)


# INPUT FILES

def read_text(path):
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise GenError("%s: cannot read: %s" % (path, e.strerror or e))
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise GenError("%s: not UTF-8 text (byte %d)" % (path, e.start))
    return data, text


def logical_lines(text):
    # A line ending in a backslash continues on the next one and keeps the
    # number of its first line; blank and '#' lines are dropped.
    pending = None
    pending_no = 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if pending is not None:
            line = pending + " " + line.strip()
            no = pending_no
            pending = None
        if line.endswith("\\"):
            pending = line[:-1]
            pending_no = no
            continue
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        yield no, s
    if pending is not None:
        s = pending.strip()
        if s and not s.startswith("#"):
            yield pending_no, s


def parse_int(word):
    if not word.isdigit() or not word.isascii():
        return None
    return int(word)


# TECH FILE

class TechFile:
    def __init__(self, path):
        self.path = path
        self.name = os.path.basename(path)
        _, text = read_text(path)
        self.sections = {}  # name -> [(start line, [(no, text)])]
        current = None
        start = 0
        body = []
        for no, s in logical_lines(text):
            if current is None:
                words = s.split()
                if len(words) != 1:
                    raise GenError("%s: expected a section name, found '%s'"
                                   % (where(path, no), s))
                current, start, body = words[0], no, []
            elif s == "end":
                self.sections.setdefault(current, []).append((start, body))
                current = None
            else:
                body.append((no, s))
        if current is not None:
            raise GenError("%s: section '%s' has no 'end'"
                           % (where(path, start), current))

    def section(self, name):
        found = self.sections.get(name)
        if not found:
            raise GenError("%s: no '%s' section" % (self.path, name))
        if len(found) > 1:
            raise GenError("%s: section '%s' appears again (first at line %d)"
                           % (where(self.path, found[1][0]), name,
                              found[0][0]))
        return found[0][1]

    def source(self, line):
        return "%s:%d" % (self.name, line)

    def fail(self, line, what):
        return GenError("%s: %s" % (where(self.path, line), what))


def read_version(tech):
    versions = []
    for no, s in tech.section("version"):
        words = s.split()
        if words[0] == "version":
            if len(words) != 2:
                raise tech.fail(no, "expected 'version V', found '%s'" % s)
            versions.append((no, words[1]))
    if not versions:
        raise GenError("%s: 'version' section has no 'version' line"
                       % tech.path)
    if len(versions) > 1:
        raise tech.fail(versions[1][0], "second 'version' line (first at "
                        "line %d)" % versions[0][0])
    return versions[0][1]


class CifBlock:
    def __init__(self, no, keyword, name, types):
        self.no = no
        self.keyword = keyword  # layer or templayer
        self.name = name
        self.types = types
        self.calma = 0  # line of its calma statement
        self.ops = []  # (line, operation, [arguments])


class CifStyle:
    def __init__(self, unit_nm, lambda_nm, blocks):
        self.unit_nm = unit_nm  # nm of one CIF unit
        self.lambda_nm = lambda_nm  # nm of one Magic unit
        self.blocks = blocks


def read_cif_style(tech, style="gdsii"):
    lines = tech.section("cifoutput")
    styles = [(i, no) for i, (no, s) in enumerate(lines)
              if s.split()[0] == "style"]
    chosen = [(i, no) for i, no in styles
              if lines[i][1].split()[1:2] == [style]]
    if not chosen:
        raise GenError("%s: no 'style %s' in the cifoutput section"
                       % (tech.path, style))
    if len(chosen) > 1:
        raise tech.fail(chosen[1][1], "second 'style %s' (first at line %d)"
                        % (style, chosen[0][1]))
    first = chosen[0][0] + 1
    later = [i for i, _ in styles if i > chosen[0][0]]
    stop = later[0] if later else len(lines)

    scale = None
    blocks = []
    block = None
    for no, s in lines[first:stop]:
        words = s.split()
        key = words[0]
        if key == "scalefactor":
            # CIF units are centimicrons unless a unit word follows
            if scale is not None:
                raise tech.fail(no, "second 'scalefactor' in cifoutput style "
                                "%s (first at line %d)" % (style, scale[2]))
            factor = parse_int(words[1]) if len(words) in (2, 3) else None
            unit = {"nanometers": 1}.get(words[2]) if len(words) == 3 else 10
            if not factor or unit is None:
                raise tech.fail(no, "expected 'scalefactor N [nanometers]', "
                                "found '%s'" % s)
            scale = (factor, unit, no)
        elif key in ("layer", "templayer"):
            if len(words) < 2:
                raise tech.fail(no, "'%s' without a name" % key)
            types = words[2].split(",") if len(words) > 2 else []
            block = CifBlock(no, key, words[1], types)
            blocks.append(block)
        elif key == "calma":
            if block is None:
                raise tech.fail(no, "'calma' outside a layer block")
            nums = [parse_int(w) for w in words[1:]]
            if len(nums) != 2 or None in nums:
                raise tech.fail(no, "expected 'calma LAYER DATATYPE' with "
                                "two integers, found '%s'" % s)
            if block.calma:
                raise tech.fail(no, "second 'calma' line in one layer block "
                                "(first at line %d)" % block.calma)
            block.calma = no
            block.gds = (nums[0], nums[1])
        elif block is not None:
            block.ops.append((no, key, words[1:]))
    if scale is None:
        raise GenError("%s: cifoutput style %s has no 'scalefactor' line"
                       % (tech.path, style))
    return CifStyle(scale[1], scale[0] * scale[1], blocks)


def cif_layers(cif):
    # CIF layer name -> [(L, D, calma line)] of the `layer` blocks
    layers = {}
    for b in cif.blocks:
        if b.keyword == "layer" and b.calma:
            layers.setdefault(b.name, []).append((b.gds[0], b.gds[1],
                                                  b.calma))
    return layers


# LAYER MAP

class MapRow:
    def __init__(self, line, name, purposes, gds):
        self.line = line
        self.name = name
        self.purposes = purposes
        self.gds = gds


def read_map(path):
    data, text = read_text(path)
    rows = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        words = s.split()
        nums = [parse_int(w) for w in words[2:]]
        if len(words) != 4 or None in nums:
            raise GenError("%s: expected 'NAME PURPOSES LAYER DATATYPE', "
                           "found '%s'" % (where(path, no), s))
        rows.append(MapRow(no, words[0], words[1].split(","),
                           (nums[0], nums[1])))
    return rows, hashlib.sha256(data).hexdigest()


def map_rows_for(rows, layer, purpose):
    if purpose == "pin":
        return [r for r in rows if r.name == layer
                and set(r.purposes) <= MAP_PIN_PURPOSES]
    if purpose == "label":
        return [r for r in rows if r.name == "NAME"
                and layer + "/LABEL" in r.purposes]
    raise GenError("internal: no map lookup for purpose '%s'" % purpose)


# LAYER ROWS

def layer_table(tech, cif):
    layers = cif_layers(cif)
    table = []
    for name, purpose, cifname in WANTED_LAYERS:
        found = layers.get(cifname)
        if not found:
            raise GenError("%s: wanted layer %s %s: no 'layer %s' block with "
                           "a 'calma' line in cifoutput style gdsii"
                           % (tech.path, name, purpose, cifname))
        l, d, no = found[0]
        for l2, d2, no2 in found[1:]:
            if (l2, d2) != (l, d):
                raise tech.fail(no2, "'layer %s' gives calma %d %d but line "
                                "%d gives %d %d"
                                % (cifname, l2, d2, no, l, d))
        table.append((name, purpose, l, d, no))
    return table


def check_map(table, tech, map_path, map_rows):
    by_key = {(n, p): (l, d, no) for n, p, l, d, no in table}
    for name, purpose in MAP_CHECKED:
        l, d, no = by_key[(name, purpose)]
        rows = map_rows_for(map_rows, name, purpose)
        if not rows:
            raise GenError("%s: no %s %s row (%s gives %d/%d)"
                           % (map_path, name, purpose,
                              where(tech.path, no), l, d))
        for r in rows:
            if r.gds != (l, d):
                raise GenError("%s: %s %s is %d/%d but %s gives %d/%d"
                               % (where(map_path, r.line), name, purpose,
                                  r.gds[0], r.gds[1],
                                  where(tech.path, no), l, d))


def layer_rows(tech, table):
    out = ["# layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE"]
    for name, purpose, l, d, no in table:
        out.append("layer %-10s %-7s %3d %3d %s"
                   % (name, purpose, l, d, tech.source(no)))
    return out


# MAGIC TYPES

class Types:
    def __init__(self, tech):
        self.tech = tech
        self.canonical = {}  # any name -> first name of its types line
        for no, s in tech.section("types"):
            words = s.split()
            if len(words) != 2:
                raise tech.fail(no, "expected 'PLANE NAMES', found '%s'" % s)
            names = words[1].split(",")
            for n in names:
                self.canonical[n] = names[0]
        self.aliases = {}
        for no, s in tech.section("aliases"):
            words = s.split()
            if len(words) != 2:
                raise tech.fail(no, "expected 'ALIAS TYPES', found '%s'" % s)
            self.aliases[words[0]] = (no, words[1])

        self.layer = {}
        for name, layer in KIT_LAYER_OF_TYPE:
            self.layer[self.known(name, "kit layer table")] = layer
        self.fets = set()
        for alias in FET_ALIASES:
            if alias not in self.aliases:
                raise GenError("%s: no alias '%s' in the aliases section"
                               % (tech.path, alias))
            no, text = self.aliases[alias]
            self.fets |= self.expand(text, no)
        self.made = {}  # canonical FET type -> class
        for name in MADE_CLASSES:
            t = self.known(name, "device classes")
            if t not in self.fets:
                raise GenError("%s: device class %s is not in aliases %s"
                               % (tech.path, name, ", ".join(FET_ALIASES)))
            self.made[t] = name

    def known(self, name, what):
        if name not in self.canonical:
            raise GenError("%s: %s: no Magic type '%s' in the types section"
                           % (self.tech.path, what, name))
        return self.canonical[name]

    def expand(self, text, no, seen=()):
        # canonical types of a comma list; `*T` and `T/plane` are read as T
        out = set()
        for item in text.split(","):
            name = item.lstrip("*").split("/")[0]
            if name in self.aliases:
                if name in seen:
                    raise self.tech.fail(no, "alias '%s' names itself" % name)
                ano, atext = self.aliases[name]
                out |= self.expand(atext, ano, seen + (name,))
            elif name in self.canonical:
                out.add(self.canonical[name])
            else:
                raise self.tech.fail(no, "unknown Magic type '%s'" % item)
        return out

    def side(self, text, no):
        # (kit layers in LAYER_ORDER, classes) of one type list of a rule
        types = self.expand(text, no)
        layers = {self.layer[t] for t in types if t in self.layer}
        classes = set()
        fets = types & self.fets
        if not layers and fets:
            layers = {"gate"}
            classes = {self.made[t] for t in fets if t in self.made}
        return [x for x in LAYER_ORDER if x in layers], classes


# DRC SECTION

MESSAGE = re.compile(r'"([^"]*)"\s*$')
PAREN = re.compile(r"\(([^()]*)\)")


def rule_id(text):
    return "".join(text.split())


class Rule:
    def __init__(self, rid, kind, layers, classes, nm, area, no):
        self.id = rid
        self.kind = kind
        self.layers = tuple(layers)
        self.classes = tuple(c for c in MADE_CLASSES if c in classes)
        self.nm = nm  # length in nm, or area in nm2
        self.area = area
        self.no = no

    def key(self):
        return (self.id, self.kind, self.layers, self.classes)


def drc_scale(tech, lines):
    found = [(no, s) for no, s in lines if s.split()[0] == "scalefactor"]
    if not found:
        raise GenError("%s: the drc section has no 'scalefactor' line"
                       % tech.path)
    if len(found) > 1:
        raise tech.fail(found[1][0], "second 'scalefactor' in the drc "
                        "section (first at line %d)" % found[0][0])
    no, s = found[0]
    words = s.split()
    factor = parse_int(words[1]) if len(words) == 2 else None
    if not factor:
        raise tech.fail(no, "expected 'scalefactor N', found '%s'" % s)
    return factor, no


def variant_active(words):
    # `variants *` or a list such as (fast),(full)
    spec = " ".join(words[1:])
    return spec == "*" or DRC_VARIANT in spec.split(",")


def to_nm(tech, no, word, lambda_nm, scale):
    v = parse_int(word)
    if v is None:
        raise tech.fail(no, "value '%s' is not an integer" % word)
    if (v * lambda_nm) % scale:
        raise tech.fail(no, "value %s is not a whole number of nm" % word)
    nm = v * lambda_nm // scale
    if nm <= 0 or nm % 5:
        raise tech.fail(no, "value %s (%d nm) is off the 5 nm grid" % (word,
                                                                       nm))
    return nm


def to_nm2(tech, no, word, lambda_nm, scale):
    v = parse_int(word)
    if v is None:
        raise tech.fail(no, "value '%s' is not an integer" % word)
    if (v * lambda_nm * lambda_nm) % (scale * scale) or v == 0:
        raise tech.fail(no, "area %s is not a whole number of nm2" % word)
    return v * lambda_nm * lambda_nm // (scale * scale)


def edge_types(field):
    # (negated, type list) of an edge4way field such as ~(*ndiff,*psd)/a
    negated = field.startswith("~")
    text = field.lstrip("~")
    if text.startswith("("):
        close = text.find(")")
        if close < 0:
            return negated, None
        text = text[1:close]
    else:
        text = text.split("/")[0]
    return negated, text


def read_rule(tech, types, no, words, rid, lambda_nm, scale):
    # Rules of one drc line: a row per pair of kit layers of its sides.
    # Returns [] where a side names no wanted layer or the FETs it names
    # are none this project makes.
    key = words[0]
    least, most = RULE_FIELDS[key]
    if not least <= len(words) <= most:
        raise tech.fail(no, "'%s' rule with %d fields before its message "
                        "(expected %s)" % (key, len(words),
                                           least if least == most
                                           else "%d or %d" % (least, most)))

    def length(word):
        return to_nm(tech, no, word, lambda_nm, scale)

    area = False
    if key == "width":
        sides = [types.side(words[1], no)]
        nm = length(words[2])
        kind = "width"
    elif key == "spacing":
        if words[4] not in SPACING_ADJACENCY or \
                (len(words) == 6) != (words[4] == "corner_ok"):
            raise tech.fail(no, "spacing rule: unknown form '%s'"
                            % " ".join(words[4:]))
        sides = [types.side(words[1], no), types.side(words[2], no)]
        nm = length(words[3])
        kind = "spacing"
    elif key == "surround":
        if words[4] not in SURROUND_KIND:
            raise tech.fail(no, "surround rule: unknown form '%s'" % words[4])
        sides = [types.side(words[1], no), types.side(words[2], no)]
        nm = length(words[3])
        kind = SURROUND_KIND[words[4]]
    elif key in ("overhang", "extend"):
        if len(words) == 5 and words[4] != "exact_width":
            raise tech.fail(no, "extend rule: unknown form '%s'" % words[4])
        sides = [types.side(words[1], no), types.side(words[2], no)]
        nm = length(words[3])
        kind = "extension"
    elif key == "area":
        sides = [types.side(words[1], no)]
        nm = to_nm2(tech, no, words[2], lambda_nm, scale)
        length(words[3])
        kind = "area"
        area = True
    else:
        # edge4way T1 T2 D OK CORNER CD: within D of a T1|T2 edge, on the T2
        # side, only OK.  OK covering T2 is the width of T2; OK = ~(X) is the
        # spacing of T1 to X.
        fields = [edge_types(w) for w in words[1:3] + words[4:5]]
        if any(text is None for _, text in fields):
            raise tech.fail(no, "edge4way rule: unbalanced parenthesis")
        (n1, t1), (n2, t2), (nok, tok) = fields
        nm = length(words[3])
        if not n1 and not n2 and not nok and \
                types.expand(t2, no) <= types.expand(tok, no):
            sides = [types.side(t2, no)]
            kind = "width"
        elif not n1 and nok:
            sides = [types.side(t1, no), types.side(tok, no)]
            kind = "spacing"
        else:
            raise tech.fail(no, "edge4way rule: form not read (neither a "
                            "width nor a spacing to ~(types))")

    if any(not layers for layers, _ in sides):
        return []
    classes = set()
    for layers, cls in sides:
        classes |= cls
    if any("gate" in layers for layers, _ in sides) and not classes:
        return []
    if kind == "width" and all(x in CUT_LAYERS for x in sides[0][0]):
        kind = "size"

    rows = []
    if len(sides) == 1:
        for a in sides[0][0]:
            rows.append(Rule(rid, kind, (a,), classes, nm, area, no))
    else:
        pairs = []
        for a in sides[0][0]:
            for b in sides[1][0]:
                if kind == "spacing" and (b, a) in pairs:
                    continue
                if (a, b) not in pairs:
                    pairs.append((a, b))
        for pair in pairs:
            rows.append(Rule(rid, kind, pair, classes, nm, area, no))
    return rows


def drc_rules(tech, types, lambda_nm):
    lines = tech.section("drc")
    scale, _ = drc_scale(tech, lines)
    wanted = set(WANTED_DRC_IDS)
    rows = []
    active = True
    for no, s in lines:
        words = s.split()
        if words[0] == "variants":
            active = variant_active(words)
            continue
        if words[0] in DRC_SETTINGS:
            continue
        ids = [rule_id(m) for m in PAREN.findall(s)]
        if not wanted.intersection(ids):
            continue
        m = MESSAGE.search(s)
        if not m or not PAREN.search(m.group(1)) or \
                s.count('"') != 2:
            raise tech.fail(no, "rule of %s without a message in quotes "
                            "ending in (ID)" % ", ".join(
                                sorted(wanted.intersection(ids))))
        rid = rule_id(PAREN.findall(m.group(1))[-1])
        if rid not in wanted or not active:
            continue
        head = s[:m.start()].split()
        if head[0] not in RULE_FIELDS:
            raise tech.fail(no, "rule %s: '%s' rules are not read"
                            % (rid, head[0]))
        rows += read_rule(tech, types, no, head, rid, lambda_nm, scale)
    return rows


def cif_rules(tech, types, cif):
    rows = []
    for rid, kind, layers, keyword, name, drawn, op, nth, arg in \
            WANTED_CIF_RULES:
        blocks = [b for b in cif.blocks if b.keyword == keyword
                  and b.name == name and drawn in b.types]
        what = "'%s %s' block drawing %s" % (keyword, name, drawn)
        if not blocks:
            raise GenError("%s: wanted rule %s: no %s in cifoutput style "
                           "gdsii" % (tech.path, rid, what))
        if len(blocks) > 1:
            raise tech.fail(blocks[1].no, "second %s (first at line %d)"
                            % (what, blocks[0].no))
        block = blocks[0]
        ops = [(no, args) for no, o, args in block.ops if o == op]
        if len(ops) <= nth:
            raise GenError("%s: wanted rule %s: %s has no '%s' number %d"
                           % (where(tech.path, block.no), rid, what, op,
                              nth + 1))
        no, args = ops[nth]
        if len(args) <= arg:
            raise tech.fail(no, "rule %s: '%s' with %d values" % (rid, op,
                                                                 len(args)))
        nm = to_nm(tech, no, args[arg], cif.unit_nm, 1)
        classes = set()
        if "gate" in layers:
            classes = {types.made[t] for t in types.expand(
                ",".join(block.types), block.no) if t in types.made}
        rows.append(Rule(rid, kind, layers, classes, nm, False, no))
    return rows


def collapse(tech, rows):
    # one row a key; the same key at another value is an error
    first = {}
    by_layers = {}
    out = []
    for r in rows:
        key = r.key()
        if key in first:
            o = first[key]
            if o.nm != r.nm:
                raise tech.fail(r.no, "rule %s %s %s %s is %s here but %s at "
                                "line %d" % (r.id, r.kind, ",".join(r.layers),
                                             ",".join(r.classes) or "-",
                                             value_text(r), value_text(o),
                                             o.no))
            continue
        for o in by_layers.get(key[:3], []):
            if set(o.classes) & set(r.classes):
                raise tech.fail(r.no, "rule %s %s %s: classes %s overlap %s "
                                "of line %d" % (r.id, r.kind,
                                                ",".join(r.layers),
                                                ",".join(r.classes),
                                                ",".join(o.classes), o.no))
        first[key] = r
        by_layers.setdefault(key[:3], []).append(r)
        out.append(r)
    return out


def value_text(r):
    if r.area:
        return "%d.%06d" % divmod(r.nm, 1000000)
    return "%d.%03d" % divmod(r.nm, 1000)


def rule_rows(tech, rows):
    order = {rid: i for i, rid in enumerate(
        WANTED_DRC_IDS + tuple(x[0] for x in WANTED_CIF_RULES))}
    for rid in order:
        if not any(r.id == rid for r in rows):
            raise GenError("%s: wanted rule %s: no rule of it in the drc "
                           "section" % (tech.path, rid))
    rows = sorted(rows, key=lambda r: (order[r.id], r.no))
    out = ["# rule ID KIND LAYERS CLASS VALUE SOURCE (VALUE in um, um2 for "
           "area)"]
    for r in rows:
        out.append("rule %-15s %-10s %-14s %-31s %-8s %s"
                   % (r.id, r.kind, ",".join(r.layers),
                      ",".join(r.classes) or "-", value_text(r),
                      tech.source(r.no)))
    return out


def generate(tech_path, map_path):
    tech = TechFile(tech_path)
    version = read_version(tech)
    cif = read_cif_style(tech)
    table = layer_table(tech, cif)
    map_rows, map_sha = read_map(map_path)
    check_map(table, tech, map_path, map_rows)
    types = Types(tech)
    rules = drc_rules(tech, types, cif.lambda_nm) + cif_rules(tech, types,
                                                              cif)
    rules = collapse(tech, rules)

    lines = ["# generated by %s from %s (Magic tech version %s) and %s "
             "(sha256 %s); do not edit"
             % (GENERATOR, tech.name, version, os.path.basename(map_path),
                map_sha)]
    lines += layer_rows(tech, table)
    lines += rule_rows(tech, rules)
    return "\n".join(lines) + "\n"


# OUTPUT

def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    try:
        fd, tmp = tempfile.mkstemp(prefix="." + os.path.basename(path) + ".",
                                   suffix=".tmp", dir=folder)
    except OSError as e:
        raise GenError("%s: cannot write: %s" % (path, e.strerror or e))
    try:
        with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as f:
            f.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except OSError as e:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        raise GenError("%s: cannot write: %s" % (path, e.strerror or e))
    except BaseException:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        raise


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GenError("PDK_ROOT is not set; give --tech and --map or set "
                       "PDK_ROOT")
    return os.path.join(root, "sky130A", "libs.tech", *parts)


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog=PROG,
        description="Write tech/sky130A.rules from the kit's Magic tech "
                    "file and layer map.")
    ap.add_argument("--tech", help="Magic tech file (default "
                    "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech)")
    ap.add_argument("--map", help="layer map (default "
                    "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map)")
    ap.add_argument("--out", help="output (default sky130A.rules beside "
                    "this script)")
    args = ap.parse_args(argv)
    try:
        tech = args.tech or kit_file("magic", "sky130A.tech")
        lmap = args.map or kit_file("klayout", "tech", "sky130A.map")
        out = args.out or os.path.join(
            os.path.dirname(os.path.abspath(__file__)), "sky130A.rules")
        write_atomic(out, generate(tech, lmap))
    except GenError as e:
        print("%s: %s" % (PROG, e), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
