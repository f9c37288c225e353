# Review table

The plan's design review (one round, before any code) found the faults below;
each row names the finding, the test or run that shows it is handled, and its
state in this tree. "open" means the part it guards is not built yet; each
such part has a `brief:` row in `signoff/pending`. The cases of the second
review of the plan stand in `doc/design_review.rst`.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| O1 | licon.11 differs by device class (0.055 for `nfet_01v8_lvt`, 0.05 for the kit's standard-cell devices) | `tests/python/test_gen_rules.py`: the generated table gives licon.11 0.055 for `nfetlvt` and 0.05 for `scnfet`; `signoff run` drc on every lvt cell | partly built: the rule rows carry Magic's device class; no lvt cell exists yet, so no drc run has judged one (`brief:cell:vr_dh__th22_1`) |
| O2 | no tap for 5.44 um rows in signoff's cell checks | `vr_dh__tap_1` (drawn by `cells/tap/gen_tap.py`) is `library.tap` in `signoff/vr_dh.toml` and passes drc, lvs, abutment, lef and pex there; the routed block with the kit's taps | partly built: the tap is signed off; the block is open (`brief:block:ncl_add2`) |
| O3 / L3 | the two LVS faults were planted where other parts stop or undo them | `[[fault]]` entries with `fails = "lvs"` planted in the label writer and the compactor; a `tests/cases/` TH23w2 `.lay` with A and B swapped that `recognise` refuses | open: `brief:fault:channel-merge`, `brief:fault:label-swap`, `brief:case:th23w2-swap` |
| O4 | the sizing loop could not get grid points through `size` or `signoff extract` | loop test on two grid points of INV through extraction, each with its own cell name, table and generated configuration | open: `brief:study:grid-0v5` |
| L1 | lvtn too close to the hvtp of kit taps and fill (lvtn.9, 0.38) | `dh1.tmpl` ends the lvtn bands at y 0.87 and starts them at 4.57 and records the kit's hvtp beside the cell (`neighbour hvtp`); `checks/template.py` holds every written cell to both, tested by `tests/python/test_check_template.py`; a row of `vr_dh` cells between kit taps and fill in the routed block | partly built: template and check; the block is open (`brief:block:ncl_add2`) |
| L2 | folding defined only as same-column pairs across halves | unit tests: W = 1.5 gives 3 fingers; W just under the `Wmin*n` boundaries; an unbuildable W fails naming the device | open: `brief:tool:fold` |
| L4 | grid points shared a cell name, a file and a deck | a sweep with one unbuildable point: the others are measured, that one is out with its reason | open: `brief:study:grid-0v5` |
| L5 | the first release could never be cut | milestone bar: no pending row names a first-release cell, the adder or its faults | open: the first-release cells are not built |
| B1 | characterisation in every CI run does not fit | the characteriser prints its point count and time per cell; Liberty made by `make views` and held in CI by signoff's `arcs` | open: no characteriser yet (`vr_sh:liberty`, `vr_sh:arcs`) |
| B2 | the lowest-supply bench grows without bound | bench test: a cell that fails at 0.45 V reports 0.46 V, and no supply below it is run | open: `brief:study:vmin` |
| B3 | every fault copy rebuilt the tool from scratch | ccache under `build/ccache` with `CCACHE_BASEDIR` at the project's root (Makefile); a CMake cache made under another path is deleted (Makefile); each `[[fault]]` has `build = "make cells"`, whose "stage build" line signoff keeps in the fault's build log | built for the one fault planted so far (`middle_rail_shift`); its build time stands in the README's budget table |
| B4 | ngspice used two threads by default | `[spice] init = ["set num_threads=1"]` in `signoff/vr_sh.toml` and `signoff/vr_dh.toml`; a test that every `.spiceinit` the project writes holds it | partly built: both configurations hold the line; the project writes no `.spiceinit` yet |
| B5 | the stages added up past the budget | `.ci/run` prints each stage's time; the README's budget table names the run | built: `.ci/run` prints stage times; the README's table holds the first figures |
