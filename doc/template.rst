Double-height template
======================

Every pivot-rail cell is two kit rows tall, so that it shares rows with the sg13g2_stdcell
cells and abuts them. The lower row is drawn as placed and the upper row is its mirror about the
VDD rail, which gives the rail order VSS, VDD, VSS. That order is symmetric, so a cell may be
placed in either orientation on our site ``pvr_site_dh``.

The picture shows an empty four-site cell: the two VSS rails with their p+ taps, the VDD rail
with its n+ tap, the NWell that covers both PMOS regions and the pSD over the PMOS regions and
under the VSS rails. It is made by ``pivotrail template`` from the GDS that the same command
writes.

.. image:: template.png
   :width: 40%

Dimensions
----------

All edges are measured from the cell origin. Where a layer runs past the cell side, the overhang
is the same as in the kit's cells, so a neighbour's layer merges with ours.

=========================  =====================================================  ==========================
Item                       Value (um)                                             Kit cell at the same place
=========================  =====================================================  ==========================
Site                       0.48 wide, 7.56 tall (CLASS CORE)                      CoreSite, 0.48 by 3.78
Metal1 rails               0.44 wide, centred on y = 0, 3.78 and 7.56             same
Taps (Activ)               0.30 tall on each rail, contacts every 0.48            same
NWell                      y = 1.75 to 5.81, 0.24 past each side                  1.75 to 4.17 per row
pSD                        y = -0.18 to 0.18, 1.76 to 3.60, 3.96 to 5.80,         -0.18 to 0.18 and
                           7.38 to 7.74, 0.07 past each side                      1.76 to 3.60 per row
NMOS region                y = 0.48 to 1.44 and 6.12 to 7.08
PMOS region                y = 2.06 to 3.30 and 4.26 to 5.50
Metal1 pin tracks          y = 0.42 k (18 per cell)
Metal2 pin tracks          x = 0.48 k
Boundary                   prBoundary (189/4) over exactly the cell
=========================  =====================================================  ==========================

The device regions are tighter than the wells alone would allow. An NFET gate must keep 0.30 um
from the pSD of the substrate tap (pSD.j), and a PFET gate must lie 0.30 um inside its pSD
(pSD.i), so NMOS diffusion stops at 0.48 um from a VSS rail and PMOS diffusion 0.30 um below
the pSD edge at 3.60 um.

Stacks and wiring
-----------------

Transistors are drawn by our own stack generator. A stack is one Activ strip crossed by GatPoly
fingers on a 0.26 um column grid, with a contact column on every diffusion node between them.
Each band keeps its channel-side Activ edge fixed and a device grows towards its rail, so a
change of size does not move the wiring. Fingers of different widths that share a node are one
column further apart, because the kit wants 0.23 um of diffusion beyond a gate before the strip
narrows (Act.c). The wiring between stacks is found by a small maze router on the same column
grid in Metal1, Metal2 and GatPoly, which checks every step against the kit's spacing.

Pins are Metal1 bars on a Metal1 track, each covering at least two Metal2 tracks, and their
labels sit on the Metal1 pin and text layers in the top cell. ``pivotrail access`` counts the
access points of each pin from the GDS.

Power straps
------------

A block's PDN drops a via stack from each strap down to every Metal1 rail that the strap
crosses, and the stack has a Metal2 pad on the rail. The kit's cells keep Metal2 off their rails,
but ours run Metal2 across the middle VDD rail to join the two rows of devices, and near the
VSS rails too. ORFS draws the PDN before any cell is placed, so a stack can stand at any x, and
no keep-out band inside the cell could avoid it.

We therefore keep cells out from under the stacks. ``block/common/strap_blockages.tcl`` runs
after the PDN (ORFS variable ``POST_PDN_TCL``), reads every via of the supply nets that has a
Metal2 shape, grows that shape by the Metal2 space (0.21 um) and rounds it out to whole sites,
and puts a placement blockage there. Global and detailed placement and the filler step all
respect the blockages. Kit cells are kept out as well, which costs 2.88 um of row for each
2.2 um TopMetal1 strap in the central block.

The cases we ran on the central block (``make block``, then the routed check of
``signoff run signoff/central.toml``):

====================================================  =================================================
Case                                                  Result
====================================================  =================================================
Metal4/Metal5 ring only, no strap over the rows       clean, but it shows nothing about straps
TopMetal1 strap pair across the core, no blockages    ``pvr_phase3_1`` placed under the VSS strap: M2.a
                                                      (2) and M2.b (1), and VDD merged with DISCHARGE
                                                      in LVS
Same straps, ring 0.5 um from the core, blockages     M5.b (2) between the ring and the stacks' Metal5
                                                      pads on the outer followpins
Same straps, ring 1.0 um from the core, blockages     clean (66 stacks blocked, no cell under a strap)
====================================================  =================================================

The other way out, a strap column cell placed under every strap, would keep the same area free
but adds a cell to draw, sign off and place, so we did not build it.
