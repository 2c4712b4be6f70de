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
contains the seven cells below.

=============  ==========================  ===================  =======  =========  ==========
Cell           Function                    Supplies             Sites    Width um   Area um2
=============  ==========================  ===================  =======  =========  ==========
tap_1          n-well and substrate ties   VPWR, VGND           2        0.92       3.754
fill_1         none                        VPWR, VGND           1        0.46       1.877
tie_1          HI = 1, LO = 0              VPWR, VGND           4        1.84       7.507
inv_1          Y = !A                      VPWR, VGND           4        1.84       7.507
buf_2          X = A                       VPWR, VGND           7        3.22       13.138
lsup_dcvs_1    Y = !A, A on VDDL           VDDL, VPWR, VGND     52       23.92      97.594
lsup_scc_1     Y = !A, A on VDDL           VDDL, VPWR, VGND     43       19.78      80.702
=============  ==========================  ===================  =======  =========  ==========

The widths and areas are those that ``make`` prints, taken from the drawn outline. Area is the
LEF width times the LEF height. lsup_dcvs_1 is the DCVS form with the lowest working VDDL at
ss that fits 52 sites, and no DCVS that was tried converts VDDL = 0.4 V at ss through the stated
driver, so it does not meet the specification (section 11.7). The project's checker judges
the relaxed rules and the two cuts on every cell and every abutted pair (section 13). The SCC
level shifter lsup_scc_1 is the point chosen by the topology study of section 15 among those
that keep the paper's stated device states and can be drawn in 52 sites, drawn from its size
vector (section 16). It passes every drawn check of signoff. After extraction it meets
scc1_out_low and scc1_out_high at tt through the stated driver but not at ss, where its
schematic meets them in periods 2 and 3; at ss it misses the first edge after A has been held
high. Those items stand in signoff/pending. lsup_scc_1 fails to convert at 1 MHz at 0 C at tt,
at the paper's worst corner and in some mismatch samples at tt (signoff/pending). Section 14
describes the benches on which the shifters are judged.

A reference block, placed and routed by OpenROAD from every row cell on the project's own
technology LEF and signed off as a whole, is described in section 17.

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
li1, poly to li1, li1 to met1, met1 to met2 and, in the routed block, met2 to met3. The via2 and
met3 rows serve the routed block (section 17), since no cell draws either layer. A device of the least width (0.42 um) places its
two source or drain contacts side by side along the channel, and a device of 0.70 um or more
stacks them across it.

4 Devices
---------

4.1 Shifter roles
~~~~~~~~~~~~~~~~~

The shifters draw the kit's devices listed in the two tables below. Each choice rests on the
device flavour study of section 4.3, run by ``make device-flavours``, which puts the devices of
one role on every 1.8 V flavour that the kit has for their polarity and keeps every other device
as the schematic gives it. The kit has nfet_01v8_lvt and nfet_01v8 but no 1.8 V hvt NMOS, so an
NMOS role is compared on two flavours and a PMOS role on three. A lowest VDDL is given at tt and
then at ss, and a difference of one bisection bracket (3.3 mV) is counted as a tie.

The roles of lsup_scc_1 and the measurement behind each, from ``make device-flavours``, are
listed below.

===================  =========  ===============  ===============================================
Role                 Devices    Device           Measurement (make device-flavours)
===================  =========  ===============  ===============================================
Pull-down            MN1        nfet_01v8_lvt    nfet_01v8 raises the lowest VDDL by 110 mV and
                                                 106 mV and stops conversion at 0.4 V
Pass transistor      MN2        nfet_01v8_lvt    nfet_01v8 raises the lowest VDDL by 80 mV and
                                                 73 mV and stops conversion at 0.4 V
Current sources      MP1, MP2   pfet_01v8_hvt    the least VDDL. pfet_01v8 (+56 mV, +63 mV)
                                                 and pfet_01v8_lvt (+116 mV, +100 mV) stop
                                                 conversion at 0.4 V
Headers              MP3, MP4   pfet_01v8_hvt    the least VDDL. pfet_01v8 needs 23 mV more and
                                                 is 10% and 34% slower, and pfet_01v8_lvt
                                                 does not convert 0.4 V at ss
Pull-ups             MP5, MP6   pfet_01v8_hvt    tied with pfet_01v8 on VDDL, which is 2% and
                                                 4% slower. pfet_01v8_lvt needs 20 mV more
Diodes               MP7, MP8   pfet_01v8_hvt    the least VDDL. pfet_01v8 needs 6.6 mV more
                                                 and is 12% and 17% faster (section 4.3.3)
Output NMOS          MNO        nfet_01v8        tied with nfet_01v8_lvt in every figure, and
                                                 leaks less (section 4.3.3)
Output PMOS          MPO        pfet_01v8_hvt    tied with pfet_01v8 on VDDL, which is 5%
                                                 faster (section 4.3.3). pfet_01v8_lvt leaks
                                                 130 nW at tt
===================  =========  ===============  ===============================================

The roles of lsup_dcvs_1 are listed below in the same way. Its delays and power are compared at
VDDL = 0.5 V, because it converts 0.4 V with none of the flavours at either corner.

===================  =========  ===============  ===============================================
Role                 Devices    Device           Measurement (make device-flavours)
===================  =========  ===============  ===============================================
Input inverter NMOS  MNI        nfet_01v8_lvt    tied with nfet_01v8, which needs 3.3 mV more
                                                 at tt and 3.3 mV less at ss, with 6.0 and 4.4
                                                 times the delay (section 4.3.3)
Input inverter PMOS  MPI        pfet_01v8_lvt    pfet_01v8 (+302 mV, +299 mV) and
                                                 pfet_01v8_hvt (+395 mV, +408 mV) stop
                                                 conversion at 0.5 V
Pull-downs           MN1, MN2   nfet_01v8_lvt    nfet_01v8 raises the lowest VDDL by 103 mV and
                                                 93 mV and stops conversion at 0.5 V
Pull-ups             MP1, MP2   pfet_01v8_hvt    the least VDDL. pfet_01v8 needs 6.6 mV and
                                                 6.7 mV more, pfet_01v8_lvt 9.9 mV and 6.7 mV
                                                 more, and both are slower at ss
                                                 (section 4.3.3)
Output NMOS          MNO        nfet_01v8        tied with nfet_01v8_lvt on VDDL, which draws
                                                 12% and 10% more power (section 4.3.3)
Output PMOS          MPO        pfet_01v8_hvt    tied on VDDL with pfet_01v8, which is 7%
                                                 faster at ss (section 4.3.3), and with
                                                 pfet_01v8_lvt, which leaks 4.5 times as much
                                                 at tt
===================  =========  ===============  ===============================================

In both cells the device of every role is the flavour with the least lowest VDDL at both
corners, alone or tied. In three of the ties another flavour is one bracket lower, the lsup_scc_1
output NMOS at tt and the lsup_dcvs_1 input NMOS and output PMOS at ss (section 4.3.3).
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

4.3 Device flavour study
~~~~~~~~~~~~~~~~~~~~~~~~

4.3.1 What was run
^^^^^^^^^^^^^^^^^^

``make device-flavours`` (src/safesize/device_study.py) reads the roles from the hand-written
schematics, cells/lsup_scc_1.cdl and cells/lsup_dcvs_1.cdl, when it runs. lsup_dcvs_1 is
studied as the form classic_n11_s1_l7_w0.47_i1 (section 11.2). A role takes every device whose
name starts with the role's names (MP1A and MP1B of a stacked pull-up, for example), and the
second input inverter of a buffered form (MNB and MPB) joins the input inverter roles. Each
variant changes the model of one role's devices. A gate under 0.35 um is raised to 0.35 um for
pfet_01v8_lvt and a width under 0.47 um to 0.47 um for pfet_01v8_hvt, and each variant lists
the sizes that it raised. The other widths and lengths are the schematic's. The schematic's own
devices form one variant, run once and shared by all its roles, so the study holds 14 variants
of lsup_scc_1 and 10 of lsup_dcvs_1.

Each variant runs on its cell's driven deck (section 14.1) at tt and ss, assembled as signoff
assembles it, on the schematic. The lowest working VDDL is bisected on the ends and steps of
the vmin benches (section 14.5) and judged against the cell's level rows. The figures of
section 14.2 are then taken at VDDL = 0.4 V, and for lsup_dcvs_1 also at 0.5 V. The study
reports the larger of the two delays, which is blank where the output does not cross VDDH/2,
the total power and the static power. A cell converts at a VDDL when both output levels meet
their rows. Every run has its own folder under build/study/flavours, and ngspice starts there
from signoff's own settings (SPICE_INIT in src/safesize/runs.py), in its HSPICE compatibility
mode (ngbehavior=hsa), without the model parameter check and on one thread. ``make
device-flavours FLAVOUR_JOBS=6`` took 587 ngspice runs in 131 s on 6 workers, and no run ended
in an error. It writes doc/device_flavours.csv and build/study/flavours/table.txt.

tests/test_device_study.py runs the chosen point of lsup_scc_1 at tt and 0.4 V through the
study's own deck assembly and through ``signoff sim signoff/safesize.toml scc1 --corner
tt_027C_1v80 --schematic``, and the delays and the total power must agree within 2%. The
study's figures of that point are those of ``signoff sim`` in section 15.9 at both corners, to
the digits given there. Its worst delay is 160.9 ns at tt and 268.1 ns at ss, its power
72.46 nW and 49.38 nW, and its static power 960.8 pW and 67.51 pW. lsup_dcvs_1 as drawn gives
the lowest VDDL of its schematic in section 11.7, 0.4554 V at tt and 0.4852 V at ss.

4.3.2 Results
^^^^^^^^^^^^^

The figures of lsup_scc_1 at VDDL = 0.4 V are listed below, from ``make device-flavours``. The
first row is the schematic as drawn, and each later row changes one role. Each entry gives
tt before ss. Converts names the corners at which both levels are met at 0.4 V, and a
dash marks a delay where the output does not cross.

