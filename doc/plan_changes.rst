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
like the stated driver, and then runs nine steps on a logarithmic scale, as the VDDL
bisection does on a linear one. Both searches run on the cell's driven deck.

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

6 SCC Reading (section 3.2.1)
-----------------------------

6.1 The owner's answer
~~~~~~~~~~~~~~~~~~~~~~

The owner of the plan answered the designers' question on whether the paper's stated states bind
the reading of lsup_scc_1, in section 3.2.1 of the plan. The stated states and roles bind it as
items q1 to q5, and a reading qualifies by measurement of those items at its chosen point, never
by its place in a list. The study is extended to MP1 and MP2 in series (above the header,
between the header and MP5 or MP6, and between MP5 or MP6 and the diode) with every header gate,
and to MP1 and MP2 gated from LT and RT as well as from L and R. The 48 readings of the first
study keep their numbers, and benches/scc_readings.cdl now holds 192 readings written by
``make scc-readings``. Reading r41 is not the paper's circuit and leaves the library. It stays in
the datasheet as a variant with its figures. The answer is applied with the choices below, which
the plan leaves to the designers.

6.2 Judging the items
~~~~~~~~~~~~~~~~~~~~~

The items are judged on one probed run of the paper deck (the ideal source, VDDL = 0.4 V) at tt,
in its third period. The held states are read at the end of their half-periods, 5 ns before the
edge that ends them: at 2.495 us (A low) and 2.995 us (A high). The latch has not settled to its
DC operating point by then, and the plan fixes the end of the half-period, so no DC operating
point is used. In q1, L is low below VDDH/2 and R is high above it. A device's gate drive is Vsg
for a PMOS and Vgs for an NMOS, taken from the channel terminal that acts as source (the higher
one of a PMOS, the lower one of an NMOS). It is compared with the model's \|Vth\| at the same
instant. A device is on when its drive exceeds \|Vth\|, off when it does not, and in deep
subthreshold when its drive is at least 0.2 V under \|Vth\|. A device in series whose
terminals float is judged the same way, so MP1 between MP5 and the diode is off with A high
wherever MP5 is off, and such a reading shows it in its q1.

