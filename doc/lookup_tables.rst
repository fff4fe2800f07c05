Device lookup tables and the operating point
============================================

The analytic half-circuit model and the candidate screen read the sg13_hv_nmos devices, the
rppd resistors and the cap_cmim capacitors from tables, so that a candidate's operating point
is solved without ngspice. ``make tables`` writes one table file per corner of the limits file
(``build/tables/CORNER.npz``, never committed), each from its own ngspice run folder with the
corner's MOS, resistor and capacitor sections and temperature. The three corners take 47 s on
one core (``time taskset -c 2 make tables`` from an empty ``build/tables``), and ``make test``
builds them first.

Swept devices
-------------

Each device is swept by a nested ``dc`` of VGS and VDS, with VSB stepped in the control
section. The source is grounded and the bulk is driven to -VSB.

.. list-table::
   :header-rows: 1

   * - Table
     - Swept device
     - Read for
     - VGS, VDS
     - VSB
   * - leg
     - 13 fingers of 5 um, L 0.45 um
     - CS and CG legs, step switch
     - 0 to 3.3 V in 20 mV, 0 to 3.3 V in 50 mV
     - 0 to 2.5 V in 0.1 V
   * - replica
     - 2 fingers of 5.25 um, L 0.45 um
     - replica
     - as leg
     - 0 and 0.1 V
   * - step
     - 1 finger of 1.25 um, L 0.45 um
     - step device
     - as leg
     - 0 to 1.6 V in 0.1 V
   * - switch
     - 1 finger, w 0.5 um, L 1.5 um
     - group B pull-down
     - 0 to 3.3 V in 50 mV, both
     - 0 to 0.2 V in 0.1 V

Every value is stored per um of the swept width, except the gate resistance. The kit's
``rgo`` of 35 ohm is a whole-device term and only the ``rshg`` term divides by the finger count,
so we store ``rg`` of each swept device and split the 5 um family as
rg = 35.0 ohm + 20.8 ohm / fingers (from a 1-finger and a 13-finger device). The gate
resistance does not change with bias or temperature in these models.

A finger width between 5 and 5.25 um is read from the leg and replica tables, linear in the
finger width. Current per um is 0.7 % lower at 5.25 um fingers than at 5 um (an ``op`` probe
at tt, VGS = VDS = 1.08 V, not kept), and before the replica table existed that put the supply current 0.6 %
low at tt.

Stored quantities and their signs
---------------------------------

The PSP operating-point variables follow cXY = -dQX/dVY for X other than Y, and hold only the
intrinsic charge. The overlap and junction parts are reported separately. We store these
sums, all as positive two-terminal capacitances:

.. list-table::
   :header-rows: 1

   * - Stored
     - From the PSP variables
     - Meaning
   * - id
     - -i(vd)
     - drain terminal current
   * - gm, gmb, gds
     - gm, gmb, gds
     -
   * - cgs
     - cgs + cgsol
     - gate row, source column, with overlap
   * - cgd
     - cgd + cgdol
     - gate row, drain column, with overlap; the feedback capacitance
   * - cgb
     - cgb + fingers * lp_cgbov
     - gate row, bulk column; the gate-bulk overlap has no variable of its own
   * - cdb
     - cbd + cjd
     - bulk row, drain column, with the drain junction
   * - csb
     - cbs + cjs
     - bulk row, source column, with the source junction
   * - cdd
     - cdd + cgdol + cjd
     - drain self-capacitance
   * - cdg
     - cdg + cgdol
     - drain row, gate column (not equal to cgd, the charge model is not reciprocal)
   * - cjd, cjs
     - cjd, cjs
     - drain and source junctions alone
   * - cbd, cbs
     - cbd, cbs
     - intrinsic bulk row, drain and source columns
   * - cbg
     - cbg + fingers * lp_cgbov
     - bulk row, gate column, with the gate-bulk overlap
   * - cdb_channel
     - cdb
     - intrinsic drain row, bulk column

The intrinsic ``cgd`` is small and negative in saturation (-1.07 fF for w = 65 um at
VGS = VDS = 1 V), so the gate-drain capacitance is almost all overlap (18.2 fF).

We checked these against the Y matrix of the same device from an ``ac`` run at 100 MHz,
C = -Im(Y)/omega, at VGS = VDS = 1 V, VSB = 0, tt (``test_capacitance_is_the_ac_coupling`` in
``tests/test_tables.py``):

.. list-table::
   :header-rows: 1

   * - w = 65 um
     - Table
     - ac run
   * - Cgs
     - 90.174 fF
     - 90.175 fF
   * - Cgd
     - 17.141 fF
     - 17.142 fF
   * - Cgb
     - 8.572 fF
     - 8.569 fF
   * - Cdb
     - 10.219 fF
     - 10.217 fF
   * - Csb
     - 26.010 fF
     - 26.004 fF