===============  ==============  ===============  =============  ===============  ===============  =========
Role             Flavour         Lowest VDDL V    Delay ns       Power nW         Static pW        Converts
===============  ==============  ===============  =============  ===============  ===============  =========
as drawn         see 4.1         0.3458 / 0.3757  160.9 / 268.1  72.46 / 49.38    960.8 / 67.51    both
Pull-down        nfet_01v8       0.4554 / 0.4819  - / -          8.843 / 4.321    959.4 / 67.01    neither
Pass transistor  nfet_01v8       0.4254 / 0.4487  - / -          37.96 / 24.39    960.8 / 67.51    neither
Current sources  pfet_01v8_lvt   0.4620 / 0.4753  - / -          37.90 / 20.15    959.3 / 66.55    neither
Current sources  pfet_01v8       0.4022 / 0.4387  416.7 / -      58.45 / 22.97    959.4 / 66.58    neither
Headers          pfet_01v8_lvt   0.3856 / 0.4089  256.8 / 444.7  108.4 / 57.74    1055 / 95.08     tt
Headers          pfet_01v8       0.3690 / 0.3989  177.5 / 359.1  92.46 / 57.16    1003 / 88.25     both
Pull-ups         pfet_01v8_lvt   0.3657 / 0.3955  200.6 / 334.4  81.69 / 53.90    962.5 / 68.99    both
Pull-ups         pfet_01v8       0.3458 / 0.3757  164.2 / 278.4  73.59 / 50.92    961.6 / 68.36    both
Diodes           pfet_01v8_lvt   0.3590 / 0.3889  125.3 / 227.1  133.2 / 59.73    960.9 / 67.93    both
Diodes           pfet_01v8       0.3524 / 0.3823  141.3 / 223.3  66.60 / 46.42    960.2 / 67.38    both
Output NMOS      nfet_01v8_lvt   0.3425 / 0.3757  160.8 / 267.4  72.44 / 49.27    962.0 / 67.61    both
Output PMOS      pfet_01v8_lvt   none / 0.3922    199.3 / 314.4  1025 / 152.9     129800 / 5227    both
Output PMOS      pfet_01v8       0.3491 / 0.3790  152.1 / 254.3  75.41 / 50.19    960.8 / 67.51    both
===============  ==============  ===============  =============  ===============  ===============  =========

pfet_01v8_lvt was run at 0.35 um in place of the headers' 0.345 um, the pull-ups' 0.2 um and the
diodes' and MPO's 0.18 um. With pfet_01v8 current sources the output crosses at tt but misses a
level, and so does the output with pfet_01v8_lvt headers at ss. With an lvt MPO the search's
high end (VDDL = 1.8 V) fails at tt, so no lowest VDDL is found there. The static power holds
the stated driver's own supply, whose leakage gives most of the 961 pW at tt (section 15.9), so
a cell's own leakage shows only where it is large.

The figures of lsup_dcvs_1 are listed below in the same way, from ``make device-flavours``, with
the delays, power, static power and conversion at VDDL = 0.5 V.

===================  ==============  ===============  =============  ===============  ===============  =========
Role                 Flavour         Lowest VDDL V    Delay ns       Power nW         Static pW        Converts
===================  ==============  ===============  =============  ===============  ===============  =========
as drawn             see 4.1         0.4554 / 0.4852  35.10 / 71.78  490.0 / 785.8    1459 / 130.8     both
Input inverter NMOS  nfet_01v8       0.4587 / 0.4819  212.3 / 316.7  1774 / 2050      1459 / 130.8     both
Input inverter PMOS  pfet_01v8       0.7574 / 0.7840  - / -          9.235 / 8.190    1459 / 130.8     neither
Input inverter PMOS  pfet_01v8_hvt   0.8504 / 0.8936  - / -          9.153 / 8.144    1459 / 130.8     neither
Pull-downs           nfet_01v8       0.5581 / 0.5781  - / -          692.6 / 411.4    1437 / 122.2     neither
Pull-ups             pfet_01v8_lvt   0.4653 / 0.4919  32.30 / 180.0  808.1 / 1452     1459 / 129.8     both
Pull-ups             pfet_01v8       0.4620 / 0.4919  32.09 / 102.4  542.9 / 1112     1459 / 130.8     both
Output NMOS          nfet_01v8_lvt   0.4554 / 0.4852  33.81 / 75.69  549.0 / 865.4    1461 / 131.4     both
Output PMOS          pfet_01v8_lvt   0.4554 / 0.4819  38.04 / 61.39  998.4 / 1721     6513 / 323.2     both
Output PMOS          pfet_01v8       0.4554 / 0.4819  35.79 / 66.87  576.3 / 949.1    1459 / 130.8     both
===================  ==============  ===============  =============  ===============  ===============  =========

The lvt MPO was run at 0.35 um in place of 0.18 um. At 0.4 V no variant of lsup_dcvs_1
converts at either corner, and its output crosses in none of them. There the larger held-input
operating point of the cell as drawn draws 1013 pW at tt and 106.3 pW at ss, and with the
pfet_01v8_hvt input PMOS it draws 21290 pW at tt (make device-flavours).

4.3.3 Where another device is favoured
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the roles below the measurement favours a device other than the schematic's in some figure.
The schematic's device is kept in each, for the costs given, all from ``make device-flavours``.

1. lsup_scc_1 diodes MP7 and MP8. pfet_01v8 is 12% faster at tt (141.3 ns against 160.9 ns)
   and 17% faster at ss (223.3 ns against 268.1 ns), and draws 8% and 6% less power (66.60 nW
   against 72.46 nW, 46.42 nW against 49.38 nW), with the same static power to within 0.2%. It
   costs 6.6 mV of lowest VDDL at both corners (0.3524 V against 0.3458 V, 0.3823 V against
   0.3757 V). It also puts a standard PMOS among the hvt devices of the PMOS band. A standard
   PMOS draws no hvtp, so the hvtp of its neighbours must keep the relaxed hvtp.4 (0.20 um) from
   its gates. Whether the row budget of section 15.3 still holds with that was not checked.
   pfet_01v8_lvt is faster still at tt (125.3 ns), but draws 84% more power there (133.2 nW),
   needs 13.2 mV more VDDL, and would be an lvt PMOS on VPWR outside a VDDL island.
2. lsup_scc_1 output PMOS MPO. pfet_01v8 is 5% faster at both corners (152.1 ns against
   160.9 ns, 254.3 ns against 268.1 ns) for 4% more power at tt (75.41 nW against 72.46 nW) and
   2% at ss, with the same static power and a lowest VDDL within one bracket (0.3491 V and
   0.3790 V). It costs the same break in the hvtp of the PMOS band as the diodes.
3. lsup_dcvs_1 input inverter NMOS MNI. nfet_01v8 needs 3.3 mV more at tt (0.4587 V against
   0.4554 V) and 3.3 mV less at ss (0.4819 V against 0.4852 V), a tie at both corners. At 0.5 V
   it is 6.0 times slower at tt (212.3 ns against 35.10 ns) and 4.4 times at ss (316.7 ns
   against 71.78 ns), and draws 3.6 and 2.6 times the power. Neither flavour makes the cell
   convert 0.4 V at either corner.
4. lsup_dcvs_1 pull-ups MP1 and MP2. At tt and 0.5 V pfet_01v8 is 9% faster (32.09 ns against
   35.10 ns) and pfet_01v8_lvt 8% faster (32.30 ns). pfet_01v8 costs 6.6 mV of lowest VDDL at tt
   and 6.7 mV at ss, 43% more delay at ss (102.4 ns against 71.78 ns), and 11% more power at tt
   and 42% more at ss. pfet_01v8_lvt costs 9.9 mV at tt and 6.7 mV at ss, 2.5 times the delay at
   ss (180.0 ns), and 65% and 85% more power, and it would be an lvt PMOS on VPWR outside a VDDL
   island.
5. lsup_dcvs_1 output NMOS MNO. nfet_01v8_lvt is 4% faster at tt and 0.5 V (33.81 ns against
   35.10 ns), with the same lowest VDDL. It is 5% slower at ss (75.69 ns against 71.78 ns) and
   draws 12% more power at tt and 10% more at ss.
6. lsup_dcvs_1 output PMOS MPO. pfet_01v8 is 7% faster at ss and 0.5 V (66.87 ns against
   71.78 ns), and its lowest VDDL at ss is one bracket lower (0.4819 V against 0.4852 V), a tie.
   It is 2% slower at tt and draws 18% more power at tt and 21% more at ss. pfet_01v8_lvt is 14%
   faster at ss (61.39 ns) and lowers the ss VDDL by the same bracket, but it doubles the power
   at tt and draws 2.2 times as much at ss, leaks 6513 pW against 1459 pW at tt, and would be an
   lvt PMOS on VPWR outside a VDDL island.

The run does not separate the two flavours of the lsup_scc_1 output NMOS. nfet_01v8_lvt gives
0.3425 V against 0.3458 V at tt, one bracket, and the same VDDL at ss, and its delay, power and
static power differ by under 0.3%. The stated driver's leakage hides the NMOS's own in these
figures. On the support cells' inverters nfet_01v8_lvt leaks 21 times more than nfet_01v8 at
tt (section 4.2), and nfet_01v8 needs no lvtn, so it is kept.

4.3.4 Limits
^^^^^^^^^^^^

The study changes one role at a time at the schematic's sizes, so a flavour that needs other
sizes to show its best, or two changes that help each other, is not credited. It judges neither
the stated device states q1 to q5 of section 15.2 nor the layout. The chosen lsup_scc_1 keeps
q5 by 2 mV, so any swap must pass the statement check again before it is adopted. The study
ran at 27 C with VDDH = 1.8 V, at tt and ss only, on the schematics, without mismatch.

The static power is the larger of two operating points, with A held low and held high, as in the
benches. A latch that does not flip at that VDDL has two solutions for the point with A high,
and the solver may settle in either. At 0.4 V the schematic of lsup_dcvs_1 settles with the
latch flipped and draws about 1 nW at tt, while the extracted cell in the signoff run settles
with L high against MN1 and draws 1.3 uW (section 14.4). The lsup_dcvs_1 static powers at 0.4 V
are therefore not compared here, and those at 0.5 V, where every variant converts but the
standard and hvt input PMOS and the standard pull-downs, are.

5 Area against the Kit
----------------------

The table below sets each cell beside the kit's hd cell of the same function and drive. It is
the table that ``make`` prints, and the kit's areas come from the SIZE lines of the kit's own
LEF (sky130_fd_sc_hd.lef under libs.ref). The kit's shifter does not invert and holds its own
taps, so it is the nearest kit cell to lsup_dcvs_1 and lsup_scc_1 rather than an equal.

=============  ==================================================  ===========  ===========  =======
Cell           Kit cell                                            Area um2     Kit um2      Ratio
=============  ==================================================  ===========  ===========  =======
tap_1          sky130_fd_sc_hd__tapvpwrvgnd_1                      3.754        1.251        3.00
fill_1         sky130_fd_sc_hd__fill_1                             1.877        1.251        1.50
tie_1          sky130_fd_sc_hd__conb_1                             7.507        3.754        2.00
inv_1          sky130_fd_sc_hd__inv_1                              7.507        3.754        2.00
buf_2          sky130_fd_sc_hd__buf_2                              13.138       5.005        2.62
lsup_dcvs_1    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1   97.594       35.034       2.79
lsup_scc_1     sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1   80.702       35.034       2.30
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

The sizes below are those of the form classic_n11_s1_l7_w0.47_i1 of the DCVS form study
(section 11.5), the drawn form with the lowest working VDDL at ss. They are the ones in
cells/lsup_dcvs_1.cdl and in the generator, and they fill the 52-site limit.

