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
  transistor group, four substrate nodes per leg group, R_B, R_SH, the rppd substrate
  capacitances, C_N at the output or at the cascode nodes, and the bench's bias tee (1 mH, 1 uF)
  with 50 ohm ports.
- Each leg group of the full model is gm, gmb, gds and the charge matrix of its gate, drain and
  intrinsic bulk against its source, with the overlaps, as PSP 103 stamps it. Its drain and
  source junctions sit behind the substrate network of the kit's model (rjund and rjuns of
  34.6 ohm, rbulk and rwell of 400 ohm for one leg, divided by the number of legs), and gmb acts
  on the intrinsic bulk node ("Device lookup tables and the operating point"). The core model and
  the replica keep gm, gmb, gds, five two-terminal capacitances and a transcapacitance Cdg - Cgd
  from gate to drain. The charge model of the kit is not reciprocal (Cdg of a CS leg at tt is
  48 fF against a Cgd of 17 fF).
- The full denominator is found from the eigenvalues of the modified nodal pencil, after the
  unknowns without capacitance are eliminated. Its degree is compared with the number of
  independent reactive states (the generic rank of the reactive part of the pencil) and the
  structural roots at the origin (the generic rank deficiency of its conductance part) are set
  to zero, divided out and reported. Both denominators then go through ``athwartcap.routh``.
  With R_F open the feedback node touches only capacitors, which gives one root at the origin.
  The core denominator then loses its constant term, and the root is divided out of it as well.
  Both counts are reported (``origin_{kind}_{mode}`` for the full model and
  ``origin_core_{kind}_{mode}`` for the core), and each must equal the structure's own count.
- Because the full polynomial is built from its roots, its Routh-Hurwitz verdict repeats the
  signs of the eigenvalues' real parts and does not check them independently. The core
  denominator comes from the symbolic determinant, so its Routh-Hurwitz test is independent of
  any root finder.

C_N at the cascode node is set from the neutralisation condition. Each leg carries the
gate-drain capacitance of its CS device at tt in high mode, 17.06 fF (``athwartcap model
neutralisation``), a square cap_cmim of 3.32 um (11.0 um2, above the 1.30 um2 minimum). The nine
legs of a half hold 153.5 fF. Both evaluators fail a candidate whose share, drawn on the 0.01 um
grid, is under 1.30 um2, which the kit's least side of 1.14 um (1.2996 um2) would still allow.

Second simulation
-----------------

The model is compared with ``signoff sim ... sparam --schematic --samples 0`` on the first
driver and three study variants at every corner ("Second simulation runs"). The ngspice figures
are in ``tests/cases/second_simulation.csv``, written by
``taskset -c 3 python3 -m athwartcap.variants --write tests/cases/second_simulation.csv --cn-side-um 3.32``
on commit 841e071. That run added the common-mode mu minimum from 100 kHz and S11 at 2.45 GHz,
and every figure the file held before (written on commit 764d02e) came out the same to its 8
digits. The bench prints the common-mode minimum from 100 kHz only, so the model is not compared
with ngspice on common-mode mu inside the band.

The block below is written by ``taskset -c 3 athwartcap model compare --write-report`` from a
clean tree, and its first line names the commit of the model side and of the ngspice table.
``tests/test_agreement.py`` holds every row to 3 dB in S21 and in S11 (half of a factor of 2), to
0.15 in each mu minimum (in the band, from 100 kHz, and common mode from 100 kHz) and to a factor
of 3 in the frequency of each minimum.

.. second simulation table, written by athwartcap model compare --write-report

The model columns, the Routh-Hurwitz table and the benchmark were written by ``athwartcap model compare --write-report`` on commit d5c2bd9. The ngspice columns come from ``tests/cases/second_simulation.csv``, generated on commit 841e071.

+------------+---------+------+-----------------+-----------------+-----------------+
| Variant    | Corner  | Mode | S21 dB          | mu min          | at GHz          |
|            |         |      | ngspice / model | ngspice / model | ngspice / model |
+============+=========+======+=================+=================+=================+
| first      | tt      | high | 11.71 / 11.72   | 1.245 / 1.245   | 4.37 / 4.37     |
+------------+---------+------+-----------------+-----------------+-----------------+
| first      | tt      | low  | 10.39 / 10.39   | 1.247 / 1.246   | 4.79 / 4.79     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | tt      | high | 12.02 / 12.02   | 1.108 / 1.107   | 3.16 / 3.16     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | tt      | low  | 10.70 / 10.70   | 1.126 / 1.125   | 3.31 / 3.31     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | tt      | high | 11.60 / 11.61   | 1.309 / 1.309   | 5.01 / 5.01     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | tt      | low  | 10.23 / 10.24   | 1.310 / 1.309   | 5.25 / 5.25     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | tt      | high | 11.62 / 11.63   | 1.329 / 1.328   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | tt      | low  | 10.32 / 10.32   | 1.329 / 1.328   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+
| first      | ss_hot  | high | 10.15 / 10.15   | 1.279 / 1.278   | 4.57 / 4.57     |
+------------+---------+------+-----------------+-----------------+-----------------+
| first      | ss_hot  | low  | 8.84 / 8.84     | 1.280 / 1.280   | 4.79 / 4.79     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | ss_hot  | high | 10.48 / 10.48   | 1.150 / 1.148   | 3.16 / 3.16     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | ss_hot  | low  | 9.18 / 9.17     | 1.165 / 1.164   | 3.31 / 3.31     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | ss_hot  | high | 10.03 / 10.03   | 1.342 / 1.341   | 5.01 / 5.01     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | ss_hot  | low  | 8.67 / 8.67     | 1.342 / 1.342   | 5.25 / 5.25     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | ss_hot  | high | 10.08 / 10.08   | 1.368 / 1.367   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | ss_hot  | low  | 8.79 / 8.79     | 1.367 / 1.366   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+
| first      | ff_cold | high | 13.37 / 13.37   | 1.221 / 1.221   | 4.37 / 4.37     |
+------------+---------+------+-----------------+-----------------+-----------------+
| first      | ff_cold | low  | 12.03 / 12.03   | 1.222 / 1.222   | 4.57 / 4.57     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | ff_cold | high | 13.66 / 13.66   | 1.074 / 1.072   | 3.16 / 3.16     |
+------------+---------+------+-----------------+-----------------+-----------------+
| rf_open    | ff_cold | low  | 12.33 / 12.33   | 1.094 / 1.092   | 3.16 / 3.31     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | ff_cold | high | 13.27 / 13.27   | 1.283 / 1.283   | 5.50 / 5.25     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_cascode | ff_cold | low  | 11.89 / 11.89   | 1.283 / 1.283   | 5.50 / 5.50     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | ff_cold | high | 13.26 / 13.27   | 1.297 / 1.297   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+
| cn_off     | ff_cold | low  | 11.95 / 11.95   | 1.297 / 1.297   | 0.10 / 0.10     |
+------------+---------+------+-----------------+-----------------+-----------------+

+------------+---------+------+---------------------+-----------------+
| Variant    | Corner  | Mode | mu min from 100 kHz | at MHz          |
|            |         |      | ngspice / model     | ngspice / model |
+============+=========+======+=====================+=================+
| first      | tt      | high | 1.1254 / 1.1246     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| first      | tt      | low  | 1.1562 / 1.1556     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| rf_open    | tt      | high | 1.1082 / 1.1066     | 3162 / 3162     |
+------------+---------+------+---------------------+-----------------+
| rf_open    | tt      | low  | 1.1260 / 1.1248     | 3311 / 3311     |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | tt      | high | 1.1249 / 1.1241     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | tt      | low  | 1.1557 / 1.1551     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | tt      | high | 1.1246 / 1.1238     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | tt      | low  | 1.1555 / 1.1549     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| first      | ss_hot  | high | 1.1811 / 1.1799     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| first      | ss_hot  | low  | 1.2073 / 1.2065     | 6.607 / 6.607   |
+------------+---------+------+---------------------+-----------------+
| rf_open    | ss_hot  | high | 1.1495 / 1.1477     | 3162 / 3162     |
+------------+---------+------+---------------------+-----------------+
| rf_open    | ss_hot  | low  | 1.1653 / 1.1640     | 3311 / 3311     |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | ss_hot  | high | 1.1807 / 1.1795     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | ss_hot  | low  | 1.2069 / 1.2061     | 6.607 / 6.607   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | ss_hot  | high | 1.1804 / 1.1792     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | ss_hot  | low  | 1.2067 / 1.2059     | 6.607 / 6.607   |
+------------+---------+------+---------------------+-----------------+
| first      | ff_cold | high | 1.0685 / 1.0679     | 7.244 / 7.244   |
+------------+---------+------+---------------------+-----------------+
| first      | ff_cold | low  | 1.1043 / 1.1039     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| rf_open    | ff_cold | high | 1.0740 / 1.0724     | 3162 / 3162     |
+------------+---------+------+---------------------+-----------------+
| rf_open    | ff_cold | low  | 1.0937 / 1.0925     | 3162 / 3311     |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | ff_cold | high | 1.0679 / 1.0674     | 7.244 / 7.244   |
+------------+---------+------+---------------------+-----------------+
| cn_cascode | ff_cold | low  | 1.1038 / 1.1034     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | ff_cold | high | 1.0676 / 1.0670     | 7.244 / 7.244   |
+------------+---------+------+---------------------+-----------------+
| cn_off     | ff_cold | low  | 1.1035 / 1.1031     | 6.918 / 6.918   |
+------------+---------+------+---------------------+-----------------+