The current into L is the channel current (the model's Id) of every device with a channel
terminal on L, counted as flowing from the higher terminal to the lower one. It is integrated
from A's fall through VDDL/2 to L's rise through VDDH/2. MP7 carries L's charging current when
its charge is at least 90% of the sum of the charges that flow into L. Capacitive currents at
the terminals are left out, so a gate coupling does not count as charge that a device carries.
q3 is judged where R first falls through VDDH/2 after A falls. A reading in which L does not
rise, or R does not fall, does not keep q2 or q3. q4 is read from the netlist: MP7 and MP8
are diodes on L and R, MP5 is gated by R and MP6 by L, and the channel of each main pull-up
leads to its diode's source through series nodes only. HL and HR are the header's drains in
every reading, so q5 judges the drop of the header itself, and of MP1 or MP2 where they lie
above it.

6.3 Drawable points
~~~~~~~~~~~~~~~~~~~

The plan bounds the search by the PMOS channel area that fits the PMOS band. A point is instead
judged by the row budget below (src/safesize/drawable.py), which follows the template's bands and
the rule table. It is stricter than the channel area, because the single contact row between the
bands carries the pad of every gate and the poly bar of every multi-finger gate, so an NMOS gate
blocks the row under the PMOS band.

1. The finger count of a device is the fewest fingers that the height of its band allows (1.51 um
   for lvt NMOS, 1.635 um for standard NMOS, 0.92 um for hvt PMOS). A width is drawn as a whole
   count of fingers on the 0.005 um grid, and the search snaps every width to it.
2. A length under 0.18 um (the relaxed poly.1a) and a finger under 0.42 um (0.47 um for
   pfet_01v8_hvt) can not be drawn.
3. A device of n fingers has n + 1 contacted columns. A column is 0.33 um wide where the finger
   is 0.70 um or wider, with its two licons one above the other, and 0.70 um below that, with
   the two licons side by side along the channel.
4. The PMOS devices stand side by side, each on its own diffusion, 0.30 um apart. Each NMOS
   device takes the stretch of the contact row that its gates or its pad (0.76 um of nitride
   cut) need, with 0.30 um of nitride spacing at each side, and its sources and drains lie under
   the PMOS band. Half a diffusion spacing at each edge, one site for the A pin and one for the
   Y pin's site centre complete the row, which must fit 52 sites (23.92 um).

The budget does not share a diffusion between devices in series and does not place an NMOS pad
under a long PMOS gate, so it refuses some points that could be drawn (up to about 2.4 um too
wide, by the design review's long-header case). It counts no room for li1 and met1 wiring other
than the gaps, the edges and the two sites, and the layout of the next release shows whether that
is enough.

The search box keeps the kit's least lengths (0.15 um) as the lower bounds, so that the lengths
that can not be drawn are counted as refused rather than left out. The top of each range is
lowered to the largest size that can be drawn while every other size is at its least drawable
value (0.18 um, and one finger of the least width), so that the box still holds every drawable
point. MNO's length is fixed at 0.18 um.

6.4 Search
~~~~~~~~~~

``make scc-study`` runs a wide Latin-hypercube search of every reading at drawable points, a
narrow search around the best points of the readings whose netlist keeps q4 and around the points
that came closest to keeping q1 to q5, and then scipy's differential evolution on every reading
that keeps q1 to q5 at some point (at least four readings, the closest making up the count). The
search starts from drawable points and is constrained to them. Every point is first judged on
q1 to q5, and a point that keeps them then runs through the driver at tt, then at ss, and from the
ideal source at ss where the driver does not convert there. A point is graded in tiers: a run in
error, a point that breaks q1 to q5 (by the least margin of the items), one that keeps them but
does not convert at tt through the driver, one that converts at tt but not at ss (each by how
close it came), and one that converts at both (by its worst delay at ss). Points that keep q1 to
q5 and convert at both corners are ranked by their worst delay at ss to 5 ns, then by gate area.
Where none converts at ss through the driver, the fallback of section 3.2.1 takes the points that
keep q1 to q5 and convert at tt through the driver and at ss from the ideal source, by the same
grade. The best points of the four best readings then get the smallest-driver bisection at ss
and trials with each size multiplied and divided by 1.1.

7 Routed Block (section 9)
--------------------------

7.1 Technology LEF
~~~~~~~~~~~~~~~~~~

The technology LEF is written by src/safesize/techlef.py from tech/rules.csv. It holds li1,
met1, met2 and met3 with the relaxed widths, spacings and areas, and the cut layers mcon, via
and via2 with the relaxed cut size and spacing. The rule table gains the via2 and met3 rows for
it (via2.1a, via2.2, via2.4, via2.5, m3.1, m3.2, m3.4 and m3.6), and ``safesize check`` judges
them and the two-cut rule on via2. Vertical layers (li1, met2) have a pitch of one site
(0.46 um), met1 the cell's track (0.34 um) and met3 two tracks (0.68 um).

Each cut layer has two vias of two cuts, side by side (NAME_2H) and one above the other
(NAME_2V), marked DEFAULT, whose metal is the relaxed enclosure with the wider margin along the
layer's direction. The flow makes M1M2_2V and M2M3_2H the router's default vias, so that every
via the router draws between met1 and met3 has two cuts. OpenROAD's detailed router (26Q2)
places only single-cut vias on cell pins, and without one on mcon it finds no access point on
the li1 pins of tie_1, inv_1, buf_2 and both shifters (DRT-0073). mcon therefore also carries
one single-cut via (L1M1_1) without DEFAULT, the only single-cut via in the LEF and the one
place where the router is given a via of one cut. The router's own check (``drt::check_drc``)
stops without a single-cut via on via and via2 (DRT-0234) and is given the same two-cut default
vias. tests/test_block.py shows both: the flow on the LEF without L1M1_1 stops at DRT-0073, and
the check without the default vias at DRT-0234.

After routing, ``python -m safesize.block double`` replaces every single-cut via that is left
(the L1M1_1 pin vias) by a two-cut via, centred on it or moved by half a cut pitch either way,
upright or sideways, and keeps the first form with which the router's check of the whole block
stays clean. A via with no clean form keeps its single cut and is named in the output of
``make block``, and the checker on the block then reports it (section 7.5).

7.2 Floorplan and placement
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block (block/safesize_block.v) has five rows of 122 sites. tap_1 is placed at sites 0, 60
and 120 of every row, so that each row has two spans of 58 free sites. The three rows at the
south edge, which faces the 0.4 V domain, hold the shifters, one in each span and centred in it.
The two rows above hold inv_1, buf_2 and tie_1, which global and detailed placement put there
while a placement blockage covers the shifter rows. fill_1 closes every row. The core starts
one row height above the die edge, on the site grid, and leaves margins for the supply straps
and the pins. ``python -m safesize.block taps`` judges the placed block: taps in every row, in
the same columns in every row, and every point of every other cell within 15 um of a tap's
centre in its row. The flow runs it on the placed block before routing and stops on a fault.

``signoff run --early`` judges a placed block only through a block-kind configuration with the
block's SDC, which the project writes when every row cell has Liberty (release 4). Until then
this check judges the placed block's taps (pending row block:early).

7.3 Supplies and pins
~~~~~~~~~~~~~~~~~~~~~

VPWR rails are carried out of the core to a met2 strap 1 um wide west of it, and VGND rails to
one east of it, each rail joined to its strap by a two-cut via. VDDL runs on a met3 stripe
0.48 um wide over the met2 track of each shifter row, joined to each shifter's track by via2
pairs every 4.6 um, and a met3 strap west of the core joins the stripes to the VDDL pin on the
west edge. The VPWR and VGND pins lie on their straps at the north edge. Inputs are met2 pins
on the south edge and outputs met2 pins on the north edge, placed by OpenROAD's pin placer,
which keeps 1 um clear of each strap on the north edge.

7.4 Views
~~~~~~~~~

OpenROAD links the netlist to the LEF views alone and warns that no cell has Liberty. No step
of the flow needs it: placement is not timing-driven, and no buffer is inserted or removed.

The block reads the committed views in lef/, as signoff does. After a change to the rule table
or a cell, ``make views`` comes first, and until then signoff's rebuilt check fails, and so
does ``make block-check`` where the new rule is not kept.

7.5 Checker findings on the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make block-check`` runs ``safesize check`` on the block GDS whole. Each finding must stand in
signoff/pending as a row keyed block:check:RULE@X,Y (the rule and the lower left corner of the
finding in um, as the report gives them) whose reason quotes the checker's words, and each such
row must still have its finding, or the target fails (``python -m safesize.block findings``).
An input that the checker can not read fails it outright. The planted fault block_single_cut
keeps every pin via single, and ``make block-check`` must fail on it and name mcon.cuts.