======  ===============  =========  =========  ========  ===========================
Device  Model            W um       L um       Fingers   Nets (drain, gate, source)
======  ===============  =========  =========  ========  ===========================
MNI     nfet_01v8_lvt    0.95       0.35       1         AB, A, VGND
MPI     pfet_01v8_lvt    0.80       0.35       1         AB, A, VDDL
MN1     nfet_01v8_lvt    1.51       0.35       11        L, A, VGND
MN2     nfet_01v8_lvt    1.51       0.35       11        R, AB, VGND
MP1     pfet_01v8_hvt    0.47       7.00       1         L, R, VPWR
MP2     pfet_01v8_hvt    0.47       7.00       1         R, L, VPWR
MNO     nfet_01v8        1.00       0.18       1         Y, R, VGND
MPO     pfet_01v8_hvt    0.92       0.18       1         Y, R, VPWR
======  ===============  =========  =========  ========  ===========================

The pull-downs are 0.35 um long. At a gate voltage of 0.4 V an lvt NMOS of that length conducts
more than one of 0.18 um (reverse short-channel effect), and it gives the most current per
micron of row. The pull-ups are 0.47 um wide, the least width at which ngspice 45 with its model
parameter check runs the kit's ss model of pfet_01v8_hvt at every length of the study (below
about 0.46 um it stops on a negative Dsub). signoff and the project's runs turn that check off,
and the library keeps to widths that pass it. The
first cut had pull-ups of 0.55 um by 7.40 um, and it converts from a VDDL one or two bisection
steps (3.3 mV each) higher at tt and ss, on the schematic and after extraction (section 11.7).
The pull-downs and the output PMOS fill the NMOS and PMOS bands that lvt and hvt devices may use.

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

11.4 Forms of the generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The generator draws every form of the study from the arguments that dcvs_forms.generator_sizes
gives it, and it refuses a form that is wider than 52 sites or can not be drawn. The forms differ
from the cell above as follows.

=====================  ========================================================================
Form                   Drawing
=====================  ========================================================================
Series pull-ups        The pull-ups of one side stand in series on the shared pull-up
                       diffusion, their gates at the relaxed poly spacing (0.25 um) on
                       diffusion without contacts. Only the L, VPWR and R columns are contacted,
                       and the gates of a stack are joined by a poly strip above the diffusion.
Input inverter         MNI and MPI take several fingers, and the island grows along x to hold
fingers                MPI. Each AB drain rises to the top met1 track and each VDDL source drops
                       to the VDDL track.
Buffered input         A second VDDL inverter (MNB, MPB) drives the MN1 gates from AB. MNB
                       shares the input NMOS diffusion and its VGND column, MPB shares the
                       island PMOS diffusion and its VDDL column, and AA runs in li1 along the
                       contact row to the MN1 gate bar.
=====================  ========================================================================

tests/test_dcvs_layouts.py draws a grid of 72 forms in ``make test``. Each is drawn within 52 sites
and clean under the relaxed checker alone and beside itself in every flip, with its five ports on
five separate nets, or it is refused as too wide. ``make dcvs-forms-lvs`` draws two forms with
their schematics from dcvs_forms.netlist, classic_n8_s2_l2_w0.47_i2 and
buffered_n8_s1_l4_w0.47_i1, and both pass signoff's drc and lvs. The schematic of every form is
written from the topology, never from the layout.

11.5 DCVS form study
~~~~~~~~~~~~~~~~~~~~

``make dcvs-forms`` (src/safesize/dcvs_forms.py) maps the lowest working VDDL at tt and ss
against the drawn area of the classic and the buffered forms. Each form is written as a
schematic and simulated on the driven deck dcvs1 (section 14.1) with the stated driver, the
header assembled as signoff assembles it, and ngspice started with signoff's settings. The
lowest working VDDL is bisected with the ends and steps of the dcvs1_vmin bench (section 14.5),
and a step passes when both levels meet dcvs1_out_low and dcvs1_out_high. The area is the drawn
width of the generator (section 11.4) times the cell height.

The grid is listed below. Each form is named by its kind, pull-down fingers (n), pull-ups in
series (s), length of each pull-up (l), pull-up width (w) and input inverter fingers (i).

========================  ====================================================================
Dimension                 Values
========================  ====================================================================
Form                      classic, buffered (the second inverter of the size of the first)
Pull-down fingers a side  4, 6, 8, 9, 10, 11, 12, each 1.51 um by 0.35 um
Pull-ups in series        1, 2, 3, each 0.47 um wide
Pull-up length a side     2, 4, 6, 7 um in all, shared equally by the pull-ups in series
Input inverter fingers    1, 2, 3 (0.95 um NMOS and 0.80 um PMOS, 0.35 um long, each)
========================  ====================================================================

Of these 504 forms and the first cut, the generator drew 211 within 52 sites and refused 294 as
too wide. The map also simulates 36 forms wider than a row, which are not drawn: 20, 30 or 40
pull-down fingers a side, three or four pull-ups of 6.5 um in series, and input inverters of 2,
4 or 6 fingers, in both kinds. The run with DCVS_JOBS=6 took 5434 ngspice runs in 926 s on 6
workers, and every form gave a lowest VDDL at both corners. The table is doc/dcvs_forms.csv.

The best form of each kind and stack count is listed below (the plot step of
``make dcvs-forms``). Best means the lowest working VDDL at ss, then at tt, then the least area.

==================  =============================  ========  ========  =====
Kind                Best form                      tt V      ss V      Sites
==================  =============================  ========  ========  =====
classic, 1 series   classic_n11_s1_l7_w0.47_i1     0.4554    0.4852    52
classic, 2 series   classic_n11_s2_l3.5_w0.47_i1   0.4554    0.4852    52
classic, 3 series   classic_n11_s3_l2_w0.47_i1     0.4620    0.4886    51
buffered, 1 series  buffered_n10_s1_l6_w0.47_i1    0.4653    0.4952    51
buffered, 2 series  buffered_n10_s2_l3_w0.47_i1    0.4653    0.4952    51
buffered, 3 series  buffered_n10_s3_l2_w0.47_i1    0.4653    0.4952    52
classic, wider      classic_n30_s3_l6.5_w0.47_i2   0.3757    0.4122    -
buffered, wider     buffered_n20_s3_l6.5_w0.47_i6  0.4089    0.4454    -
==================  =============================  ========  ========  =====

Within a row the lowest VDDL falls as the pull-down fingers and the pull-up length grow, and the
best forms are those that fill 52 sites with 11 fingers a side and 7 um of pull-up a side.
Pull-ups in series give the VDDL of one pull-up of their total length, within one bisection
step, and three in series do not fit 7 um in all within 52 sites. A larger input inverter
lowers the VDDL by one step in 9 of the 99 pairs that differ only in it, and in none with 11
fingers, while the width that it takes comes out of the pull-downs. A buffered form needs at
most one step more than the classic form of the same latch, but its second inverter takes width,
so the best buffered form has 10 fingers a side and needs 10 mV more at ss than the best classic
form. Beyond a row, the classic forms improve to 0.4122 V at ss with 20 or 30 fingers a side and
get no better with 40, as the pull-down gates add load on A and AB. None of the 36 wider forms
meets the rows at ss. The plot below shows the drawn forms.

.. image:: figures/dcvs_forms.png
   :width: 100%

11.6 The buffered form
~~~~~~~~~~~~~~~~~~~~~~

The buffered form converts, but at every point from a higher VDDL than the classic form of the
same latch, so a study at VDDL = 0.4 V alone finds it failing wherever it is tried. The cause
step of ``make dcvs-forms`` runs two latches in both forms at tt and VDDL = 0.4 V with their
inner nodes saved (doc/dcvs_buffered.csv, doc/figures/dcvs_buffered.png). The times below are
from the rise of A at 1.5 us to each node's crossing of half its supply.

=============================  ========  ========  ========  ========  ========  ========
Form                           AB falls  AA rises  L falls   R rises   Y falls   Converts
=============================  ========  ========  ========  ========  ========  ========
classic_n27_s3_l6.5_w0.47_i4   355.8 ns  -         14.1 ns   221.1 ns  206.0 ns  yes
buffered_n27_s3_l6.5_w0.47_i4  178.3 ns  181.1 ns  283.9 ns  none      none      no
classic_n11_s1_l7.4_w0.55_i1   250.4 ns  -         none      none      none      no
buffered_n11_s1_l7.4_w0.55_i1  269.2 ns  281.3 ns  none      none      none      no
=============================  ========  ========  ========  ========  ========  ========

The wide latch (27 fingers a side, three pull-ups of 6.5 um in series, four-finger inverters)
is wider than a row, and its classic form converts 0.4 V at tt. In the classic form the stated
driver takes the MN1 gates up with A, and L falls 14 ns after A. In the buffered form the MN1
gates hang on AA, which rises only after the first inverter has taken AB down, 181 ns after A,
and L falls at 284 ns. The weak pull-up MP2 then has 216 ns left of the half-period to take R
up, where the classic form needed 207 ns after L fell, and R does not reach 0.9 V before A falls
again, so Y never falls. The second inverter on VDDL is therefore a stage of weak-inversion
delay in front of the side that starts the flip. It moves the load of MN1 off A, but at 0.4 V
the inverter's own lvt devices are no stronger than the stated driver. With the first cut's
latch neither form converts at 0.4 V: AB takes 250 ns to fall, and MN1 pulls L only to 1.6 V
against the fully-on MP1, so at drawn sizes the latch ratio is the limit for both forms.

11.7 Decision and conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No DCVS that was tried meets dcvs1_out_low and dcvs1_out_high at ss with VDDL = 0.4 V through
the stated driver, within one row or wider. The classic DCVS therefore does not meet the
specification at ss, nor at tt within a row. As section 3.1 of the plan sets out for this case,
lsup_dcvs_1 is the drawn form with the lowest working VDDL at ss within one row and 52 sites,
classic_n11_s1_l7_w0.47_i1. The two-stack form classic_n11_s2_l3.5_w0.47_i1 gave the same
figures at both corners and the same area, and the single pull-up was kept since the rule breaks
that tie by the form's name. The layout and the schematic were updated, and every dcvs1 item
stays in signoff/pending with the study's table as its reason.

The figures of lsup_dcvs_1 are listed below. The schematic's come from ``make dcvs-forms``, and
the extracted netlist's from the dcvs1_vmin bench of ``signoff run signoff/safesize.toml`` in
``make test``, the first cut's from the same bench before its pull-ups were changed.

===========  ==========================  ==============  ==============
Netlist      Cell                        Lowest VDDL tt  Lowest VDDL ss
===========  ==========================  ==============  ==============
schematic    first cut (0.55 x 7.40 um)  0.4587 V        0.4886 V
schematic    lsup_dcvs_1                 0.4554 V        0.4852 V
extracted    first cut (0.55 x 7.40 um)  0.4587 V        0.4886 V
extracted    lsup_dcvs_1                 0.4554 V        0.4819 V
===========  ==========================  ==============  ==============

At 0.4 V Y holds 0 V at both corners, and signoff's logic check on the extracted cell agrees:
with A swinging from 0 V to 0.4 V in steps of 500 ns, Y stays low at tt and ss. The level rows,
the logic items, the arcs and Liberty at both corners and driver_min_um stand in
signoff/pending.

tests/test_dcvs_forms.py runs the first cut's bisected VDDL at tt from the committed table again
at the benches' 0.25 ns step: that VDDL meets both rows, and 4 mV below it does not. The event
times are compared with crossings worked by hand on a ramp, and the decision rule with unequal
forms in both orders.

