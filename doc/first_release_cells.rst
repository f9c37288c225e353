First-release gates: source and retargeted cells
================================================

The first release holds four NCL threshold gates and an inverter (INV), each
in two libraries. The ``vr_sh`` cell is the 1.8 V source, drawn by a generator
in its cell folder in the single-height template ``hd1`` (2.72 um rows of the
kit's ``unithd`` site). The ``vr_dh`` cell is made from it by
``viaretarget retarget`` in the double-height template ``dh1`` (5.44 um,
VGND-VPWR-VGND), with the 0.5 V sizes of ``sizing/table.tsv``.

Each gate is fully static: a set network (N), a reset network (P, every input
in series), a hold1 and a hold0 network gated by the output, and an output
inverter. INV is that output inverter alone. The source cells use
``nfet_01v8`` and ``pfet_01v8_hvt`` under the kit's hvtp band. The retargeted
cells use ``nfet_01v8_lvt`` and ``pfet_01v8``.

Sizes at 0.5 V come from the grid on extracted cells (``make sizing``, report
``reports/grid-0v5.md``). Each grid point is retargeted, extracted and
simulated at tt. The point with the least imbalance of the output edges and of
the DATA and NULL delays is taken (within 0.5 % of it, the smaller total
width) and checked at ss. INV is swept first, and its choice (N 0.42 um,
P 1.0 um) is the output inverter of every gate. The set and hold networks are
at the least width (0.42 um). The reset chain is 1.0 um a device in one finger
for TH22, and 2.0 um for TH23w2, 1.6 um for TH34w2 and 2.0 um for THand0, each
in two fingers a device. A P finger of ``dh1`` holds at most 1.0 um, so each
of these chains becomes two chains of one finger a device, with their own
inner nets. The planner walks the N and P diffusion of all fingers at once,
pairs the N and P fingers of one gate net in a column, cuts the walk into the
two halves and writes the narrowest plan that routes. ``vr_dh__th23w2_1`` and
``vr_dh__thand0_1`` have one finger of their chain in each half, one above the
other, so that each input of the chain is one poly column through the middle
rail. ``vr_dh__th34w2_1`` has both fingers side by side in one half.

Pictures of every cell are made by ``make pictures`` (KLayout with the kit's
layer properties, PNG files in ``build/pictures``).

Figures
-------

Sites, widths and areas are those of ``signoff run signoff/vr_sh.toml`` and
``signoff run signoff/vr_dh.toml`` (figure ``CELL.area_um2``) and of the LEF
that ``make`` writes, on the commit named under the budget table of the
README. Devices are those of the schematic, and fingers those of the re-sized
CDL that ``viaretarget retarget`` writes. The kit builds are the smallest
build of the same function from ``sky130_fd_sc_hd`` cells with the output fed
back (for INV, ``inv_1``). Their areas are the sums of the kit's LEF sizes.

TH22 (set AB)
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
     - fingers
   * - ``vr_sh__th22_1``
     - 10
     - 4.60
     - 12.512
     - 12
     - 12
   * - ``vr_dh__th22_1``
     - 6
     - 2.76
     - 15.014
     - 12
     - 12
   * - kit: ``maj3_1``
     - 8
     - 3.68
     - 10.01
     - 14
     -

TH23w2 (set A+BC)
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
     - fingers
   * - ``vr_sh__th23w2_1``
     - 11
     - 5.06
     - 13.763
     - 16
     - 16
   * - ``vr_dh__th23w2_1``
     - 9
     - 4.14
     - 22.522
     - 16
     - 19 (reset chain 3 x 2, split across the halves)
   * - kit: ``a21oi_1`` + ``o21ai_1`` + ``nand2_1``
     -
     -
     - 13.76
     -
     -

TH34w2 (set AB+AC+AD+BCD)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
     - fingers
   * - ``vr_sh__th34w2_1``
     - 17
     - 7.82
     - 21.270
     - 26
     - 26
   * - ``vr_dh__th34w2_1``
     - 15
     - 6.90
     - 37.536
     - 26
     - 30 (reset chain 4 x 2, in one half)
   * - kit: ``a32oi_1`` + ``o32ai_1`` + ``nand2_1``
     -
     -
     - 21.27
     -
     -

THand0 (set AB+BC+AD)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
     - fingers
   * - ``vr_sh__thand0_1``
     - 15
     - 6.90
     - 18.768
     - 22
     - 22
   * - ``vr_dh__thand0_1``
     - 14
     - 6.44
     - 35.034
     - 22
     - 26 (reset chain 4 x 2, split across the halves)
   * - kit: two ``o22ai_1`` + ``nand2_1``
     -
     -
     - 16.27
     -
     -

INV
~~~

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - devices
     - fingers
   * - ``vr_sh__inv_1``
     - 3
     - 1.38
     - 3.754
     - 2
     - 2
   * - ``vr_dh__inv_1``
     - 3
     - 1.38
     - 7.507
     - 2
     - 2
   * - kit: ``inv_1``
     - 3
     - 1.38
     - 3.75
     - 2
     -

Reading the figures
-------------------

- The source gates are 1.0 to 1.3 times the kit builds, and the source INV
  has the area of ``inv_1``. The inputs of an NCL gate reach three to five
  gate columns each, and the sources route them on met1 tracks across the
  cell.
- The retargeted gates are 1.5 to 2.2 times the kit builds and 1.2 to 1.9
  times their sources. A double-height cell pays two sets of rails and rows
  for one gate (``vr_dh__inv_1`` has the width of its source and twice its
  area), and the 0.5 V reset chains are 2.4 (TH22) to 4.8 times the least
  width, folded into 2 fingers above 1.0 um.
- The rest of the width is routing. The least width the diffusion can take
  by the rule table, over the plans of the 16 rows the search keeps (the
  least bound that ``viaretarget retarget --verbose`` prints), is 1.81 um for
  TH22, 3.19 um for TH23w2, 4.68 um for TH34w2 and 4.18 um for THand0. The
  plans that compact narrowest end at 2.625, 3.880, 6.495 and 6.020 um. The
  arcs that hold the right edge, which ``--verbose`` also prints, run through
  pin stripes on their li1 track points (TH22, TH23w2), the li1 and poly
  pads of gate contacts beside the next column, li1 risers beside gate
  contacts, and nets that cross the middle on li1 (TH34w2, THand0). Many
  plans do not route and compact (14, 47, 64 and 70 of the 80 tried). The
  widths the dense retargeting aims at (5, 8, 11 and 10 sites) stay open as
  ``brief:dense:*`` rows of ``signoff/pending``, each with what limits it.
  The narrowest plans of TH34w2 and THand0 are 0.055 and 0.040 um over one
  site less (6.44 and 5.98 um).
- The delays are in ``reports/GATE-extracted-delay.md``, measured on the
  extracted cells. Energy and the comparison with the kit at one supply,
  load and slew wait for the kit comparison study
  (``brief:study:kit-comparison``).
