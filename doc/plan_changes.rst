..
   ----------------------------------------------------------------------------
   plan_changes.rst   changes made to the safesize architecture
   ----------------------------------------------------------------------------

Changes to the Plan
===================

This document lists the changes made to the plan ("safesize architecture") since it was
written. Each change names the section that it amends. Where this document and the plan
disagree, this document holds. The reasons are given in the design review
(doc/design_review.rst), by finding.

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
NMOS band              diffusion from y = 0.275 um to 1.91 um, from 0.40 um for lvt devices
PMOS band              diffusion from y = 2.76 um to 3.805 um, up to 3.68 um for hvt devices
li1 rails              0.23 um high, centred on each cell edge under the met1 rail, with one
                       mcon at every site centre
Gate length            0.18 um at least (relaxed poly.1a), 0.35 um for pfet_01v8_lvt
tap_1                  two sites wide, so that each rail keeps two mcons
=====================  ===================================================================

The band between the NMOS and PMOS diffusions is 0.85 um. It holds one row of poly
contacts, keeps lvt pull-downs 0.80 um from hvt pull-ups (lvtn.9 with both enclosures), and
lets a poly pad sit under a PMOS gate of another net.

1.2 Implants at the cell edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Template implants reach every cell edge, so that neighbours merge. Where tap_1 swaps an
implant, the template implant is kept along the top and bottom edges at the relaxed implant
width (0.40 um), so that no row above or below meets a swapped patch at a corner. The p+ tap's
psdm patch runs from y = 0.40 um to 2.16 um, a full spacing under the row's psdm, and the n+
tap's nsdm runs from the implant line, where it joins the row's nsdm, to 3.68 um. A patch
therefore never meets an implant of its own kind corner to corner, beside, above or below.

Threshold implants (lvtn, hvtp) are never carried to an edge. They keep half their relaxed
spacing (0.20 um) from the top and bottom edges, because two carried implants in rows that
share a rail meet at any horizontal offset and leave necks and gaps under the spacing. An lvt
device therefore starts 0.40 um above the bottom edge, and an hvt device ends 0.40 um below the
top edge. The MOS generator refuses a device that breaks this.

1.3 Devices in the PMOS band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only hvt and standard PMOS are drawn in the PMOS band. pfet_01v8_lvt is drawn only in a VDDL
island, so that no lvt gate faces an hvt gate across a shared VPWR edge.

1.4 Single-site cells
~~~~~~~~~~~~~~~~~~~~~

A cell one site wide has room for one mcon on each rail. Such a cell (fill_1) draws its met1
rails without li1 rails or mcons, so that it makes no connection with a single cut. It keeps
the template n-well and implants, so that it never leaves a hole in them between two cells.

1.5 Tap pitch
~~~~~~~~~~~~~

The row's tap_1 cells are placed 60 sites (27.60 um) apart, the largest whole number of sites
within 28 um.

2 DCVS Shifter (section 3.1)
----------------------------

2.1 VDDL island under a VDDH well bridge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VDDH n-well runs on along the top edge over the input end as a bridge 0.90 um high (the
relaxed nwell.1), from y = 3.18 um to the top edge. The first site at the input edge keeps the
template n-well from the n-well line up, so that a PMOS of the neighbour at that edge stays
enclosed, and so that the well between two DCVS cells whose input ends face across a one-site
cell is three sites wide. The row's n-well is therefore never cut by a DCVS, and the wells of
neighbours above, below and beside it merge as they do for any cell.

The VDDL island lies below the bridge, at least the relaxed nwell.2a (1.30 um) from it, from
the latch well and from the first site's well (corner to corner, which puts the island at
x = 1.57 um or more). It also keeps half that spacing (0.65 um) from the bottom edge, so that
the islands of two DCVS cells that share a VGND rail are at least 1.30 um apart. The island is
1.23 um high at most, so a PMOS finger in it is 0.83 um wide at most, and a wider input PMOS
takes more fingers out of the 52-site budget. The island holds the input PMOS and its VDDL tie,
and the input NMOS lies between the island and the input edge.

2.2 Taps
~~~~~~~~

With the bridge, the latch well is the row's well, and it is tied by the row's tap_1 cells
like the well of any other cell. The only tie inside a DCVS is the VDDL tie of the island.
The plan's earlier change that put VPWR ties into the latch well, and the rule that a tap_1
abuts the island end of every DCVS, are withdrawn.