+------------+---------+------+------------------------+-----------------+-----------------+
| Variant    | Corner  | Mode | mu_cm min from 100 kHz | at MHz          | S11 dB          |
|            |         |      | ngspice / model        | ngspice / model | ngspice / model |
+============+=========+======+========================+=================+=================+
| first      | tt      | high | 0.9345 / 0.9339        | 6.607 / 6.607   | -1.872 / -1.865 |
+------------+---------+------+------------------------+-----------------+-----------------+
| first      | tt      | low  | 0.9978 / 0.9976        | 6.607 / 6.607   | -1.957 / -1.949 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | tt      | high | 0.9280 / 0.9263        | 1380 / 1380     | -1.361 / -1.353 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | tt      | low  | 0.9996 / 0.9984        | 1445 / 1445     | -1.482 / -1.474 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | tt      | high | 0.9349 / 0.9343        | 6.607 / 6.607   | -1.744 / -1.737 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | tt      | low  | 0.9983 / 0.9980        | 6.607 / 6.607   | -1.793 / -1.785 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | tt      | high | 0.9359 / 0.9353        | 6.607 / 6.607   | -1.936 / -1.929 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | tt      | low  | 0.9990 / 0.9988        | 6.607 / 6.607   | -2.020 / -2.013 |
+------------+---------+------+------------------------+-----------------+-----------------+
| first      | ss_hot  | high | 0.9662 / 0.9654        | 6.607 / 6.607   | -2.012 / -2.006 |
+------------+---------+------+------------------------+-----------------+-----------------+
| first      | ss_hot  | low  | 1.0290 / 1.0286        | 6.607 / 6.607   | -2.099 / -2.091 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | ss_hot  | high | 0.9866 / 0.9846        | 1318 / 1318     | -1.507 / -1.499 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | ss_hot  | low  | 1.0508 / 1.0495        | 1380 / 1380     | -1.625 / -1.616 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | ss_hot  | high | 0.9667 / 0.9658        | 6.607 / 6.607   | -1.829 / -1.822 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | ss_hot  | low  | 1.0296 / 1.0292        | 6.607 / 6.607   | -1.875 / -1.868 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | ss_hot  | high | 0.9676 / 0.9667        | 6.607 / 6.607   | -2.084 / -2.077 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | ss_hot  | low  | 1.0302 / 1.0298        | 6.607 / 6.607   | -2.169 / -2.161 |
+------------+---------+------+------------------------+-----------------+-----------------+
| first      | ff_cold | high | 0.9004 / 0.9000        | 6.918 / 6.918   | -1.750 / -1.743 |
+------------+---------+------+------------------------+-----------------+-----------------+
| first      | ff_cold | low  | 0.9636 / 0.9634        | 6.607 / 6.607   | -1.840 / -1.833 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | ff_cold | high | 0.8685 / 0.8668        | 1380 / 1380     | -1.228 / -1.220 |
+------------+---------+------+------------------------+-----------------+-----------------+
| rf_open    | ff_cold | low  | 0.9504 / 0.9492        | 1514 / 1514     | -1.357 / -1.348 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | ff_cold | high | 0.9007 / 0.9002        | 6.918 / 6.918   | -1.671 / -1.664 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_cascode | ff_cold | low  | 0.9639 / 0.9638        | 6.607 / 6.607   | -1.727 / -1.719 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | ff_cold | high | 0.9018 / 0.9014        | 6.918 / 6.918   | -1.807 / -1.800 |
+------------+---------+------+------------------------+-----------------+-----------------+
| cn_off     | ff_cold | low  | 0.9648 / 0.9646        | 6.607 / 6.607   | -1.896 / -1.888 |
+------------+---------+------+------------------------+-----------------+-----------------+

+---------+---------+------+------+--------+--------+-----------------+--------------+
| Variant | Corner  | Mode | Half | Core   | Full   | Degree / states | Origin roots |
+=========+=========+======+======+========+========+=================+==============+
| first   | tt      | high | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | high | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | low  | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | tt      | low  | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | high | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | high | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | low  | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | tt      | low  | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | high | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | high | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | low  | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ss_hot  | low  | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | high | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | high | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | low  | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ss_hot  | low  | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | high | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | high | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | low  | dm   | stable | stable | 25 / 25         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| first   | ff_cold | low  | cm   | stable | stable | 27 / 27         | 0            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | high | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | high | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | low  | dm   | stable | stable | 25 / 25         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+
| rf_open | ff_cold | low  | cm   | stable | stable | 27 / 27         | 1            |
+---------+---------+------+------+--------+--------+-----------------+--------------+

On commit d5c2bd9, on one core, one model evaluation of the first driver at tt took 0.429 s and one ``signoff sim`` sparam run of it, timed in the same run, 1.23 s, a ratio of 2.9.

.. end of second simulation table

Where the model agrees and where it misses
------------------------------------------

- S21 at 2.45 GHz agrees to 0.006 dB in every row. The gain spread between the modes agrees to
  0.0037 dB on the table (rf_open at ss_hot) and to 0.0045 dB on the screen agreement candidates
  (spread_05 at ss_hot), measured by a check run of ``agreement.spread_error`` on commit 988aa0a
  (not kept). ``test_gain_spread_within_the_screen_allowance`` in ``tests/test_agreement.py`` and
  ``tests/test_screen_agreement.py`` holds every variant, candidate and corner to the screen's
  0.02 dB.
- The supply current of the first driver agrees with the supply bench
  (``tests/cases/supply_bench.csv``, run on commit a776649) to 0.0041 mA in high mode and to
  6.3e-5 in idd_ratio at every corner ("Device lookup tables and the operating point"), and
  ``test_idd_within_the_screen_allowance`` holds both to the screen's 0.01 mA and 1e-4.
- mu_min over 0.1 to 10 GHz agrees to 0.0018 or better in every row, and its frequency falls on
  the same sweep point as ngspice's in 22 of 24 rows and one point off in the other two. Without
  C_N both put the minimum at the band's lower edge. The mu minimum from 100 kHz, near 7 MHz
  where the RC feedback sets it, agrees to 0.0018 as well.
- The common-mode mu minimum from 100 kHz agrees to 0.0020 in every row (rf_open at ss_hot in
  high mode), the model reading low by 0.0001 to 0.0020, and falls on the same sweep point as
  ngspice's in all 24 rows. It lies near 6.6 MHz, or at 1.3 to 1.5 GHz with R_F open, and is under
  1 in 20 of the 24 rows in both simulators. S11 at 2.45 GHz agrees to 0.009 dB (rf_open at
  ff_cold in low mode), the model reading 0.006 to 0.009 dB high in every row.
- Over the whole sweep, mu of the first driver at tt in high mode agrees to 0.0012 in
  differential mode and 0.0020 in common mode (the two curves compared point by point against a
  ``signoff sim ... sparam --schematic --corner tt`` run of this design, not kept).
