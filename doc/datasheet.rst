..
   ----------------------------------------------------------------------------
   datasheet.rst   safesize cell library datasheet
   ----------------------------------------------------------------------------

safesize Level Shifter Library
==============================

1 Overview
----------

safesize is a SKY130 standard-cell library of low-to-high level shifters that take a signal
from a 0.4 V domain (VDDL) to the 1.8 V core supply (VPWR), with the support cells that a block
needs around them. Every cell is drawn by the project's own generators on one row template,
with relaxed rules and two cuts on every connection between conducting layers. This release
contains the six cells below.

=============  ==========================  ===================  =======  =========  ==========
Cell           Function                    Supplies             Sites    Width um   Area um2
=============  ==========================  ===================  =======  =========  ==========
tap_1          n-well and substrate ties   VPWR, VGND           2        0.92       3.754
fill_1         none                        VPWR, VGND           1        0.46       1.877
tie_1          HI = 1, LO = 0              VPWR, VGND           4        1.84       7.507
inv_1          Y = !A                      VPWR, VGND           4        1.84       7.507
buf_2          X = A                       VPWR, VGND           7        3.22       13.138
lsup_dcvs_1    Y = !A, A on VDDL           VDDL, VPWR, VGND     52       23.92      97.594
=============  ==========================  ===================  =======  =========  ==========

The widths and areas are those that ``make`` prints, taken from the drawn outline. Area is the
LEF width times the LEF height. The first-cut lsup_dcvs_1 does not convert VDDL = 0.4 V at tt
or at ss, so it does not meet the specification (section 11.4). The project's checker judges
the relaxed rules and the two cuts on every cell and every abutted pair (section 13). The SCC
level shifter lsup_scc_1 exists as a schematic only, chosen by the topology study of section 15.
On its schematic it meets scc1_out_low and scc1_out_high at tt and ss through the stated driver,
and its layout comes with the next release. Section 14 describes the benches on which the
shifters are judged.

2 Row Template
--------------

2.1 Site and rails
~~~~~~~~~~~~~~~~~~

Every cell is a whole number of sites of the library's own site, safesize_site. The template
values are listed below.

=======================  ================================================================
Item                     Value
=======================  ================================================================
Site                     0.46 um x 4.08 um, CLASS CORE, SYMMETRY Y
Power rails              met1, 0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges
Rail contacts            li1 rail 0.23 um high under each met1 rail, one mcon at every site centre
Signal pins              li1, on site centres (x = 0.23 um + n x 0.46 um)
Low supply               VDDL on met2, y = 1.80 um to 2.28 um, across the whole shifter
n-well line              y = 2.56 um
Implant line             y = 2.56 um, nsdm below and psdm above
NMOS band                diffusion from y = 0.275 um to 1.91 um, from 0.40 um for lvt devices
Contact row              poly licons from y = 2.13 um to 2.30 um (lsup_dcvs_1)
PMOS band                diffusion from y = 2.76 um to 3.805 um, up to 3.68 um for hvt devices
Tap pitch                tap_1 every 60 sites (27.60 um)
Widest cell              52 sites (23.92 um)
=======================  ================================================================

The n-well line is placed above mid-height, because a shifter needs wide pull-downs and weak
pull-ups. It gives the NMOS band 1.6 times the height of the PMOS band. The VDDL track lies at
mid-height, so it lands at the same place in flipped and unflipped rows.

2.2 Band between the diffusions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS and PMOS diffusions are 0.85 um apart. That band holds one row of poly contacts, two
licons side by side on each pad. It keeps lvt pull-downs 0.80 um from hvt pull-ups, which is the
relaxed lvtn.9 with both threshold-implant enclosures, and it lets a poly pad sit under a PMOS
gate of another net at the relaxed poly spacing.

The small logic cells (tie_1, inv_1 and buf_2) place their gate pads between the bands in
another way. A pad of two licons side by side in the contact row would leave no room for a drain
to cross the band beside it in li1. These cells therefore use a pad of two stacked licons from
y = 1.89 um to 2.43 um, whose top licon keeps the relaxed licon.9 (0.13 um) from the psdm at the
implant line, and they lower the NMOS diffusion to y = 0.85 um to 1.59 um to keep its li1 clear
of the pad.

2.3 Edges
~~~~~~~~~

Every shape that stops at a cell edge keeps half its relaxed spacing from that edge, so that
two cells abut at the full spacing in every flip. The rails, the li1 rails, the VDDL track, the
n-well and the template implants cross the edges and merge with the neighbours'.
Rail mcons lie on site centres, where the mirrored row's mcons coincide with them. Where tap_1
swaps an implant, the template implant stays along its top and bottom edges 0.40 um high, so
that no swapped patch meets an implant of its own kind at a corner of a neighbour above or
below. Threshold implants (lvtn, hvtp) keep 0.20 um from the top and bottom edges, so an lvt
device starts 0.40 um above the bottom edge and an hvt device ends 0.40 um below the top edge.

2.4 Wires and pins
~~~~~~~~~~~~~~~~~~

Every wire that joins two parts of a cell (a strap to a rail, a bus, a track, a poly line between
gates) is drawn through one of the cross-sections of the project's gdsfactory PDK, so that its
width comes from one place. The cross-sections are listed below. Contact pads, cut landings,
device columns and gate extensions take their sizes from the contact and device rules instead.

============  =======  =========  ==============================================
Section       Layer    Width um   Source of the width
============  =======  =========  ==============================================
poly          poly     0.18       relaxed poly.1a
li1           li1      0.20       relaxed li.1
met1          met1     0.17       relaxed m1.1
met2          met2     0.17       relaxed m2.1
rail          met1     0.48       template rail width
vddl          met2     0.48       template VDDL track width
============  =======  =========  ==============================================

A wire is flush at its two ends, and its segments run on half a width past each corner. A bus
on which a riser lands at the end is drawn with square ends instead. Every signal pin is li1
centred on a site centre, and the generators refuse a cell whose pin is centred anywhere else.

2.5 Width limit
~~~~~~~~~~~~~~~

The kit's latch-up rule allows at most 15 um from any diffusion to a tap. With tap_1 cells
placed 28 um apart, a cell of up to 52 sites lies between two taps. The generators refuse a
wider cell.

3 Relaxed Rules
---------------

The rule table, tech/rules.csv, holds the kit minimum beside the relaxed value for every rule
that the generators use. Layout code reads only the relaxed column. Every relaxed value lies on
the 0.005 um grid and is never below the kit minimum, and the loader refuses a table that
breaks either condition. The table is reproduced below from the file itself.

.. csv-table:: Relaxed rules
   :file: ../tech/rules.csv
   :header-rows: 1
   :widths: 10, 14, 12, 9, 9, 46

Every connection between two conducting layers has at least two cuts: diffusion and taps to
li1, poly to li1, li1 to met1 and met1 to met2. A device of the least width (0.42 um) places its
two source or drain contacts side by side along the channel, and a device of 0.70 um or more
stacks them across it.

4 Devices
---------

4.1 Shifter roles
~~~~~~~~~~~~~~~~~

The shifters draw the kit's devices listed below. The comparison of lvt, standard and hvt devices
for each role of the shifters at tt and ss, which the plan requires as the justification of this
choice, has not been run yet and stands in signoff/pending.

===============  ===================  ================================================================
Role             Device               Reason
===============  ===================  ================================================================
Pull-down        nfet_01v8_lvt        conducts at a gate voltage of 0.4 V to 0.5 V
Pull-up          pfet_01v8_hvt        weak against the pull-downs, low leakage on VDDH
Input inverter   nfet_01v8_lvt and    switches on VDDL; with an hvt PMOS the DCVS failed at 0.6 V
on VDDL          pfet_01v8_lvt        during planning
Output           nfet_01v8 and        VDDH logic levels, low leakage
inverter         pfet_01v8_hvt
===============  ===================  ================================================================

pfet_01v8_lvt is drawn only inside a VDDL island, so that no lvt gate faces an hvt gate across a
shared VPWR edge. Every gate is at least 0.18 um long (0.35 um for pfet_01v8_lvt).

4.2 Support cell roles
~~~~~~~~~~~~~~~~~~~~~~

The support cells use nfet_01v8 for every pull-down and pfet_01v8_hvt for every pull-up, the pair
with the least leakage that the row allows. The choice rests on the comparison below, made by
``make device-choice`` at 27 C and VPWR = 1.8 V. It runs benches/support_devices.sp at tt and at
ss on candidate inverters of the drawn sizes (pfet_01v8_lvt at 0.35 um, as a comparison point
only). The threshold is the input at which the output equals the input on a DC transfer.
Leakage is the supply current with A low and with A high. Delays are from 50% to 50% with a
fanout of four, with the input edge made by a stage of the same candidate.