2.3 Conversion at 0.4 V
~~~~~~~~~~~~~~~~~~~~~~~

The owner of the locked specification answered the designers' question on the DCVS rows in
section 3.1 of the plan. That answer replaces the earlier text of this change, which withdrew
the plan's exit for a DCVS that can not convert and asked for the owner's decision on forms
outside the row template. The answer is applied as follows.

The rows dcvs1_out_low and dcvs1_out_high bind at tt and ss with VDDL = 0.4 V on the driven deck
with the stated driver, and they are never eased. The stated driver is the same for every
shifter, and no cell is given a stronger one to pass.

The DCVS form study (release 2) maps the lowest working VDDL at tt and ss, with the stated
driver, against cell area for the classic form and for the form with a buffered input. It finds
why the buffered form failed in every point tried, and states whether any classic DCVS meets
both rows at ss.

A form that meets both rows is drawn, even if it needs more than one row height. A multi-height
cell keeps the site, the rails, the n-well line of each row and VDDL on the met2 track of each
row. It is no wider than the span that the block's taps leave free in every row that it covers
(58 sites with tap_1 every 60 sites), and it has its own design review before it is drawn.

If no form meets both rows, lsup_dcvs_1 keeps the form with the lowest working VDDL at ss that
fits one row height and 52 sites. Its two rows then stay in signoff/pending with the study's
table as their reason, and the datasheet states that the classic DCVS does not meet the
specification at ss. No release is cut while those rows stand. The owner may later record the
study's attempts under the out_of_reach key of the locked rows, which leaves the limits and the
pending rows as they are.

A DCVS that does not convert at a corner fails more than its level rows. Its logic items, its
arcs and Liberty at that corner and its driver_min_um at that corner are each a row of
signoff/pending, with the study as their reason, so that the verdict stays OPEN and not FAIL.

3 Benches (section 6)
---------------------

3.1 Specification figures from the driven deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows for scc1, dcvs1 and scc1_vmin define their levels through a VDDL inverter.
These figures are therefore taken from the driven deck, in which the stated lvt driver
(nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um, L = 0.35 um) drives A. The ideal-source deck is kept
only for comparison with the paper, and its figures carry their own names.

3.2 Power in the driven deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the driven deck the driver has a VDDL source of its own, at the same voltage as the cell's
VDDL in every run, the bisection of vddl_min_v included. The source is separate only to split
the current. power_total_nw is the mean power of VDDH, the cell's VDDL and the driver's VDDL,
and the energy into A is not added again.

3.3 driver_min_um
~~~~~~~~~~~~~~~~~

The bisection for driver_min_um first simulates both ends, a driver NMOS of 0.42 um (which
must fail) and of 64 um (which must pass), with the PMOS twice as wide and both 0.35 um long
like the stated driver, and then runs eight steps on a logarithmic scale.

3.4 Re-simulation of the picked point (section 7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench uses the driven deck's driver, sources, load inverter and netlist kind, and
differs from it only in run length. The picked point is simulated again on the driven deck,
so that the 5% comparison is made between two runs of one circuit.

4 Sizing Loop (section 7)
-------------------------

The search vector holds the pull-down lengths as well as the widths, because an lvt NMOS at a
gate voltage of 0.4 V conducts more at L = 0.35 um than at 0.18 um. A single pfet_01v8_hvt is
never longer than 6.5 um below a width of 0.55 um, because ngspice 45 with its model parameter
check (no ng_nomodcheck) stops on its ss model with "Pclm is not positive" at W = 0.42 um and
L of 7 um or more. Every bound is simulated at tt and ss before the loop starts.

5 Liberty (section 8)
---------------------

Shifter arcs are characterised through a driver between the slew source and A. The tables are
indexed by the transition at A and timed from A, and the drivers are chosen so that their
output transitions span the index. The smallest driver NMOS width with which the cell meets
both levels at ss (driver_min_um) is published in the datasheet, and A carries a
max_transition equal to the transition that such a driver gives at ss, so that timing
analysis flags a weaker driver. Each corner's library carries its own value, and the top of
the transition index does not exceed it. Power and capacitance count only the cell's own pins,
never the driver's. The routed block's SDC gives every shifter input a driving cell or input
transition that keeps to it.