- The first form of the model had no substrate network. It read mu up to 0.070 low above a few
  gigahertz and put the minimum at 6.6 to 10 GHz, because Re Y22 of a leg at 10 GHz came out at
  0.45 mS against 0.80 mS in ngspice. ``tests/test_substrate.py`` now holds Y22, Y21 and Y12 of
  a leg, CS and CG, to 0.5 % of an ngspice ac run at 4 and 10 GHz. The largest error measured
  was 0.10 %.
- The replica and the group B switch keep the simpler stamps, and the network's junction
  leakage is not carried. The device check is run at tt only.

Screen agreement
----------------

The screen's mu verdict was compared with ``signoff sim ... sparam --schematic --samples 0`` on
43 fixed candidates (``tests/cases/screen_agreement.csv``: the first driver with C_N at the
output at 10.5, 60 and 120 fF, without C_N and with R_F open, each axis at both grid ends, 12
candidates drawn with a fixed seed, and 8 expected near or below the limits) at every corner.
The runs were made by ``python3 -m athwartcap.agreement --screen --run [--corner C]``, at tt on
commit 46c154a and at ss_hot and ff_cold on commit a21f480, and the figures are printed by
``athwartcap screen agreement [--corner C]``. A candidate passes when mu_min is at least 1.05 and
mu_wide_min at least 1.0 in both modes. The screen's verdict adds the allowances that the rule
held before the screen took the extracted form (``agreement.SCHEMATIC_ALLOWANCES``: 0.14 on the
mu_min rows, 0.03 on the wide rows), because these runs and the model they are compared with are
both of the schematic's device form. The agreement has not been repeated in the extracted form
with the wiring, which the screen now uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - plain verdict (model against the limits) agrees with ngspice
     - 43 of 43
     - 43 of 43
     - 43 of 43
   * - verdict with the allowances passes where ngspice fails
     - 0
     - 0
     - 0
   * - S21 error, model - ngspice (largest, median)
     - 0.015, 0.004 dB
     - 0.018, 0.006 dB
     - 0.015, 0.004 dB
   * - mu_min error (largest, median)
     - 0.0036, 0.0006
     - 0.0040, 0.0009
     - 0.0036, 0.0006
   * - mu_wide_min error (largest, median)
     - 0.0036, 0.0008
     - 0.0037, 0.0010
     - 0.0036, 0.0005
   * - signoff sim, 43 runs
     - 59.7 s
     - 78.2 s
     - 74.0 s

- Before the substrate network went into the model, the plain verdict missed twice, on the
  candidates without C_N and with R_SH at 1 kohm, whose minimum lies at 2.4 to 2.9 GHz. At tt,
  cn_none_rf_open gave mu_min_high 1.036 in ngspice and 1.058 in the model, and at ff_cold
  cn_none_light gave 1.035 and 1.061. They now read 1.034 and agree.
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
  row held with its allowance. The model is the extracted device form with the back-annotated
  wiring, and each allowance is the largest amount by which that model sat on the passing side
  of the sign-off figures of the first driver and the second layout at the three corners,
  rounded up (Back-annotated model and Second layout below): 0.06 on mu_min_high, 0.07 on
  mu_min_low, 0.03 on both wide mu rows, 0 on gain_spread_db and idd_ratio, and 0.1 mA on
  idd_high_ma, from the second layout, since the model carries the VSS source shift (2.1 mA and
  0.003 before it did). Before the model took the extracted form the
  mu_min rows were held with 0.14, the first driver's loss of mu from its schematic to its
  sign-off run at 5b0b411.
- The rows named ``*_mismatch`` are judged by the sign-off on the 10 mismatch samples at tt
  alone, so the screen holds each at tt only, with its twin's allowance plus the spread of the
  extracted samples beyond the extracted tt figure in the row's bad sense, rounded up. In the
  sign-off run of a8cb0f7 that spread is 0.0028 on mu_min_high, 0.0025 on mu_min_low, 0.024 dB on
  gain_spread_db and 1.046 mA on idd_high_ma, and in the second layout's run 0.0011, 0.0009,
  0.030 dB and 0.575 mA. The larger of the two is held: 0.003, 0.003, 0.03 dB and 1.05 mA.
  s21_high_db_mismatch, like its twin, never rejects.
- Stretch rows never reject. A table in the block below gives, for each of them, the worst
  value of the best-ranked survivor and how many survivors meet it. The compression rows
  (ocp1db_high_dbm, vstress_max_v and pae_high_pct) need the transient bench and are left to the
  ngspice confirmation.
- The survivors are ranked by S21 at 2.45 GHz at their worst corner.

The block below was written on one core. The ceiling takes each leg width from 9 to 20 fingers with R_B, R_SH
and R_F open, C_N at its neutralisation value and C_IN at 7 pF, sets the bias current of each
width so that idd_high_ma of the extracted model with the VSS source shift stays under 45 mA
less its allowance at every corner, and keeps the
best S21 per corner. The bias is searched upward from 100 uA in steps of a quarter until the
row is missed, then by bisection. A width that misses the row at 100 uA is left out, and a width
that still holds it at 2000 uA fails the run, because its ceiling would then be set by the search
and not by the supply. The steps keep the search near the row, because far above it the stack's
reference node runs past VDD and off the device tables.

.. screen table, written by athwartcap screen run --write-report

Written by ``athwartcap screen run --grid full --ceiling --write-report`` on commit cfa06aff4b152125975dbe5457466e5e76ba801c with uncommitted changes to tests/benches/s21_balun.sp, tests/test_confirmation.py, tests/test_post_sparam.py.
The full grid holds 38880 candidates. 633 survive the rule at every corner. Rejections by row (a candidate can miss several, and its mu is not swept at a corner where it misses a row that needs no sweep): gain_spread_db 30240, gain_spread_db_mismatch 30240, idd_high_ma_mismatch 23328, idd_high_ma 15552, idd_ratio 4320, mu_wide_min_high 806, mu_min_high 768, mu_min_low 668, mu_wide_min_low 551, mu_min_high_mismatch 423, mu_min_low_mismatch 400.
The screen took 916.8 s for the three corners, 42.4 candidates a second.

+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| Rank | Fingers | B legs | Step | R_B ohm | R_F kohm | C_F pF | R_SH ohm | C_IN pF | S21 dB (corner) | mu min | mu wide | Spread dB | Idd mA | Ratio |
+======+=========+========+======+=========+==========+========+==========+=========+=================+========+=========+===========+========+=======+
| 1    | 12      | 1      | 1    | 450     | 5        | 2      | 600      | 7       | 10.17 (ss_hot)  | 1.128  | 1.067   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 2    | 12      | 1      | 1    | 1000    | 10       | 2      | 400      | 7       | 10.15 (ss_hot)  | 1.113  | 1.113   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 3    | 12      | 1      | 1    | 450     | 5        | 4      | 600      | 7       | 10.14 (ss_hot)  | 1.128  | 1.065   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 4    | 12      | 1      | 1    | 1000    | 10       | 4      | 400      | 7       | 10.11 (ss_hot)  | 1.114  | 1.114   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 5    | 12      | 1      | 1    | 450     | 5        | 6      | 600      | 7       | 10.10 (ss_hot)  | 1.128  | 1.064   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 6    | 12      | 1      | 1    | 1000    | 10       | 6      | 400      | 7       | 10.08 (ss_hot)  | 1.114  | 1.114   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 7    | 12      | 1      | 1    | 700     | 10       | 2      | 400      | 7       | 10.06 (ss_hot)  | 1.131  | 1.131   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 8    | 12      | 1      | 1    | 700     | 10       | 4      | 400      | 7       | 10.03 (ss_hot)  | 1.131  | 1.131   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 9    | 12      | 1      | 1    | 700     | 10       | 6      | 400      | 7       | 10.00 (ss_hot)  | 1.132  | 1.132   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 10   | 12      | 1      | 1    | 700     | 5        | 2      | 400      | 7       | 10.00 (ss_hot)  | 1.188  | 1.091   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 11   | 12      | 1      | 1    | 700     | 5        | 4      | 400      | 7       | 9.96 (ss_hot)   | 1.189  | 1.088   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 12   | 12      | 1      | 1    | 300     | 5        | 2      | 600      | 7       | 9.95 (ss_hot)   | 1.134  | 1.102   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 13   | 12      | 1      | 1    | 700     | 5        | 6      | 400      | 7       | 9.93 (ss_hot)   | 1.189  | 1.087   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 14   | 12      | 1      | 1    | 450     | 20       | 2      | 400      | 7       | 9.92 (ss_hot)   | 1.120  | 1.120   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 15   | 12      | 1      | 1    | 300     | 5        | 4      | 600      | 7       | 9.92 (ss_hot)   | 1.134  | 1.101   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 16   | 12      | 1      | 1    | 450     | 10       | 2      | 400      | 7       | 9.91 (ss_hot)   | 1.152  | 1.152   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 17   | 12      | 1      | 1    | 450     | 5        | 2      | 600      | 5       | 9.90 (ss_hot)   | 1.113  | 1.067   | 1.41      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 18   | 12      | 1      | 1    | 450     | 20       | 4      | 400      | 7       | 9.89 (ss_hot)   | 1.121  | 1.121   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 19   | 12      | 1      | 1    | 300     | 5        | 6      | 600      | 7       | 9.89 (ss_hot)   | 1.134  | 1.100   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+
| 20   | 12      | 1      | 1    | 450     | 10       | 4      | 400      | 7       | 9.87 (ss_hot)   | 1.152  | 1.152   | 1.42      | 40.87  | 0.765 |
+------+---------+--------+------+---------+----------+--------+----------+---------+-----------------+--------+---------+-----------+--------+-------+

