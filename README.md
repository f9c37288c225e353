# viaretarget

viaretarget moves NCL threshold gates (TH22, TH23w2, TH34w2, THand0, then
TH12, TH23, TH33, TH44, TH24comp and TH22 drive 2) from single-height SKY130
cells that abut `sky130_fd_sc_hd` (library `vr_sh`, 2.72 um, 1.8 V) into
double-height cells (library `vr_dh`, 5.44 um, VGND-VPWR-VGND) re-sized for a
0.5 V supply, and proves them in a routed dual-rail NCL adder. It is a C++17
program (`viaretarget`) with Python studies, characterisation and checks
around it.

What stands today: the tool reads a cell's source layout (`.lay`) and writes
its GDS and LEF; the first source cell, `vr_sh__th22_1` (fully static TH22 at
1.8 V, 10 sites of `unithd`), is drawn by `cells/th22/gen_th22.py` and signed
off for drc, lvs, abutment with the kit's cells, lef, original and pex.
Everything not built yet is a row of `signoff/pending`.

## Set up, run, test

On a machine with the kit (`$PDK_ROOT`, sky130A), Magic, Netgen, ngspice,
KLayout, Icarus and `signoff` on PATH (the workplace's `chip` machine), from
the project's root:

    apt-get install -y g++ cmake make ccache libboost-dev liblemon-dev rsync && ${PYTHON_EXE:-python3} -m pip install pytest klayout
    make && make test

`make` builds the tool and writes every cell to `build/vr_sh/gds/` and
`build/vr_sh/lef/` (the main job). `make test` runs the C++ unit tests
(ctest), the Python tests (pytest, under `$PYTHON_EXE` when set, which must
have `klayout.db`), then `signoff run signoff/vr_sh.toml`. `.ci/run` does all
of this, installs included, prints each stage's time and the open list.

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
                                 and rule-table readers, GDS and LEF writers, the CLI
    tech/gen_rules.py            generates tech/sky130A.rules from the kit's Magic tech file
    tech/templates/              cell templates (hd1: single height)
    cells/th22/                  TH22: generator, .lay, schematic CDL, Verilog model
    lef/                         committed LEF views (held to the rebuilt ones by signoff)
    signoff/                     configurations, locked limits, pending
    tests/unit/ tests/python/    ctest and pytest; tests/cases/ (own inputs),
                                 tests/fixtures/ (from elsewhere), tests/faults/
    docs/review.md               the design review's findings and their state
    doc/design_review.rst        cases of the second review of the plan

## Budget

Stage times of `.ci/run` on a clean clone (run named under the table; the
budget for the whole run is 60 minutes on 2 cores, CI stops at 120).

| stage | seconds |
|---|---|
| install (apt; every package already present) | 0 |
| install (python; klayout and pytest already present) | 1 |
| build: the tool and the unit tests, ccache empty | 20 |
| cells: write every cell | 0 |
| unit tests (ctest) | 0 |
| Python tests (pytest) | 4 |
| `signoff run signoff/vr_sh.toml` | 13 |
| whole `.ci/run` | 39 |

Run: `HOME=$(mktemp -d) taskset -c 0,1 .ci/run` on a fresh clone of commit
cf0dc79, 2 cores. No Liberty, sizing, block or `vr_dh` stage exists yet;
their times join the table as they are built.
