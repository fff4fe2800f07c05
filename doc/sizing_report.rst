Sizing report
=============

The sizing tool screens candidates of ``cascode_driver`` with an analytic model of its half
circuit, built on device lookup tables, and confirms them in ngspice. This report holds what is
built so far: the model and its second simulation against ngspice, and the analytic screen of
the sizing grid with its agreement with ngspice and the gain ceiling. The ngspice confirmation
of the ranked candidates, the search and the choice of design are not built yet
(``signoff/pending``).

The half-circuit model
----------------------

The operating point of a candidate comes from the lookup tables ("Device lookup tables and the
operating point"). ``athwartcap.halfmodel`` then writes the nodal equations of one half with
sympy, once per mode and kind, and numpy solves them on the sparam bench's grid
(``.sp dec 50 100k 10G``) and at 2.45 GHz. mu and mu' come from ``athwartcap.stability``.

- The differential half circuit takes IBIAS, VCA, VDD and LPG as AC ground. C_N cross-coupled
  to the other half becomes a capacitor to the mirror of its node, which stamps +C where a
  capacitor between the two nodes stamps -C. The common-mode half circuit keeps the IBIAS node
  with one replica, and the VCA node with one bypass capacitor and half of the divider's
  conductance, and there C_N is a plain capacitor.
- The core model has the gate node, the cascode node, the output and the feedback node, with
  50 ohm at the gate and at the output. Its denominator is fourth order and is derived in
  closed form (``Network.symbolic_denominator``). The full model adds C_IN, the group B gate
  with C_AC, R_BB and its switch, a cascode node per leg group, the gate resistance of every
  transistor group, R_B, R_SH, the rppd substrate capacitances, C_N at the output or at the
  cascode nodes, and the bench's bias tee (1 mH, 1 uF) with 50 ohm ports.
- Each transistor group is gm, gmb, gds, the five two-terminal capacitances of the tables and a
  transcapacitance Cdg - Cgd from gate to drain. The charge model of the kit is not reciprocal
  (Cdg of a CS leg at tt is 48 fF against a Cgd of 17 fF), and leaving the difference out put
  S21 at 2.45 GHz 0.12 dB low at tt.
- The full denominator is found from the eigenvalues of the modified nodal pencil, after the
  unknowns without capacitance are eliminated. Its degree is compared with the number of
  independent reactive states (the generic rank of the reactive part of the pencil) and the
  structural roots at the origin (the generic rank deficiency of its conductance part) are set
  to zero, divided out and reported. Both denominators then go through ``athwartcap.routh``.
  With R_F open the feedback node touches only capacitors, which gives one root at the origin.

C_N at the cascode node is set from the neutralisation condition. Each leg carries the
gate-drain capacitance of its CS device at tt in high mode, 17.06 fF (``athwartcap model
neutralisation``), a square cap_cmim of 3.32 um (16.6 um2, above the 1.30 um2 minimum). The nine
legs of a half hold 153.5 fF.

Second simulation
-----------------

The model is compared with ``signoff sim ... sparam --schematic --samples 0`` on the first
driver and three study variants at every corner ("Second simulation runs"). The ngspice figures
are in ``tests/cases/second_simulation.csv``, written by
``python3 -m athwartcap.variants --write tests/cases/second_simulation.csv --cn-side-um 3.32``
on commit 764d02e. The tables below are written by ``athwartcap model compare --write-report``
from that file and the tables of the current tree. ``tests/test_agreement.py`` holds every row to
3 dB in S21 (half of a factor of 2 in gain), to 0.15 in mu and to a factor of 3 in the frequency
of each mu minimum.

.. second simulation table, written by athwartcap model compare --write-report

+------------+---------+------+-----------------+-----------------+-------------------+
| Variant    | Corner  | Mode | S21 dB          | mu min          | at GHz            |
|            |         |      | ngspice / model | ngspice / model | ngspice / model   |
+============+=========+======+=================+=================+===================+
| first      | tt      | high | 11.71 / 11.73   | 1.245 / 1.197   | 4.37 / 7.24       |
+------------+---------+------+-----------------+-----------------+-------------------+
| first      | tt      | low  | 10.39 / 10.42   | 1.247 / 1.195   | 4.79 / 7.59       |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | tt      | high | 12.02 / 12.04   | 1.108 / 1.113   | 3.16 / 3.47       |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | tt      | low  | 10.70 / 10.72   | 1.126 / 1.122   | 3.31 / 3.80       |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | tt      | high | 11.60 / 11.62   | 1.309 / 1.257   | 5.01 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | tt      | low  | 10.23 / 10.26   | 1.310 / 1.256   | 5.25 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | tt      | high | 11.62 / 11.64   | 1.329 / 1.282   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | tt      | low  | 10.32 / 10.35   | 1.329 / 1.278   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| first      | ss_hot  | high | 10.15 / 10.19   | 1.279 / 1.216   | 4.57 / 8.32       |
+------------+---------+------+-----------------+-----------------+-------------------+
| first      | ss_hot  | low  | 8.84 / 8.89     | 1.280 / 1.214   | 4.79 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | ss_hot  | high | 10.48 / 10.51   | 1.150 / 1.146   | 3.16 / 3.80       |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | ss_hot  | low  | 9.18 / 9.22     | 1.165 / 1.153   | 3.31 / 4.17       |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | ss_hot  | high | 10.03 / 10.06   | 1.342 / 1.279   | 5.01 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | ss_hot  | low  | 8.67 / 8.71     | 1.342 / 1.278   | 5.25 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | ss_hot  | high | 10.08 / 10.11   | 1.368 / 1.303   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | ss_hot  | low  | 8.79 / 8.83     | 1.367 / 1.297   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| first      | ff_cold | high | 13.37 / 13.37   | 1.221 / 1.184   | 4.37 / 6.61       |
+------------+---------+------+-----------------+-----------------+-------------------+
| first      | ff_cold | low  | 12.03 / 12.05   | 1.222 / 1.182   | 4.57 / 6.92       |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | ff_cold | high | 13.66 / 13.66   | 1.074 / 1.087   | 3.16 / 3.31       |
+------------+---------+------+-----------------+-----------------+-------------------+
| rf_open    | ff_cold | low  | 12.33 / 12.34   | 1.094 / 1.096   | 3.16 / 3.47       |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | ff_cold | high | 13.27 / 13.27   | 1.283 / 1.241   | 5.50 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_cascode | ff_cold | low  | 11.89 / 11.90   | 1.283 / 1.240   | 5.50 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | ff_cold | high | 13.26 / 13.27   | 1.297 / 1.263   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+
| cn_off     | ff_cold | low  | 11.95 / 11.96   | 1.297 / 1.260   | 0.10 / 10.00      |
+------------+---------+------+-----------------+-----------------+-------------------+

+------------+---------+------+------------------------+---------------------+
| Variant    | Corner  | Mode | mu min from 100 kHz    | at MHz              |
|            |         |      | ngspice / model        | ngspice / model     |
+============+=========+======+========================+=====================+
| first      | tt      | high | 1.1254 / 1.1246        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| first      | tt      | low  | 1.1562 / 1.1556        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| rf_open    | tt      | high | 1.1082 / 1.1130        | 3162 / 3467         |
+------------+---------+------+------------------------+---------------------+
| rf_open    | tt      | low  | 1.1260 / 1.1217        | 3311 / 3802         |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | tt      | high | 1.1249 / 1.1241        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | tt      | low  | 1.1557 / 1.1551        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | tt      | high | 1.1246 / 1.1238        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | tt      | low  | 1.1555 / 1.1549        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| first      | ss_hot  | high | 1.1811 / 1.1799        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| first      | ss_hot  | low  | 1.2073 / 1.2065        | 6.607 / 6.607       |
+------------+---------+------+------------------------+---------------------+
| rf_open    | ss_hot  | high | 1.1495 / 1.1460        | 3162 / 3802         |
+------------+---------+------+------------------------+---------------------+
| rf_open    | ss_hot  | low  | 1.1653 / 1.1534        | 3311 / 4169         |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | ss_hot  | high | 1.1807 / 1.1795        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | ss_hot  | low  | 1.2069 / 1.2061        | 6.607 / 6.607       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | ss_hot  | high | 1.1804 / 1.1792        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | ss_hot  | low  | 1.2067 / 1.2059        | 6.607 / 6.607       |
+------------+---------+------+------------------------+---------------------+
| first      | ff_cold | high | 1.0685 / 1.0680        | 7.244 / 7.244       |
+------------+---------+------+------------------------+---------------------+
| first      | ff_cold | low  | 1.1043 / 1.1039        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| rf_open    | ff_cold | high | 1.0740 / 1.0866        | 3162 / 3311         |
+------------+---------+------+------------------------+---------------------+
| rf_open    | ff_cold | low  | 1.0937 / 1.0965        | 3162 / 3467         |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | ff_cold | high | 1.0679 / 1.0674        | 7.244 / 7.244       |
+------------+---------+------+------------------------+---------------------+
| cn_cascode | ff_cold | low  | 1.1038 / 1.1034        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | ff_cold | high | 1.0676 / 1.0670        | 7.244 / 7.244       |
+------------+---------+------+------------------------+---------------------+
| cn_off     | ff_cold | low  | 1.1035 / 1.1031        | 6.918 / 6.918       |
+------------+---------+------+------------------------+---------------------+

+---------+---------+------+------+--------+--------+-----------------+--------------+
| Variant | Corner  | Mode | Half | Core   | Full   | Degree / states | Origin roots |
+=========+=========+======+======+========+========+=================+==============+
| first   | tt      | high | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | high | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | low  | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | low  | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | high | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | high | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | low  | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | low  | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | high | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | high | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | low  | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | low  | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | high | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | high | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | low  | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | low  | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | high | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | high | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | low  | dm   | stable | stable | 13 / 13         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | low  | cm   | stable | stable | 15 / 15         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | high | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | high | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | low  | dm   | stable | stable | 13 / 13         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | low  | cm   | stable | stable | 15 / 15         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+

One model evaluation took 0.562 s and one ngspice sparam run 1.47 s, a ratio of 2.6.

.. end of second simulation table

Where the model agrees and where it misses
------------------------------------------

- S21 at 2.45 GHz agrees to 0.05 dB in every row, and the gain spread between the modes to
  0.011 dB. The supply current agrees with the supply bench to 0.01 % ("Device lookup tables and
  the operating point").
- The mu minimum from 100 kHz, which sits near 7 MHz for the RC feedback branch, agrees to
  0.0012 or better in every row with R_F in place, and to 0.013 with R_F open.
- Up to 1 GHz mu agrees to 0.004 (first driver at tt, high mode, in a comparison of the two
  curves from the same run, not kept). Above that the model falls below ngspice, by 0.03 at
  4 GHz and 0.08 at 10 GHz. With C_N at the output, at the cascode
  node or absent, the model's minimum over 0.1 to 10 GHz is therefore 0.035 to 0.070 low and sits
  at 6.6 to 10 GHz, where ngspice puts it at 4.4 to 5.5 GHz. With R_F open the minimum comes
  from the feedback loop near 3.2 GHz and agrees to 0.013.
- The element the model lacks is the substrate resistor network of the kit's PSP model
  (``rbulko``, ``rwello``, ``rjunso``, ``rjundo``, which the model's own parameter listing of a
  13-finger leg gives as 5.2 kohm, 5.2 kohm, 450 ohm and 450 ohm). It puts the junction and intrinsic bulk capacitances behind resistance, so the drain
  admittance is lossier above a few gigahertz (Re Y22 of a CS leg at 10 GHz is 0.80 mS in an ngspice ac run
  against 0.45 mS from the tables, in a probe not kept) and S12 of the driver is 5.6 dB lower at 10 GHz. The model is
  pessimistic there, so it rejects rather than passes a candidate whose mu minimum lies above
  4 GHz.
- Without C_N, ngspice still has mu falling at 0.1 GHz and puts the minimum on the band's
  lower edge, while the model puts it at 10 GHz. These six rows are beyond the frequency bound
  and are listed misses in ``tests/test_agreement.py``.

Screen agreement
----------------

The screen's mu verdict was compared with ``signoff sim ... sparam --schematic --samples 0`` on
43 fixed candidates (``tests/cases/screen_agreement.csv``: the first driver with C_N at the
output at 10.5, 60 and 120 fF, without C_N and with R_F open, each axis at both grid ends, 12
candidates drawn with a fixed seed, and 8 expected near or below the limits) at every corner.
The runs were made by ``python3 -m athwartcap.agreement --screen --run [--corner C]``, at tt on
commit 46c154a and at ss_hot and ff_cold on commit a21f480, and the figures are printed by
``athwartcap screen agreement [--corner C]``. A candidate passes when mu_min is at least 1.05 and
mu_wide_min at least 1.0 in both modes. The screen's verdict adds the allowances of the rule
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - plain verdict (model against the limits) agrees with ngspice
     - 42 of 43
     - 43 of 43
     - 42 of 43
   * - verdict with the allowances passes where ngspice fails
     - 0
     - 0
     - 0
   * - S21 error, model - ngspice (largest, median)
     - 0.049, 0.017 dB
     - 0.061, 0.032 dB
     - 0.037, 0.010 dB
   * - mu_min error (largest, median)
     - 0.064, 0.046
     - 0.075, 0.055
     - 0.052, 0.036
   * - mu_min error, signed range
     - -0.064 to +0.022
     - -0.075 to +0.016
     - -0.052 to +0.027
   * - mu_wide_min error (largest, median)
     - 0.049, 0.0008
     - 0.055, 0.0012
     - 0.042, 0.0005
   * - signoff sim, 43 runs
     - 59.7 s
     - 78.2 s
     - 74.0 s

- The misses are the candidates without C_N and with R_SH at 1 kohm. Their minimum lies at 2.4
  to 2.9 GHz, where the model reads mu 0.013 to 0.027 high. At tt, cn_none_rf_open gives
  mu_min_high 1.036 in ngspice and 1.058 in the model. At ff_cold, cn_none_light gives 1.035
  and 1.061. Both stay in ``tests/test_screen_agreement.py`` as listed misses. The allowance
  rejects both.
- The 60 fF and 120 fF C_N at the output give mu_min_high 0.489 and 0.048 at tt in ngspice, as
  the review found.

The screen
----------

``athwartcap screen run`` draws every candidate of the grid as a design (``athwartcap/candidate.py``,
each value drawn on the kit's 0.01 um grid for its value at tt), evaluates the model at every
corner of the limits file and applies the rule below. The ranked table goes to
``build/screen/ranked_full.csv`` and the top 20 into this report.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - fingers per leg (CS and CG, 5 um each, 9 legs a half)
     - 11, 12, 13, 14, 15
   * - group B legs
     - 1, 2, 3
   * - replica step fingers (1.25 um each, on in low mode)
     - 0, 1, 2
   * - R_B
     - 300, 450, 700, 1000 ohm (2 um wide)
   * - R_F
     - 2, 3, 5, 10, 20, 40 kohm (1 um wide)
   * - C_F
     - 2, 4, 6 pF
   * - R_SH
     - 300, 400, 600, 1000 ohm (4 um wide)
   * - C_IN
     - 3, 5, 7 pF

C_N sits at the cascode node of every leg, at the leg's CS gate-drain capacitance at tt
(``athwartcap model neutralisation``). The bias current, the replica, the dividers and the
group B switch are those of the first driver.

The rule reads the rows and corners from the limits file:

- A candidate is rejected when a Routh-Hurwitz test of its core or full denominator, in either
  half circuit and either mode, at any corner, is not stable (an undecided table rejects).
- It is rejected when a binding row other than s21_high_db misses at its worst corner, each
  row held with its allowance. For mu the allowance is the first driver's loss of mu in
  extraction, its schematic figures above against its sign-off run at 25b27cf ("cascode_driver"
  datasheet), largest over the corners and rounded up. mu_min lost 0.110, 0.094 and 0.140 in
  high mode at tt, ss_hot and ff_cold (0.073 to 0.094 in low mode), so both mu_min rows are held
  with 0.14. The wide rows have their minimum near 7 MHz, where the RC feedback sets it, and lost
  0.016 to 0.027, so they are held with 0.03. The plan's starting figure of 0.11 on the wide rows
  as well would reject 12 of the 34 agreement candidates that pass in ngspice (below). The other
  allowances are the largest model error against ngspice above, rounded up: 0.01 mA on
  idd_high_ma, 1e-4 on idd_ratio and 0.02 dB on gain_spread_db.
- Stretch rows are printed and never reject. The compression rows (ocp1db_high_dbm,
  vstress_max_v and pae_high_pct) need the transient bench and are left to the ngspice
  confirmation.
- The survivors are ranked by S21 at 2.45 GHz at their worst corner.

The block below was written by ``athwartcap screen run --grid full --ceiling --write-report`` on
commit 4713e73, on one core. The ceiling takes each leg width from 9 to 20 fingers with R_B, R_SH
and R_F open, C_N at its neutralisation value and C_IN at 7 pF, sets the bias current of each
width so that idd_high_ma stays under 45 mA less its allowance at every corner, and keeps the
best S21 per corner.

.. screen table, written by athwartcap screen run --write-report

The full grid holds 38880 candidates. 1419 survive the rule at every corner. Rejections by row (a candidate can miss several): gain_spread_db 30240, mu_min_high 19557, mu_min_low 19449, mu_wide_min_high 12762, mu_wide_min_low 9057, idd_high_ma 7776, idd_ratio 4320.
The screen took 710.4 s for the three corners, 54.7 candidates a second.

+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| Rank | Fingers | B legs | Step | R_B ohm | R_F kohm | C_F pF | R_SH ohm | C_IN pF | S21 dB (corner) | mu min | mu wide | Spread dB | Idd mA | Ratio |
+======+=========+========+======+=========+==========+========+==========+=========+=================+========+=========+===========+========+=======+
| 1    | 14      | 1      | 1    | 1000    | 40       | 2      | 400      | 7       | 11.14 (ss_hot)  | 1.222  | 1.222   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 2    | 14      | 1      | 1    | 1000    | 40       | 4      | 400      | 7       | 11.14 (ss_hot)  | 1.222  | 1.222   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 3    | 14      | 1      | 1    | 1000    | 40       | 6      | 400      | 7       | 11.14 (ss_hot)  | 1.222  | 1.222   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 4    | 14      | 1      | 1    | 1000    | 20       | 2      | 400      | 7       | 11.14 (ss_hot)  | 1.227  | 1.189   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 5    | 14      | 1      | 1    | 1000    | 20       | 4      | 400      | 7       | 11.14 (ss_hot)  | 1.227  | 1.190   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 6    | 14      | 1      | 1    | 1000    | 20       | 6      | 400      | 7       | 11.14 (ss_hot)  | 1.227  | 1.192   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 7    | 14      | 1      | 1    | 1000    | 10       | 6      | 400      | 7       | 11.10 (ss_hot)  | 1.230  | 1.117   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 8    | 14      | 1      | 1    | 1000    | 10       | 4      | 400      | 7       | 11.10 (ss_hot)  | 1.230  | 1.115   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 9    | 14      | 1      | 1    | 1000    | 10       | 2      | 400      | 7       | 11.10 (ss_hot)  | 1.230  | 1.117   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 10   | 14      | 1      | 1    | 700     | 40       | 2      | 400      | 7       | 11.05 (ss_hot)  | 1.223  | 1.223   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 11   | 14      | 1      | 1    | 700     | 40       | 4      | 400      | 7       | 11.05 (ss_hot)  | 1.222  | 1.222   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 12   | 14      | 1      | 1    | 700     | 40       | 6      | 400      | 7       | 11.05 (ss_hot)  | 1.222  | 1.222   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 13   | 14      | 1      | 1    | 700     | 20       | 2      | 400      | 7       | 11.05 (ss_hot)  | 1.227  | 1.212   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 14   | 14      | 1      | 1    | 700     | 20       | 4      | 400      | 7       | 11.05 (ss_hot)  | 1.227  | 1.213   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 15   | 14      | 1      | 1    | 700     | 20       | 6      | 400      | 7       | 11.05 (ss_hot)  | 1.227  | 1.215   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 16   | 14      | 1      | 1    | 700     | 10       | 6      | 400      | 7       | 11.02 (ss_hot)  | 1.230  | 1.160   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 17   | 14      | 1      | 1    | 700     | 10       | 4      | 400      | 7       | 11.02 (ss_hot)  | 1.230  | 1.159   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 18   | 14      | 1      | 1    | 700     | 10       | 2      | 400      | 7       | 11.02 (ss_hot)  | 1.230  | 1.160   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 19   | 14      | 1      | 1    | 700     | 5        | 6      | 400      | 7       | 10.93 (ss_hot)  | 1.232  | 1.063   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 20   | 14      | 1      | 1    | 700     | 5        | 4      | 400      | 7       | 10.93 (ss_hot)  | 1.232  | 1.065   | 1.35      | 44.82  | 0.764 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+

+---------+--------------------+-------------+--------------+----------------------+
| Corner  | Ceiling S21 dB     | Leg fingers | Bias uA      | Best survivor S21 dB |
+=========+====================+=============+==============+======================+
| tt      | 13.92              | 15 (675 um) | 653          | 12.67                |
+---------+--------------------+-------------+--------------+----------------------+
| ss_hot  | 12.53              | 16 (720 um) | 610          | 11.14                |
+---------+--------------------+-------------+--------------+----------------------+
| ff_cold | 15.44              | 15 (675 um) | 653          | 14.30                |
+---------+--------------------+-------------+--------------+----------------------+

.. end of screen table

- Every survivor has one group B leg and one step finger. On the best candidate's passives
  (a check run of the screen on commit 4bcf2df, not kept), no step gives idd_ratio 0.855 at
  ff_cold, two step fingers give a gain spread of 1.75 dB, and two group B legs 1.81 to
  2.55 dB. Every survivor has R_SH at 300 or 400 ohm. At 600 ohm the best candidate's mu_min is
  1.17 at ff_cold, under the 1.19 that the allowance asks.
- Fingers 15 miss idd_high_ma at ff_cold with the first driver's bias current (47.96 mA). C_F and C_IN
  move S21 by hundredths of a dB among the top candidates, so the top three differ only in C_F.
- The best survivor reaches 11.14 dB at ss_hot in the model, 1.4 dB under the model's lossless
  ceiling at that corner and 0.86 dB short of the gain row. Its model mu is 1.22 at ff_cold,
  where the model reads mu 0.035 to 0.070 low above 4 GHz.
- The model's ceiling is higher than the design review's schematic figures (about 12.2 dB at
  tt, 10.7 to 11.8 dB at ss_hot), which were taken with C_N at zero, an ideal cascode bias and
  the first driver's C_IN. These candidates still need ngspice runs before either figure is used
  (the confirmation is not built yet).

Benchmark
---------

The last line of the generated block above gives one model evaluation (one corner, both modes,
both half circuits, with the operating point, mu, and the Routh-Hurwitz test on four
denominators) against the median ``signoff sim`` sparam run of the second simulation. Most of
the model's time is the operating point, which is solved by scalar bisection (0.2 s a mode). The
screen needs it solved for many candidates at once.

Screen evaluator
----------------

``athwartcap.screenmodel.evaluate(candidates, corner)`` gives the figures of
``halfmodel.design_figures`` for a list of candidates of the sizing grid at one corner, both
modes, as one array per figure name in the same order. Routh-Hurwitz verdicts are strings.

- The operating point is solved once per device key (fingers per leg, group B legs, step
  fingers), corner and mode, and kept for the life of the process. R_B, R_F, R_SH and the
  capacitors carry no DC current. The design handed to ``operating.solve`` holds none of them,
  so a solver that began to read one would fail rather than return a shared point. C_N per leg
  comes from the tt high-mode point of the same key.
- Drawn sizes and element values are arrays over the candidates. The passive values go through
  ``halfmodel.passive_values``, which the scalar model uses as well.
- Every nonzero entry of the modified nodal matrices is lambdified on its own, which gives the
  matrices of a batch of 32 candidates of one structure (C_N placement and R_F open or in
  place) as (32, n, n) arrays. LAPACK then solves the pencils at the 251 sweep points and at
  2.45 GHz, with both port excitations as two right-hand sides of one factorisation. The full
  denominators come from batched eigenvalues, the core ones from the lambdified symbolic
  coefficients, and all of them go through ``routh.routh_many``.
- With a ``survivors`` function, the 2.45 GHz point, the denominators and the supply currents
  are found first and only the candidates it keeps are swept. ``screenmodel.stable`` keeps the
  candidates with all eight verdicts stable. The figures of a survivor are those of the full
  evaluation, and the mu figures of the others are NaN.

``tests/test_screenmodel.py`` holds six candidates (R_F open, C_N at the output with 60 fF, C_N
absent, step fingers 0 and 2, three group B legs) to 1e-9 of the scalar model at tt and ss_hot,
with equal verdicts. In a comparison run on commit f1488cd (not kept), at tt and ff_cold, every
numeric figure of those six was equal to the last bit.

Speed
~~~~~

``taskset -c 2 python -m athwartcap model benchmark --count 2000`` draws 2,000 candidates from
the grid's ranges (seed 20261224, one in eight with R_F open, C_N at the cascode node) and
evaluates them at tt twice. On commit f1488cd, with other jobs running on the machine's other
cores, it gave:

.. list-table::
   :header-rows: 1

   * - Stage
     - First run (s)
     - Second run (s)
   * - Operating points (45 keys, two modes)
     - 18.70
     - 0.02
   * - Drawn sizes, element values, matrices
     - 2.09
     - 0.36
   * - Sweeps and the 2.45 GHz point
     - 9.06
     - 8.72
   * - Denominators
     - 3.66
     - 0.71
   * - Routh-Hurwitz
     - 1.09
     - 0.21
   * - Total
     - 34.90 (57 candidates/s)
     - 10.04 (199 candidates/s)

An earlier run of the same command on the same commit took 12.10 s in the second run
(165 candidates/s), and the spread comes from the load of the other cores. The first run
holds the sympy work of each structure (lambdified stamps, the symbolic core denominator and
the generic ranks), about 5.5 s, and the operating points, about 0.2 s for each key and mode.
Away from the tt corner each key costs a third solve for its C_N. The second run shows the
cost per candidate, which is the sweep: 1,006 complex solves of 13 or 15 unknowns per
candidate, at about 4 us each. Peak resident memory was 178 MB.

With ``--stable-first`` every one of the 2,000 candidates was stable in both modes and was
swept, so the two-pass screen saves nothing on this sample.
