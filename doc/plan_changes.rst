..
   ----------------------------------------------------------------------------
   plan_changes.rst   changes made to the safesize architecture
   ----------------------------------------------------------------------------

Changes to the Plan
===================

This document lists the changes made to the plan ("safesize architecture") since it was
written. Each change names the section that it amends. Where this document and the plan
disagree, this document holds.

1 Row Template (section 2)
--------------------------

1.1 Template values
~~~~~~~~~~~~~~~~~~~

The template values left open by the plan are set as follows.

=====================  ===================================================================
Item                   Value
=====================  ===================================================================
n-well line            y = 2.56 um, from the line to the top edge, ending at the cell edges
Implant line           y = 2.56 um, nsdm below and psdm above, across the whole cell
Contact row            poly licons from y = 2.13 um to 2.30 um, between the two diffusions
NMOS band              diffusion from y = 0.275 um to 1.91 um
PMOS band              diffusion from y = 2.76 um to 3.805 um
li1 rails              0.23 um high under each met1 rail, with one mcon at every site centre
Gate length            0.18 um at least (relaxed poly.1a), 0.35 um for pfet_01v8_lvt
tap_1                  two sites wide, so that each rail keeps two mcons
=====================  ===================================================================

The band between the NMOS and PMOS diffusions is 0.85 um. It holds one row of poly
contacts, keeps lvt pull-downs 0.80 um from hvt pull-ups (lvtn.9 with both enclosures), and
lets a poly pad sit under a PMOS gate of another net.

1.2 Implants at the cell edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Template implants reach every cell edge, so that neighbours merge. An implant that is swapped
locally (the taps of tap_1, the VPWR ties of the DCVS) keeps half the relaxed implant spacing
(0.20 um) from the top and bottom edges, so that swapped implants in the rows above and below
never touch corner to corner. Threshold implants (lvtn, hvtp) that come within 0.20 um of the
top or bottom edge are carried to that edge instead, so that they merge with the next row's.

2 DCVS Shifter (section 3.1)
----------------------------

2.1 VDDL island
~~~~~~~~~~~~~~~

The n-well of the row above or below reaches the shared edge, so the VDDL island keeps the
relaxed nwell.2a spacing (1.30 um) from the top edge as well as from the input edge and from
the latch well. The island therefore lies at mid-height at the input end, from y = 1.68 um
to 2.78 um, and holds the input PMOS and the VDDL tie side by side. The input NMOS lies below
the island, and the A gate contact lies between the island and the input edge.

2.2 Ties in the latch well
~~~~~~~~~~~~~~~~~~~~~~~~~~

The island cuts the row's n-well, so the latch well of a DCVS is served only from its far
edge. The latch well therefore carries two VPWR n-taps of its own, one at each end of the
pull-up row, so that every PMOS of the cell lies within 15 um of a tap in its own well. This
is a second documented exception to the rule that taps live in tap_1.

2.3 Tap at the island end
~~~~~~~~~~~~~~~~~~~~~~~~~

In a routed block, a tap_1 is placed against the island end of every DCVS, so that the well
of the cell to that side is tied within 15 um without help from the DCVS.

2.4 Conversion at 0.4 V
~~~~~~~~~~~~~~~~~~~~~~~

The rows dcvs1_out_low and dcvs1_out_high bind at tt and ss with VDDL = 0.4 V. A DCVS that
does not meet them is not released. The plan's exit that drew a DCVS at the width limit and
recorded its shortfall is withdrawn. Until a form that meets both rows at ss is chosen, both
rows stay in signoff/pending, and the form (a wider cell with its own taps, a double-height
cell, or another topology) is chosen by simulation before the cell's layout is redrawn.

3 Benches (section 6)
---------------------

3.1 Specification figures from the driven deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows for scc1, dcvs1 and scc1_vmin define their levels through a VDDL inverter.
These figures are therefore taken from the driven deck, in which the stated lvt driver
(nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um, L = 0.35 um) drives A. The ideal-source deck is kept
only for comparison with the paper, and its figures carry their own names.

3.2 Re-simulation of the picked point (section 7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The picked point of the sizing loop is simulated again on the driven deck with the same
driver, so that the 5% comparison is made between two runs of one circuit.

4 Liberty (section 8)
---------------------

Shifter arcs are characterised with the stated driver between the slew source and A, so that
the table's delays include the driver's share of node R's discharge. The smallest driver
NMOS width with which the cell meets both levels at ss (driver_min_um) is published in the
datasheet and in the Liberty file as a connection condition on A. The routed block's input
drivers are checked against it.
