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

Both bypass capacitors sit on the one VCA net, so their plates are shorted together for the
resistance to the CG gates of either side.

Results of the 8c48d2a sign-off run
-----------------------------------

The table is tests/cases/backannotation.csv, from the extraction of the CI run of commit 8c48d2a,
whose layout is that of a8cb0f7 (every figure below is the same in both runs). Per side, in fF and
ohm:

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