+-------------------+---------+-----------------------+------------------------+
| Stretch row       | Limit   | Rank 1 worst (corner) | Survivors that meet it |
+===================+=========+=======================+========================+
| s11_high_db       | max -10 | -1.156 (ff_cold)      | 0 of 633               |
+-------------------+---------+-----------------------+------------------------+
| s11_low_db        | max -10 | -1.198 (ff_cold)      | 0 of 633               |
+-------------------+---------+-----------------------+------------------------+
| mu_cm_min_high    | min 1   | 0.579 (ff_cold)       | 0 of 633               |
+-------------------+---------+-----------------------+------------------------+
| mu_cm_min_low     | min 1   | 0.702 (ff_cold)       | 18 of 633              |
+-------------------+---------+-----------------------+------------------------+
| idd_ratio_stretch | max 0.6 | 0.765 (ss_hot)        | 0 of 633               |
+-------------------+---------+-----------------------+------------------------+

+---------+----------------+-------------+---------+----------------------+
| Corner  | Ceiling S21 dB | Leg fingers | Bias uA | Best survivor S21 dB |
+=========+================+=============+=========+======================+
| tt      | 14.02          | 15 (675 um) | 685     | 11.51                |
+---------+----------------+-------------+---------+----------------------+
| ss_hot  | 12.81          | 15 (675 um) | 685     | 10.17                |
+---------+----------------+-------------+---------+----------------------+
| ff_cold | 15.39          | 14 (630 um) | 733     | 12.99                |
+---------+----------------+-------------+---------+----------------------+

.. end of screen table

- The run above is of commit a3e43d8, the stack driver at 775 uA as the base. The tree had
  moved by test and document changes when the block was written, and the header names the tree
  of that moment. The ceiling rose from 13.74, 12.34 and 15.28 dB (the divider base, run at
  aeda744) to 14.02, 12.81 and 15.39 dB, since every corner now reaches the supply row together.
- 633 of 38,880 candidates survive, against 989 with the divider base, all with 11 or 12 fingers
  a leg, one group B leg and one step finger. The grid keeps the base's 775 uA for every
  candidate, so 13 fingers draw 43.94 mA at tt and miss idd_high_ma_mismatch, which the screen
  holds with 0.1 mA and the first driver's sample spread of 1.05 mA. The stack driver's own
  spread is 0.93 mA. A bias current per candidate and allowances from the latest layout are
  for the search.
- The best survivor (12 fingers, R_F 5 kohm, R_SH 600 ohm) reaches 10.17 dB at ss_hot in the
  model at 40.87 mA, 2.64 dB under the ceiling at that corner. The stack driver itself is not on
  the grid (R_F 3 kohm), and the model gives it 9.85 dB at ss_hot.
- mu_cm_min_high of the best survivor is 0.579 in the model at ff_cold, against 0.910 for the
  stack driver in its sign-off run. The common-mode half circuit carries the same lumped wiring
  as the differential one, and its residual against the sign-off was not measured, so this
  stretch figure is not trusted.
- The ceiling keeps the schematic device form without the wiring, so it is a lossless bound of
  that form. In the extracted device form the first driver gains 0.53 dB over the schematic
  form at tt before the wiring is added, so the extracted form's lossless ceiling lies higher
  than the table gives. These candidates still need ngspice runs before either figure is used
  (the confirmation is not built yet).

Benchmark
---------

The last line of the second simulation block gives one model evaluation of the first driver at
tt (both modes, both half circuits, with the operating point, mu, and the Routh-Hurwitz test on
four denominators, the median of five after a warm-up) against one ``signoff sim`` sparam run of
the same design at tt, timed in the same run of ``athwartcap model compare``. The line names the
commit and the number of cores the run was allowed. Most of
the model's time is the operating point, which is solved by scalar bisection (0.2 s a mode). The
screen solves it once per device key, and its own block gives its candidates a second over the
whole grid.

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

``taskset -c 0 python -m athwartcap model benchmark --count 2000`` draws 2,000 candidates from
the grid's ranges (seed 20261224, one in eight with R_F open, C_N at the cascode node) and
evaluates them at tt twice. On commit cdfa4ff, with the substrate network in the model and other
jobs on the machine's other cores, it gave:

.. list-table::
   :header-rows: 1

   * - Stage
     - First run (s)
     - Second run (s)
   * - Operating points (45 keys, two modes)
     - 25.63
     - 0.02
   * - Drawn sizes, element values, matrices
     - 7.02
     - 0.49
   * - Sweeps and the 2.45 GHz point
     - 45.27
     - 35.60
   * - Denominators
     - 7.58
     - 1.65
   * - Routh-Hurwitz
     - 3.88
     - 0.28
   * - Total
     - 90.08 (22 candidates/s)
     - 38.10 (52 candidates/s)

The first run holds the sympy work of each structure and the operating points, about 0.2 s
for each key and mode. The second run shows the cost per candidate, which is the sweep: 1,006
complex solves of 29 or 31 unknowns per candidate. Before the substrate network the pencils had
13 or 15 unknowns and the second run took 10.0 s on commit f1488cd. Peak resident memory was
317 MB. The screen itself sweeps only the candidates that pass the rows judged before the sweep,
which is why it runs faster than this benchmark over the grid.

Device form
-----------

The schematic writes each leg as one ``sg13_hv_nmos`` of 13 fingers (w 65 um, ng 13) with the
kit's default ``pre_layout = 1``. Magic writes every finger as its own instance (w 5 um, ng 1)
with ``pre_layout = 0`` and its extracted diffusion. For one leg the extracted areas add up, per
side, to the kit's own figures for ng 13 (13.1 um2 and 75.24 um on drain and on source), so the
junction capacitance is the same in both forms (cjd 9.78 fF). What differs are the terms of the
kit's HV MOS parameter library (model card ``sg13g2_hv_nmos_psp``, which the subcircuit
``sg13_hv_nmos`` of the HV MOS model library uses when rfmode = 0) that are set per device and
scaled by ng:

.. list-table::
   :header-rows: 1

   * - Term
     - Expression in the kit
     - 13 fingers
     - 13 instances of one finger
   * - Gate resistance
     - rgo = 35 ohm a device, rshg = 20 ohm/sq over ng
     - 36.6 ohm
     - 4.29 ohm
   * - Bulk and well resistance
     - rbulko = rwello = 0.002 ng / w
     - 400 ohm
     - 30.8 ohm
   * - Fringe capacitance, each side
     - cfrw = pre_layout 1.2e-16 / ng
     - 0.6 fF
     - 7.8 fF
   * - Overlap length
     - lov = 63.9 nm less 10 nm when pre_layout = 0
     - same
     - same

The junction resistances (rjunso = rjundo = 5000 l / w) scale with the total width in both
forms. dlq depends on pre_layout only through a zero term. The ``sg13g2_hv_nmos_psp_rf`` card
adds ng and rfmode terms to dlq, dwq and cfrw, but it is used only with rfmode = 1, which
neither netlist sets. The as, ad, ps and pd of the subcircuit are derived from w and ng when
they are not given, and are passed through as written when they are.

