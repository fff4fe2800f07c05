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

Results of the be65def sign-off run
-----------------------------------

The table is tests/cases/backannotation.csv, written by
``python3 -m athwartcap.backannotation --cells build/signoff/cascode_driver/netlists/cascode_driver.spice
--run be65def --layout a8cb0f7 --write tests/cases/backannotation.csv`` from the extraction of the
sign-off run of be65def, whose layout is that of a8cb0f7. Every row but the shift rows is the same
as in the table of the 8c48d2a run, which drew the same layout. Per side, in fF and ohm:

=======================================  ==========  ==========
Figure                                   P           N
=======================================  ==========  ==========
Gate A, all pairs                        260.4       261.7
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

Gates A and B together carry 315.1 fF to other nets (228.5 fF of it to VSS) once the 9.7 fF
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

The figures of the be65def run, the same on both sides, in ohm:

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
