# viaretarget

viaretarget moves NCL threshold gates (TH22, TH23w2, TH34w2, THand0, then
TH12, TH23, TH33, TH44, TH24comp and TH22 drive 2) from single-height SKY130
cells that abut `sky130_fd_sc_hd` (library `vr_sh`, 2.72 um, 1.8 V) into
double-height cells (library `vr_dh`, 5.44 um, VGND-VPWR-VGND) re-sized for a
0.5 V supply, and proves them in a routed dual-rail NCL adder. It is a C++17
program (`viaretarget`) with Python studies, characterisation and checks
around it.

What stands today:

- `viaretarget retarget` takes a source cell (`.lay` and schematic CDL), sizes
  every device from `sizing/table.tsv`, folds it into fingers, places the
  fingers in the halves of a template along common walks of the N and P
  diffusion, routes them on a grid of li1 and met1, compacts the shapes in X
  and then Y on LEMON constraint graphs whose arcs come from
  `tech/sky130A.rules`, and writes GDS, `.mag`, LEF, the re-sized CDL and the
  Verilog model. The four first-release gates of `vr_dh` (TH22, TH23w2,
  TH34w2, THand0) and INV are made this way from their `vr_sh` sources, each
  in at most a few seconds (budget table). With a one-half template it
  retargets into `hd1` as well, which the 1.8 V inverter study uses.
- `viaretarget write` draws a cell from its `.lay` as it stands: the five
  `vr_sh` source cells (the four gates and INV), each drawn by a generator in
  its cell folder (`cells/CELL/gen_CELL.py`), and the well tap `vr_dh__tap_1`.
- `tech/sky130A.rules` holds the kit's GDS layer numbers and the DRC rules the
  compactor uses, each with Magic's device class where the rule has one
  (licon.11 is 0.055 for `nfetlvt` and 0.05 for the standard-cell `scnfet`).
- The templates `hd1` (single height) and `dh1` (double height) are data
  files in `tech/templates/`. `checks/template.py` holds every written cell
  to its template (`make check-template`), and `checks/sizes.py` holds the
  gates of every written cell to the sizing table (`make check-sizes`).
- The sizing loop (`make sizing`, `sizing/loop.py`) works on extracted
  cells only. Every grid point is a retarget with its own cell name
  (`vr_dh__th22_1__g07`) and table, listed in a configuration it writes under
  `build/sizing/`, extracted by `signoff extract` and simulated with all the
  points of its sweep in one ngspice deck. It reproduces the 1.8 V inverter
  study ("Chapter 5: Measuring characteristics") on `vr_sh__inv_1` retargeted
  into `hd1` beside the published tables (`reports/inverter-1v8.md`), and
  sweeps INV and the four gates at 0.5 V, picks each point and checks it at
  ss (`reports/grid-0v5.md`), and writes `sizing/table.tsv`. `sizing/study.py`
  is the earlier study on plain netlists, kept as the plain-netlist reference
  of `char/delay.py`.
  `char/delay.py` measures the extracted gates (`reports/GATE-extracted-delay.md`),
  sets the vector time of the logic check and, at tt, sets the extracted
  delays beside those of the re-sized CDL as a plain netlist (the layout's
  cost).
- The five `vr_sh` cells are signed off in `signoff/vr_sh.toml`, and the
  five `vr_dh` cells retargeted from the table with `vr_dh__tap_1` in
  `signoff/vr_dh.toml`, for drc, lvs, abutment, lef, original, pex and logic.
  `faults` catches the four faults planted in `vr_dh` (the compactor without
  a poly.4 arc, a channel merge, the A and B labels of TH23w2 exchanged, the
  middle rail shifted).
- `make pictures` draws every cell with KLayout and the kit's layer
  properties into `build/pictures/`.