=============  =============  ===============  =================  =================  =============  =============
NMOS           PMOS           Threshold V      Leakage A low pA   Leakage A high pA  Rise ps        Fall ps
=============  =============  ===============  =================  =================  =============  =============
nfet_01v8      pfet_01v8_hvt  0.763 / 0.759    0.0495 / 0.0176    0.520 / 0.395      130.2 / 153.4  86.7 / 103.2
nfet_01v8      pfet_01v8      0.809 / 0.810    0.0495 / 0.0176    4.06 / 0.756       69.4 / 80.6    67.1 / 79.0
nfet_01v8      pfet_01v8_lvt  0.903 / 0.901    0.0495 / 0.0176    3282 / 137.7       72.1 / 86.2    79.7 / 92.1
nfet_01v8_lvt  pfet_01v8_hvt  0.713 / 0.724    1.024 / 0.209      0.520 / 0.395      94.9 / 112.8   41.1 / 51.4
nfet_01v8_lvt  pfet_01v8      0.753 / 0.768    1.024 / 0.209      4.06 / 0.756       41.7 / 49.5    27.6 / 34.4
nfet_01v8_lvt  pfet_01v8_lvt  0.833 / 0.846    1.024 / 0.209      3282 / 137.7       47.6 / 57.7    37.6 / 45.1
=============  =============  ===============  =================  =================  =============  =============

Each entry gives the tt figure before the ss figure. nfet_01v8 leaks 21 times less than
nfet_01v8_lvt at tt and 12 times less at ss, and pfet_01v8_hvt leaks 7.8 times less than
pfet_01v8 at tt and 1.9 times less at ss. The price of the hvt pull-up is a rise delay about
twice that of pfet_01v8 and a threshold 46 mV lower at tt and 51 mV lower at ss. Where speed
matters more than a few pA a cell, pfet_01v8 is the device to reconsider.

buf_2 uses the inverter's devices in both stages, and its two output fingers keep each hvt
finger at the 0.92 um that the PMOS band holds. With a fanout of four on its output it rises in
185.8 ps and falls in 147.7 ps at tt, and in 220.7 ps and 175.2 ps at ss. For tie_1 the run does
not separate the candidates: with each of three pairs HI is 1.8 V, LO is 0 V and the supply
current is below 1e-16 A at tt and ss, because neither output has a DC path to the other rail.
tie_1 therefore keeps the inverters' devices.

Each kind of figure is compared once, at tt for the chosen devices, with a second simulation by
tests/test_device_bench.py, which runs in ``make test``. The threshold is compared with an
operating point at that input (within 10 mV), leakage with the off transistor alone at the same
voltages (within 1%), the inv_1 and buf_2 delays with 50% crossings read from a waveform that a
second deck saves (within 2%, rise and fall apart), and the tie levels with a power-up transient
(within 1 mV). The bench sets gmin to 1e-18 S, because the default of 1e-12 S adds about 1.8 pA
through the junctions, more than the NMOS leakage.

The comparison was not run at ff or other corners, temperatures or supplies, with mismatch, or on
extracted netlists, and ss leaks less than tt, so the worst leakage is not among these figures.
Only the drawn widths were compared. The diffusion areas are estimated from the generator's
contact columns.

5 Area against the Kit
----------------------

The table below sets each cell beside the kit's hd cell of the same function and drive. It is
the table that ``make`` prints, and the kit's areas come from the SIZE lines of the kit's own
LEF (sky130_fd_sc_hd.lef under libs.ref). The kit's shifter does not invert and holds its own
taps, so it is the nearest kit cell to lsup_dcvs_1 rather than an equal.

=============  ==================================================  ===========  ===========  =======
Cell           Kit cell                                            Area um2     Kit um2      Ratio
=============  ==================================================  ===========  ===========  =======
tap_1          sky130_fd_sc_hd__tapvpwrvgnd_1                      3.754        1.251        3.00
fill_1         sky130_fd_sc_hd__fill_1                             1.877        1.251        1.50
tie_1          sky130_fd_sc_hd__conb_1                             7.507        3.754        2.00
inv_1          sky130_fd_sc_hd__inv_1                              7.507        3.754        2.00
buf_2          sky130_fd_sc_hd__buf_2                              13.138       5.005        2.62
lsup_dcvs_1    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1   97.594       35.034       2.79
=============  ==================================================  ===========  ===========  =======

The template is 4.08 um tall against the kit's 2.72 um, which alone costs a factor of 1.5, as
fill_1 shows. The rest comes from the relaxed rules and the second cut on every connection. A
device of the least width sets its two contacts side by side, which lengthens its diffusion, and
the gate pads between the bands take a site of their own in tie_1, inv_1 and buf_2. tap_1 is two
sites wide so that each rail keeps two mcons.

6 tap_1
-------

tap_1 ties the n-well to VPWR and the substrate to VGND. It is two sites wide, so that each
rail has two mcons. A p+ tap in the substrate band and an n+ tap in the n-well, each with two
stacked licons, are strapped in li1 to their rails. The p+ tap lies in a psdm patch from
y = 0.40 um to 2.16 um, and the n+ tap in an nsdm patch from the implant line to 3.68 um. tap_1
takes 3.754 um2 against 1.251 um2 for the kit's tapvpwrvgnd_1.

The LEF class of tap_1 is CORE WELLTAP. Its ports are listed below.

======  =========  ======  ==========================
Port    Direction  Layer   Use
======  =========  ======  ==========================
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
======  =========  ======  ==========================

7 fill_1
--------

fill_1 closes the gaps of a row. It is one site wide and holds no device. One site has room for
one mcon on each rail only, so fill_1 draws its met1 rails without li1 rails or mcons and makes no
connection with a single cut. It keeps the template n-well and implants, so that it never leaves
a hole in them between two cells. Its LEF class is CORE SPACER, and its area is 1.877 um2 against
1.251 um2 for the kit's fill_1.

The ports of fill_1 are listed below.

======  =========  ======  ==========================
Port    Direction  Layer   Use
======  =========  ======  ==========================
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
======  =========  ======  ==========================

8 tie_1
-------

8.1 Function
~~~~~~~~~~~~

tie_1 gives a constant high (HI) and a constant low (LO) to the nets of a block that must not
switch, so that no gate of the block is tied straight to a rail. Each output is driven through a
transistor whose gate is the other output. The PMOS MP pulls HI to VPWR while LO holds its gate
low, and the NMOS MN pulls LO to VGND while HI holds its gate high. HI has a channel only to
VPWR and LO only to VGND, so the pair has one stable state. signoff's logic check passes on the
extracted cell at tt and ss (``make test``).

The ports are listed below in the order of the schematic's subcircuit line.

======  =========  ======  ============================================
Port    Direction  Layer   Use
======  =========  ======  ============================================
HI      output     li1     constant 1, the drain of MP
LO      output     li1     constant 0, the pad of the MP gate
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
======  =========  ======  ============================================

8.2 Devices and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~

The devices of tie_1 are listed below.

======  ===============  =========  =========  ========  ===========================
Device  Model            W um       L um       Fingers   Nets (drain, gate, source)
======  ===============  =========  =========  ========  ===========================
MP      pfet_01v8_hvt    0.92       0.18       1         HI, LO, VPWR
MN      nfet_01v8        0.74       0.18       1         LO, HI, VGND
======  ===============  =========  =========  ========  ===========================

MN lies under MP with their gates in line but not joined. The LO pad of the MP gate is a stacked
pad at x = 0.69 um, fed by the MP gate from above and by the LO drain's li1 from below. The HI
pad of the MN gate is a pad of two licons side by side at y = 1.405 um, into which the HI drain
drops at x = 1.15 um. The NMOS diffusion therefore lies lower than in inv_1, from y = 0.34 um to
1.08 um. One npc shape covers both pads, because their npc would otherwise face corner to corner
nearer than npc.2. tie_1 takes 7.507 um2 against 3.754 um2 for the kit's conb_1, which ties its
outputs through poly resistors.

9 inv_1
-------

9.1 Function
~~~~~~~~~~~~

inv_1 is the library's reference inverter, Y = !A, on VPWR. The ports are listed below in the
order of the schematic's subcircuit line.

======  =========  ======  ============================================
Port    Direction  Layer   Use
======  =========  ======  ============================================
A       input      li1     gate pad at x = 0.69 um
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
Y       output     li1     NMOS drain column at x = 1.15 um
======  =========  ======  ============================================

9.2 Devices and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~

The devices of inv_1 are listed below.

======  ===============  =========  =========  ========  ===========================
Device  Model            W um       L um       Fingers   Nets (drain, gate, source)
======  ===============  =========  =========  ========  ===========================
MN      nfet_01v8        0.74       0.18       1         Y, A, VGND
MP      pfet_01v8_hvt    0.92       0.18       1         Y, A, VPWR
======  ===============  =========  =========  ========  ===========================

MN is 0.74 um wide, so its two contacts stack across the finger (from 0.70 um on), which keeps
the diffusion short. MP is 0.92 um wide, the widest hvt finger that the PMOS band holds.
The two devices share one gate line, with their sources at the left strapped to the rails. The
drain column at x = 1.15 um crosses the band in li1 and is the Y pin. The A pad sits one site to
the left, over the sources, and a short poly wire joins it to the gate line. inv_1 takes 7.507
um2 against 3.754 um2 for the kit's inv_1.

