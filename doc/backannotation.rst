Back-annotation of the extracted cells
======================================

The sign-off extraction (Magic, with wiring R and C) writes every gate finger as its own
instance and splits every net into subnodes joined by wiring resistors. We read that file
with ``python3 -m athwartcap.backannotation --cells PATH`` and sum its parasitics per net
class and side.

Method
------

- The wiring resistors (R lines) join subnodes into nets by union-find. The Rfloat lines
  to node 0 (1e15 ohm) are left out. The rppd devices are X lines and join nothing.
- A CG finger is an nmos with a channel end on the OUTP or OUTN net, and its other end is a
  cascode net of that side. A CS finger joins a cascode net to VSS, and its gate net takes
  the cascode net's side. The CS gate that shares a cap_cmim with INP or INN is the group A
  gate, and any other CS gate of the side is the group B gate. The CG gates form the VCA net.
- A leftover net takes a side only if every sided net it meets through a device is on one
  side. IBIAS, LOWPWR and the divider nodes stay common (``-``).
- Every C line is added to the cell of its two net classes, in either node order.
- A resistance is the effective resistance of the wiring network between two terminal sets,
  each shorted together, solved with numpy on the net's Laplacian.
- The equal-share resistance (``resistance_shared`` rows) has the sinks apart, each drawing the
  same share of one ampere, and gives the power-equivalent resistance, the sum of the transfer
  resistances over the square of the sink count. It is never below the shorted figure.
- The VCA net is also measured from the P to the N CG gates and from the bypass plates to all
  CG gates. The star's middle arm (``vca:bypass`` to ``vca:star``) is the second less a quarter
  of the first.
- The legs of a class are the cascode nets its fingers reach. The per-leg capacitance is the
  total over the legs, and the per-leg resistance is the total times the legs.
- The source shift rows (``shift``) come from the VSS net with every subnode apart, solved
  against the port node (Source shift on VSS below).

Both bypass capacitors sit on the one VCA net, so their plates are shorted together for the
resistance to the CG gates of either side.

Results of the a9a52f4 sign-off run
-----------------------------------

The table is tests/cases/backannotation.csv, written by
``python3 -m athwartcap.backannotation --cells build/signoff/cascode_driver-first/netlists/cascode_driver.spice
--run a9a52f4 --write tests/cases/backannotation.csv`` from the extraction of the first driver's
``make first`` run on a9a52f4. The table it replaces was read from the run of d5c70cc on the
layout of a8cb0f7, whose tap diffusion under the VSS spine was 2 um tall where it is now 5 um.
Against it the gate nets carry 0.014 to 0.03 fF more to VSS and the cascode nets 0.0003 fF more.
The totals that hold these rise by as much, and every other row is the same. Per side, in fF and ohm:

=======================================  ==========  ==========
Figure                                   P           N
=======================================  ==========  ==========
Gate A, all pairs                        260.5       261.7
Gate A to VSS                            183.6       184.8
Gate B, all pairs                        74.1        74.1
Gate B to VSS                            45.0        45.0
Gate A to gate B                         9.7         9.7
Cascode, all pairs                       288.5       288.5
Cascode to VSS                           109.6       109.6
Cascode to output                        99.6        99.6
Cascode to VCA                           37.8        37.8
Cascode to gate A and B                  41.2        41.2
Output, all pairs                        226.1       226.0
VCA bypass plates to CG gates            29.9        29.9
Input plate to CS gates (group A)        0.83        0.83
OUT pin to CG drains                     13.5        9.0
Equal share, C_IN plate to CS gates      1.38        1.38
Equal share, OUT pin to CG drains        14.9        10.4
Equal share, VCA bypass to CG gates      32.0        32.0
=======================================  ==========  ==========

Between the halves, the P CG gates are 40.8 ohm from the N CG gates, and the star's middle arm
to the bypass plates is 9.6 ohm.

Gates A and B together carry 315.1 fF to other nets (228.6 fF of it to VSS) once the 9.7 fF
between them is left out.

Source shift on VSS
-------------------

The replica sets the legs' gate voltage against its own source, so any voltage that the VSS
wiring puts between the replica's source and the legs' sources adds to the legs' gate-source
voltage. The supply current of the first driver rose by 1.4 to 2.0 mA (3.6 to 4.9 %) in
extraction, and the runs below put that rise on the VSS wiring's resistance.