The drain row of the Y matrix does not follow from these alone, because the kit's non-RF
model holds the substrate resistor network of PSP 103 (below).

Substrate network
-----------------

In PSP 103 the intrinsic charges and gm, gmb and gds act on the internal nodes GP, DI, SI and
BP, where BP is the intrinsic bulk. The drain junction sits between DI and its own bulk node
BD, and the source junction between SI and BS. Four resistors tie these to the bulk terminal B
through a middle node BI:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Between
     - Kit expression (per finger)
     - Leg, 13 fingers of 5 um
   * - rbulk
     - BP and BI
     - rbulko = 0.002 ohm m * ng / w
     - 400 ohm
   * - rwell
     - BI and B
     - rwello = 0.002 ohm m * ng / w
     - 400 ohm
   * - rjuns
     - BS and BI
     - rjunso = 5000 ohm * l / w
     - 34.6 ohm
   * - rjund
     - BD and BI
     - rjundo = 5000 ohm * l / w
     - 34.6 ohm

The model's ``show`` listing gives lp_rbulk = nf * rbulko (5200 ohm and 450 ohm for the leg),
but PSP multiplies every branch current by mult * nf, so the device presents rbulko itself. We
store lp_rbulk / nf and its three neighbours for each swept device. rbulk and rwell come to
0.002 ohm m over the finger width at any finger count, and rjuns and rjund to 5000 ohm l / w.
The table check holds every swept device to that form, scaled from the leg, to 1e-6. The
expressions hold no corner parameter and PSP does not scale these resistors with temperature,
so the three corners store the same values. The RF model of the kit (rfmode = 1) has no such
network and is not used by the design.

A leg group of the full half-circuit model is stamped the way PSP stamps it: gmb from BP, the
charges of GP, DI and BP against SI as a full (non-reciprocal) matrix with the overlaps, cjd
from the drain to BD, cjs from the source to BS, and the four resistors divided by the number
of legs. We checked one leg against an ``ac`` run at the first driver's tt high-mode biases,
as a CS device (VGS 1.084 V, VDS 1.140 V) and as a CG device (VGS 1.253 V, VDS 2.160 V,
VSB 1.140 V), with the bulk at ground (``tests/test_substrate.py``):

.. list-table::
   :header-rows: 1

   * - Entry
     - ngspice (mS)
     - Tables, with the network
     - Tables, without it
   * - CS Y22, 1 GHz
     - 0.2637 + 0.2572j
     - 0.2637 + 0.2572j
     - 0.2533 + 0.2046j
   * - CS Y22, 10 GHz
     - 0.8045 + 2.0578j
     - 0.8045 + 2.0578j
     - 0.4496 + 1.9925j
   * - CS Y21, 10 GHz
     - 7.949 - 5.007j
     - 7.947 - 5.007j
     - 7.436 - 5.060j
   * - CG Y22, 10 GHz
     - 0.6598 + 1.8080j
     - 0.6594 + 1.8083j
     - 0.4307 + 1.6941j
   * - CG Y12, 10 GHz
     - -0.2431 - 0.5899j
     - -0.2431 - 0.5900j
     - -0.2168 - 0.3166j

With the network every entry of Y11, Y21, Y12 and Y22 at 1, 4 and 10 GHz agreed to 0.03 % at
the CS bias and to 0.27 % at the CG bias, which lies between grid points. Without it Y22 was
10 % to 18 % off. The test holds Y22, Y21 and Y12 at 4 and 10 GHz to 0.5 %. In a probe run
with the four resistors set to zero in a copy of the kit's model card (not kept), the new stamps
with the resistors shorted met that run to 0.03 %, and the stamps without the network, which
put the bulk capacitances to ground as two-terminal capacitors, were 1.3 % to 3.6 % off in Y22
at 1 to 10 GHz, so the full charge matrix accounts for part of the gain.

Interpolation
-------------

Lookups are trilinear and vectorised. Current, gm, gmb and gds are interpolated in log where
all eight corners of the cell are positive, because below threshold they are exponential in
VGS and VSB, and trilinear steps of 25 mV were up to 5.3 % off there (the mid-cell run
below, before the change). A lookup off the grid fails.

We measured the error against an ngspice ``op`` of the leg device at mid-cell biases, where
interpolation is worst (``test_interpolation_near_the_bias`` in ``tests/test_tables.py``, tt):

.. list-table::
   :header-rows: 1

   * - Biases
     - id
     - gm
     - Cgs
     - Cgd
   * - CS and replica range, VGS 0.81 to 1.19 V, VSB 0.05 V, and CG range, VGS 1.11 to 1.41 V, VSB 0.95 to 1.25 V
     - 0.30 %
     - 0.27 %
     - 0.06 %
     - 0.22 %
   * - VGS 0.81 to 1.01 V at VSB 1.05 V (subthreshold)
     - 0.80 %
     - 1.09 %
     - 0.24 %
     - 0.05 %