10 buf_2
--------

10.1 Function
~~~~~~~~~~~~~

buf_2 is a two-stage buffer, X = A, on VPWR. The first stage is inv_1's and makes AB, the
complement of A. The second stage has two fingers a side, so it drives twice the current of
inv_1. The ports are listed below in the order of the schematic's subcircuit line.

======  =========  ======  ============================================
Port    Direction  Layer   Use
======  =========  ======  ============================================
A       input      li1     gate pad at x = 0.69 um
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
X       output     li1     landing at x = 2.53 um, joined to the X drain
======  =========  ======  ============================================

10.2 Devices and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~

The devices of buf_2 are listed below.

======  ===============  =========  =========  ========  ===========================
Device  Model            W um       L um       Fingers   Nets (drain, gate, source)
======  ===============  =========  =========  ========  ===========================
MN1     nfet_01v8        0.74       0.18       1         AB, A, VGND
MP1     pfet_01v8_hvt    0.92       0.18       1         AB, A, VPWR
MN2     nfet_01v8        0.74       0.18       2         X, AB, VGND
MP2     pfet_01v8_hvt    0.92       0.18       2         X, AB, VPWR
======  ===============  =========  =========  ========  ===========================

The first stage is drawn as inv_1, with A at x = 0.69 um and the AB drain at 1.15 um. The second
stage lies 0.30 um to its right, with its sources at the outer columns and the X drain between
its two gates. The AB pad sits beside the X drain, and its poly wire runs under X to both
second-stage gates. The X drain is not on a site centre, so the X pin is an li1 landing of
0.68 um by 0.23 um centred on the site at x = 2.53 um, which takes a router's two mcons side by
side. buf_2 takes 13.138 um2 against 5.005 um2 for the kit's buf_2.

11 lsup_dcvs_1
--------------

11.1 Function
~~~~~~~~~~~~~

lsup_dcvs_1 is the classic DCVS level shifter. An input inverter on VDDL makes AB, the
complement of A. The lvt pull-downs MN1 (gate A, node L) and MN2 (gate AB, node R) flip a pair
of cross-coupled hvt pull-ups MP1 and MP2 on VPWR, and an output inverter on node R drives Y,
so Y = !A. The shifter inverts, like the SCC of this library, and unlike the kit's shifter.

The ports are listed below in the order of the schematic's subcircuit line.

======  =========  ======  ============================================
Port    Direction  Layer   Use
======  =========  ======  ============================================
A       input      li1     signal on VDDL
VDDL    inout      met2    low supply, on the track at mid-height
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
Y       output     li1     signal on VPWR
======  =========  ======  ============================================

11.2 Devices
~~~~~~~~~~~~

The first-cut sizes below fill the 52-site limit. They were chosen by schematic simulation at
tt, and they are the ones in cells/lsup_dcvs_1.cdl and in the generator.

======  ===============  =========  =========  ========  ===========================
Device  Model            W um       L um       Fingers   Nets (drain, gate, source)
======  ===============  =========  =========  ========  ===========================
MNI     nfet_01v8_lvt    0.95       0.35       1         AB, A, VGND
MPI     pfet_01v8_lvt    0.80       0.35       1         AB, A, VDDL
MN1     nfet_01v8_lvt    1.51       0.35       11        L, A, VGND
MN2     nfet_01v8_lvt    1.51       0.35       11        R, AB, VGND
MP1     pfet_01v8_hvt    0.55       7.40       1         L, R, VPWR
MP2     pfet_01v8_hvt    0.55       7.40       1         R, L, VPWR
MNO     nfet_01v8        1.00       0.18       1         Y, R, VGND
MPO     pfet_01v8_hvt    0.92       0.18       1         Y, R, VPWR
======  ===============  =========  =========  ========  ===========================

The pull-downs are 0.35 um long. At a gate voltage of 0.4 V an lvt NMOS of that length conducts
more than one of 0.18 um (reverse short-channel effect), and it gives the most current per
micron of row. The pull-ups are 0.55 um wide, because ngspice 45 with its model parameter check
stops on the ss model of pfet_01v8_hvt with "Pclm is not positive" at 0.42 um and lengths of
7 um or more. The pull-downs and the output PMOS fill the NMOS and PMOS bands that lvt and hvt
devices may use.

11.3 Floorplan and the VDDL island
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input NMOS sits at the input edge. The input PMOS and its VDDL tie sit in a VDDL n-well
island from x = 1.57 um to 3.71 um and y = 0.68 um to 1.88 um. The island keeps 1.30 um (the
relaxed nwell.2a) from the latch well, from the template n-well of the first site, and from a
bridge of VDDH n-well that runs along the top edge over the input end from y = 3.18 um, and
0.68 um from the bottom edge. The bridge keeps the row's n-well whole, so the latch well is tied
by the row's tap_1 cells like any other cell's. The VDDL tie is the only tap inside the cell.

The pull-downs lie in two groups of 11 fingers, MN1 to the left and MN2 to the right of a gap
under the pull-ups' shared source. The pull-up gate pads sit in that gap, node L crosses to the
MP2 pad in met1 and node R crosses to the MP1 pad in li1. A reaches the MN1 gates in poly, and
AB reaches the MN2 gates over a met1 track along the top of the cell. The output inverter sits at
the far edge with Y on a site centre.

11.4 Conversion on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic (cells/lsup_dcvs_1.cdl) was swept in VDDL by benches/dcvs_vddl_sweep.sp, run by
``make dcvs-sweep``. The bench drives A from an ideal 1 MHz square wave on VDDL, loads Y with
one inverter on VPWR, and reads the output levels over the last 10% of each half-period of the
third period, with A starting low and with A starting high. A step converts when the highest
low level is at most 0.18 V and the lowest high level at least 1.62 V. The results are listed
below.

======  ==========  ===================================  ================================
Corner  VDDL        Lowest VDDL that converts            Highest VDDL that does not
======  ==========  ===================================  ================================
tt      0.30-0.70   0.46 V (every step above converts)   0.45 V (Y stays low, 0.0001 V)
ss      0.30-0.70   0.49 V (every step above converts)   0.48 V (Y stays low, 0.0002 V)
======  ==========  ===================================  ================================

Both start levels gave the same edges. At 0.40 V Y holds the level that the operating point
gave it at both corners (1.8 V with A starting low, 0 V with A starting high). The first-cut
lsup_dcvs_1 therefore does not meet dcvs1_out_low and dcvs1_out_high at tt or at ss, and it does
not meet the specification. signoff's logic check on the extracted cell agrees: with A swinging
from 0 V to 0.4 V in steps of 500 ns, Y stays low at both corners (``make test``). The two rows
and the logic items stand in signoff/pending. The DCVS form study of the next release maps the
lowest working VDDL against area for the classic and the buffered forms, with the stated
driver, and the form is chosen from it (plan change 2.3). While sizing, a second deck with its own copy of the netlist found the same edges
(0.46 V at tt and 0.49 V at ss) for an earlier version of these sizes, with 1.63 um pull-down
fingers and a 1.70 um output NMOS. A study with that deck also found that the classic DCVS
converts 0.4 V at ss only with about 75 um of pull-down per side or more (with 20 um pull-ups
and a doubled input inverter), several times what a row cell holds. Neither deck is kept in the
repository.

11.5 Area
~~~~~~~~~

lsup_dcvs_1 takes 97.59 um2. The kit's shifter, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1,
takes 35.03 um2 (6.44 um x 5.44 um from the SIZE of its LEF in the kit). Delay and energy are
compared with the kit's once the benches are built.

12 Views
--------

Each cell has a hand-written CDL schematic in cells/ and a LEF abstract in lef/, written by
src/safesize/lef.py from the drawn GDS and copied there by ``make views``. The LEF gives SIZE,
SITE, the signal pins on li1, VPWR and VGND on their met1 rails with SHAPE ABUTMENT, VDDL on its
met2 track with USE POWER, and OBS for every other piece of li1, met1 and met2. The site's own
LEF is lef/safesize_site.lef.

Each cell with a logic function (tie_1, inv_1, buf_2 and lsup_dcvs_1) has a functional Verilog
model in verilog/, written by hand with the ports of the schematic in the same order. The models
have no delays. Their specify delays are written later from the typical Liberty view.
signoff/safesize.toml names the models for the logic check.

Every cell is also a gdsfactory cell function, named as the cell, that takes the cell's sizes
(where it has devices) and returns a Component with a port on each pin. The project's PDK
registers these functions and the cross-sections of section 2.4, so that a gdsfactory user can
place, plot and write a cell without the command line (see the README). A cell drawn with sizes
of its own takes a name with a digest of them, and only the cells at their listed sizes are
signed off.

13 Relaxed-Rule Checker
-----------------------

13.1 Rules judged
~~~~~~~~~~~~~~~~~

``safesize check`` (src/safesize/check.py) reads GDS with the KLayout Python module and judges
every row of tech/rules.csv at its relaxed value, together with the rule of two cuts. It judges
nothing of the kit's own rule set, which signoff's drc and abutment checks judge. The kind column
of each row sets the check, as the table below shows.

