Second review of the plan: cases
================================

Four cases found by reading the plan and the specification (the project's
issue "Cases from a second review of the plan"). Each entry says what the case
is, whether it held for the plan, what the project does about it, and where it
stands. Every part these cases touch is not built yet, so no simulation could
show them; each rule below is the part's description until the part exists,
and each case has its row in ``signoff/pending``.

1. The adder's acknowledge loop has no reset
--------------------------------------------

*Held for the plan.* The plan's adder has no reset input. Its input register
TH22 stages hold state, so a stray DATA rail that powers up high while the
acknowledge asks for DATA is held by its own hysteresis: one rail cannot
complete the sum, completion never rises, and the stray value never clears.
A bench whose models start at 0 hides this.

Rule for ``blocks/ncl_add2``: the block has a reset input, ORed with the
output completion before the acknowledge inverter (a TH23w2 with B and C tied
does the OR), so that reset drives every register to NULL from any state. The
cells' Verilog models start at X, never at 0 (``cells/th22/vr_sh__th22_1.v``
has no initial value); the bench asserts reset first, with every input NULL
and the external acknowledge low, and only then runs the 32 words.

State: not built yet (``brief:block:ncl_add2:reset``).

2. No comparison with the kit's own cells
-----------------------------------------

*Held for the plan.* The requirements ask for area, delay and energy compared
with the kit's own cells; the plan's studies and spec rows compare ``vr_dh``
only with ``vr_sh``, which the project draws too.

Rule for the studies: one study gives, for each gate, area, delay and energy
of the ``vr_dh`` and ``vr_sh`` cell beside the same function built from
``sky130_fd_sc_hd`` cells (for TH22, the kit's ``maj3`` with its output fed
back to an input is one such build), each at a stated supply, load and input
slew that are the same for both.

State: not built yet (``brief:study:kit-comparison``).

3. Six of the ten cells could ship without being routed in the adder
--------------------------------------------------------------------

*Held for the plan.* The plan's adder need use only the first-release cells,
and its pending item is one row, so the later cells could pass their cell
checks and ship without ever being placed and routed.

Rule for ``blocks/ncl_add2``: the final adder instantiates every gate and
drive of ``vr_dh`` (TH23 for the carry, TH12, TH24comp, TH33 and TH44 in the
completion tree, TH22 drive 2 on the acknowledge), and a ``brief:`` row stands
for each cell until it is routed there.

State: not built yet (``brief:block:ncl_add2:<cell>``, one row per cell).

4. li1 under the middle rail beside kit fill and tap
----------------------------------------------------

*Held for the plan.* ``dh1`` has no li1 rail in its middle, so signal li1 may
cross there; the kit's fill and tap cells carry a VPWR li1 rail at
y 2.635..2.805 to their side edges. A wire 0.085 from a ``vr_dh`` side edge is
clean against another ``vr_dh`` cell but only 0.085 from that rail beside kit
fill, where li1 spacing asks 0.17; the cell checks use ``vr_dh__tap_1`` and
would not see it.

Rule for ``dh1``: li1 other than VPWR that lies within 0.17 of
y 2.635..2.805 keeps 0.17 from both side edges of the cell. Compact X gets
that arc and the template check that limit. In ``hd1`` the VPWR li1 rail is
drawn full width, so the case does not arise there.

State: not built yet (``brief:template:dh1:li1-side``).