The test holds 1 % near the bias and 1.5 % for the subthreshold points for id and gm, and 2 %
for the capacitances.

Passives
--------

The table build measures eight rppd sizes (0.5 to 4 um wide, 0.5 to 200 um long) with 0.1 V
across, and six cap_cmim sizes (1.14 to 75 um sides) at 1 MHz. These fit the kit's forms
to better than 1e-4:

- rppd: R = a l / (w + 0.012 um) + b / w, the sheet part on the drawn width plus the 6 nm of
  the subcircuit and the 6 nm of the model, and the end part on the drawn width.
- rppd to its substrate terminal: C = 0.09 fF/um2 w (l + 0.86 um) + 0.05 fF/um (l + 0.86 um + w),
  half at each end, the same at every corner.
- cap_cmim: C = ca w l + cp 2 (w + l). The corner scales only the area term. The 55 mohm series
  resistor is a constant.

.. list-table::
   :header-rows: 1

   * - Corner
     - rppd a (ohm/sq)
     - rppd b (ohm um)
     - cmim ca (fF/um2)
     - cmim cp (aF/um)
   * - tt, 27 C
     - 260.0
     - 70.0
     - 1.500
     - 40.0
   * - ss_hot, 85 C, res bcs, cap wcs
     - 236.6
     - 66.1
     - 1.650
     - 40.0
   * - ff_cold, -40 C, res wcs, cap bcs
     - 283.3
     - 74.5
     - 1.350
     - 40.0

The resistance changed by 1.3e-5 between 0.1 V and 2.4 V across a 0.5 by 27.9 um rppd at tt
(an ``op`` probe, not kept), so the voltage coefficient is left out. At a size outside the fit set (0.5 by 97 um rppd,
57 by 57 um cmim, ff_cold) the fits match ngspice to 1e-6, the printed digits (``test_rppd_against_ngspice`` and
its neighbours).

Operating point
---------------

``athwartcap.operating.solve`` solves, for one corner and mode, the IBIAS node (700 uA into
both replicas, with the step device and its switch in low mode, and the current that R_BB draws
when the group B switch pulls GB down), the step source node, node GB, the VCA and LPG dividers,
and the cascode node of each leg group with the CG body effect. The 1 Tohm node shunt of the
benches is included, because it holds the step source node in high mode. The supply current is
the legs, the 700 uA reference and the VCA divider. The LPG divider draws from LOWPWR.

We compared the first driver at tt with a direct ngspice ``op`` of ``build/cascode_driver.spice``
in a supply-bench-like deck (``tests/test_operating.py``). Per device of XMCSP1 and XMCGP1, the
current, gm and Cgs, and Cgd of XMCSP1, agree to 0.03 % or better in both modes. The node
voltages agree to 1.1 mV, except the step source node in high mode (0.744 V against 0.748 V),
which floats on picoampere leakage.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - IBIAS (V)
     - Cascode A (V)
     - GB (V)
     - CS leg current (mA)
     - CS leg gm (mS)
     - CS leg Cgd (fF)
     - idd, tables (mA)
     - idd, supply bench (mA)
   * - tt, high
     - 1.0843
     - 1.1404
     - 1.0843
     - 2.196
     - 8.81
     - 17.06
     - 40.387
     - 40.390
   * - tt, low
     - 1.0454
     - 1.1723
     - 0.217
     - 1.871
     - 8.23
     - 16.86
     - 30.808
     - 30.808
   * - ss_hot, high
     - 1.1902
     - 1.0463
     - 1.1902
     - 2.141
     - 7.38
     - 16.96
     - 39.416
     - 39.420
   * - ss_hot, low
     - 1.1451
     - 1.0821
     - 0.334
     - 1.828
     - 6.91
     - 16.68
     - 30.126
     - 30.128
   * - ff_cold, high
     - 0.9773
     - 1.2361
     - 0.9773
     - 2.268
     - 10.80
     - 17.23
     - 41.682
     - 41.684
   * - ff_cold, low
     - 0.9431
     - 1.2647
     - 0.126
     - 1.919
     - 10.04
     - 17.06
     - 31.559
     - 31.557

The supply bench figures are committed in ``tests/cases/supply_bench.csv``, written on commit
a776649 by ``taskset -c 3 python3 -m athwartcap.variants --supply tests/cases/supply_bench.csv``,
which runs ``signoff sim signoff/cascode_driver.toml supply --schematic --corner C --samples 0``
at each corner and reads the figures at the 11 digits of the ngspice log. The idd columns of the
tables and the differences below are from a check run of ``agreement.supply_model`` against that
file on commit 988aa0a (not kept). The other columns are from the earlier comparison above.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_high_ma, tables - bench
     - idd_low_ma, tables - bench
     - idd_ratio, tables / bench
   * - tt
     - -0.0026 mA
     - -0.0004 mA
     - 0.762813 / 0.762775
   * - ss_hot
     - -0.0041 mA
     - -0.0020 mA
     - 0.764315 / 0.764287
   * - ff_cold
     - -0.0014 mA
     - +0.0015 mA
     - 0.757118 / 0.757055