We measured one group A leg's Y-parameters in ngspice (gate and drain ports, source and bulk at
ground) at the CS operating point of the first driver at tt, vgs = 1.084 V and vds = 1.140 V,
taken from an operating point of the sparam bench on the schematic netlist. The extracted
instances are those of one leg of ``signoff run signoff/cascode_driver.toml --only pex``. The
table is ``tests/cases/device_form_leg.csv``, written by
``taskset -c 6,7 python3 -m athwartcap.deviceform`` on commit c36cf61, and the figures below are
printed by ``python3 -m athwartcap.deviceform --report``. Cgs is the gate capacitance to source
and bulk together and Cdb the drain capacitance to source and bulk, both from the imaginary
parts at 100 MHz; gm and gds are the real parts of Y21 and Y22 there. Rg is Re(1/Y11) and the
substrate figure is Re(Y22) less gds, both at 10 GHz.

.. list-table::
   :header-rows: 1

   * - Form
     - pre_layout
     - Cgs (fF)
     - Cgd (fF)
     - Cdb (fF)
     - gm (mS)
     - gds (mS)
     - Re Y11 at 10 GHz (mS)
     - Rg (ohm)
     - Substrate (mS)
   * - fingers
     - 1
     - 101.34
     - 17.06
     - 24.13
     - 8.814
     - 0.2512
     - 1.900
     - 38.08
     - 0.553
   * - fingers
     - 0
     - 97.80
     - 13.71
     - 23.05
     - 8.814
     - 0.2512
     - 1.704
     - 38.27
     - 0.505
   * - instances
     - 1
     - 108.58
     - 24.30
     - 12.23
     - 8.814
     - 0.2511
     - 0.317
     - 4.55
     - 0.064
   * - instances
     - 0
     - 97.80
     - 13.71
     - 11.83
     - 8.814
     - 0.2511
     - 0.229
     - 4.66
     - 0.051
   * - multiplier
     - 1
     - 108.58
     - 24.30
     - 12.23
     - 8.814
     - 0.2511
     - 0.317
     - 4.55
     - 0.063
   * - multiplier
     - 0
     - 97.80
     - 13.71
     - 11.83
     - 8.814
     - 0.2511
     - 0.229
     - 4.66
     - 0.049
   * - wide
     - 1
     - 107.00
     - 24.31
     - 63.74
     - 8.169
     - 0.2142
     - 3.128
     - 264.07
     - 1.532
   * - wide
     - 0
     - 96.27
     - 13.76
     - 40.97
     - 8.171
     - 0.2137
     - 2.912
     - 264.16
     - 0.971

The multiplier form is one finger of 5 um with m = 13 and the per-side area and perimeter
totals of the extracted leg over 13. The wide form is one finger of 65 um with the same totals.

These differences account for the shifts in S21 and mu between the netlists of the first driver
that the third design review measured (11.71 dB and mu 1.245 for the schematic, 12.25 dB and mu
1.009 at 10 GHz for Magic's form, from runs not kept in this repository):

- Going from pre_layout = 1 to 0 removes the fringe term and shortens the overlap, so Cgd falls
  from 17.06 to 13.71 fF in the 13-finger form and from 24.30 to 13.71 fF in the instance form.
  Less feedback capacitance is the gain of the 13-finger device at pre_layout = 0 (+0.33 dB).
- With pre_layout = 1 each single-finger instance carries the fringe term of a whole device, 13
  times the 13-finger figure, so Cgs and Cgd grow by 7.2 fF. This is the 0.45 dB that the
  instance form at pre_layout = 1 loses against the schematic.
- The 13-finger device carries rgo once and the bulk and well resistances of a single finger,
  while 13 instances carry them in parallel. Re(Y11) at 10 GHz falls from 1.90 to 0.32 mS
  (pre_layout = 1) and the substrate conductance at the drain from 0.55 to 0.06 mS. The
  schematic's device therefore holds losses at the input and output that the layout does not
  have, which is why mu at 10 GHz falls to 1.10 and, with the smaller Cgd of pre_layout = 0,
  to 1.01.
- The same two resistances raise the 13-finger Cdb to 24.1 fF against 12.2 fF, although the
  junction capacitance is the same. Through the gate resistance the drain sees gm Rg Cgd
  (5.5 fF), and through the well resistance gmb rwell Cdb (7.8 fF, gmb 1.94 mS). Adding both to
  Cdd less Cgd of the lookup tables at the same bias (10.7 fF, ``make tables`` on commit
  117546b) gives 23.9 fF. ``tests/test_deviceform.py`` repeats this sum for both forms.

The multiplier form matches the instances to within 1.6e-4 of any Y entry at 2.45 GHz and
7.6e-4 at 10 GHz (Y22 in both, pre_layout = 0), while a 13-finger device is 29 to 35 % off and
the wide form 84 to 111 % off. No instance parameter of a 13-finger device moves rgo
or the bulk and well resistances, because the kit sets them per device from ng and the finger
width. A leg written as ng = 1 with m = 13 (w 5 um), the per-finger areas and pre_layout = 0
is therefore the form that reproduces the extracted devices.

The whole driver was then run in the sparam bench at tt on the schematic netlist of commit
2a42c7f, once as written and twice with every 13-finger leg rewritten, by a script kept outside
the repository (ngspice directly, one run folder each, figures from ``python3 -m athwartcap.post
sparam``). The instance form repeats the kit's finger pattern (end strips 1.7 um2 and 10.68 um,
shared strips 0.95 um2 and 5.38 um, alternating orientation) without the wiring parasitics.

.. list-table::
   :header-rows: 1

   * - Leg form
     - S21 high (dB)
     - mu_min high
     - at (GHz)
   * - 13 fingers, pre_layout = 1
     - 11.713
     - 1.2453
     - 4.37
   * - 13 instances, pre_layout = 0
     - 12.249
     - 1.0089
     - 10
   * - ng = 1, m = 13, pre_layout = 0
     - 12.249
     - 1.0083
     - 10

The multiplier form is within 0.001 dB and 0.001 of mu of the instance form, inside the 0.05 dB
and 0.01 that a stand-in form must hold, and the first two rows repeat the review's figures for
these forms. The kit's ``sg13_hv_nmos`` is a subcircuit, and ngspice can drop ``m=`` on a
subcircuit without a word, so the netlists of the sizing flow are to repeat the finger as 13
instances and not use the multiplier. The multiplier form only shows that the extracted form
follows from terms that the kit sets per device.

Back-annotated model
--------------------

The model now has the layout's device form and wiring as a variant (``Variant(form="extracted",
wiring=True)``), and the screen uses it. The legs are read from a finger table, one finger of
5 um with ng = 1, pre_layout = 0 and the extracted leg's mean diffusion (1.0077 um2 and
5.788 um a side), swept by ``make tables`` like the leg table. A leg of n fingers is n such
devices in parallel, so its gate resistance and its bulk and well resistances are the finger's
over n. The replica, step and switch devices keep their schematic tables, which give the same
operating point (the supply current of the two forms agrees to 1e-5).

The wiring is lumped per half from the back-annotation table (doc/backannotation.rst), as the
mean of the two sides and scaled to a design's legs (``athwartcap/wiring.py``):

- The output wiring is a resistor from the CG drains to the OUT pin, where R_F, R_SH and the
  port sit. The gate wiring is a resistor from the gate node, where C_IN, R_B, C_F and C_N sit,
  to the group A CS gates, with the gate's capacitance to VSS split half and half across it.
- Each of these is the equal-share figure of the table: the power-equivalent resistance when
  every finger draws the same share of the current, which is the series resistance that many
  equal loads see through a shared wire. It lies above the figure with the fingers shorted
  (gate 1.38 against 0.83 ohm, output 12.65 against 11.27 ohm).
- The CG gates of both halves hang on the one VCA net, so VCA is a star: 20.4 ohm from each
  side's gates to a middle node (half the 40.8 ohm between the P and N gates) and 9.6 ohm from
  there to the bypass plates (the 19.8 ohm from the bypass to all gates less a quarter of the
  40.8 ohm). The two arms give back the 29.9 ohm from the bypass to one side's gates. In the
  differential half circuit the middle node is a virtual ground. One resistor of 29.9 ohm a half
  would have put 59.8 ohm between the halves.
