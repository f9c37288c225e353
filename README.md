# viaretarget

viaretarget moves NCL threshold gates (TH22, TH23w2, TH34w2, THand0, then
TH12, TH23, TH33, TH44, TH24comp and TH22 drive 2) from single-height SKY130
cells that abut `sky130_fd_sc_hd` (library `vr_sh`, 2.72 um, 1.8 V) into
double-height cells (library `vr_dh`, 5.44 um, VGND-VPWR-VGND) re-sized for a
0.5 V supply, and proves them in a routed dual-rail NCL adder. It is a C++17
program (`viaretarget`) with Python studies, characterisation and checks
around it.

What stands today:

- The tool reads a cell's source layout (`.lay`, the cell's own shapes) and
  its template, draws the template's outline, rails, vias, wells, implants
  and lvtn into it, and writes GDS, LEF and a Magic `.mag`.
- `tech/sky130A.rules` holds the kit's GDS layer numbers and the DRC rules
  the compactor will use, each with Magic's device class where the rule has
  one (licon.11 is 0.055 for `nfetlvt` and 0.05 for the standard-cell
  `scnfet`).
- The templates `hd1` (single height) and `dh1` (double height) are data
  files in `tech/templates/`. `checks/template.py` holds every written cell
  to its template (`make check-template`).
- `vr_sh__th22_1` (fully static TH22 at 1.8 V, 10 sites of `unithd`) is
  signed off in `signoff/vr_sh.toml` for drc, lvs, abutment with the kit's
  cells, lef, original, pex and logic.
- `vr_dh__tap_1`, the well tap of `dh1` on the site `vr_dh_site`, is signed
  off in `signoff/vr_dh.toml` for drc, lvs, abutment, lef and pex, and
  `faults` catches the planted middle-rail shift there.

Everything not built yet is a row of `signoff/pending`.

## Set up, run, test

On a machine with the kit (`$PDK_ROOT`, sky130A), Magic, Netgen, ngspice,
KLayout, Icarus and `signoff` on PATH (the workplace's `chip` machine), from
the project's root:

    apt-get install -y g++ cmake make ccache libboost-dev liblemon-dev rsync && ${PYTHON_EXE:-python3} -m pip install pytest klayout
    make && make test

`make` builds the tool and writes every cell to `build/LIB/gds/`,
`build/LIB/lef/` and `build/LIB/mag/`, and the site LEF of `dh1` to
`build/vr_dh/lef/` (the main job). `make test` runs the C++ unit tests
(ctest), the Python tests (pytest, under `$PYTHON_EXE` when set, which must
have `klayout.db`), `make check-template`, then `signoff run
signoff/vr_sh.toml` and `signoff run signoff/vr_dh.toml`. `.ci/run` does all
of this, installs included, prints each stage's time, the build time of each
planted fault and the open list. `make lay` regenerates the committed `.lay`
files from their generators.

## Templates

A template file holds one record a line (lengths in um, x from the cell's
left edge, y from its bottom, W the cell's width). The tool draws from it and
the template check reads the same file.

| record | meaning |
|---|---|
| `site NAME WIDTH HEIGHT`, `symmetry AXES` | the placement site; a cell is a whole number of sites wide |
| `tracks li1 X0 XPITCH Y0 YPITCH`, `pins li1 N` | li1 track points; each signal pin covers at least N of them |
| `outline LAYER` | a rect 0..W x 0..H (boundary, areaid.sc) |
| `rail NET LAYER Y1 Y2 [use=ground\|power]` | a full-width rail; with `use=` also the net's pin and label |
| `vias mcon NET X0 PITCH SIZE Y1 Y2` | contacts on a rail at every pitch that fits in the cell |
| `band LAYER Y1 Y2 SIDE [for=logic\|welltap] [net=NET]` | a well, implant or lvtn band from -SIDE to W+SIDE |
| `neighbour NLAYER Y1 Y2 LAYER SPACE rule=ID [net=NET]` | a shape of the kit cells placed beside the cell, and the space the cell's LAYER keeps from it |
| `body PORT LAYER X1 Y1 X2 Y2 [for=...]` | a body port label (VNB, VPB) |

A `.lay` starts with `cell NAME template TEMPLATE width W [class=welltap]`
and may not draw the layers a template owns (wells, implants, lvtn, outline).
Well taps get the `for=welltap` bands and no body ports; their LEF class is
`CORE WELLTAP`.

## Sign-off

`signoff` is a tool the project needs: it is the project's sign-off, and the
project does not re-implement, wrap or test what it checks. Its last line is
the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending` with its reason; the
list also holds a `brief:` row for every cell, view, corner, study, block and
fault of the brief not built yet. No release is cut while it holds a row.

The specification's files are locked: `signoff/vr_sh.limits.toml`,
`signoff/vr_dh.limits.toml` and `tests/fixtures/inverter-study-tables.tsv`
are copies of the workplace's lock, made from the project's root by

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff run` compares them with the lock.

## Layout of the repository

    src/geom/ src/io/ src/cli/   C++17: coordinates on the 5 nm grid, .lay, template
                                 and rule-table readers, GDS, LEF and .mag writers, the CLI
    tech/gen_rules.py            generates tech/sky130A.rules from the kit's Magic tech file
    tech/templates/              cell templates (hd1: single height, dh1: double height)
    cells/th22/                  TH22: generator, .lay, schematic CDL, Verilog model
    cells/tap/                   vr_dh__tap_1, the well tap of dh1
    checks/                      own checks (template.py)
    lef/                         committed LEF views and the vr_dh_site LEF (held to the
                                 rebuilt ones by signoff)
    signoff/                     configurations, locked limits, pending
    tests/unit/ tests/python/    ctest and pytest; tests/cases/ (own inputs),
                                 tests/fixtures/ (from elsewhere), tests/faults/
    doc/design_review.rst        findings of both design reviews and their state
    doc/design_review.rst        cases of the second review of the plan

## Budget

Stage times of `.ci/run` on a clean clone (run named under the table; the
budget for the whole run is 60 minutes on 2 cores, CI stops at 120).

| stage | seconds |
|---|---|
| install (apt; every package already present) | 0 |
| install (python; klayout and pytest already present) | 1 |
| build: the tool and the unit tests, ccache empty | 16 |
| cells: write every cell | 0 |
| unit tests (ctest) | 0 |
| Python tests (pytest) | 28 |
| `make check-template` | 1 |
| `signoff run signoff/vr_sh.toml` | 6 |
| `signoff run signoff/vr_dh.toml` (its fault included) | 11 |
| fault `middle_rail_shift`: build in signoff's copy (ccache) | 3 |
| whole `.ci/run` | 64 |

Run: `HOME=$(mktemp -d) taskset -c 0,1 .ci/run` on a fresh clone of commit
73e1d4d, 2 cores. No Liberty, sizing or block stage exists yet; their times
join the table as they are built.