The largest differences are 0.0041 mA in idd_high_ma (ss_hot) and 6.3e-5 in idd_ratio
(ff_cold). ``test_idd_within_the_screen_allowance`` in ``tests/test_agreement.py`` holds both at
every corner to the screen's allowances of 0.01 mA and 1e-4, and
``test_idd_against_the_supply_bench`` in ``tests/test_operating.py`` holds the tt current of both
modes to 0.5 % of its own run of the bench. VCA is 2.393 V at every corner, and LPG is 2.600 V
in low mode. Group B carries under 0.1 uA in low mode.

Stacked cascode bias
--------------------

With ``"cascode_bias": "stack"`` the solver takes the node of the CS replica's gate and drain
(MIRROR) as it takes IBIAS in the divider, with the same currents. Each CG replica then
carries exactly half of the reference current in both modes, because nothing else draws DC
current from IBIAS, and IBIAS (and VCA, as r_vca carries no current) sits at MIRROR plus the CG
replica's VGS at a VSB of V(MIRROR). The supply current has no divider term. The source shift
of the extracted form lifts VCA with the replica's gate, and a missing VCA divider row of the
wiring table reads as zero for a stack design only.

The replica table is swept to VSB = 0.1 V, so the CG replica is read from it at the gate
voltage that gives, at VSB = 0 in the leg table, the leg table's current at its own VSB (the
leg table's threshold shift). Its gmb is the leg table's, scaled as the current, and its
capacitances take the leg table's change from VSB = 0. In a one-device ``op`` at tt (not kept)
this reads the current 0.13 % high at VSB = 1.0 V, where carrying the ratio of the two tables
at VSB = 0 up to that VSB read 0.37 % high.

In the common-mode half circuit the CS replica is a diode on MIRROR, the CG replica a diode
from IBIAS onto MIRROR, and each half holds half of r_vca's conductance from IBIAS to VCA and a
quarter of its substrate capacitance at each end. The differential half circuit is unchanged,
since IBIAS, MIRROR and VCA are virtual grounds there.

The operating points, the supply bench and the sparam bench of the stack on the first driver
were run by ``taskset -c 0,1 python3 -m athwartcap.biasstudy --write`` on commit 9ef0d5f
(``tests/cases/stack_operating_points.csv``, ``stack_supply_bench.csv`` and ``stack_sparam.csv``).
Against these the tables give IBIAS and VCA 0.09 to 0.33 mV low and the group A cascode node
0.08 to 0.35 mV low, and idd_high_ma 0.0020 to 0.0087 mA low (ff_cold the largest), inside the
screen's 0.01 mA. The half circuit's S21 is within 0.0067 dB, mu_min within 0.0020, mu_wide_min within 0.0021 and
mu_cm_min within 0.0016 at every corner and mode, and the step in mu_cm_min from the divider to
the stack (0.011 to 0.018 in ngspice) within 0.002, from check runs of these comparisons on
commit a6f4463 (not kept). ``tests/test_operating.py`` and ``tests/test_halfmodel.py`` hold
them to the bounds of the divider.

Where the tables are approximate
--------------------------------

- The kit computes the source and drain areas from the finger count, so the junction
  capacitance per um differs at other finger counts. The drain side is 0.154 fF/um at 13
  fingers and 0.144 fF/um at 2, 4 or 26 fingers (-6 %). The source side is 0.194 fF/um at 13
  and 26 fingers but 0.260 fF/um at 4 and 0.339 fF/um at 2 (tt, VGS = VDS = 1 V). The replica
  (2 fingers) has its own table, and the step switch (4 fingers) is read from the 13-finger table.
- Finger widths other than 5 and 5.25 um are read linearly between the two tables, and the
  solver refuses a finger width more than 10 % from a table's.
- The replica group of the common-mode half circuit and the group B switch keep the bulk
  capacitances to ground, without the substrate network.
- The CG source current is taken equal to its drain current, so the drain junction leakage
  to the bulk is ignored.
- In low mode group B is held by subthreshold and leakage currents, so its cascode node
  voltage is only as good as the log interpolation there (0.7 mV off at tt).
- The step device's 2 fF are left out of the replica group in high mode, when its switch is off.
- The CG replica of the stack is read at a VSB beyond the replica table through the leg
  table's threshold shift, which puts VCA 0.1 to 0.3 mV low.