=============  ==========================================================================
Kind           Check
=============  ==========================================================================
width          every width of each named layer, corner to corner included
spacing        with one layer, every space and notch; with two, the space between them
enclosure      every shape of the second layer that overlaps the first lies inside it, at
               the relaxed value on all sides (a shape reaching outside is reported at 0)
enclosure_one  as enclosure, at the relaxed value on both sides along x or along y, and the
               better of the two axes is reported
extension      the first layer carried past the edges of the second where the two overlap
               (source and drain past the gate, the poly end cap past the diffusion)
exact          every cut a square of the relaxed size
area           every merged shape of each named layer at least the relaxed area
=============  ==========================================================================

The layers column uses the kit's layer names (nwell, diff, tap, nsdm, psdm, lvtn, hvtp, npc,
poly, licon, li1, mcon, met1, via and met2). Two names joined by a plus sign are merged into one
layer, so that difftap.3 judges diff and tap together. Three layers are derived: gate (diff and
poly), gate_sd (the gate edges that face the source and drain, for lvtn.3b) and poly_licon (a
licon on poly and off diffusion and tap, for licon.9, licon.14 and npc.5). A rule that names
any other layer stops the checker before it judges anything.

A connection is one merged shape of a lower layer and one merged shape of the upper layer, and
it needs at least two cuts inside both. The checker counts the cuts of every connection under the
three rules below, and reports under the same rule a cut that is not inside both a lower and an
upper shape.

============  ======  ===================  ===========
Rule          Cut     Lower layers         Upper layer
============  ======  ===================  ===========
licon.cuts    licon   diff, tap and poly   li1
mcon.cuts     mcon    li1                  met1
via.cuts      via     met1                 met2
============  ======  ===================  ===========

13.2 Cells, pairs and layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without GDS files on its command line, the checker judges the library in build/gds. Each cell
is judged alone first. A width measured across a cell's left or right side, or an area that
reaches it, is left to the pairs, because the row's wells, implants and rails go on into the
neighbour there. fill_1 alone has an n-well 0.46 um wide, for example, which is 0.92 um wide
beside any other cell.

Every ordered pair of library cells is then judged in twelve placements: side by side in one
row, each cell upright (N) or mirrored (FN), and the second cell in the row above sharing VPWR or
in the row below sharing VGND, upright or mirrored (FS or S), aligned at the left edges. Six cells
give 36 ordered pairs and 432 placements. A pair reports only what neither cell shows alone.
Each rule is judged on the shapes within twice its relaxed value of the shared edge, and its
findings within the relaxed value are kept, since two cells can break a rule only there. Areas
and cut counts are judged on the whole shapes that touch the shared edge.

GDS files named on the command line are each judged whole, to their outline, without pairs.
The routed block is to be judged this way.

The checker does not judge the kit's rules, antenna ratios or density, and it does not place
cells of neighbouring rows at other horizontal offsets than aligned left edges. Those offsets
wait for the routed block (block:row_offsets in signoff/pending).

13.3 Report
~~~~~~~~~~~

The checker writes build/check/report.txt. It names the rule table, the layouts, the cells and
the count of pairs, then gives one line for each violation with the rule, the cell or pair, the
place in um from the lower left corner of the cell (or of the first cell of a pair), the value
measured and the relaxed value. A table of the least value of each violated rule follows, and
the last line is the summary, which ``make`` also prints. The command exits with 0 when nothing
is violated, 1 on any violation and 2 on any input that it can not read: a missing or garbled
GDS, a missing rule table, a rule naming an unknown layer or a top cell that is not found.

13.4 Figures on the library
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-time`` judged the library on one core of the development machine as follows.

=====  =====  ==========  ======
Cells  Pairs  Violations  Time
=====  =====  ==========  ======
6      432    0           8.5 s
=====  =====  ==========  ======

The first run of the checker found two met1 notches of 0.16 um in lsup_dcvs_1, where a bus riser
passed beside a bus pad. They meet the kit's m1.2 (0.14 um) but not the relaxed value (0.17 um),
and each is now filled with met1 of the same net. signoff's drc, abutment, lvs, pex, lef and
rebuilt checks passed on the changed cell.

13.5 Planted faults
~~~~~~~~~~~~~~~~~~~

Three patches in tests/faults each plant one fault that keeps the kit's rules and breaks a
relaxed rule or the two-cut rule. Each is a [[fault]] entry of signoff/safesize.toml whose command
is ``make check`` and whose ``says`` names the rule that the checker must report, as the table
below lists.

===========  ===========  ====================================================================
Fault        Rule         Change
===========  ===========  ====================================================================
dfm_spacing  li.3         the buf_2 X landing drawn 0.015 um wider on each side, 0.185 um from
                          the AB pad (kit 0.17 um, relaxed 0.20 um)
dfm_contact  mcon.cuts    one mcon of the pair on the lsup_dcvs_1 AB drain left out
dfm_edge     difftap.3    the tap_1 p+ tap moved to 0.135 um from the right edge, half the
                          kit's 0.27 um, so that only pairs show it
===========  ===========  ====================================================================

``make fault-proof`` (src/safesize/proof.py) shows that the kit's checks do not see these faults.
It first runs ``make check`` on a clean copy of the project, which must pass. Then, for each
fault, it applies the patch to a fresh copy under build/fault-proof, rebuilds the copy, runs
``signoff run signoff/safesize.toml --only drc,lvs,abutment`` there, and requires drc, lvs and
abutment to pass in that copy's report.json while the copy's ``make check`` fails naming the
rule. A check that is open only through items on a pending row (lsup_scc_1, which has no
layout yet) counts as a pass and is printed as pend. The proof reads only the verdicts and
items of the report and judges no layout itself.

``make fault-proof`` also stands in for signoff's faults check where a row of signoff/pending
whose reason starts with 'tool:' takes a fault from it. signoff names a passing drc item by its
cell and a failing one by cell and rule, so while drc is open for lsup_scc_1, the fault
dcvs_island_cut (the VDDL island of lsup_dcvs_1 cut through the row's n-well) shows no item
that went from pass to fail. For such a fault the proof patches a copy, rebuilds it, runs the
fault's check there and requires it to fail on an item that no pending row holds (here
lsup_dcvs_1/LU.3). A patch that does not
apply, a copy that can not be built, a missing or unreadable report, or a check missing from it
fails the proof. ``make test`` runs it after signoff.

A run of ``make fault-proof`` on two cores took 151 s before lsup_scc_1 joined the library. The
three copies passed drc, lvs and abutment, and the clean copy passed the checker. A run with
lsup_scc_1 on eight cores took 111 s, with drc, lvs and abutment pend in the three copies and
dcvs_island_cut failing drc on lsup_dcvs_1/LU.3. The checker reported li.3 at 0.185 um in buf_2,
mcon.cuts in lsup_dcvs_1, and difftap.3 in three pairs and in no cell alone: tap_1 beside a
mirrored tap_1 (0.27 um) and tap_1 beside lsup_dcvs_1 in both orders (0.285 um).

14 Shifter Benches
------------------

14.1 Decks
~~~~~~~~~~

Each shifter has its own ngspice decks in benches/, with its own sources, load and figure names,
so that a cell that does not switch leaves the other cells' runs whole. Each deck is a [[bench]]
entry of signoff/safesize.toml, and signoff runs it at tt and at ss with VDDL = 0.4 V on the
extracted netlist of a drawn cell, or on the schematic of a cell that has no layout yet. The
decks are listed below.

============  ===========================  ============  ==========================================
Bench         Deck                         Cell          Input and use
============  ===========================  ============  ==========================================
scc1          benches/scc1_driven.sp       lsup_scc_1    stated driver; rows scc1_out_low and
                                                         scc1_out_high
dcvs1         benches/dcvs1_driven.sp      lsup_dcvs_1   stated driver; rows dcvs1_out_low and
                                                         dcvs1_out_high
scc1_paper    benches/scc1_paper.sp        lsup_scc_1    ideal source; comparison with the paper
dcvs1_paper   benches/dcvs1_paper.sp       lsup_dcvs_1   ideal source; comparison with the paper
kit_lsbuf     benches/kit_lsbuf_driven.sp  kit shifter   stated driver; comparison with the kit
============  ===========================  ============  ==========================================

Every deck runs three periods of 1 MHz at 27 C with VDDH = 1.8 V on VPWR. A is low in the first
half of each period and high in the second, and the first period is start-up. The output drives
one inverter on VDDH (nfet_01v8 0.65 um and pfet_01v8_hvt 1.00 um, L = 0.15 um) with a supply of
its own, whose power is not counted. The kit's shifter is
sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 with VPWRIN on VDDL and VPB on VPWR. It does
not invert, so its output is compared edge by edge.