| cell | sites | area (um2) | devices |
|---|---|---|---|
| `vr_sh__th22_1` | 10 of `unithd` | 12.512 | 12, 1.8 V |
| `vr_sh__th23w2_1` | 11 of `unithd` | 13.763 | 16, 1.8 V |
| `vr_sh__th34w2_1` | 17 of `unithd` | 21.270 | 26, 1.8 V |
| `vr_sh__thand0_1` | 15 of `unithd` | 18.768 | 22, 1.8 V |
| `vr_sh__inv_1` | 3 of `unithd` | 3.754 | 2, 1.8 V |
| `vr_dh__th22_1` | 6 of `vr_dh_site` | 15.014 | 12, 0.5 V |
| `vr_dh__th23w2_1` | 9 of `vr_dh_site` | 22.522 | 16 (19 fingers), 0.5 V |
| `vr_dh__th34w2_1` | 15 of `vr_dh_site` | 37.536 | 26 (30 fingers), 0.5 V |
| `vr_dh__thand0_1` | 14 of `vr_dh_site` | 35.034 | 22 (26 fingers), 0.5 V |
| `vr_dh__inv_1` | 3 of `vr_dh_site` | 7.507 | 2, 0.5 V |

Areas are the figures `CELL.area_um2` of `signoff run` at the commit named
under the budget table, to three decimals. `doc/first_release_cells.rst` sets
them beside the smallest build of each function from the kit's cells and says
where the area goes.

Everything not built yet is a row of `signoff/pending`.

## Set up, run, test

