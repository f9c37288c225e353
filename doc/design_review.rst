Design reviews of the plan
==========================

The plan had three reviews. In the first, before any code, three reviewers
each hunted one kind of failure (O for ordinary operation, L for limits,
errors and mode changes, B for budgets) and stopped at five serious faults.
O3 and L3 are the same fault and share a row. The first review gave no
finer grade than serious. The second review found four cases (1 to 4) by
reading the plan beside the specification and graded them high or medium.
The third read the dense placement (rows P1 to P5) and graded three of its
five findings serious.

Rows F1 onwards are faults found while building, kept in the same form.
The plan was changed as the fix column says. The last column names the test
or run that covers each case and its state in this tree. A part that is not
built yet keeps its row in ``signoff/pending`` until that test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, state
   * - O1
     - licon.11 differs by device class. Magic's rules ask 0.055 for
       ``nfet_01v8_lvt`` and 0.05 for the kit's standard-cell devices, and a
       rule table with one value per id would give lvt gates 0.05.
     - serious
     - Rule table rows carry Magic's device class, and ``nfetlvt`` gets 0.055.
     - Built. ``tests/python/test_gen_rules.py`` checks that licon.11 is
       0.055 for ``nfetlvt`` and 0.05 for ``scnfet``. The compactor takes
       licon.11 by the class of the contact's diffusion, and the drc check of
       ``signoff run signoff/vr_dh.toml`` passes on ``vr_dh__th22_1``, whose
       N devices are all ``nfet_01v8_lvt``.
   * - O2
     - Rows 5.44 um high have no tap for the cell checks of signoff. With no
       tap, nwell.4 and LU.2/LU.3 fail on an own site, and the kit's
       single-height tap fails abutment.
     - serious
     - ``vr_dh__tap_1`` is drawn here, signed off and named ``library.tap``.
       Blocks keep the kit's taps from ``tapcell``.
     - Partly built. ``vr_dh__tap_1`` (drawn by ``cells/tap/gen_tap.py``) is
       ``library.tap`` in ``signoff/vr_dh.toml`` and passes drc, lvs,
       abutment, lef and pex there. The routed block with the kit's taps is
       not built yet (``brief:block:ncl_add2``).
   * - O3 / L3
     - The two LVS faults were planted where other parts stop or undo them.
       ``recognise`` stops on a TH23w2 with A and B swapped, and the spacing
       arcs of the compactor move apart two nets on one channel track.
     - serious
     - The A/B swap is planted in the label writer and the channel merge in
       the compactor. The swapped ``.lay`` stays as a case that ``recognise``
       must refuse.
     - Built. ``tests/faults/label_swap.patch`` exchanges the A and B labels
       of ``vr_dh__th23w2_1`` in the GDS writer and
       ``tests/faults/channel_merge.patch`` joins two signal nets of a
       channel in ``vr_dh__thand0_1``. Both are ``[[fault]]`` entries that
       must fail ``lvs`` of their cell in ``signoff/vr_dh.toml``. The channel
       merge is planted in the plans, not in the compactor (row F3). ``tests/cases/recognise/th23w2_swapped.lay``
       is refused by ``recognise``, which names the gate, its place and the
       device its regions fit (``tests/python/test_recognise_cases.py``).
   * - O4
     - The sizing loop could not get grid points through ``size`` or
       ``signoff extract``. ``size`` needs a table row that only the loop
       makes, and ``signoff extract`` refused a cell not in
       ``library.cells``.
     - serious
     - Each grid point gets its own cell name and table, and the loop writes
       a generated configuration for it under ``build/sizing/``.
       ``sizing/table.tsv`` stays committed for ``make``.
     - Built. ``tests/python/test_sizing_loop.py`` takes two grid points of
       INV through ``retarget`` and ``signoff extract``, each with its own
       cell name (``vr_dh__inv_1__g01``), table and generated
       ``build/sizing/SWEEP/points.toml``; ``make sizing-quick`` does the
       same for the 1.8 V study in CI.
   * - L1
     - lvtn comes too close to the hvtp of the kit's taps and fill.
       ``tapvpwrvgnd_1`` and ``fill_1`` carry hvtp at y 1.25..2.72, and
       lvtn.9 asks 0.38.
     - serious
     - ``dh1.tmpl`` ends the lvtn bands at y 0.87, starts them at 4.57 and
       records the kit's hvtp beside the cell (``neighbour hvtp``). No kit
       logic cell goes in the block.
     - Partly built. ``checks/template.py`` holds every written cell to the
       band edges and to the recorded hvtp, tested by
       ``tests/python/test_check_template.py``. A row of ``vr_dh`` cells
       between kit taps and fill in the routed block is not built yet
       (``brief:block:ncl_add2``).
   * - L2
     - Folding was defined only as same-column pairs across halves. W = 1.5
       of ``nfet_01v8_lvt`` in ``dh1`` then needs four fingers of 0.375,
       which have no model.
     - serious
     - n side-by-side fingers, with the least n that meets
       ``Wmin*n <= W <= Fmax*n``. A W with no such n is a one-line error,
       and the grid lists buildable widths only.
     - Partly built. ``tests/unit/test_fold.cpp`` checks W just under and
       over each ``Wmin*n`` and ``Fmax*n`` boundary, W = 1.5 in three
       fingers, and unbuildable widths that fail naming the device, and
       ``tests/python/test_retarget.py`` checks that ``retarget`` refuses an
       unbuildable table row. ``tests/python/test_retarget.py`` retargets
       TH22 twice more, once with its output P device in two fingers (a poly
       bar joins the gates) and once with its reset chain in two fingers
       folded as a whole. On commit 5ab1986 both cells passed drc, lvs,
       abutment and lef of ``signoff run tests/cases/retarget/folded.toml``,
       which is not part of CI. A folded chain is that many chains of one
       finger each, placed like any finger (row P1). In the signed-off cells
       ``vr_dh__th23w2_1`` and ``vr_dh__thand0_1`` have their reset chain in
       both halves, each device one poly column through the middle, and
       TH34w2 keeps its chain in one half (``tests/python/test_fold_split.py`` retargets TH34w2 with its
       chain at W = 1.005 and at W = 1.0).
   * - L4
     - Grid points shared a cell name, a file and a deck. Two points overwrite
       one extracted netlist, and one out-of-bin instance in a shared deck
       loses every point.
     - serious
     - Each point has its own name and table, and extraction copies into the
       worker's folder. A failed shared deck reruns point by point.
     - Built. The same loop test and ``make sizing-quick`` each hold a
       point the folder cannot build: the others are measured and that one
       is out with its reason. A shared deck that fails, a crash, a failed
       ``meas`` and a point that ``signoff extract`` does not write are
       tested with stand-ins for ngspice and signoff.
   * - L5
     - The first release could never be cut, because locked vmin rows of
       next-release cells stay pending and no release is cut while the list
       holds a row.
     - serious
     - The first release is a milestone with none of its items pending. The
       release itself waits for an empty list.
     - A milestone bar that no pending row names a first-release cell, the
       adder or its faults. Not built yet, because the first-release cells
       are not built.
   * - B1
     - Characterisation in every CI run does not fit. At 7 x 7 a library has
       4,557 points a corner, about 40 CPU-minutes at ss -40 C alone.
     - serious
     - One table per pin and edge at the slowest side state, 5 x 5 at 0.5 V,
       and one ngspice process per cell and corner. Liberty is made by
       ``make views`` and held in CI by the ``arcs`` check of signoff.
     - The characteriser prints its point count and time per cell. Not built
       yet, because there is no characteriser (``vr_sh:liberty``,
       ``vr_sh:arcs``).
   * - B2
     - The lowest-supply bench grows without bound. Delay grows about 1.3 x
       per 10 mV, and a fixed window for 0.3 V costs hours over ten cells.
     - serious
     - The bench descends from 0.50 V and stops at the first failure. Its
       window is a fixed count times the previous delay.
     - A bench test in which a cell that fails at 0.45 V reports 0.46 V and
       no supply below it is run. Not built yet (``brief:study:vmin``).
   * - B3
     - Every fault copy rebuilt the tool from scratch and retargeted every
       cell.
     - serious
     - ccache under ``build/ccache`` with ``CCACHE_BASEDIR`` at the project
       root, and a CMake cache made under another path is deleted (both in
       the Makefile). Each ``[[fault]]`` remakes only what it touches
       (``make cells`` for the writer, ``make retarget`` for the compactor).
     - Built. signoff keeps the "stage build" line of each fault in its
       build log, ``.ci/run`` prints them, and the budget table of the README
       holds them.
   * - B4
     - ngspice used two threads by default.
     - serious
     - ``set num_threads=1`` in every ``.spiceinit`` and in
       ``[spice] init``.
     - Built. ``[spice] init = ["set num_threads=1"]`` stands in
       ``signoff/vr_sh.toml`` and ``signoff/vr_dh.toml``, and every
       ``.spiceinit`` that the sizing loop and the plain study write holds it
       (``tests/python/test_sizing_loop.py``,
       ``tests/python/test_sizing_study.py``).
   * - B5
     - The stages added up past the budget.
     - serious
     - ``.ci/run`` prints the time of each stage and must finish within
       60 minutes on 2 cores.
     - Built. ``.ci/run`` prints stage times, and the budget table of the
       README names the run and holds the first figures.
   * - 1
     - The adder's acknowledge loop has no reset. A stray DATA rail that
       powers up high while the acknowledge asks for DATA is held by the
       input register's hysteresis. One rail cannot complete the sum, so
       completion never rises and the adder hangs. A bench whose models start
       at 0 hides this.
     - high
     - ``blocks/ncl_add2`` gets a reset input, ORed with the output completion
       before the acknowledge inverter (a TH23w2 with B and C tied), so reset
       drives every register to NULL from any state. Cell models start at X.
       The bench asserts reset first with every input NULL and the external
       acknowledge low, and only then runs the 32 words.
     - ``tests/python/test_models.py`` fails a model that starts at 0. The
       block is not built yet (``brief:block:ncl_add2:reset``).
   * - 2
     - The plan compares ``vr_dh`` only with ``vr_sh``, which the project
       also draws. The requirements ask for area, delay and energy against the
       kit's own cells.
     - medium
     - One study gives, per gate, area, delay and energy of the ``vr_dh`` and
       ``vr_sh`` cell beside the same function built from
       ``sky130_fd_sc_hd`` cells (for TH22, ``maj3`` with its output fed back),
       at one stated supply, load and input slew for both.
     - Not built yet (``brief:study:kit-comparison``).
   * - 3
     - The adder need use only the first-release cells, so the six later
       cells could pass their cell checks and ship without ever being placed
       and routed.
     - medium
     - The final adder instantiates every gate and drive of ``vr_dh`` (TH23 for
       the carry, TH12, TH24comp, TH33 and TH44 in the completion tree, TH22
       drive 2 on the acknowledge).
     - Not built yet, with one ``brief:block:ncl_add2:<cell>`` row per cell.
   * - 4
     - ``dh1`` has no li1 rail under the middle VPWR rail, while the kit's
       fill and tap cells carry a VPWR li1 rail at y 2.635..2.805 to their
       side edges. A signal li1 0.085 from a ``vr_dh`` side edge is clean
       against another ``vr_dh`` cell but 0.085 from that rail beside kit
       fill, where li.3 asks 0.17. The cell checks use ``vr_dh__tap_1`` and
       do not see it.
     - high
     - li1 within 0.17 of that band keeps 0.17 from both side edges, unless
       it is VPWR li1 that meets the edge along the whole rail span and so
       continues the kit's rail. A VPWR island is held to 0.17 too, because
       DRC sees the gap and not the net. ``dh1.tmpl`` records the rail as a
       ``neighbour`` record, and ``vr_dh__tap_1`` carries its VPWR li1 across
       the cell in that band. Compact X holds li1 of other nets in that band
       the same distance from both side edges.
     - Built. ``checks/template.py`` holds every written cell to it, with
       cases in ``tests/python/test_check_template.py`` 0.005 inside the
       limit at each edge, at the limit, and for VPWR li1. The li1 that
       ``vr_dh__th22_1`` runs under the middle rail keeps 0.175 and 0.810
       from its side edges, and ``make check-template`` passes on it.
   * - F1
     - The compactor fault of the plan drops one poly-to-diffusion spacing
       arc (poly.4). In the first ``vr_dh__th22_1`` no poly.4 arc bound, so
       the fault would not have been caught.
     - medium
     - A diffusion region between gates of two widths now steps down beside
       the narrower gate, and poly.4 holds that gate's poly from the taller
       part (row F4). The planted fault drops this arc as the plan states it.
     - Built. ``tests/faults/poly_diff_arc.patch`` is caught by the drc
       check in the ``faults`` check of ``signoff run signoff/vr_dh.toml``
       (Magic's poly.4 in ``vr_dh__th22_1``, ``vr_dh__th23w2_1`` and
       ``vr_dh__th34w2_1`` when tried on 73a57cf).
   * - F2
     - The channel router gave each net one trunk a channel and crossed the
       halves on one li1 level. It found no routing for TH23w2, TH34w2 or
       THand0, whose inputs reach three to five gate columns each.
     - high
     - A grid router: one column a slot over both halves, rows for the N
       row, three channel levels, the P row and the level under the middle
       rail, li1 and met1 on every level, nets routed by negotiated
       congestion. Gate contacts only take the levels that fit under the P
       row beside them, and a pin's stripe may grow to its track. A plan is
       routed with met1 cheap and one contact a gate column, and the three
       other costs (met1 dear, a contact where each path meets a gate column)
       are tried only when no plan routes that way.
     - Built. ``tests/unit/test_plan.cpp`` routes a poly bar, a net round a
       full-height column with its pin stripe, a gate beside a 1.0 um P row
       and every TH23w2 plan that routes at the first cost. All four gates pass drc, lvs and
       abutment in ``signoff run signoff/vr_dh.toml`` (the run under the
       README's budget table). The order that took a plan splitting a folded
       chain before a narrower one is gone (row P3).
   * - F3
     - The channel merge planted in the compactor (row O3 / L3) is stopped
       by the compactor's own check of the abstract layout: a wire that takes
       another net's name still touches its own net's wires, which the check
       reports as a short, and a stopped build is no catch.
     - medium
     - The fault is planted one step earlier, in the plans, where the
       router, the compactor and the writer all see the same wrong net. In
       ``vr_dh__thand0_1`` the first region contacted to a signal in the N
       row of each half takes the net of the next such region, and the router
       joins both nets in the channel. With the dense planner the same bug in
       every cell left no plan of ``vr_dh__th23w2_1`` that routes, so the
       build stopped, which is no catch, and the patch now names one cell as
       the label swap does.
     - Built. ``tests/faults/channel_merge.patch`` is a ``[[fault]]`` of
       ``signoff/vr_dh.toml`` that must fail ``lvs:vr_dh__thand0_1``.
   * - F4
     - A diffusion region between gates of two widths took the taller width
       along its whole length, so it met the narrower gate's poly. Magic
       flagged poly.4 in ``vr_dh__th22_1`` and ``vr_dh__th23w2_1``.
     - high
     - The region is drawn at the narrower width along its length and at the
       taller width from its contact to the taller gate, with a poly.4 arc
       from the narrower gate.
     - Built. drc of ``signoff run signoff/vr_dh.toml`` on all cells, and
       the ``poly_diff_arc`` fault.
   * - F5
     - ``vr_sh`` cells carried no hvtp. Between kit cells in rows above and
       below, the kit's hvtp (y 1.25 to 2.72 in every logic cell) then met
       corner to corner, and the abutment check of ``signoff/vr_sh.toml``
       failed hvtp.1 and hvtp.2 once all four source cells were in it.
     - high
     - ``hd1.tmpl`` draws the kit's hvtp band, and the source schematics
       name ``pfet_01v8_hvt`` as the kit's cells do.
     - Built. abutment of ``signoff run signoff/vr_sh.toml``.
   * - F6
     - The sizing study balanced only the output edges. For TH34w2 and
       THand0 it took the narrowest reset chain, whose NULL delay was 3.2
       times its DATA delay.
     - medium
     - The selection takes the larger of the edge and the delay imbalance,
       in the plain study and in the grid on extracted cells.
     - ``tests/python/test_sizing_study.py``, and ``reports/grid-0v5.md``.
   * - F7
     - No point of the 1.8 V inverter study retargeted into ``hd1``. The
       generator and compactor took the middle of the site as half its
       height, as in ``dh1``, which in ``hd1`` lies below the P row; and the
       poly bar joining two N fingers, drawn under a gate contact, needs 0.92
       um between the rows where ``hd1`` leaves 0.75.
     - high
     - The middle is the centre of the power rail (the top edge in
       ``hd1``), the router builds one half only, and where a bar has no
       room under a level-0 gate contact it runs along the pad's lower edge
       as one polygon with it. ``dh1`` cells come out byte for byte as
       before.
     - Built. The one-half block of ``tests/unit/test_plan.cpp``; the six
       points of the 1.8 V study passed drc, lvs and lef of ``signoff run``
       on a configuration written for them (once, outside CI), and
       ``make sizing-quick`` retargets and extracts two of them in CI.
       Beside kit cells, ``hd1`` retargets keep only half of npc.2 from
       their side edges, so abutment fails (``brief:next:back-to-hd1``).
   * - P1
     - An Euler path over the source's nets opens folded chains. With
       TH23w2's reset chain in two fingers, the inner nets p1 and p2 each
       touch four fingers, a path visits them twice, and one island of p1
       touches nothing else, so the reset network is open.
     - serious
     - Placement works on the finger-level netlist, each finger of a folded
       chain with its own inner nets, which is also the netlist of the
       re-sized CDL. A region is left without a contact only where its net's
       two diffusion ends meet in it. Every other region is contacted, and
       the router joins all of a net's terminals.
     - Built. ``tests/unit/test_plan.cpp`` routes every TH23w2 plan with its
       reset chain in two fingers at the first cost and finds every net's terminals joined by
       wires, mcons, gate contacts, poly bars and shared columns, and every
       region without a contact the only region of its net. A routing with
       the wires of X taken out is found open. lvs of ``signoff run
       signoff/vr_dh.toml`` passes on the four gates.
   * - P2
     - Pairing N and P before ordering forces breaks. TH22 with MNSA paired
       to MPHA and MNHA to MPRA has a break in every order.
     - serious
     - The N and P finger of a column are paired while walking, one gate net
       a column. A column has one row only when no finger of its gate net is
       free in the other row, or when the free one has another L.
     - Built. ``tests/unit/test_plan.cpp``: the best TH22 plan has no
       diffusion break in either half, and in every TH23w2 row each gate net
       takes as many columns as its larger row has fingers.
   * - P3
     - The plan search has no count limit and a weak bound. TH34w2 has about
       10^7 plans, and a diffusion-only bound is far under the routed width.
     - serious
     - A beam search keeps the 64 partial rows of least score at each length
       and 16 whole rows, distinct up to reversal and identical fingers.
       Each plan has a bound, the least width its diffusion can take by the
       rule table, and an estimate, the bound and a li1 pitch a net crossing
       the middle. The plan asked for the pitch in the bound, but with it the
       bound would not hold (TH22: estimate 2.83 um against 2.37 um
       compacted), so the estimate ranks the plans and the bound prunes them.
       At most 80 plans are routed at each cost, best estimate first, a plan
       whose bound reaches the width of the best cell found (compacted in both
       axes) is skipped, and a run in which none routes stops with one line
       naming the count. The narrowest plan is written, whatever its kind.
       The source's own order is not a candidate
       (``brief:dense:plan:source-order``).
     - Built. ``tests/python/test_plan_bound.py`` holds the bound under the
       compacted width of every plan routed for the four gates and for TH22
       with two folded tables, and retargets TH22 into a template where no
       plan routes. ``tests/unit/test_plan.cpp`` picks the narrower of two
       candidates given in both orders. The widths of the issue's goals are
       not met (``brief:dense:width:*`` rows of ``signoff/pending``).
   * - P4
     - A split chain's order chosen per half crosses its poly columns.
     - medium
     - A plan whose chain has fingers in both halves is kept only where each
       device of the chain has a gate column of its own in both halves at one
       position, one poly column through the middle.
     - Built. ``tests/unit/test_plan.cpp`` checks every TH23w2 plan with its
       chain in both halves. ``tests/python/test_fold_split.py`` checks the
       written ``vr_dh__thand0_1``, whose chain is in both halves today, and
       TH34w2 with its chain at W = 1.005, which stays in one half, so that
       case checks nothing more.
   * - P5
     - Pins snapped either way. A snap to the left is a positive cycle,
       because longest-path X leaves each node at its least position.
     - medium
     - Pins snap up only. The router should put a pin's column where its
       track point can be reached.
     - Partly built. Pins snap up only (the existing snap test). The router
       does not yet look at the track points
       (``brief:dense:route:pin-tracks``).