11.8 Area
~~~~~~~~~

lsup_dcvs_1 takes 97.59 um2. The kit's shifter, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1,
takes 35.03 um2 (6.44 um x 5.44 um from the SIZE of its LEF in the kit). Section 14.7 sets the
two beside each other and beside lsup_scc_1 on the same benches.

12 Views
--------

Each cell has a hand-written CDL schematic in cells/ and a LEF abstract in lef/, written by
src/safesize/lef.py from the drawn GDS and copied there by ``make views``. The LEF gives SIZE,
SITE, the signal pins on li1, VPWR and VGND on their met1 rails with SHAPE ABUTMENT, VDDL on its
met2 track with USE POWER, and OBS for every other piece of li1, met1 and met2. The site's own
LEF is lef/safesize_site.lef. The router's technology LEF, lef/safesize_tech.lef, is written
from the rule table by src/safesize/techlef.py and copied by the same target (section 17.2).
signoff's rebuilt check compares every committed LEF, the technology LEF with them, with the one
just built.

Each cell with a logic function (tie_1, inv_1, buf_2, lsup_dcvs_1 and lsup_scc_1) has a
functional Verilog model in verilog/, written by hand with the ports of the schematic in the
same order. The models have no delays. Their specify delays are written later from the typical
Liberty view. signoff/safesize.toml names the models for the logic check.

Every cell is also a gdsfactory cell function, named as the cell, that takes the cell's sizes
(where it has devices) and returns a Component with a port on each pin. The project's PDK
holds the layers and the cross-sections of section 2.4, and the cell package registers these
functions on it by name, so that a gdsfactory user can place, plot and write a cell without the
command line (see the README). The layers and cross-sections import nothing of the cells, so
the layout code reads from the ground up. A cell drawn with sizes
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
poly, licon, li1, mcon, met1, via, met2, via2 and met3). Two names joined by a plus sign are merged into one
layer, so that difftap.3 judges diff and tap together. Three layers are derived: gate (diff and
poly), gate_sd (the gate edges that face the source and drain, for lvtn.3b) and poly_licon (a
licon on poly and off diffusion and tap, for licon.9, licon.14 and npc.5). A rule that names
any other layer stops the checker before it judges anything.

A connection is one merged shape of a lower layer and one merged shape of the upper layer, and
it needs at least two cuts inside both. The checker counts the cuts of every connection under the
four rules below, and reports under the same rule a cut that is not inside both a lower and an
upper shape.

============  ======  ===================  ===========
Rule          Cut     Lower layers         Upper layer
============  ======  ===================  ===========
licon.cuts    licon   diff, tap and poly   li1
mcon.cuts     mcon    li1                  met1
via.cuts      via     met1                 met2
via2.cuts     via2    met2                 met3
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
in the row below sharing VGND, upright or mirrored (FS or S), aligned at the left edges. Seven
cells give 49 ordered pairs and 588 placements. A pair reports only what neither cell shows alone.
Each rule is judged on the shapes within twice its relaxed value of the shared edge, and its
findings within the relaxed value are kept, since two cells can break a rule only there. Areas
and cut counts are judged on the whole shapes that touch the shared edge.

GDS files named on the command line are each judged whole, to their outline, without pairs.
``make block-check`` judges the routed block this way (section 17.4), where cells of
neighbouring rows meet at the offsets that the placement gave them, and where the router's
met1 to met3 wiring and its via and via2 cuts are judged with the cells.

The checker does not judge the kit's rules, antenna ratios or density. Cells of neighbouring
rows at other horizontal offsets than aligned left edges are judged only where the routed block
places them.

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
7      588    0           5.6 s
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
whose reason starts with 'tool:' takes a fault from it. For such a fault the proof patches a
copy, rebuilds it, runs the fault's check there and requires it to fail on an item that no
pending row holds. A patch that does not apply, a copy that can not be built, a missing or
unreadable report, or a check missing from it fails the proof. ``make test`` runs it after
signoff. Such a row stood for dcvs_island_cut (the VDDL island of lsup_dcvs_1 cut through the
row's n-well) while drc was open for lsup_scc_1, which had no layout, because signoff names a
passing drc item by its cell and a failing one by cell and rule. With lsup_scc_1 drawn, drc
passes and signoff's faults check counts the fault, so the row is gone and no fault has a stand-in.

signoff's faults check also runs mp8_diode (tests/faults/mp8_diode.patch), which leaves out the
li1 from MP8's gate pad to its drain in the lsup_scc_1 generator, so that the R-side diode comes
off R. It must fail lvs.

block_single_cut (tests/faults/block_single_cut.patch) makes the doubling step of the routed
block keep every pin via single. ``make block-check`` must then fail and name mcon.cuts, since
no row of signoff/pending holds those findings (section 17.3).

A run of ``make fault-proof`` on eight cores with lsup_scc_1 drawn took 111 s (115 s of wall
time). The three copies passed drc, lvs and abutment, and the clean copy passed the checker. The
checker reported li.3 at 0.185 um in buf_2, mcon.cuts in lsup_dcvs_1, and difftap.3 in five
pairs and in no cell alone: tap_1 beside a mirrored tap_1 (0.27 um), and tap_1 beside
lsup_dcvs_1 and beside lsup_scc_1, each in both orders (0.285 um).

14 Shifter Benches
------------------

14.1 Decks
~~~~~~~~~~

Each shifter has its own ngspice decks in benches/, with its own sources, load and figure names,
so that a cell that does not switch leaves the other cells' runs whole. Each deck is a [[bench]]
entry of signoff/safesize.toml, and signoff runs it at tt and at ss with VDDL = 0.4 V on the
extracted netlist of each cell. The decks are listed below.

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
script, which prints the figures below. The second and third periods are measured. The first
edge after A has been held, which these periods leave out, is slower than the delays printed
here.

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

The table below gives the printed figures of each bench at both corners on the extracted
netlists, from the stretch rows of ``signoff run signoff/safesize.toml`` in ``make test``
(build/signoff/safesize/spec/values.csv). signoff leaves out a row's values at both corners
when one corner prints none, so lsup_scc_1's rise delays and PDP at tt come from the same
extracted runs in ``make scc-layout`` (doc/scc_layout.csv). A dash marks a figure that the run
does not print.

===========  ======  ========  ========  ========  ==========  ======  =========
Bench        Corner  Rise ns   Fall ns   Power nW  Static pW   PDP fJ  Levels
===========  ======  ========  ========  ========  ==========  ======  =========
scc1         tt      242.0     224.4     91.96     960.7       22.26   met
scc1         ss      -         436.5     53.79     67.47       -       none
scc1_paper   tt      95.20     242.1     91.25     37.96       22.09   met
scc1_paper   ss      -         482.5     48.62     35.49       -       none
dcvs1        tt      -         -         639.3     1307000     -       none
dcvs1        ss      -         -         274.4     598500      -       none
dcvs1_paper  tt      -         -         756.0     1306000     -       none
dcvs1_paper  ss      -         -         378.7     598400      -       none
kit_lsbuf    tt      -         -         16.74     973.5       -       none
kit_lsbuf    ss      -         -         7.863     31530       -       none
===========  ======  ========  ========  ========  ==========  ======  =========

After extraction lsup_scc_1 meets both level rows at tt through the stated driver, and at ss its
run prints no level, for the reason of section 16.5. Its schematic meets both rows at tt and ss
in periods 2 and 3; at ss it misses the first edge after A has been held high (section 15.9).
lsup_dcvs_1 and the kit's shifter do not switch at 0.4 V, so their runs print no delay and no
level. lsup_dcvs_1 holds Y at 0 V, and one of its two held-input operating points draws more
than 0.5 uW. The kit's shifter switches at 1.0 V, where its delays are 0.30 ns and 0.96 ns at tt
(section 14.3).

The reference paper reports, for its 180 nm SCC at 0.4 V, a delay of 23.68 ns, a total power
of 89.23 nW, a static power of 244 pW and 59.1 um2 (its Table 1). Those figures are context
only. Through the stated driver, with an input that toggles every 500 ns, the extracted
lsup_scc_1 takes 242 ns at tt for the edge that MN2 must pull down, and 92 nW at tt.

14.5 Lowest working VDDL and smallest driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two figures of each shifter are found by bisection on its driven deck: vddl_min_v, the lowest
VDDL at which the output meets both levels, and driver_min_um, the smallest driver NMOS width
(its PMOS twice as wide, both 0.35 um long) with which it meets them at VDDL = 0.4 V. Each is a
[[bench]] of signoff/safesize.toml with a command and a cell, so that signoff runs
``python -m safesize.bisection`` (src/safesize/bisection.py) once at each corner on the
netlist that it extracts. The benches are listed below.

==================  ============  ===============  ===================================
Bench               Cell          Figure           Levels judged against
==================  ============  ===============  ===================================
scc1_vmin           lsup_scc_1    vddl_min_v       scc1_out_low and scc1_out_high
dcvs1_vmin          lsup_dcvs_1   vddl_min_v       dcvs1_out_low and dcvs1_out_high
kit_lsbuf_vmin      kit shifter   vddl_min_v       scc1_out_low and scc1_out_high
scc1_driver         lsup_scc_1    driver_min_um    scc1_out_low and scc1_out_high
dcvs1_driver        lsup_dcvs_1   driver_min_um    dcvs1_out_low and dcvs1_out_high
kit_lsbuf_driver    kit shifter   driver_min_um    scc1_out_low and scc1_out_high
==================  ============  ===============  ===================================

Every run of a search is the cell's driven deck (section 14.1) behind signoff's header and the
extracted netlist, with VDDL or the driver width set for that step. VDDL sets the cell's low
supply and the driver's together. The runs step at 0.5 ns at most instead of the deck's
0.25 ns, which takes about 40% less time and is checked against 0.25 ns in section 14.6. A
1 ns step is not used, because at 1.8 V the interpolated output of the kit shifter's schematic
then crosses VDDH/2 before A does, and its high end fails. The search first simulates both ends, 0.1 V and 1.8 V for
VDDL, or 0.42 um and 64 um for the driver. The low end must fail and the high end must pass,
else the figure is not found. Nine steps follow, halving the bracket of VDDL (3.3 mV at the
end) or, on a geometric scale, of the width (1% at the end). A run passes when the output
crossed VDDH/2 in every measured half-period and both levels of safesize.figures meet the
locked limits of the rows above. The kit's shifter has no rows of its own and is judged
against the levels of lsup_scc_1. A run whose output did not cross fails, and a simulator
error or a waveform that can not be read stops the search as an error. The command prints
every run with its levels, the run count and its time, and the figure last. It exits with 1
when the figure is not found and with 2 on an error, and signoff then notes the row as not
measured with the command's reason.

The lock holds the stretch row scc1_vddl_min (at most 0.30 V). The project adds stretch rows
with no limit for the other five figures.

14.6 Proofs of the bisection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_bisection.py runs the search on threshold functions at 1.2 V, 0.6 V and 0.05 V
(where the low end passes, so the figure is not found), above 1.8 V, and with an error at the
fourth run, which stops it after three. The bench command runs the same cases on a stub
simulator (tests/cases/bisection/ngspice), which writes a driven run's waveform whose output
converts above the threshold and swings to 1.5 V only below it. Further stubs hold the output
at 0 V, which fails every run and so the high end, and write a garbled waveform, which ends
the search as an error. Hand-written waveforms put each level just inside and just past its
limit, delay the output past its half-period, and reverse its sense.

tests/test_bisection_proof.py (``make bisection-proof``, also part of ``make test``) compares
each kind of figure with a plain sweep of the same runs at tt, on the schematic netlists,
which need no layout built before the tests. The sweeps run two at a time, one ngspice thread
a run. The figures of one run are listed below (build/bisection-proof/numbers.txt).

=================  ==============  =====================================  ===================
Bench at tt        Bisection       Sweep                                  Agreement required
=================  ==============  =====================================  ===================
kit_lsbuf_vmin     0.8537 V        10 mV from 0.10 V, first pass 0.86 V   one 10 mV step
                                   (78 runs)
scc1_driver        1.597 um        ten widths from 0.42 um to 64 um,      between the last
                                   first pass 2.243 um, every wider one   failing and the
                                   passing                                first passing width
=================  ==============  =====================================  ===================

The sweep's widths are 1.75 times apart, so a factor of 2 in the bisected width can not pass.
Both ends of each final bracket, the last failing value and the figure, were also run at the
benches' 0.25 ns step, and gave the same verdicts: 0.8504 V fails and 0.8537 V passes for the
kit's shifter, and 1.581 um fails and 1.597 um passes for lsup_scc_1.

14.7 The shifters beside the kit's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets the two bisected figures beside area and the figures of the driven deck
at VDDL = 0.4 V. It was written by ``make compare`` (src/safesize/compare.py, doc/shifter_compare.csv)
from the run folders of ``signoff run signoff/safesize.toml`` on the extracted netlists, and
``make test`` prints the same table after its own signoff run. Area is LEF width times LEF
height. Delay (the larger of the two edges) and power are given only where the cell meets
both levels at 0.4 V. The delays are those of an input that toggles every 500 ns.

===========  ======  ========  =========  =============  ========  ========  ========  =========
Cell         Corner  Area um2  VDDL min   Driver min um  Converts  Delay ns  Power nW  Static pW
                               V                         at 0.4 V
===========  ======  ========  =========  =============  ========  ========  ========  =========
lsup_scc_1   tt      80.70     0.3724     2.364          yes       242.0     91.96     960.7
lsup_scc_1   ss      80.70     0.4055     not found      no        -         -         -
lsup_dcvs_1  tt      97.59     0.4554     not found      no        -         -         -
lsup_dcvs_1  ss      97.59     0.4819     not found      no        -         -         -
kit shifter  tt      35.03     0.8603     not found      no        -         -         -
kit shifter  ss      35.03     0.9168     not found      no        -         -         -
===========  ======  ========  =========  =============  ========  ========  ========  =========

Only lsup_scc_1 converts 0.4 V, and only at tt, where it does so from 0.3724 V, and, in periods
2 and 3 from A held low, with a driver of 2.364 um or more; a driver of that width fails the
first edge after A has been held high. At ss its extracted layout needs 0.4055 V, for the reason
of section 16.5, so no driver width makes it convert at 0.4 V there (the 64 um end fails).
lsup_dcvs_1 converts from 0.4554 V at tt and 0.4819 V at ss, and the kit's shifter from 0.8603 V
and 0.9168 V, so neither has a smallest driver at 0.4 V. Every figure that is not found, and the
miss of scc1_vddl_min at both corners, is a row of signoff/pending.

The smallest driver at ss is the connection condition on A (plan change 5). No shifter of the
library has one yet, because none converts 0.4 V at ss after extraction. It goes into the
Liberty files when they are written (views:driver_condition in signoff/pending).

15 SCC Topology Study
---------------------

15.1 Readings
~~~~~~~~~~~~~

The SCC shifter of the reference paper (Y = !A) is reconstructed from the paper's text. A
branch runs from VPWR through a header (MP3, MP4) to node HL or HR, a main pull-up (MP5, MP6)
to node LT or RT, and a diode-connected PMOS (MP7, MP8, gate on its drain) to node L or R.
MN1 (lvt, gate A) pulls L to VGND, and MN2 (lvt, gate VDDL) passes R to A. The output inverter
has split gates: MPO on RT, above MP8, and MNO on R, below it. The text leaves four choices
open, and benches/scc_readings.cdl holds one subcircuit for each of 192 of their combinations,
written by ``make scc-readings`` (src/safesize/readings.py), with the sizes as parameters and
paired devices (MP1/MP2, MP3/MP4, MP5/MP6, MP7/MP8) sharing one size. The choices are listed
below, for the L branch (the R branch mirrors it).

==============  ================================================================================
Choice          Readings
==============  ================================================================================
Header gate     VGND (gnd); own branch node, MP3 on L (own); other branch node, MP3 on R
                (other); its own drain HL, a diode (diode)
MP1 place       beside the header, VPWR to HL (header); beside MP5, HL to LT (pullup); VPWR
                straight to L (node); in series between VPWR and the header, through node SL
                (above_header); in series between the header and MP5 (below_header); in series
                between MP5 and the diode (above_diode)
MP1 gate        L (own); R (other); LT (own_top); RT (other_top)
Coupling        MP5 on R and MP6 on L, below the diodes (below); MP5 on RT and MP6 on LT, above
                them (above)
==============  ================================================================================

The readings are numbered in three blocks, with the header gate changing fastest, then the
place, then the gate, then the coupling. r01 to r48 are the first study's readings (the three
parallel places with the gates own and other), r49 to r96 add the gates own_top and other_top
to the parallel places, and r97 to r192 hold the three series places with all four gates. The
devices are pfet_01v8_hvt for MP1 to MP8 and MPO, nfet_01v8_lvt for MN1 and MN2, and nfet_01v8
for MNO. In the pullup place MP1 is in parallel with MP5, so some readings of different numbers
are the same circuit with the sizes of two devices exchanged (r41 to r44 and r65 to r68, for
example). The paper's roles of MP1 and MP5 still differ, so the items of section 15.2 tell them
apart.

