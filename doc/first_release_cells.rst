First-release gates: source and retargeted cells
================================================

The first release holds four NCL threshold gates, each in two libraries. The
``vr_sh`` cell is the 1.8 V source, drawn by a generator in its cell folder in
the single-height template ``hd1`` (2.72 um rows of the kit's ``unithd``
site). The ``vr_dh`` cell is made from it by ``viaretarget retarget`` in the
double-height template ``dh1`` (5.44 um, VGND-VPWR-VGND), with the 0.5 V
sizes of ``sizing/table.tsv``.

Each gate is fully static: a set network (N), a reset network (P, every
input in series), a hold1 and a hold0 network gated by the output, and an
output inverter. The source cells use ``nfet_01v8`` and ``pfet_01v8_hvt``
under the kit's hvtp band. The retargeted cells use ``nfet_01v8_lvt`` and
``pfet_01v8``.

Sizes at 0.5 V come from the short study of each gate (``sizing/study.py``,
reports ``reports/GATE-0v5-study.md``). The study balances the output edges
and the delays of DATA and NULL, and it takes a reset chain of two fingers a
device for TH23w2 (1.6 um), TH34w2 (1.8 um) and THand0 (1.6 um). A P finger
of ``dh1`` holds at most 1.0 um, so each of these chains becomes two chains
of one finger a device, with their own inner nets. The planner walks the N
and P diffusion of all fingers at once, pairs the N and P fingers of one gate
net in a column, cuts the walk into the two halves and writes the narrowest
plan that routes. ``vr_dh__th23w2_1`` and ``vr_dh__thand0_1`` have one
finger of their chain in each half, one above the other, so that each input
of the chain is one poly column through the middle rail. ``vr_dh__th34w2_1``
has both fingers side by side in one half.

Pictures of every cell are made by ``make pictures`` (KLayout with the kit's
layer properties, PNG files in ``build/pictures``).

Figures
-------

Sites, widths and areas are those of ``signoff run signoff/vr_sh.toml`` and
``signoff run signoff/vr_dh.toml`` (figure ``CELL.area_um2``) and of the LEF
that ``make`` writes, on the commit named under the budget table of the
README. Devices are those of the schematic,
and fingers those of the re-sized CDL that ``viaretarget retarget`` writes.
The kit builds are the smallest build of the same function from
``sky130_fd_sc_hd`` cells with the output fed back. Their areas are the sums
of the kit's LEF sizes.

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
     - 14
     - 6.44
     - 35.034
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
     - 12
     - 5.52
     - 30.029
     - 22
     - 26 (reset chain 4 x 2, split across the halves)
   * - kit: two ``o22ai_1`` + ``nand2_1``
     -
     -
     - 16.27
     -
     -

Reading the figures
-------------------

- The source cells are 1.0 to 1.3 times the kit builds. The inputs of an NCL
  gate reach three to five gate columns each, and the sources route them on
  met1 tracks across the cell.
- The retargeted cells are 1.5 to 1.8 times the kit builds and 1.2 to 1.6
  times their sources. A double-height cell pays two sets of rails and rows
  for one gate, and the 0.5 V reset chains are 3.8 to 4.3 times the least
  width, folded into 2 fingers.
- The rest of the width is routing. The least width the diffusion can take
  by the rule table, over the plans of the 16 rows the search keeps (the
  least bound that ``viaretarget retarget --verbose`` prints), is 1.81 um for
  TH22, 3.19 um for TH23w2, 4.68 um for TH34w2 and 4.18 um for THand0. The
  plans that compact narrowest end at 2.370, 3.685, 6.315 and 5.505 um. The
  arcs that hold the right edge, which ``--verbose`` also prints, run through
  gate contacts whose poly pads meet those of the next column on one level,
  li1 risers beside gate contacts, and nets that cross the middle on li1.
  Many plans do not route and compact (23, 52, 69 and 70 of the 80 tried).
  The widths the dense retargeting aims at (5, 8, 11 and 10 sites) stay open
  as ``brief:dense:*`` rows of ``signoff/pending``, each with what limits it.
  TH23w2 misses 8 sites by 0.005 um.
- The delays are in ``reports/GATE-extracted-delay.md``, measured on the
  extracted cells. Energy and the comparison with the kit at one supply,
  load and slew wait for the kit comparison study
  (``brief:study:kit-comparison``).