In a driven deck, A comes from the stated driver, an lvt inverter (nfet_01v8_lvt 4 um and
pfet_01v8_lvt 8 um, L = 0.35 um) on a VDDL source of its own, whose input is an ideal square wave
on VDDL. A second, identical driver with nothing on its output runs on a third VDDL source, and
its mean power is printed as driver_power_nw. In a paper deck, A comes from an ideal square wave
with edges of 1 ns, which sinks any current that flows out of A.

14.2 Figures
~~~~~~~~~~~~

Each deck saves A, the output and every counted source's voltage and current with wrdata, and
takes the supply power at two operating points, A held low and held high. signoff then runs
``python -m safesize.figures`` (src/safesize/figures.py) in the run's folder as the bench's post
script, which prints the figures below. The second and third periods are measured.

===============  ================================================================================
Figure           Definition in the decks
===============  ================================================================================
delay_rise_ns    A crossing VDDL/2 to the output rising through VDDH/2, the larger of the two
                 periods; left out if either edge lacks a crossing
delay_fall_ns    the same to the output falling through VDDH/2
out_low_v        highest output level over the last 10% of each half-period in which the output
                 is low
out_high_v       lowest output level over the last 10% of each half-period in which the output
                 is high
power_total_nw   mean power over the two periods from VPWR, the cell's VDDL and, in a driven
                 deck, the driver's VDDL; in a paper deck, the energy that the source delivers
                 into A (charge flowing back out of A is not credited)
power_static_pw  the larger of the two held-input supply powers, the driver's included
pdp_fj           power_total_nw times the larger delay in ns, divided by 1000; left out unless
                 both delays are printed
driver_power_nw  mean power of the unloaded driver (driven decks only)
===============  ================================================================================

The two level figures are printed only when the output crossed VDDH/2 in the expected direction
in each of the four measured half-periods. An output stuck at either rail therefore prints no
level, and both level rows of its bench fail as not measured. The kit's bench lists its delays,
PDP and levels in may_fail. The project adds stretch rows with no limit for the delays, power,
static power and PDP of every bench, so that signoff runs each deck at both corners and lists
its figures in build/signoff/safesize/spec/table.md.

14.3 Proofs of the figures
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each kind of figure is compared once with a second reading of the same run, or with a hand
calculation, by tests/test_bench_proof.py (``make bench-proof``, also part of ``make test``).
The test runs each bench with ``signoff sim`` and then runs a copy of signoff's deck with one
added line that writes a raw file, which must print the same figures. A second deck,
tests/cases/figures/crossings.sp, loads that raw file and measures every edge with
``meas ... trig ... targ``, the levels with ``meas min`` and ``meas max``, and each source's
charge with ``integ()``. The comparisons are listed below.

===============  =========================================================  ==================
Figure           Second reading                                             Tolerance
===============  =========================================================  ==================
delays           trig/targ of every edge of both measured periods            1 ps
levels           min and max of Y over the last 10% of each half-period      0.1 mV
power            charge of each source times its voltage over two periods    1e-4 relative
paper input      between the net energy over the A-rising halves and VDDL     bracket
                 times the source's charge
static power     hand sum of the operating-point branch currents, with A      1e-4 relative
                 checked low or high in each operating point
pdp_fj           printed power times the larger printed delay / 1000          2e-5 relative
time step        the same deck at a 0.1 ns maximum step                       2 %
===============  =========================================================  ==================

tests/test_figures.py holds the hand calculation of pdp_fj (200 nW and 15 ns give 3.0 fJ) and
hand-written waveforms for each limit: an output crossing just inside and just outside a
half-period, a crossing exactly at the threshold, level windows at their edges, unequal delays,
levels and static powers in both orders, the non-inverting sense, stuck outputs, and missing or
garbled input, which ends the command with exit code 2.

A run of ``make bench-proof`` gave the figures below (build/bench-proof/numbers.txt). lsup_dcvs_1
runs at VDDL = 0.6 V, where it converts, and the kit's shifter at 1.0 V.

==========================  ==========  ==========  ==========  ==========  ===========
Run                         Rise ns     Fall ns     Power nW    Static pW   PDP fJ
==========================  ==========  ==========  ==========  ==========  ===========
dcvs1, tt, 0.6 V            6.694       22.93       398.0       1986        9.125
dcvs1, ss, 0.6 V            13.33       28.29       400.0       160.3       11.32
dcvs1_paper, tt, 0.6 V      6.451       22.30       387.1       803.9       8.631
kit_lsbuf, tt, 1.0 V        0.3029      0.9566      140.1       4883        0.1340
==========================  ==========  ==========  ==========  ==========  ===========

Every second reading agreed within its tolerance. The finer step moved the dcvs1 delays by at
most 1.3% (dcvs1_paper rise at tt, 6.451 ns against 6.533 ns). An earlier version of the decks
stepped at 2 ns, which put delay_rise_ns 13% short at tt, so the decks now step at 0.25 ns with
Gear integration. The kit shifter's sub-ns edges are not resolved at that step (its figures at
1.0 V are context only, and it does not switch at 0.4 V). On the driven decks the static power
is mostly the driver's own leakage: at tt and 0.6 V the driver's source gives 1917 pW of the
1986 pW with A low.

14.4 Results at VDDL = 0.4 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the printed figures of each bench at both corners, from the stretch rows
of ``signoff run signoff/safesize.toml --only spec`` (build/signoff/safesize/spec/values.csv).
lsup_scc_1 runs on its schematic, since it has no layout yet, and lsup_dcvs_1 and the kit's
shifter on their extracted netlists. A dash marks a figure that the run does not print.

===========  ======  ========  ========  ========  ==========  ======  =========
Bench        Corner  Rise ns   Fall ns   Power nW  Static pW   PDP fJ  Levels
===========  ======  ========  ========  ========  ==========  ======  =========
scc1         tt      271.1     168.8     99.21     964.3       26.90   met
scc1         ss      296.1     297.9     57.21     70.35       17.04   met
scc1_paper   tt      90.71     175.8     97.92     20.14       17.22   met
scc1_paper   ss      91.12     305.6     52.73     18.94       16.11   met
dcvs1        tt      -         -         639.7     1313000     -       none
dcvs1        ss      -         -         273.4     599800      -       none
dcvs1_paper  tt      -         -         756.9     1312000     -       none
dcvs1_paper  ss      -         -         378.0     599800      -       none
kit_lsbuf    tt      -         -         16.74     973.5       -       none
kit_lsbuf    ss      -         -         7.863     31530       -       none
===========  ======  ========  ========  ========  ==========  ======  =========

lsup_scc_1 meets both level rows on its schematic at tt and ss through the stated driver (out_low_v
below 0.00002 V and out_high_v at least 1.79997 V). lsup_dcvs_1 and the kit's shifter do not
switch at 0.4 V, so their runs print no delay and no level. lsup_dcvs_1 holds Y at 0 V, and one
of its two held-input operating points draws more than 0.5 uW. The kit's
shifter switches at 1.0 V, where its delays are 0.30 ns and 0.96 ns at tt (section 14.3).

The reference paper reports, for its 180 nm SCC at 0.4 V, a delay of 23.68 ns, a total power
of 89.23 nW, a static power of 244 pW and 59.1 um2 (its Table 1). Those figures are context
only. Through the stated driver lsup_scc_1 takes about 300 ns at ss and 271 ns at tt for the
edge that MN2 must pull down, and about 100 nW at tt.

15 SCC Topology Study
---------------------

15.1 Readings
~~~~~~~~~~~~~

The SCC shifter of the reference paper (Y = !A) is reconstructed from the paper's text. A
branch runs from VPWR through a header (MP3, MP4) to node HL or HR, a main pull-up (MP5, MP6)
to node LT or RT, and a diode-connected PMOS (MP7, MP8, gate on its drain) to node L or R.
MN1 (lvt, gate A) pulls L to VGND, and MN2 (lvt, gate VDDL) passes R to A. The output inverter
has split gates: MPO on RT, above MP8, and MNO on R, below it. The text leaves four choices
open, and benches/scc_readings.cdl holds one subcircuit for each of their 48 combinations, with
the sizes as parameters and paired devices (MP1/MP2, MP3/MP4, MP5/MP6, MP7/MP8) sharing one
size.

==============  ================================================================================
Choice          Readings
==============  ================================================================================
Header gate     VGND (gnd); own branch node, MP3 on L and MP4 on R (own); other branch node,
                MP3 on R and MP4 on L (other); its own drain, a diode (diode)
MP1/MP2 place   VDDH to HL/HR, beside the header; HL to LT and HR to RT, beside MP5/MP6;
                VDDH straight to L/R
MP1/MP2 gate    own branch node (MP1 on L, MP2 on R); other branch node (MP1 on R, MP2 on L)
Coupling        MP5 on R and MP6 on L, below the diodes; MP5 on RT and MP6 on LT, above them
==============  ================================================================================

The readings are numbered r01 to r48 with the header gate changing fastest, then the place,
then the gate, then the coupling: r01 to r24 couple below the diodes, r25 to r48 above them;
r01 to r12 and r25 to r36 gate MP1/MP2 by their own node. The devices are pfet_01v8_hvt for MP1
to MP8 and MPO, nfet_01v8_lvt for MN1 and MN2, and nfet_01v8 for MNO.