In the cells file the VSS net is 327 subnodes joined by 1767 wiring resistors. The port node is
the node named ``VSS``, the label at the left end of the VSS spine, which 19 resistors meet (the
lowest 0.27 ohm). The 117 CS fingers of a side put their sources on 63 subnodes along the legs'
row, 0.18 ohm from the port node with the sources shorted. The four replica fingers (two a
half) share two source subnodes in the far bias row, 14.3 ohm from the port node, next to the
step switches, the group B switches and the VSS ends of the VCA and LOWPWR dividers. Every bulk
terminal of the block sits at one potential, so the substrate meets the VSS wiring at one point.

We solve the VSS net on its Laplacian with the port node as reference. A terminal set draws
current into its subnodes and we read three differences of mean terminal voltages:

=========================  =================================================================
Reading (``to_net``)       Mean voltage
=========================  =================================================================
``vss:replica_over_cs``    replica sources less the side's CS sources
``vss:replica_over_bulk``  replica sources less the replica bulks
``vss:cs_over_bulk``       side's CS sources less their bulks
=========================  =================================================================

Each row gives one reading per ampere drawn by one terminal set (``net``). The CS fingers of a
side share one ampere evenly, with the other side drawing the same, since both halves carry the
same current in the supply bench. The replica, step switch and group B switch fingers draw one
ampere a half, spread evenly over the fingers of both halves. A divider draws one ampere at its
VSS end. The legs of a CS row are the side's legs, and its per-leg figure is the total times the
legs, so it is the reading per ampere of one leg when every leg draws alike. For another design
the model takes the per-leg figure over that design's legs, which keeps the reading per ampere of
a leg as read from this layout. The other rows do not scale.

The figures of the a9a52f4 run, the same on both sides and as in the table it replaces, in ohm:

=====================  ==================  ====================  =================
Drawn by (``net``)     replica_over_cs     replica_over_bulk     cs_over_bulk
=====================  ==================  ====================  =================
CS sources, per half   -0.0812             0.0001                0.0813
Replica sources        28.3846             28.3525               -0.0322
Step switch sources    19.7458             19.7136               -0.0322
Group B switch         19.4377             19.4055               -0.0322
VCA divider end        5.9831              5.9670                -0.0161
LOWPWR divider end     3.7242              3.7081                -0.0161
=====================  ==================  ====================  =================

So the shift is the replica's own current and the bias row's other currents on the 14 ohm path
to the port, not the legs' current, which lifts the legs' own sources 0.08 ohm per ampere above
the replica's. At tt in high mode, 350 uA in each replica, the VCA divider's current and the legs'
current give 9.26 mV on the legs' gates, and the replica's source sits 10.92 mV above its bulk.

The operating point of the extracted form with the wiring (``operating.solve(..., "extracted",
wired=True)``) holds the bias node's currents as solved with every source on the port. It then
raises the replica's gate by its body effect at the replica-over-bulk reading, raises the legs'
gates of both groups by that and the replica-over-CS reading, and sets the legs' source-bulk
voltage to the CS-over-bulk reading. The legs' current moves the readings, so they are found by
fixed-point iteration, at most 40 steps to 10 nV. The schematic form carries no shift, and the
half circuit can leave it out (``Variant(source_shift=False)``) to match a study netlist that has
no VSS wiring.

Stack layout
~~~~~~~~~~~~

The stack (``"cascode_bias": "stack"``) puts a CG replica of the same size on the CS replica in
each half. The reader takes the CG replica as the diode on IBIAS whose other channel end is not
VSS, and that end's net (MIRROR) as the gate net of the CS replica and the step device. Under
the divider the replica's gate is IBIAS, as before. The stack draws no VCA divider, because
r_vca joins IBIAS to VCA and carries no current into VSS. Its table therefore has no
``vss:vca_divider`` row, in the same way as a design without a step has no step switch row. We
chose a missing row over a row of zero because a zero would read as a measured figure. A
divider design modelled on a stack layout's table would then lose its divider's shift without
notice, while a missing row stops the model.

We drew the first driver with the stack (``tests/cases/stack_driver.json``, written from
``biasstudy.variant(design.load(), "stack")``) in two ways. Each was built with ``make
DESIGN=tests/cases/stack_driver.json BUILD=build/stack all`` and judged with ``signoff run
signoff/cascode_driver.toml -D build=build/stack -D variant=-stack --only drc,lvs,pex``, and DRC,
LVS and the extraction passed for both. The table was then read with ``python3 -m
athwartcap.backannotation --cells build/signoff/cascode_driver-stack/netlists/cascode_driver.spice``
using the reader of aa97fcb.