On a machine with the kit (`$PDK_ROOT`, sky130A), Magic, Netgen, ngspice,
KLayout and `signoff` on PATH (the workplace's `chip` machine), from the
project's root:

    make
    make test

`make` first runs `scripts/install.sh`, which installs the apt and pip
packages that are missing (compiler, CMake, ccache, Boost, LEMON, Icarus,
klayout and pytest), then builds the tool, writes every drawn cell and
retargets every product cell into `build/LIB/{gds,lef,mag,cdl,verilog}/`, with the
site LEF of `dh1` in `build/vr_dh/lef/`. A cell is written or retargeted
again only when its GDS is older than the tool, the rules, the templates, the
sizing table (retargeted cells) or the source files in its cell folder.
`make test` runs the C++ unit tests (ctest), the Python tests (pytest, under
`$PYTHON_EXE` when set), `make sizing-quick`, `make check-template`,
`make check-sizes`, then `signoff run signoff/vr_sh.toml` and
`signoff run signoff/vr_dh.toml`. The unit tests link a copy of the library
built with `-D_GLIBCXX_ASSERTIONS`, in which an index out of range aborts the
test. `make sizing-quick` is the short form of the sizing loop: two points of
the 1.8 V study and one that the folder cannot build, through retarget,
`signoff extract` and ngspice, and the second simulation (the extracted point
of Wp/Wn 1.0 beside the plain deck `tests/cases/sizing/inv_1v8_plain.sp`,
which fails the target when a figure leaves its bound). `.ci/run` does the
same and prints each stage's time, the build time of each planted fault and
the open list.

Other targets: `make sizing` runs the whole loop on a clean tree and writes
`sizing/table.tsv`, `sizing/grid/`, `reports/inverter-1v8.md` and
`reports/grid-0v5.md` (commit them with the retargeted cells' LEF); `make lay`
regenerates the committed `.lay` files from their generators, `make pictures`
draws every cell into `build/pictures/`, and `viaretarget retarget ...
--verbose` prints every plan tried and what became of it. CI does not run
`make sizing` or the delay bench; each report names its run: after `make
extract`, `python3 char/delay.py vr_dh__GATE_1 CORNER`.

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
| `row n\|p Y1 Y2` | the y range of the N or P diffusion of the lower half; the folder's tallest finger |

## Retargeting

`viaretarget retarget CELL.lay CELL.cdl --name NAME --template T` runs the
whole chain for one cell and prints its width, the plans it tried and its
time.

| step | what it does |
|---|---|
| recognise | gates are poly over diff, typed by the implant under them, and each is matched to one CDL device by type, gate net and source/drain nets; an uncontacted diffusion takes its net from the match |
| size | model, W, L and fingers of every device from the table; a missing row is a one-line error |
| fold | n fingers, the least n with `Wmin*n <= W <= Fmax*n` (Wmin from diff/tap.2, Fmax the template row); the table's count must agree; a folded series chain becomes n chains, each finger with its own inner nets (`MPRA_1`, `p1_1`), which is the netlist of the re-sized CDL |
| plan | rows of gate columns, each a walk of the N and the P diffusion graphs at once (nets as nodes, fingers as edges), one gate net a column with its N and P fingers paired while walking; a column has one row only when no finger of its gate net is free in the other, or the free one has another L; a beam search keeps the 16 rows of least estimated width; each row is cut into a lower and an upper half at every column (or kept whole in the lower half), the upper half read either way and placed at every offset that lines up gate columns of one net (one poly column then serves both halves); a chain with fingers in both halves keeps each of its devices one poly column through the middle |
| estimate | each plan gets a bound, the least width its diffusion can take by the rule table (gates, contacted and uncontacted regions, breaks, ends), with the halves held together at the shared columns, and an estimate, the bound and one li1 pitch for every net with terminals in both halves and no shared column |
| route | a grid of one column a slot over both halves and rows for the N row, three channel levels and the P row of each half and the li1 level under the middle rail (in a one-half template such as `hd1` the power rail at the top edge stands for the middle, and the grid holds the lower half only); every net is routed on li1 and met1 by negotiated congestion (nets that share a grid node are routed again at rising cost, 12 rounds at most), a gate contact only on levels that fit under the P row beside it, an mcon on a P contact only where its met1 keeps off the middle rail, a poly bar between the gate fingers of one device (along the lower edge of a gate contact's pad, as one polygon with it, where the rows leave no room under it), and each pin with a li1 stripe over two columns |
| compact | one constraint graph per axis, X first and then Y in each half towards its outer rail; arcs from the rule table, template edges fixed; pins snap up to their tracks, and the right edge rounds up to a whole site |
| write | GDS, `.mag`, LEF and the source CDL with the table's models and sizes |

Plans are routed and compacted in X in the order of their estimate, at most
80 of them at each cost, and a plan whose bound reaches the width of the best
cell found is skipped. They are routed with met1 cheap and one contact a gate
column; only when none of them gives a cell that way are they routed again
with a contact where each path meets a gate column, then with met1 dear, in
both forms. A plan narrower than the best cell found, or as wide with fewer
met1 wires, is compacted in both axes and becomes the best cell when it
compacts; the best cell is written. A plan that cannot be routed or compacted is
dropped with its reason; when none is left the run stops with one line that
names the count of plans tried and the first reason (the arcs of a positive
cycle or the chain that does not fit). With `--verbose` the tool prints the
rows, every plan tried with its bound, estimate and width, and the arcs that
hold the right edge of the cell it writes.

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

    src/geom/ src/io/ src/cli/   C++17: coordinates on the 5 nm grid, .lay, template, CDL,
                                 sizing-table and rule-table readers, GDS, LEF, .mag and
                                 CDL writers, the CLI
    src/recognise/               gates matched to schematic devices
    src/retarget/ src/compact/   fold, plan, route, shapes and compaction (LEMON)
    sizing/                      the sizing loop (loop.py), the table and its generator, the
                                 sizes each sweep chose (grid/), the plain-netlist study
    char/                        benches on extracted cells (delay.py: delays and slews at a corner)
    reports/                     study reports, each naming the run that made it
    scripts/install.sh           installs what make and .ci/run need, when missing
    tech/gen_rules.py            generates tech/sky130A.rules from the kit's Magic tech file
    tech/templates/              cell templates (hd1: single height, dh1: double height)
    cells/CELL/                  th22, th23w2, th34w2, thand0, inv: generator, .lay, schematic
                                 CDL, Verilog model of the vr_sh source cell
    cells/common/                the .lay writer and the hd1 geometry the generators share
    cells/tap/                   vr_dh__tap_1, the well tap of dh1
    checks/                      own checks (template.py, sizes.py)
    lef/                         committed LEF views and the vr_dh_site LEF (held to the
                                 rebuilt ones by signoff)
    signoff/                     configurations, locked limits, pending
    tests/unit/ tests/python/    ctest and pytest; tests/cases/ (own inputs),
                                 tests/fixtures/ (from elsewhere), tests/faults/
    doc/design_review.rst        findings of both design reviews and their state

## Budget

Stage times of `.ci/run` on a clean clone (run named under the table; the
budget for the whole run is 60 minutes on 2 cores, CI stops at 120).

| stage | seconds |
|---|---|
| install (`scripts/install.sh`; every package already present) | 1 |
| build: the tool, ccache empty | 72 |
| cells: write every drawn cell | 0 |
| retarget the four gates and INV (`make retarget`; 2, 2, 4, 2 and 0 s) | 10 |
| build the unit tests and the library they link, with `_GLIBCXX_ASSERTIONS` | 103 |
| unit tests (ctest) | 4 |
| retarget again under `make test`, which depends on `make` (nothing changed, so nothing is retargeted) | 0 |
| `make extract` (`signoff extract` of the four gates and INV) | 5 |
| Python tests (pytest; the plan bound test retargets the four gates and TH22 four times more, the fold split retargets TH34w2 twice, the second simulation of the delay bench runs TH22 and TH34w2, the sizing loop test takes two INV points of the 0.5 V grid and one it cannot build through retarget, `signoff extract` and one deck, 11 s in a run outside CI) | 211 |
| `make sizing-quick` (two points of the 1.8 V study and one it cannot build, through retarget, `signoff extract` and one deck, and the plain deck of the second simulation) | 17 |
| `make check-template`, `make check-sizes` | 1 |
| `signoff run signoff/vr_sh.toml` (drc 9, lvs 4, abutment 18, lef 2, original 2, pex 4, logic 31) | 33 |
| `signoff run signoff/vr_dh.toml` (drc 12, lvs 7, abutment 23, lef 6, original 4, pex 7, logic 32, faults 53) | 86 |
| fault `channel_merge`: build and retarget in signoff's copy (ccache) | 10 + 9 |
| fault `label_swap`: build and retarget in signoff's copy | 3 + 7 |
| fault `middle_rail_shift`: build and write the cells in signoff's copy | 6 + 0 |
| fault `poly_diff_arc`: build and retarget in signoff's copy | 10 + 8 |
| whole `.ci/run` | 545 |

Run: `HOME=$(mktemp -d) taskset -c 0,1 .ci/run` on a fresh clone of commit
c514f5e, 2 cores. The checks of one `signoff run` overlap, so their times add
up to more than the stage.

The whole sizing loop is not part of CI. `make sizing` took 597 s on 2 cores
(`taskset -c 0,1 make sizing JOBS=2` on a fresh clone of commit bb436c3; the
reports name the run):

| sweep | points | retarget and extraction (s) | tt deck (s) | ss check (s) | in all (s) |
|---|---|---|---|---|---|
| inv-1v8 (the 1.8 V study, and the plain deck) | 6 | 4.1 | 17.5 | - | 21.6 |
| inv-0v5 | 16 | 9.5 | 11.8 | 7.9 | 29.3 |
| th22-0v5 | 10 | 13.8 | 19.9 | 10.2 | 43.9 |
| th23w2-0v5 | 14 | 20.6 | 52.4 | 9.1 | 82.0 |
| th34w2-0v5 | 14 | 25.3 | 196.6 | 9.4 | 231.3 |
| thand0-0v5 | 14 | 26.0 | 143.0 | 8.0 | 177.0 |

The slowest gate, TH34w2, takes 3.9 minutes against the goal of 5; most of
its tt deck is the two `dc` sweeps of 14 points side by side. The extracted
delay bench (`char/delay.py`, about a minute a gate and corner with the plain
netlist at tt) is not part of CI either; its reports name their own runs. No
Liberty or block stage exists yet.