15.2 Statement check
~~~~~~~~~~~~~~~~~~~~

The paper's text states device states and roles, and section 3.2.1 of the plan makes them binding
for lsup_scc_1 as items q1 to q5. src/safesize/statements.py judges each item in a function of
its own, on one run of the paper deck (the ideal source, VDDL = 0.4 V) at tt that also writes
every node of the cell and the Vth and Id of every device. The rules are listed below.

====  ==========================================================================================
Item  Kept when
====  ==========================================================================================
q1    with A held high (2.995 us): L below VDDH/2, R above it, MP5, MP2 and MP7 off, MP6 and MP1
      on
q2    with A held low (2.495 us): MP5 and MP2 on, MP6, MP1 and MP8 in deep subthreshold, and MP7
      carrying at least 90% of the charge that flows into L from A's fall through VDDL/2 to L's
      rise through VDDH/2
q3    where R first falls through VDDH/2 after A falls: MP2 off
q4    from the netlist: MP7 and MP8 diodes on L and R, MP5 gated by R and MP6 by L, and each
      diode in series below its main pull-up
q5    in both held states: VDDH - HL and VDDH - HR at least 0.1 V
====  ==========================================================================================

A device is on when its gate drive exceeds the model's \|Vth\| at the same instant, off when it
does not, and in deep subthreshold when the drive is at least 0.2 V under \|Vth\|. The drive is
Vsg of a PMOS and Vgs of an NMOS, from the channel terminal that acts as source (the higher of
a PMOS, the lower of an NMOS). Each device's charge into L is its channel current (the model's
Id), signed by which of its terminals is higher, and MP7's share is its charge over the sum of
the charges that flow into L. HL and HR are the headers' drains in every reading. A reading in
which L does not rise, or R does not fall, does not keep q2 or q3. A missing probe column, an
unreadable probe file or a run that ends before the third period is an error, never a kept or
broken item.

tests/test_statements.py holds hand-made operating points at and just past every number (the
on and off threshold, 0.2 V, 90%, 0.1 V and VDDH/2), unequal drops in both orders, q4 on readings
of each coupling and series place and on netlists with a broken diode, and garbled or missing
input. One point of r04 is run twice: MP7's charge into L from the model's Id agrees within 10%
with the charge through a 0 V source in series with its drain in the second run, whose terminal
current also holds the drain's capacitive current. The header drops are checked against the
states worked out by hand. MP1 and MP2 sit beside the headers in r04, so the side whose gate
node is low bypasses its header (drop under 0.01 V) while the other side drops, and q5 is
therefore broken by 0.1 V.

15.3 Drawable points
~~~~~~~~~~~~~~~~~~~~

Only points that can be drawn in one 52-site row are sampled, searched, ranked and reported.
src/safesize/drawable.py judges a point from its sizes alone, by the budget below, which takes
every value from the template and the relaxed column of the rule table.

1. A device takes the fewest fingers that the height of its band allows: 1.51 um for an lvt
   NMOS, 1.635 um for a standard NMOS and 0.92 um for an hvt PMOS. Its width is drawn as that
   count of equal fingers on the 0.005 um grid, and the study snaps every width to it.
2. A length under 0.18 um (relaxed poly.1a) and a finger under 0.42 um (0.47 um for
   pfet_01v8_hvt, whose ss model stops ngspice below about 0.46 um) are refused.
3. A device of n fingers has n + 1 contacted columns, 0.33 um wide where the finger is 0.70 um
   or wider (two licons one above the other) and 0.70 um below (two licons side by side).
4. The nine PMOS devices stand side by side on their own diffusions, 0.30 um apart (difftap.3).
   The single contact row between the bands carries every gate's pad and the poly bar of every
   multi-finger gate, so each NMOS device takes its own stretch of that row under the PMOS band:
   its gates or its 0.76 um pad, whichever is wider, with 0.30 um (npc.2) at each side. Its
   sources and drains lie under the PMOS band.
5. Half of difftap.3 at each edge, one site for the A pin and one for the Y pin's site centre
   complete the row, which must fit 52 sites (23.92 um).

The least point (every length 0.18 um, one finger of the least width) needs 19.70 um, so every
drawable point holds about 4.2 um of longer gates and extra fingers between all twelve devices.
The budget leaves the next release the margins below, which its generator must keep to draw
every admitted point.

==========================  ===================================================================
Margin                      Held for
==========================  ===================================================================
0.30 um between devices     diffusion spacing, and the li1 straps and met1 risers between them
0.30 um beside NMOS gates   nitride spacing of the pads, with an NMOS gate's stretch clear of
                            every PMOS pad and bar
0.15 um at each edge        half the diffusion spacing to the neighbouring cell
two sites (0.92 um)         the A pin on a site centre, and the output drain moved to a site
                            centre for Y
==========================  ===================================================================