- Far row (layout of d2ccbf3). Both replicas stand in the far bias row, where the divider
  design has its replica.
- Own column (layout of 3797dec). The two replicas form a leg of their own left of R_B. The CS
  replica's source strap drops on Metal3 onto the VSS spine, which is extended left under it,
  and the port label stands about 11 um to its right. MIRROR joins R_B's riser, and an IBIAS riser on the left takes
  the CG replica's drain and gate up to the small row's channel. Its table is
  ``tests/cases/backannotation_stack.csv``.

The driver is now this layout at 775 uA, so its table is read from the extraction of the main
sign-off run (``--cells build/signoff/cascode_driver/netlists/cascode_driver.spice --run
a9a52f4``). Against the table of the adc6fad run, whose tap diffusion under the VSS spine was
2 um tall where it is now 5 um, the gate nets carry 0.014 to 0.03 fF more to VSS and the cascode
and common nets under 0.003 fF more. The totals that hold these rise by as much, and every other
row is the same. ``make test`` runs the sign-off
before pytest, and ``tests/test_backannotation.py`` holds the table to that extraction as it does
the first and second layouts' tables.

``replica_over_cs`` in ohm, the same on both sides:

=====================  ==============  ==============
Drawn by (``net``)     Far row         Own column
=====================  ==============  ==============
CS sources, per half   -0.0811         -0.1812
Replica sources        27.4389         4.9398
Step switch sources    18.3486         -0.0903
Group B switch         18.0405         -0.0903
LOWPWR divider end     3.7637          -0.0452
=====================  ==============  ==============

The far row repeats the first driver's cause: 27.4 ohm per ampere of replica current against
28.4 ohm there, and the bias row's other currents lift the replica's source too. In its own
column the replica sits by the port, so the small row's currents now lift the legs' sources a
little more than the replica's. ``replica_over_bulk`` follows ``replica_over_cs`` within
0.09 ohm in both layouts, and ``cs_over_bulk`` stays under 0.09 ohm.

The 4.94 ohm left is almost all inside the finger's own source terminal. Magic places the
replica's two fingers on one source subnode, 4.914 ohm from the port node in the new layout and
27.166 ohm in the far row. Each pair of CS fingers of the legs shares a source strip in the same
way, and its subnode is 4.651 to 4.746 ohm from the port node. So the strap from the replica to
the spine adds about 0.2 ohm, and the rest is the source strip, its vias and its bar, which
every leg finger pair has too. Since the replica and a leg finger carry about the same current,
that part cancels in the gate-source voltages. It still counts in the reading per ampere of
replica current, so the goal of under 2 ohm is not met by the layout alone. It would need a
replica of more source strips, which changes the mirror's matching to the legs.

Second simulation
-----------------

``python3 -m athwartcap.supplyshift --cells build/signoff/cascode_driver/netlists/cascode_driver.spice
--run be65def --corners tt ss_hot ff_cold --write tests/cases/supply_shift.csv`` ran on commit
1eaa571. It runs the supply bench through ``signoff sim`` on the cells file of the be65def run
with every wiring C dropped and every wiring R shorted but those of VSS (vss_only), and with no
wiring at all (no_wiring), and puts the model beside each. High-mode supply current, in mA:

=========  ==============  ===========  ============  ===========  ========
Corner     Sign-off        vss_only     Model, shift  no_wiring    Model
=========  ==============  ===========  ============  ===========  ========
tt         42.078          42.140       42.146        40.395       40.387
ss_hot     40.846          40.912       40.902        39.426       39.416
ff_cold    43.723          43.789       43.772        41.690       41.682
=========  ==============  ===========  ============  ===========  ========

The VSS wiring alone gives 103 to 105 % of the rise, and the rest of the wiring takes 0.06 to
0.07 mA back. The model with the shift repeats the vss_only runs within 0.02 mA in high mode and
0.09 mA in low mode (32.30 against 32.22 mA at tt), where the step device and its switch still
take the replica's source as their reference. A direct ngspice operating point of the vss_only cells at tt (not kept)
read 9.26 mV between the replica's and the legs' mean source voltages, 10.92 mV from the replica's
source to its bulk and 1.66 mV from the legs' sources to theirs, which the model gives to 0.01 mV.

Against the sign-off run the model is now 0.068, 0.055 and 0.049 mA high at tt, ss_hot and
ff_cold (``tests/cases/model_residual.csv``), where it was 1.43 to 2.04 mA low. No second
signed-off layout of the second repair exists yet, so the figure is measured on the first
driver alone.

