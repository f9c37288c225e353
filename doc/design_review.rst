Second review of the plan: cases
================================

Four cases were found by reading the plan beside the specification. Each held
for the plan. The table gives the failing case, its severity, the fix and the
test or run that covers it. A part that is not built yet keeps its row in
``signoff/pending`` until that test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - failing case
     - severity
     - fix
     - test or run, state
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
       block is not built (``brief:block:ncl_add2:reset``).
   * - 2
     - The plan compares ``vr_dh`` only with ``vr_sh``, which the project
       also draws. The requirements ask for area, delay and energy against the
       kit's own cells.
     - medium
     - One study gives, per gate, area, delay and energy of the ``vr_dh`` and
       ``vr_sh`` cell beside the same function built from
       ``sky130_fd_sc_hd`` cells (for TH22, ``maj3`` with its output fed back),
       at one stated supply, load and input slew for both.
     - Not built (``brief:study:kit-comparison``).
   * - 3
     - The adder need use only the first-release cells, so the six later
       cells could pass their cell checks and ship without ever being placed
       and routed.
     - medium
     - The final adder instantiates every gate and drive of ``vr_dh`` (TH23 for
       the carry, TH12, TH24comp, TH33 and TH44 in the completion tree, TH22
       drive 2 on the acknowledge).
     - Not built; one ``brief:block:ncl_add2:<cell>`` row per cell.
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
       the cell in that band. Compact X gets the same arc.
     - ``checks/template.py`` holds every written cell to it, with cases in
       ``tests/python/test_check_template.py`` 0.005 inside the limit at each
       edge, at the limit, and for VPWR li1. The compact X arc is not built
       (``brief:template:dh1:li1-side``).