The budget never shares a diffusion between devices in series and never places an NMOS pad
under a long PMOS gate, so it refuses some points that could be drawn (the design review's
case with long headers by about 2.4 um). It counts no room for li1 and met1 wiring beyond the
margins above, and no bus tracks of their own; the layout of the next release shows whether
they are enough. The MOS generator refuses an nfet_01v8 finger of 0.70 to 0.745 um drawn at the
bottom of the NMOS band with its li1 kept off the rail, so a generator must draw an MNO of such
a width higher in the band. The generator of section 16 draws the chosen point in 43 sites and
ten vectors spread over the box in 40 to 48 sites, every one clean.

The search box keeps the kit's least lengths (0.15 um) as lower bounds, so that the lengths that
can not be drawn are counted as refused rather than left out. The top of each range is lowered
to the largest size that can be drawn while every other size is at its least drawable value, so
that the box holds every drawable point. MNO is fixed at 0.18 um. The box is listed below with
the ranges of the first study (um).

========  ==============  ==============  ==============================================
Size      Least           Top             Top of the first study's range
========  ==============  ==============  ==============================================
wn1, wn2  0.42            9.06            12
ln1, ln2  0.15            1.0             1.0
wp12 to   0.47            3.685           4.0
wp78
lp12,     0.15            1.18            20 (4 for lp78); MP5/MP6 started at 0.5
lp34,
lp56,
lp78
wno       0.42            2.0             2.0
wpo       0.47            4.0             4.0
lpo       0.15            1.0             1.0
========  ==============  ==============  ==============================================

15.4 What was run
~~~~~~~~~~~~~~~~~

``make scc-study`` (src/safesize/study.py) assembles each run as signoff does: the corner's model
includes, ``.option seed=1``, ``.temp 27``, vdd = 1.8 V, vddl = 0.4 V, the cell netlist (the
reading at the point's sizes, as lsup_scc_1), then benches/scc1_driven.sp (the stated driver,
driver_um = 4) or benches/scc1_paper.sp (the ideal source) without its title line. The study adds
one wrdata line of the inner nodes for its grades, and on the probed runs the vectors of the
statement check. Each run has its own folder under build/study/scc and one ngspice thread, on 7
workers. A point converts at a corner when out_low_v and out_high_v meet the limits of
scc1_out_low (0.18 V) and scc1_out_high (1.62 V), read from signoff/safesize.limits.toml. A
simulator error or an output that can not be read counts as an error. The steps are listed below.

===================  ============================================================================
Step                 Runs
===================  ============================================================================
Wide search          the first 40 drawable points of 40-point Latin-hypercube batches
                     (scipy.stats.qmc, seed 1), which took 4305 points drawn; the same points
                     for all 192 readings, each at tt and ss, through the driver and from the
                     ideal source, the run at tt from the ideal source probed: 30720 runs in
                     2448 s
Narrow search        96 drawable points (seed 2) within a factor of 3 of eight centres: the best
                     points of the four best readings whose netlist keeps q4 (r13, r49, r61, r65)
                     and the points closest to keeping q1 to q5 of the four readings that came
                     closest (r06, r98, r99, r102): 3072 runs in 269 s
Differential         scipy's differential_evolution on the readings that keep q1 to q5 at some
evolution            point (r99 alone), with the seven that came closest making up eight (r02,
                     r04, r06, r97, r98, r102, r106): seed 1, a first population of 60 drawable
                     points with the reading's best point first, 100 generations, mutation 0.5
                     to 1, recombination 0.5, no polish and no tolerance: 16126 points evaluated
                     and 18026 runs in 2294 s
Driver bisection     the four best points of the search and the variant r41 (section 15.8), at
                     ss through the driver, 1 um and 64 um first and then six geometric steps:
                     40 runs
Size trials          the same four points with each of the 15 sizes multiplied and divided by
                     1.1 in turn, at ss through the driver: 120 runs
Variant              r41 at the sizes of the first study's choice, all four runs: 4 runs
===================  ============================================================================

The search evaluates a point first on the probed run at tt from the ideal source. A point that
keeps q1 to q5 then runs through the driver at tt, then at ss where tt converts, and at ss from
the ideal source where the driver does not convert there. Its objective falls in tiers, smaller
being better: a run in error (1000), a point that breaks the items (100 minus their least
margin), one that keeps them but does not convert at tt through the driver (10 minus its grade
there), one that converts at tt but not at ss (3 minus its grade at ss), and one that converts at
both (its worst delay at ss in us). A corner's grade is how close Y came to both limits (the
least of the lowest high level minus 1.62 V and 0.18 V minus the highest low level, over the
last 10% of each half-period) plus 0.05 times the swing of node R. The search is constrained
to drawable points (the row's spare width, or how far a length or finger falls short of its
least), so it never simulates a point that can not be drawn.

Points that keep q1 to q5 and convert at tt and ss through the driver are ranked by their worst
delay at ss to 5 ns, then by gate area (the sum of W x L). Where none converts at ss through the
driver, the fallback of section 3.2.1 of the plan ranks the points that keep the items, convert
at tt through the driver and convert at ss from the ideal source, by the objective and then by
area. It was not needed.

``make scc-study`` ran the two Latin-hypercube searches and was stopped at the differential
evolution. A first run of that step (``make scc-study SCC_STEP=search``) with 20 generations,
recombination 0.7 and four readings evaluated only 212 to 284 points a reading, since most of
its trial points could not be drawn, and found no point of r99 that converts through the driver
(best objective 11.6). The generations were raised to 100, the recombination lowered to 0.5 and
the count of readings to eight, and ``make scc-study SCC_STEP=search`` then ran the search and
the later steps from build/study/scc/runs.csv. The tables of this section are from those runs,
with the bisection and trials from ``make scc-study SCC_STEP=finish``, which ran them on the
four best points. No run ended in a simulator error, except one size trial (section 15.7). The
study's runs step at 2 ns at most, against 0.25 ns in the benches, and for the chosen point the
two steps gave worst delays within 1.5% of each other (section 15.9).

15.5 Latin-hypercube results
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wide search found no point that keeps q1 to q5. Across its 7680 points, 434 convert at tt
from the ideal source, 250 at tt through the driver, 126 at ss from the ideal source and 19 at ss
through the driver (17 readings). Every point that converts at ss through the driver has MP5 and
MP6 at 0.555 um or shorter, where the first study, which started them at 0.5 um, ran few points.
Of the 3840 points of the readings whose netlist keeps q4, 285 keep q1, 431 q2, 1215 q3 and 1544
q5. The narrow search found one point that keeps all five, r99 narrow/p066.

The items split the readings in two. Of the points of both searches in readings whose netlist
keeps q4, 152 keep q1 and q2, and every one of them breaks q5 except r99 narrow/p066. A header
gated at VGND, by L or by R, is fully on in one of the held states, so its drain sits at VDDH
and q5 is broken, unless MP1 or MP2 above it is off in that state. A header beside MP1 or MP2
(the header place) is bypassed by whichever of them is on, which q1 and q2 require. Readings
with a diode header outside the header place keep q5 at most of their points (700 of 800), but
keep q1 and q2 at none of them, and convert through the driver at ss at two points of the wide
search. Only r99 combines the two: its header is gated by the other branch's node and MP1 sits
above it gated by its own, so in each held state one of the two is off and the header's drain
floats down. The couplings above the diodes break q4 from the netlist. MP1 between MP5 and the
diode floats with A high, and those readings keep q1 at none of their 1280 points, as the design
review foresaw.

The table below, doc/scc_items.csv, gives every reading with its points, its conversions at each
corner through the driver (drv) and from the ideal source, the points that keep q1 to q5, and the
items at its chosen point: its best point that keeps all five, or its best point by conversion
where none does (ranked as in section 15.4, a point with a run in error last).

.. csv-table:: Readings and their items at the chosen point
   :file: scc_items.csv
   :header-rows: 1

15.6 Differential evolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search results are listed below (doc/scc_search.csv). Points counts every point evaluated,
and the last three columns count, of those that keep q1 to q5, the points that convert at tt
through the driver and at both corners.

=======  ======  =====  ======  ====  =======  =======  =====================================
Reading  Points  Runs   Errors  Keep  tt drv   Both     Least margin of the best point, V
=======  ======  =====  ======  ====  =======  =======  =====================================
r02      2240    2240   0       0     0        0        -0.066
r04      2245    2245   0       0     0        0        -0.048
r06      1578    1578   0       0     0        0        -0.038
r97      2249    2249   0       0     0        0        -0.052
r98      1986    1986   0       0     0        0        -0.025
r99      2079    3979   0       841   707      355      kept
r102     1934    1934   0       0     0        0        -0.045
r106     1815    1815   0       0     0        0        -0.047
=======  ======  =====  ======  ====  =======  =======  =====================================

Only r99 keeps q1 to q5, and 355 of its points also convert at tt and ss through the stated
driver. The seven other readings end at points where the latch barely moves (L near 0.8 V with A
high) and several items miss by a few tens of mV. The four best points of r99 are listed below.

==========  =========  =========  ========  ========  ========  =========
Point       ss delay   tt delay   Power at  Power at  Area um2  Spare row
            ns         ns         ss nW     tt nW               width um
==========  =========  =========  ========  ========  ========  =========
de/e01730   264.2      160.6      49.33     72.35     5.685     1.71
de/e01546   281.8      178.9      45.67     72.23     4.517     3.44
de/e02074   284.9      174.9      49.71     73.66     4.720     1.88
de/e01765   283.5      159.0      46.50     74.77     6.271     0.39
==========  =========  =========  ========  ========  ========  =========

15.7 Smallest drivers and size trials
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each of the four best points, the driver bisection runs the driven bench at ss with the
driver NMOS width driver_um (PMOS twice as wide), first at 1 um, which must fail, and at 64 um,
which must pass, then six geometric steps. The answer is the smallest passing width found. Each
of the 15 searched sizes was then multiplied and divided by 1.1 in turn (30 trials, widths snapped
to their fingers), and each trial was run at ss through the stated driver.

==========  ==========  =================================================  ========  ========
Point       Driver um   Widths simulated in order, um (p pass, f fail)     Convert   Drawable
==========  ==========  =================================================  ========  ========
de/e01730   2.828       1 f, 64 p, 8 p, 2.828 p, 1.682 f, 2.181 f,         29 of 30  27
                        2.484 f, 2.65 f
de/e01546   2.828       1 f, 64 p, 8 p, 2.828 p, 1.682 f, 2.181 f,         30 of 30  25
                        2.484 f, 2.65 f
de/e02074   3.018       1 f, 64 p, 8 p, 2.828 f, 4.756 p, 3.667 p,         29 of 30  27
                        3.22 p, 3.018 p
de/e01765   3.018       1 f, 64 p, 8 p, 2.828 f, 4.756 p, 3.667 p,         30 of 30  26
                        3.22 p, 3.018 p
==========  ==========  =================================================  ========  ========

The one trial of de/e01730 and de/e02074 that does not convert is MP1/MP2's width divided by 1.1
(0.43 um), which stops ngspice on the kit's ss model of pfet_01v8_hvt, so it is counted as an
error and not as a failure of the circuit. That width can not be drawn either. Every other trial
converts at ss. The trials that can not be drawn are those that take the row past 52 sites or a
finger under its least width.