15.2 What was run
~~~~~~~~~~~~~~~~~

``make scc-study`` (src/safesize/study.py) assembles each run as signoff does: the corner's model
includes, ``.option seed=1``, ``.temp 27``, vdd = 1.8 V, vddl = 0.4 V, the cell netlist (the
reading at the point's sizes, as lsup_scc_1), then benches/scc1_driven.sp (the stated driver,
driver_um = 4) or benches/scc1_paper.sp (the ideal source) without its title line. The study
adds one wrdata line of the inner nodes for its own grades. Each run has its own folder under
build/study/scc and one ngspice thread, on 7 workers. The figures come from
src/safesize/figures.py, and a point converts at a corner when out_low_v and out_high_v meet the
limits of scc1_out_low (0.18 V) and scc1_out_high (1.62 V), read from
signoff/safesize.limits.toml. A simulator error or an output that can not be read counts as an
error.

=================  ==========================================================================
Step               Runs
=================  ==========================================================================
Wide search        Latin hypercube (scipy.stats.qmc, seed 1), 40 points, the same for every
                   reading; 48 readings x 40 points x (tt, ss) x (driver, ideal): 7680 runs
Narrow search      Latin hypercube (seed 2), 96 points within a factor of 3 of the best wide
                   point of each of 8 readings (the 4 best, and the 4 best that gate MP1/MP2 by
                   their own node and couple below the diodes), both corners and sources: 3072
Pattern search     from the best point of each of 6 readings (the 4 best after the narrow
                   search, and the best that gate MP1/MP2 by their own node and couple below
                   the diodes), at tt and ss through the driver, 10 sweeps; then all four runs
                   of each end point: 3484 runs
Driver bisection   at ss, driven: the best point of each of the same 6 readings, and every
                   other point of those readings that converts at tt with the driver: 120
                   runs
Statement check    at tt with the ideal source, probed: the best point of every reading, and
                   the point of each reading that needs the smallest driver where that is
                   another point: 51 runs
=================  ==========================================================================

The widths and lengths are sampled on a log scale within these ranges (um): MN1 and MN2 W 0.42
to 12 and L 0.15 to 1; MP1/MP2 and MP3/MP4 W 0.47 to 4 and L 0.15 to 20; MP5/MP6 W 0.47 to 4 and
L 0.5 to 20; MP7/MP8 W 0.47 to 4 and L 0.15 to 4; MNO W 0.42 to 2 (L 0.15); MPO W 0.47 to 4 and
L 0.15 to 1. All sizes are on the 0.005 um grid. The hvt PMOS starts at 0.47 um, because ngspice
45 stops on the kit's ss model of pfet_01v8_hvt with a fatal parameter check (Dsub negative)
for widths under about 0.46 um at lengths near 0.5 um and from 7 um up, as an operating point of
single devices at ss showed. A first wide search with 0.42 um PMOS was stopped after about 1250
runs, before it wrote its table, and none of its runs is used here.

A point ranks first by whether it converts at ss with the driver (then by its worst delay there
and its gate area, the sum of W x L). Otherwise it ranks by whether it converts at tt with the
driver, at ss with the ideal source and at tt with the ideal source, then by how close Y came
to both limits at ss with the driver (the least of the lowest high level minus 1.62 V and
0.18 V minus the highest low level, over the last 10% of each half-period, to 10 mV), then by
the swing of node R there (the lowest R peak of the A-high halves minus the highest R minimum
of the A-low halves). A point with a run in error ranks last.

A sweep of the pattern search multiplies and then divides each of the 15 sizes by its step (1.6
at first) and moves to the trial with the highest grade, if that is higher than the point's. A
sweep with no better trial shortens the step to its square root. A point's grade is the lower
of its tt and ss grades through the driver. A corner where the point converts grades 1 plus
100 ns over the worst delay, and any other grades the margin above plus 0.05 times the swing of
R. A converting point therefore always grades above one that does not, and among those that do
not, the swing separates points whose Y never moves.

The benches step at 0.25 ns at most (section 14.3). The study's runs step at 2 ns at most, which
makes them three times faster. For the chosen point the two steps gave delays within 0.2% of
each other (section 15.7).