Scaling
-------

The table describes the first layout only. A design with other leg widths, another group B
share or other passives is drawn with other wiring, so the model scales each part of the
table by what the generator draws for that design. The rule is set from the first layout and
Magic's coefficients alone, and no other layout's extraction went into it.

- The Metal5 plates on the gate (C_IN, C_F and the other half's C_N) and on gate B (C_AC) are
  valued from Magic's area and perimeter coefficients on the design's own plate sizes. So is a
  gate track that the generator adds when a gate misses a plate (see below).
- Everything else in a part keeps the table's figure on the first layout. That figure is split
  among the quantities its wiring follows, in proportion to an estimate from Magic's
  coefficients on the first layout's geometry, and each share scales with its quantity.
- A resistance part adds the sheet resistance of its long tracks, on the lengths the design
  draws, to what was left of the table's figure on the first layout.

On the first layout every part equals the table's figure, so the model there is unchanged.

The plate that faces away from the gate sits on a node that is the gate's at 2.45 GHz too,
because C_IN and C_F are about 15 ohm there. C_IN's top plate is the in_vss part and follows
its perimeter. C_F's top plate (about 7 fF at 51 um) lies on the feedback node, which carries
no wiring part, and it is left out as it was before.

The quantities come from ``athwartcap/drawn.py``, a plan of the rules of
``layout/cascode_driver.py`` and of the kit's device footprints. It places the legs at the
pitch that their fingers set, the caps' row from the plate sizes, the towers where a gap
between legs meets a plate of its own gate, and the small row from the resistor lengths. The
columns stand right of the widest row, so every track that runs to a column follows that width,
which a long R_F sets. Where a design gives its CG legs their own finger count, the wider of
the CS and CG devices sets the pitch and the leg's strap, the CS device the gate bars and source
straps, and the CG device the OUT stub. The tests draw ten designs with the generator and hold
the plan to what is drawn: the first layout, 15 fingers with 1 or 3 of 9 legs in group B, a
design without a step, a gate whose towers miss C_IN, a group B without a tower, the greatest
grid end (17 CG fingers over 15 CS fingers), and three stack designs (below).

======================================  ================================================================
Part                                    Follows
======================================  ================================================================
gate_vss, cs_gate_vss                   Metal5 plates of C_IN, C_F and C_N and a gate track (Metal4,
                                        1 um) where a plate is missed, by coefficients, then the group A
                                        fingers, gate bar width, bus length, source straps under the bus,
                                        tower width and C_AC's top plate perimeter, and a fixed rest
gate_vca, gate_drain                    group A fingers, tower width (the risers cross the legs' OUT and
                                        VCA tracks) and bus length
gate_gate_b                             length the two buses run side by side, group B gate bars under
                                        the gate bus and C_AC's top plate perimeter
gate_in                                 C_IN's Metal5 perimeter
gate_cascode, gate_b_cascode            fingers and span of one leg and the pitch, per leg
gate_b_vss                              C_AC's Metal5 plate, group B tracks (Metal4) and a bus drawn as a
                                        track (Metal2), by coefficients, then the group B fingers, bar
                                        width, bus length, straps under the bus and tower width
gate_b_vca, gate_b_drain                group B fingers and tower width
cascode_a/b_vss, _drain, _cg_gate       fingers of the leg (the devices' strips) and its span (the
                                        Metal3 strap), per leg
drain_vss, drain_cg_gate                fingers of all legs (CG drain strips), legs (stubs and pin
                                        risers) and OUT track length to its column, and a fixed rest
in_vss                                  C_IN's top plate perimeter
vca_vss                                 fingers of all legs (CG gates), legs (gate stubs), VCA track
                                        length to its column and C_BYP's top plate perimeter
drain_out                               Metal5 column from the OUT pin (P half), Metal4 feeder from the
                                        last leg to the column and a third of the track along the legs,
                                        by sheet resistance, and a rest over the legs
gate_cs_gate                            risers under C_IN (or C_F's and the track between the tabs) by
                                        sheet resistance, and a rest over the group A legs
cg_gate_star                            VCA feeder from the last leg to the column by sheet resistance
star_vca                                VCA feeder from C_BYP's tab to the column and the column down to
                                        the legs' channel, by sheet resistance
======================================  ================================================================

The coefficients are those of the default style of
``$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech``. Metal5 takes 7.136 aF/um2 and
27.527 aF/um to the substrate, Metal4 8.948 aF/um2 and 29.083 aF/um, Metal2 18.180 aF/um2 and
34.798 aF/um, and Metal2 to Metal5 are 88 mohm a square.

The split is ``tests/cases/wiring_split.csv``, written by ``$PYTHON_EXE -m athwartcap.wiringsplit
--devices build/devices --write tests/cases/wiring_split.csv`` on the layout of be65def. The tool
draws the first layout with the generator, finds its nets with klayout, names each shape after
the method that drew it, and estimates each piece's capacitance: area to the nearest conductor
below and above or to the substrate, fringe from the net's outline to what lies within 0.5 um
outside it, and sidewall to facing shapes within Magic's 8 um halo. A top plate lies inside its
MIM, so it takes the perimeter coefficient of TopMetal1 to the substrate and 18.0 aF/um to the rim
of its own bottom plate, from the lone cap_cmim below. The estimate leaves out shielding between
facing edges, so it serves for the split and not as a figure of its own. Per half, against the
table:

=======================================  ==========  ==========
Part                                     Table fF    Estimate fF
=======================================  ==========  ==========
Gate to VSS and other nets               189.8       175.1
Gate to VCA                              11.2        7.7
Gate to gate B                           9.7         9.4
Gate to output                           7.5         5.7
Gate to cascode, per leg                 4.5         3.4
Gate B to VSS and other nets             53.0        50.4
Cascode to VSS, per leg                  12.2        13.0
Cascode to output, per leg               11.1        11.3
Cascode to VCA, per leg                  4.2         7.0
Output to VSS, other nets and VDD        67.7        92.9
Output to VCA                            47.3        76.7
Input to VSS                             7.9         9.7
VCA to VSS, VDD and other nets, a half   134.3       143.7
=======================================  ==========  ==========

Checks against Magic
~~~~~~~~~~~~~~~~~~~~

We extracted a lone 57 um cap_cmim and lone Metal4 straps 300 um long, capacitance only, with
the kit's rc file in a scratch folder: ``magic -dnull -noconsole -rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl``, where ``extract.tcl``
reads each GDS, then runs ``extract style ngspice()``, ``extract all``, ``ext2spice cthresh 0``
and ``ext2spice``. The cap_cmim was ``build/devices/cmim_w57_l57.gds`` of ``make all`` on be65def.

==================================  ==============  ==============
Shape                               Magic fF        By hand fF
==================================  ==============  ==============
cap_cmim 57 um, Metal5 plate        30.5796         30.580
cap_cmim 57 um, top plate           8.0996          8.464
cap_cmim 57 um, between plates      4.0839          (18.0 aF/um)
Metal4 strap 1 um x 300 um          20.1924         20.192
Metal4 strap 2 um x 300 um          22.9349         22.935
==================================  ==============  ==============

By hand, the Metal5 plate is 58.2 um a side, so 58.2 x 58.2 x 7.136 + 4 x 58.2 x 27.527 aF =
24.171 + 6.408 fF. A strap takes its area times the area coefficient and its perimeter, ends
included, times the perimeter coefficient. The top plate by the TopMetal1 perimeter coefficient
(4 x 56.6 um x 37.383 aF/um) is 4.5 % over Magic's figure, because part of its fringe lands on
the Metal5 rim. That is why the top plates keep their first-layout share and scale with their
perimeter instead.

As a scaled figure, take the first design with 15 fingers a leg, C_IN 65 um and C_F 57 um. A
leg spans 15 x 0.83 + 0.2 = 12.65 um and the pitch is 19.45 um. The gate bus runs from R_B's pad
at -1.275 um to 175.65 um in the P half and 185.65 um in the N half, 181.925 um on average, and
the nine source straps cross it over 113.85 um. The towers of the gaps after legs 1, 2, 3, 6, 7
and 8 stand at 16.45, 35.90, 55.35, 113.70, 133.15 and 152.60 um. The first three lie on C_IN
(0 to 66.2 um), and the last three on C_F (114.2 to 172.4 um), the first of them 3.5 um wide, so
the towers are 23.5 um wide against 20 um. The part before the gate wiring, half of the gate's
capacitance to VSS and other nets, is then:

- from the table, 0.5 x 8 x 23.730 = 94.920 fF on the first layout, of which the plates of
  C_IN, C_F and C_N give 0.5 x (30.580 + 25.192 + 0.521) = 28.147 fF, so 66.773 fF is split;
- the split (fF on the first layout) and each ratio: group A fingers 38.291 x 120/104, bars
  21.649 x 96.40/83.12, bus 17.815 x 181.925/166.985, towers 14.186 x 23.5/20, straps under the
  bus 13.298 x 113.85/98.91, fixed 7.970, C_AC's top plate 5.323 and C_F's perimeter
  0.205 x 232.8/208.8, which sum to 134.196 of 118.738, a factor of 1.13019;
- plates of 0.5 x (38.562 + 30.580 + 0.521) = 34.832 fF.

So gate_vss is 34.832 + 66.773 x 1.13019 = 110.298 fF, against 94.920 fF on the first layout
and the same under the old rule, which followed the leg count alone. The model gives the same
figure (``tests/test_wiring.py``), and an 11-finger design with C_IN 45 um and C_F 40 um gives
78.042 fF both ways.

Stack designs
~~~~~~~~~~~~~

A stack design has its replicas left of R_B in the legs' rows and r_vca in the P half's small
row, and the plan follows it. The small row starts at the step device and ends with r_vca and
r_lowpwr_top in the P half and with r_lowpwr_bot alone in the N half. Its height is that of its
tallest device, the step switch's 5 um fingers (0.25 um under the replica's) or, without a step,
the widest resistor or the group B switch. MIRROR takes a track in the small row's channel below
OUT and a column before the OUT columns. The VCA net keeps its legs' and caps' tracks in both
halves but has a small-row track in the P half only. On the first driver's sizes the N half's
small row ends 40.18 um further left, so the OUT and VCA columns stand 36.98 um further left. The
replica column moves nothing that a part follows, because it stands left of R_B. MIRROR and
IBIAS are shared by both halves, so they are virtual grounds of the half circuit, and the table
counts them among the other nets. Neither carries a part.

Every element of a stack design is still scaled from the first layout's table, so no
capacitance or resistance row of the stack layout's table goes into the rule. Its shift rows are
the exception (``wiring.shift_table``), because the replica's source lies by the spine and no
longer in the far row. These are the rows ``vss:cs_source``, ``vss:replica_source``,
``vss:step_switch_source``, ``vss:switch_source`` and ``vss:lowpwr_divider``, each to the three
readings.

We checked the rule on ``tests/cases/stack_driver.json`` against its own table
(``tests/cases/backannotation_stack.csv``, Stack layout above), which never went into the rule.
The figures were printed by a short script over ``wiring.elements`` and ``wiring.part_value`` on
commit 30f34ab (not kept). Per half, in fF and ohm:

==============================  ==========  ====================  ===============
Part                            First       Rule on the stack     Stack table
==============================  ==========  ====================  ===============
drain_vss                       67.7        62.1                  64.0
drain_cg_gate                   47.3        46.5                  46.2
vca_vss                         134.3       116.1                 113.6
drain_out                       12.651      11.058                11.058
cg_gate_star                    20.384      17.129                17.129
star_vca                        19.158      15.904                15.904
==============================  ==========  ====================  ===============

Every other part lies within 0.12 % of the stack table. The resistances agree to 0.001 %,
because the extraction values the shorter tracks at the same sheet resistance. drain_vss is
3.0 % low and vca_vss 2.2 % high, where the second layout's parts lie up to 29 % from their
table (the sizing report, Second layout). ``tests/test_wiring.py`` holds every part of the stack
to its table within 4 % for a capacitance and 0.1 % for a resistance, and it passed with
``taskset -c 2,3 .venv/bin/python -m pytest -q tests/test_wiring.py`` on commit 30f34ab.

Limits
~~~~~~

- C_F's top plate is on the feedback node, which has no wiring part, so the model leaves out
  about 7 fF there as the first layout's model did.
- A gate track in the caps' channel is valued against the substrate only. Its sidewall to the
  F and gate B tracks beside it (about 62 aF/um each at 0.8 um) is left out, and so is the same
  for group B's tracks when its bus has no tower.
- The capacitance of the columns and of group B's tracks is held at the first layout's, although
  the caps' row grows with the largest plate (11 um more for C_IN of 7 pF) and C_AC's tab moves
  with C_IN.
- On a stack design the fixed share of vca_vss still holds the divider's second VCA pad with
  its riser and the VCA column's run down to the N half's small row, about 2.5 fF a half.
- A leg's per-leg parts follow its CS fingers, also where its CG device has a count of its own.
- The estimate puts the output's capacitance to VSS at 93 fF against the table's 68 fF, so the
  share that follows the OUT track length (63 %) is uncertain by about a third.