15.8 The r41 variant
~~~~~~~~~~~~~~~~~~~~

The first study chose reading r41 (headers at VGND, MP1/MP2 beside MP5/MP6 gated by the other
branch's node, coupling above the diodes), and cells/lsup_scc_1.cdl held it at the end point of
a pattern search. r41 breaks the paper's stated states, so it is not the paper's circuit and has
left the library. It may come back as a cell of its own under its own name. The study runs it
at those sizes as a variant, whose figures are listed below.

=======  ======  ===========  ===========  ========  =========
Corner   Source  Y rise ns    Y fall ns    Power nW  Static pW
=======  ======  ===========  ===========  ========  =========
tt       driver  270.9        168.5        99.07     964.3
tt       ideal   90.29        175.7        97.87     20.14
ss       driver  297.3        297.5        57.21     70.35
ss       ideal   91.00        305.8        52.70     18.94
=======  ======  ===========  ===========  ========  =========

Its smallest driver at ss is 3.22 um (3.018 um fails), and its gate area is 9.94 um2. It keeps
q3 and breaks q1 (with A high MP2 is on, MP6 and MP1 are off), q2 (MP2 off and MP1 fully on with
A low), q4 (MP5 and MP6 are gated from RT and LT, above the diodes) and q5 (its grounded headers
drop nothing). It can not be drawn either: MPO and MNO are 0.15 um long, and with them at
0.18 um its row needs 30.45 um, over the 23.92 um of 52 sites.

15.9 Choice
~~~~~~~~~~~

lsup_scc_1 is reading r99 at de/e01730, the best point of the search by worst delay at ss and
then area. The headers MP3/MP4 are gated by the other branch's node (MP3 on R, MP4 on L),
MP1/MP2 sit in series above them as variable current sources gated by their own branch's node
(MP1 on L, MP2 on R), and MP5/MP6 are cross-coupled from R and L below the diodes. It keeps q1
to q5 at its point and converts 0.4 V at tt and ss through the stated driver in periods 2 and 3,
with a smallest driver of 2.828 um at ss (2.65 um fails) against the stated 4 um; at ss it
misses the first edge after A has been held high. cells/lsup_scc_1.cdl is written by hand with
these sizes and the paper's device names.

======  ===============  ========  ========  ===========================
Device  Model            W um      L um      Nets (drain, gate, source)
======  ===============  ========  ========  ===========================
MP1     pfet_01v8_hvt    0.475     0.5       SL, L, VPWR
MP2     pfet_01v8_hvt    0.475     0.5       SR, R, VPWR
MP3     pfet_01v8_hvt    0.8       0.345     HL, R, SL
MP4     pfet_01v8_hvt    0.8       0.345     HR, L, SR
MP5     pfet_01v8_hvt    0.58      0.2       LT, R, HL
MP6     pfet_01v8_hvt    0.58      0.2       RT, L, HR
MP7     pfet_01v8_hvt    0.75      0.18      L, L, LT
MP8     pfet_01v8_hvt    0.75      0.18      R, R, RT
MN1     nfet_01v8_lvt    0.76      0.755     L, A, VGND
MN2     nfet_01v8_lvt    5.68      0.56      R, VDDL, A
MPO     pfet_01v8_hvt    1.61      0.18      Y, RT, VPWR
MNO     nfet_01v8        0.62      0.18      Y, R, VGND
======  ===============  ========  ========  ===========================

Its gate area is 5.69 um2. By the row budget of section 15.3 it needs 22.21 um of the 23.92 um of
52 sites (1.71 um to spare), with MN2 in four fingers of 1.42 um and MPO in two of 0.805 um. The
items at its point are listed below, each with its least margin.

====  ====  ===========  ======================================================================
Item  Kept  Margin       Closest term
====  ====  ===========  ======================================================================
q1    yes   0.110 V      R at 1.01 V with A held high, against VDDH/2
q2    yes   0.100        MP7 carries all of L's charge, against 90%
q3    yes   0.078 V      MP2 drive 0.90 V against \|Vth\| 0.98 V while R falls
q4    yes   -            from the netlist
q5    yes   0.002 V      HL drops 0.102 V with A held high, against 0.1 V
====  ====  ===========  ======================================================================

q5 holds by 2 mV, so the point sits at the edge of the paper's header role. The search ranks by
delay and area only, and its points that keep q1 to q5 all lie on the same edge or close to it.
The figures below are those of the benches on this schematic, from ``signoff sim
signoff/safesize.toml scc1 scc1_paper --corner tt_027C_1v80,ss_027C_1v80 --schematic``. The
study's runs of the same point, at their 2 ns step, gave the worst delays 160.6 ns at tt and
264.2 ns at ss through the driver.

=======  ======  ===========  ===========  =========  =========  ========  =========
Corner   Source  Y rise ns    Y fall ns    Low V      High V     Power nW  Static pW
=======  ======  ===========  ===========  =========  =========  ========  =========
tt       driver  160.9        149.9        0.0000     1.800      72.46     960.8
tt       ideal   54.81        156.0        0.0000     1.800      70.92     16.58
ss       driver  268.1        251.1        0.0000     1.800      49.38     67.51
ss       ideal   84.18        307.4        0.0000     1.800      49.66     15.44
=======  ======  ===========  ===========  =========  =========  ========  =========

Against the r41 variant, in the study's runs through the driver, lsup_scc_1's worst delay is
264.2 ns against 297.5 ns at ss and 160.6 ns against 270.9 ns at tt. It draws 27% less power at
tt (72.35 nW against 99.07 nW), needs a smaller driver at ss (2.828 um against 3.22 um) and has
57% of the variant's gate area. Through the driver, Y rises 106 ns later at tt than from the
ideal source, while the fall edge moves by 6 ns. This is the edge on which MN2 discharges R into
A, so the driver's NMOS must carry the R branch's current that the ideal source sinks for
nothing (R2). Power and static power through the driver include the driver's own supply, whose
leakage gives most of the 961 pW at tt.

15.10 Plot
~~~~~~~~~~

.. figure:: figures/scc_study.png
   :width: 100%

   Worst delay at ss through the stated driver against gate area, for every point of the
   Latin-hypercube searches and the differential evolution that converts at tt and ss through
   the driver: filled where it keeps q1 to q5 (355 points, all of r99), hollow where it does not
   (45 points of 18 readings), and the chosen point starred. Drawn by ``make scc-plot`` from
   build/study/scc/runs.csv and de.csv.

16 lsup_scc_1
-------------

16.1 Function
~~~~~~~~~~~~~

lsup_scc_1 is the SCC level shifter of section 15 at the sizes of cells/lsup_scc_1.cdl. MN2
passes A to node R, MN1 pulls node L low while A is high, and the two stacked PMOS branches
hold the other node high. The output inverter has split gates (MPO on RT, MNO on R), so Y = !A.
Its ports, in the order of the schematic's subcircuit line, are listed below.

======  =========  ======  ============================================
Port    Direction  Layer   Use
======  =========  ======  ============================================
A       input      li1     signal on VDDL, from the stated driver of section 14.1
                           (an lvt inverter, L = 0.35 um); the kit's hd inverters
                           fail to drive it
VDDL    inout      met2    low supply, on the track at mid-height
VGND    inout      met1    ground rail
VPWR    inout      met1    power rail
Y       output     li1     signal on VPWR
======  =========  ======  ============================================

16.2 Generator and devices
~~~~~~~~~~~~~~~~~~~~~~~~~~

src/safesize/cells/lsup_scc_1.py draws the cell from its size vector, the sixteen widths and
lengths that the study's drawable function reads (section 15.3). It splits each width into
fingers as that function does, and it refuses a vector that the function does not admit and a
cell of more than 52 sites. The devices at the sizes of the schematic are drawn as below.

======  ===============  ==========  ========  ========
Device  Model            Finger um   L um      Fingers
======  ===============  ==========  ========  ========
MP1-2   pfet_01v8_hvt    0.475       0.5       1
MP3-4   pfet_01v8_hvt    0.8         0.345     1
MP5-6   pfet_01v8_hvt    0.58        0.2       1
MP7-8   pfet_01v8_hvt    0.75        0.18      1
MN1     nfet_01v8_lvt    0.76        0.755     1
MN2     nfet_01v8_lvt    1.42        0.56      4
MNO     nfet_01v8        0.62        0.18      1
MPO     pfet_01v8_hvt    0.805       0.18      2
======  ===============  ==========  ========  ========

The generator shares its wiring levels, gate bars, pads and cuts with lsup_dcvs_1 through
src/safesize/cells/shifter.py, and its device and strap helpers with the logic cells through
src/safesize/cells/pair.py.

16.3 Floorplan
~~~~~~~~~~~~~~

The PMOS band holds the two stacks side by side, each with its diode nearest the middle of the
pull-down side: MP7, MP5, MP3 and MP1 from the input edge, then MP2, MP4, MP6 and MP8, and MPO
at the far end. Neighbours in a stack face each other with the node that they share, which is
joined in li1. The pass gate MN2 takes its own stretch of the contact row between MP1 and MP2,
where its gates meet in a poly bar that carries the VDDL pad, with two vias to the VDDL track.
MN1 sits under the input end beside the A pad, and MNO under the output end.

Gates of one net that stand side by side share one bar and one pad in the contact row. Node L
climbs from each of its pads through two vias to a met2 bus over the PMOS band, and node R
drops from each of its pads to a met1 bus over the NMOS band, which also takes MN2's drains, so
the two nodes never cross. MN2's sources join the A pin over a met1 bus along the foot of the
NMOS band. MN1's drain climbs in li1 through the contact row to MP7's pad and drain, and MNO's
gate joins MP8's pad in poly. The Y pin is MNO's drain carried in li1 to a lane under the PMOS
band that joins MPO's drains. A device of several fingers in a stack joins its columns of one
net with that lane in li1 or with a met1 strap over the band, alternately along each stack so
that neighbouring nets never share a level, and RT reaches MPO's pad over such a strap.

The cell takes 43 sites (19.78 um). The picture below was drawn by ``make datasheet-pictures``
with the KLayout module (src/safesize/pictures.py). Implants are hidden and the threshold
implants drawn as outlines.

.. figure:: figures/lsup_scc_1.png
   :width: 100%

   lsup_scc_1 at the sizes of cells/lsup_scc_1.cdl, with the input edge on the left.

16.4 Size vectors
~~~~~~~~~~~~~~~~~

The generator is tested on ten vectors spread over the study's box,
tests/cases/lsup_scc_1/vectors.csv, written by ``make scc-vectors`` as the first ten points
that the drawable function admits from Latin-hypercube batches with seed 14. The same target
printed the sites and the devices of more than one finger below.

======  =====  ========  =========================================================
Vector  Sites  Width um  Devices of more than one finger
======  =====  ========  =========================================================
1       48     22.08     MN1 2
2       47     21.62     MN1 4, MP1 4, MP2 4
3       44     20.24     MN2 2, MP3 2, MP4 2, MP7 2, MP8 2, MPO 3
4       45     20.70     MP7 2, MP8 2, MPO 2
5       48     22.08     MN1 3, MP1 2, MP2 2, MP5 2, MP6 2, MP7 3, MP8 3
6       47     21.62     MP7 3, MP8 3
7       41     18.86     MN1 3
8       40     18.40     MPO 4
9       47     21.62     MN2 4, MP3 2, MP4 2, MNO 2, MPO 2
10      47     21.62     MN1 2, MN2 2, MP5 2, MP6 2, MP7 2, MP8 2, MPO 2
======  =====  ========  =========================================================

tests/test_scc_layout.py draws every vector and judges it with ``safesize check``, alone and
beside itself in every flip. All ten are clean, so tests/cases/lsup_scc_1/misses.csv lists no
miss. ``make scc-vectors-lvs`` draws vectors 1 and 2 with a schematic of their own sizes and
runs signoff's drc and lvs on them, and both passed. The same tests refuse a vector over the row
budget and a cell of 53 sites, and show that a change of one width reaches the LEF.

16.5 Sign-off
~~~~~~~~~~~~~

signoff's drc, abutment, lvs, pex, lef, original and rebuilt checks pass on lsup_scc_1 in
``make test``, and its planted fault mp8_diode (tests/faults/mp8_diode.patch, which leaves out
the li1 from MP8's pad to its drain) fails lvs as it must. signoff's logic check passes on the
extracted cell at tt. At ss it fails, and so do the rows scc1_out_low and scc1_out_high, each
with its own row in signoff/pending. In the ss run of scc1 the extracted cell does not follow
the first rise of A, from the held state of the operating point, within the half-period of
500 ns, so the second period, the first that the bench judges, has no rising edge of Y. It
follows the later edges, and its slowest measured fall is 436.5 ns (section 16.6).

16.6 Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make scc-layout`` runs the driven deck (scc1) and the paper deck (scc1_paper) on the schematic
and on the netlist that ``signoff extract`` writes, at tt and ss, and writes doc/scc_layout.csv.
Its figures are listed below, schematic first.

=======  ======  ===============  ===============  ===============  ==============
Corner   Source  Y rise ns        Y fall ns        Power nW         Static pW
=======  ======  ===============  ===============  ===============  ==============
tt       driver  160.9 / 242.0    149.9 / 224.4    72.46 / 91.96    960.8 / 960.7
tt       ideal   54.81 / 95.20    156.1 / 242.1    70.92 / 91.25    16.58 / 37.96
ss       driver  268.1 / none     251.1 / 436.5    49.38 / 53.79    67.51 / 67.47
ss       ideal   84.18 / none     307.4 / 482.5    49.66 / 48.62    15.44 / 35.49
=======  ======  ===============  ===============  ===============  ==============

The delays are those of an input that toggles every 500 ns. At tt the layout adds about half
to each delay through the driver and about 27% to the power.
At ss the rise is not measured on the extracted netlist for the reason of section 16.5.

The same target measures node R's capacitance on the extracted netlist with A held high at tt
(R at 1.307 V). An AC current into R with every other net held gives 10.70 fF, and a hand sum
from the kit's model parameters at that operating point gives 10.11 fF (5.5% under), within the
20% that the check allows. The hand sum holds 4.52 fF of extracted wiring, 2.62 fF of gates,
1.66 fF of junctions and 1.31 fF of MN2's overlaps, and doc/scc_node_r.csv lists each term. The
same measurement on the schematic (doc/scc_node_r_schematic.csv) reads 5.16 fF against a hand
sum of 4.65 fF, so the layout about doubles node R, and 4.52 fF of the 5.54 fF that it adds is
wiring.

16.7 Area
~~~~~~~~~

lsup_scc_1 takes 80.70 um2 (43 sites), 2.30 times the kit's shifter
(sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1, 35.03 um2) and 83% of lsup_dcvs_1. The
drawable function of section 15.3 budgets 22.21 um of row for this point, and the drawn cell
takes 19.78 um, because MNO's gate joins MP8's pad and MN1 sits under the input end, so neither
needs a stretch of its own in the contact row. The lock's stretch row scc1_area (at most 35 um2)
is judged on the bounding box, 90.20 um2 with the rails' overhang, and is printed as missed in
``make test``.

17 Routed Block
---------------

17.1 Design
~~~~~~~~~~~

The reference block (block/safesize_block.v, top cell safesize_block) shows every row cell
abutted at arbitrary offsets, routed, and signed off as a whole. Six inputs from the 0.4 V
domain pass through three lsup_scc_1 and three lsup_dcvs_1. Each shifter's output is restored
by inv_1 and driven to its output port by buf_2, and tie_1 drives two constant outputs. Its
ports are listed below.

============  =========  ====================================================================
Port          Direction  Function
============  =========  ====================================================================
in_l[5:0]     input      0.4 V inputs on the south edge, through lsup_scc_1 (0 to 2) and
                         lsup_dcvs_1 (3 to 5)
out_h[5:0]    output     1.8 V outputs on the north edge, equal to in_l
const_hi      output     tie_1 HI
const_lo      output     tie_1 LO
VDDL          supply     0.4 V, met3 pin on the west edge
VPWR, VGND    supply     1.8 V and ground, met2 pins at the north edge
============  =========  ====================================================================

The block has five rows of 122 sites. tap_1 stands at sites 0, 60 and 120 of every row, so that
every row keeps two spans of 58 free sites. The three rows at the south edge hold one shifter in
each span, centred in it, and the two rows above hold the output cells. fill_1 closes every gap.
VPWR and VGND rails run out of the core to a met2 strap on the west and east side, and VDDL
reaches each shifter row through a met3 stripe over the row's met2 track, with via2 pairs every
4.6 um along each shifter. Plan change 7 gives the floorplan and supplies in full.

The picture of the routed block (figures/safesize_block.png, 20 pixels per um) and the small
pictures of the cells in section 17.4 (figures/cells, 30 pixels per um) were drawn by
``make datasheet-pictures`` with the KLayout module (``python -m safesize.pictures``).

.. figure:: figures/safesize_block.png
   :width: 100%

   The routed block, input edge at the bottom. The shifter rows are the lower three.

17.2 Flow
~~~~~~~~~

``make block`` runs the project's own OpenROAD script (block/flow.tcl) on the committed LEF views
and stops on the first step that fails. No stock script of the flow is used, so no buffer is
added at a port or removed from the netlist. The steps are listed below.

====  ====================================  =====================================================
Step  Command                               What it does
====  ====================================  =====================================================
1     openroad block/flow.tcl               links the netlist to the LEF views, builds the
                                            floorplan on safesize_site, places the taps and the
                                            shifters, draws the supplies, places the pins and
                                            the output cells, judges the taps of the placed
                                            block (python -m safesize.block taps), fills the
                                            rows, and routes
2     python -m safesize.block double       doubles every single-cut pin via (section 17.3)
3     openroad block/finish.tcl             runs the router's check on the whole block, writes
                                            final.odb, final.def and final.v
4     python -m safesize.block gds          merges the cells' GDS into the routed DEF
                                            (final.gds)
5     python -m safesize.block report       figures of the block, and the netlist after routing
                                            against the written one
====  ====================================  =====================================================

The router works from the technology LEF (lef/safesize_tech.lef), which src/safesize/techlef.py
writes from tech/rules.csv and ``make views`` copies into lef/. It holds li1, met1, met2 and
met3 with their relaxed widths, spacings and areas, pitches of one site on the vertical layers
and of one and two tracks on met1 and met3, and two vias of two cuts on every cut layer as the
default vias, with one single-cut pin via (section 17.3). OpenROAD links the LEF views alone
and warns that no cell has Liberty, which no step needs: placement is not timing-driven and no
buffer is inserted.

17.3 Two cuts on every via
~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow makes the two-cut vias the router's default vias, so every via that it draws between
met1 and met3 has two cuts. OpenROAD's detailed router places only single-cut vias on cell pins,
and finds no access point on several li1 pins without one, so the technology LEF also holds a
single-cut via on mcon (L1M1_1), not marked DEFAULT, the only single-cut via in it. The pin vias
from li1 to met1 are therefore left single. ``python -m safesize.block double`` replaces each one
by a two-cut via, centred on it or moved by half a cut pitch, upright or sideways, and keeps the
first form with which the router's check of the whole block stays clean. A via with no clean
form keeps its single cut, is named in the output, and is reported by the checker on the block,
which fails ``make block-check`` until the finding stands in signoff/pending with the checker's
words (plan change 7.5).

In the run of ``make block`` in ``make test``, the router drew no routing violation, and all 38
pin vias were doubled in six rounds. In signoff's faults check, the planted block_single_cut
keeps every pin via single, and ``make block-check`` in that copy reports mcon.cuts at all 38
pins (build/signoff/safesize/faults/block_single_cut/command.log), so the checker sees every
single cut that the step leaves.

17.4 Results
~~~~~~~~~~~~

The figures below come from build/block/report.txt, written by ``make block`` in
``make test``. Utilisation counts every cell but fill_1 against the core, and the wire length is
the routed signal wire in the final DEF, taken segment by segment.

=======================  ================================
Figure                   Value
=======================  ================================
Die                      66.24 um x 28.56 um
Core                     5 rows of 122 sites, 1144.8 um2
Utilisation              63.1%
Routed signal wire       362.9 um
Pin vias doubled         38 of 38
=======================  ================================

The cells of the routed block are counted below, with their small pictures.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Cell
     - Count
     - Picture
   * - tap_1
     - 15
     - .. image:: figures/cells/tap_1.png
   * - fill_1
     - 225
     - .. image:: figures/cells/fill_1.png
   * - tie_1
     - 1
     - .. image:: figures/cells/tie_1.png
   * - inv_1
     - 6
     - .. image:: figures/cells/inv_1.png
   * - buf_2
     - 6
     - .. image:: figures/cells/buf_2.png
   * - lsup_dcvs_1
     - 3
     - .. image:: figures/cells/lsup_dcvs_1.png
   * - lsup_scc_1
     - 3
     - .. image:: figures/cells/lsup_scc_1.png

Every instance of the written netlist is in the netlist written after routing, with its own
cell, and the flow added only tap_1 and fill_1 (``python -m safesize.block report``). The taps
of the placed block lie in the same columns in every row, and every point of every other cell
lies within 13.8 um of a tap's centre in its row, under the kit's 15 um
(``python -m safesize.block taps``).

``safesize check`` judges the block GDS whole (``make block-check``) and finds no violation of
the relaxed rules or the two-cut rule, so no block:check row stands in signoff/pending. signoff's routed check in ``make test`` finds every row
cell in the block as now drawn, no DRC violation in Magic or in the kit's KLayout deck, and LVS
matching 98 devices.

``signoff run --early`` judges a placed block's taps and constraints through a block-kind
configuration with the block's SDC. The project writes that configuration when every row cell has
Liberty (release 4). Until then the tap check above judges the placed block, and the pending row
block:early holds the early run as an open item of the project.