- Capacitors between classes land between the model's nodes. The cascode-node capacitance to
  VCA and the output's to VCA sit at the CG gates. Nets of the other class (resistor bodies and
  bias nodes) count as VSS. Cells of the other side are under 1 fF each and are left out, and
  so are the R_B end's 4.0 ohm (in series with R_B), the cascode nets' 0.14 ohm and the 35 ohm
  in series with R_BB.

The neutralisation condition of the extracted model adds the wiring's gate to cascode
capacitance of a leg (4.6 fF) to the CS gate-drain capacitance, since both feed the gate from
the cascode node.

The confirmation netlists take the same forms (``design.devices(design, "extracted")`` and
``wiring.wired``): every finger is its own instance with pre_layout = 0 and the kit's diffusion
of its strip (an end strip 0.34 um, a shared strip half of 0.38 um), and the lumped wiring is
drawn as ideal R and C lines on new nets for the CG drains, the CG gates, the group A CS gates
and the middle of the VCA star. These elements stand in for the extraction in a confirmation
netlist run by ``signoff sim``, never in the signed-off block. ``python3 -m athwartcap.confirmation``
ran the first driver in three forms on commit 1452a14 (``tests/cases/confirmation_form.csv``).

.. list-table::
   :header-rows: 1

   * - Form, tt
     - S21 high (dB)
     - mu_min high
     - at (GHz)
     - mu_wide_min high
     - idd_high (mA)
   * - schematic
     - 11.713
     - 1.2453
     - 4.37
     - 1.1254
     - 40.390
   * - extracted device form
     - 12.249
     - 1.0089
     - 10
     - 1.0089
     - 40.390
   * - extracted form with the lumped wiring
     - 10.833
     - 1.1606
     - 5.01
     - 1.1263
     - 40.360
   * - sign-off extraction (a8cb0f7)
     - 10.912
     - 1.1351
     - 5.25
     - 1.1052
     - 42.078

With the lumped wiring, ngspice lies 0.075 to 0.082 dB under the sign-off S21 and -0.018 to
+0.070 from its mu figures at the three corners. These are listed misses of the bound that a
stand-in form must hold (0.05 dB and 0.01) in ``tests/test_confirmation.py``. The model repeats
ngspice on the same forms within 0.05 dB, 0.01 of mu and 0.05 mA at every corner (the same file).

The supply current misses the extraction's rise of 1.4 to 2.0 mA in every form of this table,
because none of the study netlists carries VSS wiring. Runs of the extracted netlist itself with
its wiring edited put the rise on the resistance of the VSS wiring, between the replica's source
and the legs' sources. The back-annotation table now holds that wiring as a source shift, and
the extracted model with the wiring applies it ("Back-annotation of the extracted cells", Source
shift on VSS). The model is compared with the forms above without the shift.

The table below is ``tests/cases/model_residual.csv``, written by
``python3 -m athwartcap.residual --write tests/cases/model_residual.csv`` on commit 46d61c3,
against the layout figures of the sign-off run of a8cb0f7 (tests/fixtures/signoff_run). The
residual is the model less the sign-off figure.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - s21_high_db
     - 11.00 against 10.91 (+0.091)
     - 9.460 against 9.387 (+0.073)
     - 12.63 against 12.52 (+0.110)
   * - mu_min_high
     - 1.150 against 1.135 (+0.015)
     - 1.235 against 1.185 (+0.050)
     - 1.050 against 1.081 (-0.032)
   * - mu_wide_min_high
     - 1.123 against 1.105 (+0.018)
     - 1.179 against 1.156 (+0.023)
     - 1.050 against 1.052 (-0.002)
   * - mu_min_low
     - 1.213 against 1.174 (+0.038)
     - 1.282 against 1.218 (+0.065)
     - 1.130 against 1.128 (+0.002)
   * - mu_wide_min_low
     - 1.152 against 1.134 (+0.019)
     - 1.204 against 1.180 (+0.024)
     - 1.100 against 1.085 (+0.014)
   * - gain_spread_db
     - 1.340 against 1.334 (+0.006)
     - 1.328 against 1.316 (+0.012)
     - 1.344 against 1.343 (+0.001)
   * - idd_high_ma
     - 42.15 against 42.08 (+0.068)
     - 40.90 against 40.85 (+0.055)
     - 43.77 against 43.72 (+0.049)
   * - idd_ratio
     - 0.7663 against 0.7648 (+0.0015)
     - 0.7677 against 0.7663 (+0.0014)
     - 0.7615 against 0.7594 (+0.0021)

With the source shift the supply current is within 0.07 mA of the sign-off at every corner,
where it was 1.43 to 2.04 mA low. The legs' larger current raises S21 by 0.12 to 0.16 dB, so the
model now reads S21 0.07 to 0.11 dB above the sign-off, where it was 0.05 dB under it. The screen
ranks by S21 and never rejects on it, so this error moves the ranking figures and the ceiling,
not the survivors. The model's mu minimum sits at 5.0 GHz against 5.25 GHz in the sign-off.
How the wiring resistances are lumped decides mu. With the VCA wiring as one 29.9 ohm resistor
a half and no gate resistor, mu_min_high at tt was 0.969 in the model (commit 38521ef) and 0.978
in ngspice (the confirmation table of 982e349, since replaced). With the star but no gate
resistor ngspice gave 1.072 (a run at tt, not kept).

The screen holds each row with the largest amount by which the model sits on the passing side
of the sign-off figure, rounded up (``athwartcap.residual``, ``screen.ALLOWANCES``). Where the
model is pessimistic at every corner the allowance is zero.

.. list-table::
   :header-rows: 1

   * - Row
     - Allowance now
     - Before (schematic-form model)
   * - mu_min_high
     - 0.06
     - 0.14
   * - mu_min_low
     - 0.07
     - 0.14
   * - mu_wide_min_high, mu_wide_min_low
     - 0.03
     - 0.03
   * - gain_spread_db
     - 0
     - 0.02
   * - idd_high_ma
     - 0.1 mA over both layouts (0 on the first driver alone, 2.1 mA without the source shift)
     - 0.01 mA
   * - idd_ratio
     - 0 (0.003 without the source shift)
     - 1e-4

The residual above comes from one design, the first driver. How it moves with the leg width, the
group B share and the passives is measured on a second layout below, and the screen's allowances
are taken over both.

Second layout
-------------

The lumped wiring now scales with what the generator draws (doc/backannotation.rst, Scaling),
from the first layout and Magic's coefficients alone. We drew a second layout far from the first
driver on the grid to test that rule: 15 fingers a leg, 3 of 9 legs in group B, a replica step of
2 fingers, C_F 6 pF and C_IN 7 pF, R_B 1 kohm, R_F 5 kohm, R_SH 600 ohm and a bias of 610 uA
(``tests/cases/second_layout.json``, written by ``python3 -m athwartcap.prediction
--write-design``). Its C_N stays the first driver's, from the output. R_F and R_SH lie near the
screen's best, so the layout's mu lies near the limit, where the allowances matter.

The model's prediction of its sign-off was written by ``python3 -m athwartcap.prediction
--design tests/cases/second_layout.json --write tests/cases/second_layout_prediction.csv`` on
commit bf8c3ad and committed as b60b258, before the layout was built. The layout was then built
with ``make DESIGN=tests/cases/second_layout.json BUILD=build/second all`` and signed off whole
with ``signoff run signoff/cascode_driver.toml -D build=build/second -D variant=-second``
(tests/fixtures/signoff_run_second, commit 2795851, SIGNOFF FAIL on mu_min_high,
mu_wide_min_high and gain_spread_db, which this layout misses by design). Neither the model nor
the wiring rule was changed between the two.

A first run of the same layout on commit b0a2fad drew 47.1 to 50.5 mA against a prediction of
41.2 to 44.2 mA. The schematic netlist alone drew 46.47 mA at tt, where the model gave 40.8 mA.
The benches held the first driver's reference current of 700 uA as a number, so every design
was signed off at that current whatever its design file said. The benches now take it from
``bias.spice``, written beside the netlist from the design file, and the run above is the
second, at 610 uA.

The comparison is ``tests/cases/model_residual_second.csv`` (``python3 -m athwartcap.prediction
--prediction tests/cases/second_layout_prediction.csv --run tests/fixtures/signoff_run_second
--write tests/cases/model_residual_second.csv``), model less sign-off, with the bounds that the
model must hold on a layout it never saw:

.. list-table::
   :header-rows: 1

   * - Row (bound)
     - tt
     - ss_hot
     - ff_cold
   * - s21_high_db (0.1 dB)
     - 11.63 against 11.48 (+0.150)
     - 10.17 against 10.02 (+0.145)
     - 13.20 against 13.04 (+0.159)
   * - mu_min_high (0.03)
     - 0.927 against 1.023 (-0.095)
     - 1.029 against 1.069 (-0.040)
     - 0.809 against 0.972 (-0.164)
   * - mu_wide_min_high (0.03)
     - 0.927 against 0.965 (-0.037)
     - 1.017 against 1.010 (+0.007)
     - 0.809 against 0.915 (-0.106)
   * - mu_min_low (0.03)
     - 1.143 against 1.131 (+0.011)
     - 1.202 against 1.166 (+0.036)
     - 1.071 against 1.092 (-0.021)
   * - mu_wide_min_low (0.03)
     - 1.055 against 1.048 (+0.007)
     - 1.094 against 1.084 (+0.009)
     - 1.014 against 1.009 (+0.005)
   * - gain_spread_db
     - 3.496 against 3.443 (+0.053)
     - 3.525 against 3.468 (+0.057)
     - 3.471 against 3.416 (+0.055)
   * - idd_high_ma (0.3 mA)
     - 42.49 against 42.57 (-0.078)
     - 41.25 against 41.30 (-0.060)
     - 44.21 against 44.30 (-0.087)
   * - idd_ratio
     - 0.5243 against 0.5227
     - 0.5276 against 0.5262
     - 0.5145 against 0.5132

The supply current holds its bound at every corner, so the VSS source shift read from the first
layout carries to the second (its own table reads 29.5 ohm from the replica's sources against
28.4 ohm on the first). The model misses nine bounds, which stay listed in
``tests/test_prediction.py``. S21 lies 0.15 dB high on the optimistic side, where the first
driver's lies 0.07 to 0.11 dB high. mu_min_high and mu_wide_min_high lie up to 0.164 low, on the
safe side. mu_min_low lies 0.036 high at ss_hot, on the unsafe side, inside the screen's 0.07.

The wiring itself is not where the model misses. The second layout's table was read back only
after the comparison (from the extraction of the run above), and the scaled parts lie close to it.
Per half, the scaled part against the part summed from the second table in the same way as from
the first, both tables as that run read them. The committed tables
(``tests/cases/backannotation.csv`` and ``tests/cases/backannotation_second.csv``) are now read
from the ``make first`` and ``make second`` runs of a9a52f4, whose tap diffusion under the VSS
spine is 5 um tall where it was 2 um. Their gate nets carry 0.014 to 0.05 fF more to VSS and the
cascode nets under 0.001 fF more, so no figure below moves by 0.1 fF. The totals that hold these
rise by as much, and every other row is the same.

.. list-table::
   :header-rows: 1

   * - Part
     - First layout
     - Scaled to the second
     - Second layout's table
   * - gate to VSS, each end of the gate wiring (fF)
     - 94.9
     - 105.7
     - 108.5
   * - gate to VCA (fF)
     - 11.2
     - 8.1
     - 11.8
   * - gate to gate B (fF)
     - 9.7
     - 34.1
     - 26.4
   * - gate B to VSS (fF)
     - 53.0
     - 102.2
     - 109.0
   * - cascode to output, per leg (fF)
     - 11.1
     - 12.8
     - 12.8
   * - output to VSS (fF)
     - 67.7
     - 70.3
     - 70.8
   * - VCA to VSS (fF)
     - 134.3
     - 138.3
     - 140.1
   * - gate wiring R (ohm)
     - 1.38
     - 2.17
     - 2.33
   * - CG gates to the VCA star (ohm)
     - 20.4
     - 20.2
     - 20.2

Under the old rule, which scaled by the leg count alone, gate to VSS and gate B to VSS would
have been 71.2 and 159.1 fF. The figures were printed by a short script over ``wiring.elements``
and ``wiring.part_value`` on commit 053d4ae (not kept). So the misses of S21 and mu come from the
lumping of the half circuit and the legs' device form at 15 fingers and three group B legs, not
from the wiring's values, and the next model change belongs there.