One ``make scc-study`` ran all five steps, 14407 ngspice runs, in 2364 s on 7 workers (wide
search 1546 s, narrow search 321 s, pattern search 472 s, bisection 17 s, statement check 6 s),
and the tables of this section are from that run. The study writes build/study/scc/runs.csv
(every run but the pattern search's trials), refine.csv (the path of each pattern search),
summary.csv, drivers.csv and statements.csv, with the summary also in doc/scc_study.csv. No
run ended in a simulator error or an unread output.

15.3 Results
~~~~~~~~~~~~

The table gives, for each reading, the points run and the points that convert at each corner
through the stated driver (drv) and from the ideal source. MP1/2 at names the place of MP1/MP2:
beside the header (header), beside MP5/MP6 (MP5/6) or from VDDH straight to L/R (node). Each
point was run once at each corner and source, so the runs equal the points. The points include
the end point of each pattern search. Only one point converts at ss through the driver, the
end point of r41's pattern search.

=======  ======  ========  ==========  ========  ======  ======  ======  ========  ========  ======
Reading  Header  MP1/2 at  MP1/2 gate  Coupling  Points  tt drv  ss drv  tt ideal  ss ideal  Errors
=======  ======  ========  ==========  ========  ======  ======  ======  ========  ========  ======
r01      gnd     header    own         below     137     5       0       19        3         0
r02      own     header    own         below     40      0       0       0         0         0
r03      other   header    own         below     40      0       0       0         0         0
r04      diode   header    own         below     137     5       0       25        4         0
r05      gnd     MP5/6     own         below     40      0       0       0         0         0
r06      own     MP5/6     own         below     40      0       0       0         0         0
r07      other   MP5/6     own         below     40      0       0       0         0         0
r08      diode   MP5/6     own         below     40      0       0       0         0         0
r09      gnd     node      own         below     137     0       0       0         0         0
r10      own     node      own         below     137     0       0       0         0         0
r11      other   node      own         below     40      0       0       0         0         0
r12      diode   node      own         below     40      0       0       0         0         0
r13      gnd     header    other       below     40      0       0       2         0         0
r14      own     header    other       below     40      0       0       0         0         0
r15      other   header    other       below     40      0       0       0         0         0
r16      diode   header    other       below     136     2       0       15        3         0
r17      gnd     MP5/6     other       below     136     2       0       22        3         0
r18      own     MP5/6     other       below     40      0       0       0         0         0
r19      other   MP5/6     other       below     40      0       0       1         0         0
r20      diode   MP5/6     other       below     40      0       0       0         0         0
r21      gnd     node      other       below     40      0       0       0         0         0
r22      own     node      other       below     40      0       0       0         0         0
r23      other   node      other       below     40      0       0       0         0         0
r24      diode   node      other       below     40      0       0       0         0         0
r25      gnd     header    own         above     40      0       0       0         0         0
r26      own     header    own         above     40      0       0       0         0         0
r27      other   header    own         above     40      0       0       0         0         0
r28      diode   header    own         above     40      0       0       0         0         0
r29      gnd     MP5/6     own         above     40      0       0       0         0         0
r30      own     MP5/6     own         above     40      0       0       0         0         0
r31      other   MP5/6     own         above     137     4       0       24        5         0
r32      diode   MP5/6     own         above     40      0       0       0         0         0
r33      gnd     node      own         above     40      0       0       0         0         0
r34      own     node      own         above     40      0       0       0         0         0
r35      other   node      own         above     40      0       0       0         0         0
r36      diode   node      own         above     40      0       0       0         0         0
r37      gnd     header    other       above     40      0       0       0         0         0
r38      own     header    other       above     40      0       0       0         0         0
r39      other   header    other       above     40      0       0       0         0         0
r40      diode   header    other       above     40      0       0       0         0         0
r41      gnd     MP5/6     other       above     137     11      1       33        9         0
r42      own     MP5/6     other       above     40      0       0       1         0         0
r43      other   MP5/6     other       above     40      0       0       1         0         0
r44      diode   MP5/6     other       above     40      0       0       0         0         0
r45      gnd     node      other       above     40      0       0       0         0         0
r46      own     node      other       above     40      0       0       0         0         0
r47      other   node      other       above     40      0       0       0         0         0
r48      diode   node      other       above     40      0       0       0         0         0
=======  ======  ========  ==========  ========  ======  ======  ======  ========  ========  ======

In the two Latin-hypercube searches no run converts at ss through the driver, and the closest
came within 0.43 V of the limits (margin -0.43 V). Of the 2688 runs there, 1341 pull R below
0.18 V in every A-low half, but all except 15 of them then fail to raise R above 0.9 V in some
A-high half, and the other 1347 leave R above 0.18 V in some A-low half. The pattern search
turned r41's best point, which needed a 6.168 um driver at ss, into one that converts at both
corners through the stated driver within its first sweep, by shortening the diodes MP7/MP8
from 0.30 um to 0.19 um. The searches from the best points of r01, r04 and r31, which convert
at tt with the driver but leave R near 0.52 V at ss, did not leave that plateau in 10 sweeps.
The readings that place MP1/MP2 from VDDH straight to L/R (r09
to r12, r21 to r24, r33 to r36 and r45 to r48) never convert; there MP1/MP2 join VDDH straight to
the node that MN1 or MN2 must discharge.

15.4 Best points
~~~~~~~~~~~~~~~~

The best point of each reading that converts anywhere is listed below by the ranking of section
15.2, with its gate area and, through the driver at tt and ss and from the ideal source at ss,
its worst delay (the larger of the two edges, a dash where it does not convert) and its mean
power at 1 MHz. The last column gives how close Y came to the limits at ss through the driver
(margin, negative when it fails). Powers include the driver's own supply (drv) or the energy
drawn from the ideal source (ideal), as src/safesize/figures.py counts them.

=======  ===========  ========  ======  ======  ======  ======  ========  ========  ========
Reading  Point        Area um2  tt drv  tt drv  ss drv  ss drv  ss ideal  ss ideal  Margin V
                                ns      nW      ns      nW      ns        nW
=======  ===========  ========  ======  ======  ======  ======  ========  ========  ========
r01      narrow/p034  18.76     379.1   119.5   -       59.99   236.8     118.6     -1.62
r04      narrow/p034  18.76     376.5   119.3   -       63.07   244.6     117.8     -1.62
r13      wide/p039    10.11     -       73.1    -       34.42   -         110.1     -1.62
r16      narrow/p071  132.5     344.5   97.42   -       65.55   307.7     92.68     -1.65
r17      narrow/p066  12.95     373.6   94.58   -       59.96   -         88.39     -1.623
r19      wide/p039    10.11     -       124.1   -       72.5    -         127.8     -1.62
r31      refine/p000  13.26     361.9   112.7   -       73.41   284.7     105.4     -1.623
r41      refine/p000  9.936     270.9   99.07   297.5   57.21   305.8     52.7      0.18
r42      wide/p039    10.11     -       107.3   -       69.41   -         98.02     -1.621
r43      wide/p039    10.11     -       104.4   -       64.59   -         98.82     -1.62
=======  ===========  ========  ======  ======  ======  ======  ========  ========  ========

15.5 Statement check
~~~~~~~~~~~~~~~~~~~~

The paper's text states (s1) that with A steady high L is low, R is high, MP5, MP2 and MP7 are
off and MP6 and MP1 are on; (s2) that MP4 and MP2 reduce the R branch's current while R
discharges; (s3) that with MP1 off (A low, L high) L stays below VDDH; and (s4) that MP3 and MP4
drop about Vdsat below VDDH. Each reading is judged at its best point (and r01, r04 and r31 also
at the point that needs the smallest driver), at tt with the ideal source, in one run that also
saves the inner nodes, the Vdsat and drain current of MP3 and MP4 during the transient, and Vgs,
Vth, Vds, Vdsat and Id of every latch device at the two held operating points. A device is on
when \|Vgs\|, from the node voltages at the stated time, exceeds the model's \|Vth\| at the
operating point with A held in the same state. The rules are:

====  ==========================================================================================
Item  Kept when
====  ==========================================================================================
s1    at 2.95 us (end of an A-high half): L below VDDH/2, R above it, MP5, MP2 and MP7 off, MP6
      and MP1 on
s2    when R falls through VDDH/2 after A falls (third period): MP2 off and MP4's \|Vgs\| below
      VDDH - 0.2 V (its gate is not held at ground); not kept when R does not fall
s3    at 2.45 us (end of an A-low half): MP1 off and L between VDDH/2 and VDDH - 0.1 V
s4    at the largest header current while L charges (MP3, 2.0 to 2.5 us) and while R charges
      (MP4, 2.5 to 3.0 us), the header drop VDDH - HL or VDDH - HR is 0.5 to 1.5 times that
      header's Vdsat at that instant
====  ==========================================================================================

The table below gives the result for every reading, at the point named, and whether that run
converts. A reading whose point does not convert is judged all the same, so a statement that
fails there may hold at another point.

=======  ===========  ========  ====  ====  ====  ====
Reading  Point        Converts  s1    s2    s3    s4
=======  ===========  ========  ====  ====  ====  ====
r01      narrow/p034  yes       kept  not   kept  not
r01      narrow/p071  yes       kept  not   kept  not
r02      wide/p039    no        kept  kept  kept  not
r03      wide/p039    no        kept  not   kept  not
r04      narrow/p034  yes       kept  kept  kept  kept
r04      narrow/p067  yes       kept  kept  kept  not
r05      wide/p017    no        not   not   kept  not
r06      wide/p039    no        not   kept  kept  not
r07      wide/p039    no        not   not   kept  not
r08      wide/p039    no        not   not   not   not
r09      refine/p000  no        not   not   not   not
r10      refine/p000  no        not   kept  not   not
r11      wide/p019    no        not   not   not   not
r12      wide/p039    no        not   kept  kept  not
r13      wide/p039    yes       not   not   not   not
r14      wide/p039    no        not   not   not   not
r15      wide/p020    no        not   not   not   not
r16      narrow/p071  yes       not   not   not   kept
r17      narrow/p066  yes       not   not   not   not
r18      wide/p039    no        not   not   not   not
r19      wide/p039    yes       not   not   not   not
r20      wide/p039    no        not   not   not   not
r21      wide/p013    no        not   not   not   not
r22      wide/p013    no        not   not   not   not
r23      wide/p013    no        not   not   not   not
r24      wide/p013    no        not   not   not   not
r25      wide/p033    no        not   not   kept  not
r26      wide/p013    no        not   not   kept  not
r27      wide/p013    no        not   not   kept  not
r28      wide/p033    no        not   not   kept  not
r29      wide/p033    no        not   not   kept  not
r30      wide/p013    no        not   kept  kept  kept
r31      refine/p000  yes       not   not   kept  not
r31      narrow/p026  yes       not   not   kept  not
r32      wide/p039    no        not   not   not   not
r33      wide/p033    no        not   not   kept  not
r34      wide/p039    no        not   kept  kept  not
r35      wide/p039    no        not   kept  kept  kept
r36      wide/p033    no        not   not   kept  not
r37      wide/p033    no        not   not   not   not
r38      wide/p013    no        not   not   not   not
r39      wide/p013    no        not   not   not   not
r40      wide/p033    no        not   not   not   not
r41      refine/p000  yes       not   not   not   not
r42      wide/p039    yes       not   not   not   not
r43      wide/p039    yes       not   not   not   not
r44      wide/p039    no        not   not   not   not
r45      wide/p033    no        not   not   not   not
r46      wide/p013    no        not   not   not   not
r47      wide/p013    no        not   not   not   not
r48      wide/p033    no        not   not   not   not
=======  ===========  ========  ====  ====  ====  ====

r04 keeps all four at narrow/p034: with A high, L is 0.00 V and R 0.99 V, MP5, MP2 and MP7 are
off and MP6 and MP1 on; while R falls, MP2 is off and MP4, a diode, has \|Vgs\| 0.06 V; with A
low, MP1 is off and L is 1.00 V; and the header drops are 0.60 and 0.57 times Vdsat. At
narrow/p067 it keeps s1 to s3 (R 1.00 V with A high, MP4 \|Vgs\| 0.15 V, L 1.06 V with A low),
but its short headers (0.185 um) drop 6.6 and 5.5 times their Vdsat at the peak current, so s4
is not kept there. s4 depends on the header size as much as on the reading. r01 (headers at
VGND) keeps s1 and s3 but not s2 (MP4's \|Vgs\| is 1.80 V) and not s4 (the drops are near 0).
r41 keeps none at refine/p000. With A high MP2 is on and MP6 and MP1 are off, MP4 is fully on
while R falls, and MP1 is on with A low (L 1.34 V). Every reading that gates MP1/MP2 by the
other node fails s1, since MP1 then sits at R, which is high with A high.

15.6 Smallest drivers
~~~~~~~~~~~~~~~~~~~~~

For each point named in section 15.2, the driver bisection runs the driven bench at ss with the
driver NMOS width driver_um (PMOS twice as wide), first at 1 um, which must fail, and at 64 um,
which must pass, then 6 geometric halvings. The answer is the smallest passing width found. A
simulator error would stop it as an error, and none occurred. The table lists the points in the
order of the search.

=======  ===========  =========  =======  ========  ====  ================================================================
Reading  Point        Result     NMOS um  Area um2  Runs  Widths simulated in order, um (p pass, f fail)
=======  ===========  =========  =======  ========  ====  ================================================================
r41      refine/p000  found      3.22     9.936     8     1 f, 64 p, 8 p, 2.828 f, 4.756 p, 3.667 p, 3.22 p, 3.018 f
r31      refine/p000  found      15.321   13.26     8     1 f, 64 p, 8 f, 22.627 p, 13.454 f, 17.448 p, 15.321 p, 14.357 f
r04      narrow/p034  found      15.321   18.76     8     1 f, 64 p, 8 f, 22.627 p, 13.454 f, 17.448 p, 15.321 p, 14.357 f
r01      narrow/p034  found      14.357   18.76     8     1 f, 64 p, 8 f, 22.627 p, 13.454 f, 17.448 p, 15.321 p, 14.357 p
r10      refine/p000  not found  -        121.8     2     1 f, 64 f
r09      refine/p000  not found  -        134.1     2     1 f, 64 f
r01      narrow/p003  not found  -        13.7      2     1 f, 64 f
r01      narrow/p033  not found  -        12.02     2     1 f, 64 f
r01      narrow/p050  not found  -        8.663     2     1 f, 64 f
r01      narrow/p071  found      11.072   12.83     8     1 f, 64 p, 8 f, 22.627 p, 13.454 p, 10.375 f, 11.815 p, 11.072 p
r04      narrow/p033  not found  -        12.02     2     1 f, 64 f
r04      narrow/p050  not found  -        8.663     2     1 f, 64 f
r04      narrow/p067  found      7.025    5.988     8     1 f, 64 p, 8 p, 2.828 f, 4.756 f, 6.168 f, 7.025 p, 6.583 f
r04      narrow/p071  found      11.072   12.83     8     1 f, 64 p, 8 f, 22.627 p, 13.454 p, 10.375 f, 11.815 p, 11.072 p
r31      narrow/p026  found      7.497    9.886     8     1 f, 64 p, 8 p, 2.828 f, 4.756 f, 6.168 f, 7.025 f, 7.497 p
r31      narrow/p074  found      10.375   16.51     8     1 f, 64 p, 8 f, 22.627 p, 13.454 p, 10.375 p, 9.11 f, 9.722 f
r31      narrow/p093  not found  -        6.367     2     1 f, 64 f
r41      narrow/p007  not found  -        13.48     2     1 f, 64 f
r41      narrow/p018  not found  -        12.04     2     1 f, 64 f
r41      narrow/p027  not found  -        8.33      2     1 f, 64 f
r41      narrow/p029  not found  -        11.43     2     1 f, 64 f
r41      narrow/p034  found      21.203   18.76     8     1 f, 64 p, 8 f, 22.627 p, 13.454 f, 17.448 f, 19.869 f, 21.203 p
r41      narrow/p044  found      6.168    12.47     8     1 f, 64 p, 8 p, 2.828 f, 4.756 f, 6.168 p, 5.416 f, 5.78 f
r41      narrow/p052  not found  -        11.19     2     1 f, 64 f
r41      narrow/p066  not found  -        12.95     2     1 f, 64 f
r41      narrow/p089  not found  -        12.94     2     1 f, 64 f
r41      wide/p039    not found  -        10.11     2     1 f, 64 f
=======  ===========  =========  =======  ========  ====  ================================================================


15.7 Choice
~~~~~~~~~~~

The sizing loop starts from reading r41: headers MP3/MP4 gated at VGND, MP5/MP6 cross-coupled
from RT and LT above the diodes, and MP1/MP2 beside MP5/MP6, gated by the other branch's node
below the diodes (MP1 on R, MP2 on L). Its pattern search's end point, refine/p000, is the only
point of the study that converts 0.4 V at tt and at ss through the stated driver. At ss it still
converts with a driver NMOS of 3.22 um (3.018 um fails), so the stated 4 um leaves a margin of
about a quarter. r41 also converts most often in the two searches (11 points at tt through the
driver, 33 and 9 at tt and ss from the ideal source), and its end point has the least gate area
of the best points, 9.94 um2.

r41 departs from the text. It keeps none of s1 to s4: with A high, MP2 is on and MP1 off, the
reverse of the text, and MP1 and MP2 act as a second cross-coupled pair taken below the diodes,
beside MP5/MP6 taken above them. The reading that keeps the text best is r04 (diode headers,
MP1/MP2 beside the headers on their own node, coupling below the diodes), which keeps all four
statements at narrow/p034 and s1 to s3 at narrow/p067. No r04 point of the study converts at ss
through the stated driver, and the one that needs the least driver there, narrow/p067, needs
7.025 um, 1.75 times the stated 4 um. Since the library's rows bind at ss through the stated
driver, and the driver is never enlarged to pass, the choice goes to r41.

cells/lsup_scc_1.cdl is r41 at refine/p000, written by hand with these sizes:

======  ===============  ========  ========  ===========================
Device  Model            W um      L um      Nets (drain, gate, source)
======  ===============  ========  ========  ===========================
MP1     pfet_01v8_hvt    0.85      0.22      LT, R, HL
MP2     pfet_01v8_hvt    0.85      0.22      RT, L, HR
MP3     pfet_01v8_hvt    0.61      1.17      HL, VGND, VPWR
MP4     pfet_01v8_hvt    0.61      1.17      HR, VGND, VPWR
MP5     pfet_01v8_hvt    1.555     1.19      LT, RT, HL
MP6     pfet_01v8_hvt    1.555     1.19      RT, LT, HR
MP7     pfet_01v8_hvt    0.47      0.19      L, L, LT
MP8     pfet_01v8_hvt    0.47      0.19      R, R, RT
MN1     nfet_01v8_lvt    1.56      0.375     L, A, VGND
MN2     nfet_01v8_lvt    4.72      0.73      R, VDDL, A
MPO     pfet_01v8_hvt    0.93      0.15      Y, RT, VPWR
MNO     nfet_01v8        0.565     0.15      Y, R, VGND
======  ===============  ========  ========  ===========================

The figures below are those of the benches on this schematic, from ``signoff sim
signoff/safesize.toml BENCH --corner CORNER --schematic`` with scc1 (driver) and scc1_paper
(ideal). The study's runs of the same point, at their 2 ns step, gave the worst delays 270.9 ns
at tt and 297.5 ns at ss through the driver.

=======  ======  ===========  ===========  =========  =========  ========  =========
Corner   Source  Y rise ns    Y fall ns    Low V      High V     Power nW  Static pW
=======  ======  ===========  ===========  =========  =========  ========  =========
tt       driver  271.1        168.8        0.0000     1.800      99.21     964.3
tt       ideal   90.71        175.8        0.0000     1.800      97.92     20.14
ss       driver  296.1        297.9        0.0000     1.800      57.21     70.35
ss       ideal   91.12        305.6        0.0000     1.800      52.73     18.94
=======  ======  ===========  ===========  =========  =========  ========  =========

Power and static power through the driver include the driver's own supply, whose leakage gives
most of the 964 pW at tt. Through the driver, Y rises 180 ns later at tt than from the ideal
source, while the fall edge barely moves. This is the edge on which MN2 discharges R into A, so
the driver's 4 um NMOS must carry the R branch's current that the ideal source sinks for
nothing (R2). Both delays at ss take about 300 ns of the 500 ns half-period.

The sizing loop starts from the lengths of this point: MN1 0.375 um, MN2 0.73 um, MP1/MP2
0.22 um, MP3/MP4 1.17 um, MP5/MP6 1.19 um, MP7/MP8 0.19 um, and MPO and MNO 0.15 um. Its width
bounds come from the spread of the 16 r41 points that convert at tt through the driver or at ss
from the ideal source: MN1 W 1.475 to 8.225 um, MN2 W 1.885 to 10.565 um, MP1/MP2 W 0.48 to
1.36 um, MP3/MP4 W 0.61 to 3.91 um, MP5/MP6 W 0.61 to 1.695 um, MP7/MP8 W 0.47 to 1.555 um, MNO
W 0.455 to 1.94 um and MPO W 0.525 to 2.77 um. Over the same points the lengths spread from
0.17 to 0.925 um (MN1), 0.185 to 0.935 um (MN2), 0.17 to 1.41 um (MP1/MP2), 0.18 to 15.295 um
(MP3/MP4), 0.605 to 3.89 um (MP5/MP6) and 0.19 to 1.64 um (MP7/MP8).

Long channels did not help. At ss with the driver, the largest swing of R among the points
with MP5/MP6 8 um or longer was 0.17 V, against 1.08 V among those under 1 um. It was 0.14 V
with MP1/MP2 8 um or longer and 0.45 V with the diodes 2 um or longer. No point with MP5/MP6 longer than 3.89 um converted at tt with
the driver, nor longer than 2.855 um at ss with the ideal source. A weaker pull-up cuts the R
branch's current while R is pulled low, but the likely reason it does not convert is that it
also charges L and R too little to turn MP6 off and to raise R in time; this was not measured
apart. Headers as long as 18.645 um did convert at tt with the driver.

15.8 Plot
~~~~~~~~~

.. figure:: figures/scc_study.png
   :width: 90%

   Worst delay at ss over both edges against gate area, one marker per reading, converting
   points only: filled through the stated driver (the one point, r41 refine/p000) and hollow
   from the ideal source (27 points of 6 readings), from build/study/scc/runs.csv, drawn by
   ``make scc-plot``.
