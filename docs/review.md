# Review table

The plan's design review (one round, before any code) found the faults below;
each row names the finding, the test or run that shows it is handled, and its
state in this tree. "open" means the part it guards is not built yet; each
such part has a `brief:` row in `signoff/pending`. The cases of the second
review of the plan stand in `doc/design_review.rst`.

| id | finding | test or run that shows it handled | state |
|---|---|---|---|
| O1 | licon.11 differs by device class (0.055 for `nfet_01v8_lvt`, 0.05 for the kit's standard-cell devices) | unit test of the generated rule table: licon.11 is 0.055 for `nfetlvt` and 0.05 for the standard-cell class; `signoff run` drc on every lvt cell | open: `tech/sky130A.rules` holds the layer rows only (`brief:tool:rules-table`) |
| O2 | no tap for 5.44 um rows in signoff's cell checks | `vr_dh__tap_1` as `library.tap` in `signoff/vr_dh.toml`, through drc and abutment; the routed block with the kit's taps | open: `brief:cell:vr_dh__tap_1`, `brief:block:ncl_add2` |
| O3 / L3 | the two LVS faults were planted where other parts stop or undo them | `[[fault]]` entries with `fails = "lvs"` planted in the label writer and the compactor; a `tests/cases/` TH23w2 `.lay` with A and B swapped that `recognise` refuses | open: `brief:fault:channel-merge`, `brief:fault:label-swap`, `brief:case:th23w2-swap` |
| O4 | the sizing loop could not get grid points through `size` or `signoff extract` | loop test on two grid points of INV through extraction, each with its own cell name, table and generated configuration | open: `brief:study:grid-0v5` |
| L1 | lvtn too close to the hvtp of kit taps and fill (lvtn.9, 0.38) | template check of the lvtn edges of `dh1`; a row of `vr_dh` cells between kit taps and fill in the routed block | open: `brief:tool:templates`, `brief:check:template`, `brief:block:ncl_add2` |
| L2 | folding defined only as same-column pairs across halves | unit tests: W = 1.5 gives 3 fingers; W just under the `Wmin*n` boundaries; an unbuildable W fails naming the device | open: `brief:tool:fold` |
| L4 | grid points shared a cell name, a file and a deck | a sweep with one unbuildable point: the others are measured, that one is out with its reason | open: `brief:study:grid-0v5` |
| L5 | the first release could never be cut | milestone bar: no pending row names a first-release cell, the adder or its faults | open: the first-release cells are not built |
| B1 | characterisation in every CI run does not fit | the characteriser prints its point count and time per cell; Liberty made by `make views` and held in CI by signoff's `arcs` | open: no characteriser yet (`vr_sh:liberty`, `vr_sh:arcs`) |
| B2 | the lowest-supply bench grows without bound | bench test: a cell that fails at 0.45 V reports 0.46 V, and no supply below it is run | open: `brief:study:vmin` |
| B3 | every fault copy rebuilt the tool from scratch | ccache under `build/ccache` with `CCACHE_BASEDIR` at the project's root (Makefile); a CMake cache made under another path is deleted (Makefile); CI log prints each fault's build time | partly built: ccache and the fresh build folder are in the Makefile; no `[[fault]]` is planted yet, so no fault build is timed |
| B4 | ngspice used two threads by default | `[spice] init = ["set num_threads=1"]` in `signoff/vr_sh.toml`; a test that every `.spiceinit` the project writes holds it | partly built: the configuration line is in `signoff/vr_sh.toml`; the project writes no `.spiceinit` yet |
| B5 | the stages added up past the budget | `.ci/run` prints each stage's time; the README's budget table names the run | built: `.ci/run` prints stage times; the README's table holds the first figures |