The screen holds each row with the largest optimistic gap over both layouts (``screen.ALLOWANCES``,
``tests/test_residual.py``). Only idd_high_ma moves, from 0 to 0.1 mA, and the gain spread's
sample spread from 0.024 to 0.03 dB (the second layout's samples). CI builds the second layout
and passes it through ``--only drc,lvs,pex`` (``make second``), and ``tests/test_backannotation.py``
holds both tables to their extractions, row by row.

Gain attempts
-------------

s21_high_db asks for 12 dB at every corner. The first driver reached 10.91 dB at tt, 9.39 dB at
ss_hot and 12.52 dB at ff_cold after extraction (tests/fixtures/signoff_run). We make three
recorded attempts on the row, each signed off in CI, and keep the row on ``signoff/pending`` with
its best figure while it stays unmet.

First attempt: a bias that follows the legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first driver the CS replica is a diode on IBIAS, so its drain sits at its own gate
voltage, while the legs' CS drains sit at VCA less the CG's gate-source voltage, and VCA comes
from the r_top and r_bot divider at 2.393 V at every corner. The replica therefore sees a
drain voltage 0.06 V below the legs' at tt, 0.14 V above at ss_hot and 0.26 V below at ff_cold,
and the leg current over the replica current runs from 55.05 at ss_hot to 58.33 at ff_cold
against 55.71 drawn. The supply row binds at ff_cold, and ss_hot runs more than 2 mA under it.

We compared two cascode biases on the schematic of the first driver at its 700 uA:

- divider: as drawn in the first driver.
- stack: a CG replica (XMREPCG, the CS replica's size) as a diode on IBIAS, with its source on
  the CS replica, which is a diode on a new node MIRROR. R_B, R_BB and the replica step hang on
  MIRROR. IBIAS then sits at the CS replica's gate-source voltage plus the CG replica's at the
  legs' current density and body bias, which is the VCA that puts the legs' CS drains at
  MIRROR. r_vca (0.5 by 10.4 um of rppd) joins IBIAS to VCA, and the divider goes.

``python3 -m athwartcap.biasstudy --compare tests/cases/bias_comparison.csv --workers 4`` on
commit 0a2f084 ran the operating points of the supply bench's circuit in ngspice at every corner
and mode, the supply bench over the 10 tt mismatch samples and the compression bench in high
mode at every corner, all through ``signoff sim ... --schematic``:

.. list-table::
   :header-rows: 1

   * - Figure
     - divider tt
     - divider ss_hot
     - divider ff_cold
     - stack tt
     - stack ss_hot
     - stack ff_cold
   * - leg over replica current (55.71 drawn)
     - 56.46
     - 55.05
     - 58.33
     - 56.25
     - 56.03
     - 56.65
   * - idd_high_ma (mA)
     - 40.39
     - 39.42
     - 41.68
     - 40.08
     - 39.92
     - 40.36
   * - idd_low_ma (mA)
     - 30.81
     - 30.13
     - 31.56
     - 30.39
     - 30.34
     - 30.33
   * - drawn by the bias itself (mA)
     - 0.869
     - 0.887
     - 0.855
     - 0.703
     - 0.701
     - 0.707
   * - MIRROR, or IBIAS for the divider (V)
     - 1.084
     - 1.190
     - 0.977
     - 1.084
     - 1.190
     - 0.977
   * - VCA (V)
     - 2.393
     - 2.393
     - 2.393
     - 2.355
     - 2.589
     - 2.120
   * - cascode node (V)
     - 1.140
     - 1.046
     - 1.236
     - 1.108
     - 1.209
     - 1.006
   * - CS headroom above its saturation voltage (V)
     - 0.786
     - 0.641
     - 0.935
     - 0.754
     - 0.801
     - 0.707
   * - vstress_max_v (V)
     - 2.944
     - 2.885
     - 2.987
     - 2.963
     - 2.790
     - 3.146
   * - ocp1db_high_dbm (dBm)
     - 15.28
     - 13.73
     - 16.42
     - 15.14
     - 14.57
     - 15.69

Over the 10 tt samples idd_high_ma ran from 39.07 to 41.04 mA (sigma 0.59 mA) with the divider
and from 39.59 to 40.97 mA (sigma 0.51 mA) with the stack. The stack holds the leg ratio within
1.7 % of the drawn ratio at every corner, where the divider runs 4.7 % over at ff_cold, and it
draws 0.17 mA less for itself, the divider's current. Its cascode node follows MIRROR within
30 mV. Low mode follows high mode, and idd_ratio moves by under 0.006.

The stack puts VCA 0.27 V lower at ff_cold, so the CG's drain-source swing grows, and
vstress_max_v rises from 2.987 to 3.146 V there, which is its drain-source voltage and not its
gate-drain voltage. That holds the 3.3 V row with 0.15 V to spare, so no lift of VCA is needed.
A lift would have to raise the replica's drain with it, or the skew returns. The compression
point falls by 0.7 dB at ff_cold and stays 6.6 dB above the 8 dBm row at ss_hot.

We took the stack.

The replica's size trades its reference current, which the row counts since it comes from VDD,
against the spread of the supply current over the mismatch samples, most of which is the
replica's own. ``python3 -m athwartcap.biasstudy --trade tests/cases/replica_trade.csv
--workers 2`` on commit 0bb5478 ran the stack on the schematic at tt with the replica's fingers
and the reference current scaled together:

=================  ==========  =============  ==================  ===========  ====================
Replica fingers    Bias (uA)   Nominal (mA)   10 samples (mA)     Sigma (mA)   Room for the legs
=================  ==========  =============  ==================  ===========  ====================
1                  350         39.73          38.42 to 40.22      0.67         43.62
2                  700         40.08          39.59 to 40.97      0.51         43.52
3                  1050        40.43          39.18 to 40.89      0.56         43.09
4                  1400        40.78          40.33 to 41.47      0.41         42.97
=================  ==========  =============  ==================  ===========  ====================

The last column is 45 mA less the reference current and 1.54 sigma, the expected worst of ten
samples. One and two fingers lie within the error of a sigma taken from ten samples (about 22 %),
and one finger would double the share of the replica step, which is drawn and tabled at
1.25 um, so the replica keeps two fingers.

The replica's wiring
^^^^^^^^^^^^^^^^^^^^

The first driver drew 1.43 to 2.04 mA (3.6 to 4.9 %) more after extraction than on the
schematic. Runs of its extracted netlist with every wiring element removed but those of VSS
gave 103 to 105 % of that rise ("Back-annotation of the extracted cells", Second simulation).
Its back-annotation table put the CS replica's source 28.4 ohm per ampere of replica current
above the legs' sources, about 10 mV at 350 uA, and that extra gate-source voltage on the legs
is the rise. The replica stood in the far bias row, whose other currents lifted its source too.

The stack layout draws the two replicas as a leg of their own left of R_B, and the CS replica's
source drops onto the VSS spine beside the port ("Back-annotation of the extracted cells",
Stack layout). Its table, read from ``signoff run signoff/cascode_driver.toml --only
drc,lvs,pex`` on the design of commit 3797dec (tests/cases/backannotation_stack.csv), gives:

.. list-table::
   :header-rows: 1

   * - Rise over the CS replica's source, per ampere (ohm)
     - First driver
     - Stack driver
   * - CS replica source
     - 28.38
     - 4.94
   * - Replica step switch source
     - 19.75
     - -0.09
   * - Group B switch source
     - 19.44
     - -0.09
   * - LOWPWR divider
     - 3.72
     - -0.05
   * - Legs' CS sources, per leg
     - -0.73
     - -1.63

Nearly all of the 4.94 ohm left lies inside the replica's own source strip, which each pair of
leg fingers also has (4.65 to 4.75 ohm from the port), so it cancels in the gate-source
voltages. The step device stays in the far row, where low mode keeps a longer source path for
it. The model applies the table, and against the stack driver's sign-off run its supply current
lies within 0.016 mA at every corner (tests/cases/model_residual_driver.csv).

The bias current
^^^^^^^^^^^^^^^^

With the shift gone the extracted current lies a little under the schematic's, so the bias was
set on the extracted netlist. ``python3 -m athwartcap.biasstudy --sweep tests/cases/bias_sweep.csv
--currents 760:810:5 --allowance tt=0.05 --allowance ss_hot=0.05 --allowance ff_cold=0.05
--cores 4`` on commit 400749d ran the supply bench on the extracted netlist at every corner and
over the 10 tt samples, from 760 to 810 uA. The worst place is always tt sample 10, about
0.93 mA above tt. 775 uA leaves 0.07 mA under 45 mA less the 0.05 mA allowance, and 780 uA
misses by 0.21 mA, so the driver takes 775 uA.

Sign-off
^^^^^^^^

The stack driver at 775 uA ran ``signoff run signoff/cascode_driver.toml`` on commit adc6fad
(tests/fixtures/signoff_run_driver, the "cascode_driver" datasheet) and gave SIGNOFF OPEN with
every row but s21_high_db and s21_high_db_mismatch met. The schematic figures are from
``signoff sim signoff/cascode_driver.toml sparam --schematic --corner CORNER --samples 0`` on
the same commit, and for the first driver with ``-D build=build/first -D variant=-first`` after
``make DESIGN=tests/cases/first_layout.json BUILD=build/first netlist``.

.. list-table::
   :header-rows: 1

   * - Figure
     - First driver tt
     - ss_hot
     - ff_cold
     - Stack driver tt
     - ss_hot
     - ff_cold
   * - s21_high_db, schematic (dB)
     - 11.71
     - 10.15
     - 13.37
     - 12.04
     - 10.67
     - 13.53
   * - s21_high_db, extracted (dB)
     - 10.91
     - 9.39
     - 12.52
     - 11.08
     - 9.77
     - 12.52
   * - idd_high_ma, schematic (mA)
     - 40.39
     - 39.42
     - 41.68
     - 44.34
     - 44.18
     - 44.64
   * - idd_high_ma, extracted (mA)
     - 42.08
     - 40.85
     - 43.72
     - 43.95
     - 43.84
     - 44.16
   * - idd_high_ma, extracted tt samples (mA)
     - 41.45 to 43.12
     -
     -
     - 43.89 to 44.88
     -
     -
   * - mu_min_high, extracted
     - 1.135
     - 1.185
     - 1.081
     - 1.128
     - 1.175
     - 1.080
   * - mu_min_low, extracted
     - 1.174
     - 1.218
     - 1.128
     - 1.164
     - 1.205
     - 1.122
   * - vstress_max_v, extracted (V)
     - 2.954
     - 2.896
     - 2.993
     - 2.967
     - 2.784
     - 3.158
   * - ocp1db_high_dbm, extracted (dBm)
     - 14.36
     - 12.94
     - 15.26
     - 14.75
     - 14.14
     - 15.33

The supply row is now full at every place with its allowances kept. The worst tt sample sits at
44.88 mA and ff_cold at 44.16 mA, where the first driver's worst was 43.72 mA at ff_cold with
ss_hot 2.9 mA below it. ss_hot gains 0.38 dB after extraction and 0.52 dB on the schematic.

Part of the gain is the higher bias, which the first driver could have taken too, up to its own
bound at ff_cold. The back-annotated model (``athwartcap.prediction.predict`` on the first
driver's design with the bias set to 720 uA, where ff_cold reaches 44.98 mA) gives that driver
9.54 dB at ss_hot, 0.08 dB over its 700 uA. The model gives the stack driver 9.85 dB there, so the
bias that follows the legs is worth about 0.3 dB at ss_hot against the first driver held at its
own cap. That is more than the 0.13 dB estimated for the schematic, because the first driver's
extraction shift was itself skewed towards ff_cold (4.9 % against 3.6 % at ss_hot), and the stack
layout took that shift away too.

The attempt falls 2.23 dB short at ss_hot and 0.92 dB short at tt. The supply row leaves no more
current, extraction costs 0.90 dB at ss_hot, and the hand-sized loss elements (R_SH 400 ohm, R_F
3 kohm, R_B 450 ohm) hold the rest. The next attempts lighten the loss elements at the mu limit
with C_N at the cascode node, and cut the gate nodes' wiring capacitance.

With the stack as the base, the screen's lossless ceiling rose to 14.02 dB at tt, 12.81 dB at
ss_hot and 15.39 dB at ff_cold, and 633 candidates survive ("The screen", run of a3e43d8).
