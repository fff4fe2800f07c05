Design review
=============

The plan of the driver had one review before design work and a second reading later. Each
finding below is a case that failed on the plan, with the fix we took and the test or run that
now covers it. "Not built yet" means that the part does not exist in this release and the case
stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The current ratio of the plan (0.85) was looser than the specification (0.8). Cutting legs
       at a fixed current density ties the gain step to the current step (0.80 gives 2.03 dB of
       spread at ss_hot).
     - high
     - One leg of nine is switched and LOWPWR also adds a step device beside the replica, so the
       remaining legs run at a lower density. A weak pull-down on the group B gate keeps its
       coupling capacitor from loading the gate node in low mode, which otherwise added 1 dB of
       spread.
     - supply and sparam benches at every corner (rows idd_ratio, gain_spread_db)
   * - 2
     - The gain row has no room: about 12.2 dB at tt and 10.7 to 11.8 dB at ss_hot with every
       loss removed, while mu from 100 kHz then falls to 0.4.
     - high
     - The row stays unmet on ``signoff/pending`` with its figure. The ceiling per corner and
       the three recorded attempts belong to the sizing study.
     - row s21_high_db; the model's ceiling per corner is in the sizing report, the three
       recorded attempts are not built yet
   * - 3
     - The supply budget did not close at 42 uA/um (51.9 mA at ff_cold).
     - high
     - Legs at about 34 uA/um on 585 um per half at tt. The replica was widened from 10 to
       10.5 um per half after the first extracted run read 45.1 mA at ff_cold.
     - supply bench at every corner and 10 mismatch samples (row idd_high_ma)
   * - 4
     - Group B switched at the CG gate leaves 3.3 V to 3.86 V across the off CG's gate oxide.
     - high
     - Group B is switched at its CS gate, which has its own bias node, is AC-coupled to the gate
       node and is pulled to VSS in low mode. The compression bench then found 3.59 V from gate
       to drain on that switch in low mode, because its drain swings below VSS. The switch gates
       now take LOWPWR through a divider (about 2.6 V), which gave 2.97 V on the schematic.
     - compression bench in both modes (row vstress_max_v)
   * - 5
     - Small-signal parameters per device size miss the bias (gm, gmb, off-leg load).
     - medium
     - Lookup tables against VGS, VDS and VSB, one sweep per corner.
     - ``tests/test_operating.py`` (current, gm and Cgs of a CS and a CG device and Cgd of the CS
       device against a direct ngspice operating point of the first driver at tt, both modes;
       supply current against the supply bench); the screen that uses them is not built yet
   * - 6
     - The characteristic polynomial is fifth order with the input capacitor and eighth with the
       bias tee, and a capacitive termination puts a root at the origin.
     - medium
     - Core four-node model with resistive terminations; the full model takes its degree from
       the reactive states and divides out structural origin roots.
     - ``tests/test_routh.py`` (leading zeros dropped and reported, an origin root undecided
       until the caller divides it out, right-half-plane count against numpy);
       ``tests/test_halfmodel.py`` and ``tests/test_nodal.py`` (the core denominator is fourth
       order, the full degree equals the state count in both modes and both half circuits, and
       R_F open gives one origin root that is divided out and reported)
   * - 7
     - Magic writes IHP rppd without EXTBlock, resistors need ``bar 0``, a guarded cap_cmim turns
       into cap_rfcmim, and the MIM's top plate must come first.
     - medium
     - The device generators handle each trap, and a device test cell went through drc and lvs
       before the driver was assembled.
     - development run of ``signoff/device_test.toml``, then drc and lvs of the driver in CI
   * - 8
     - Without R_SH, mu is 0.92 to 0.998 between 100 kHz and 10 MHz.
     - medium
     - R_SH is part of the block.
     - rows mu_wide_min_high and mu_wide_min_low
   * - 9
     - C_N cross-coupled to the opposite gate is positive feedback. Deleting it raises mu and
       lowers gain by 0.08 dB, so that planted fault crosses no row.
     - medium
     - C_N is kept small (10 fF) and treated as a mu cost. The fault entry is not built yet.
     - not built yet (faults)
   * - 10
     - Simulation time had no basis, and ``.sp dec 50`` has no point at 2.45 GHz.
     - medium
     - 20 periods at a fixed step (2 ps, now 6 ps, whose figures the compression bench compares), a bisection of 8 levels, and a separate ``.sp`` point at 2.45 GHz.
     - sparam and compression benches; time per level in the datasheet

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Ranking candidates by worst margin lets the unreachable gain row outweigh mu: a candidate
       at 10.8 dB with mu 0.97 ranks above one at 10.2 dB with mu 1.10.
     - high
     - The sizing search must reject a candidate that misses any row other than the gain row,
       with a stated mu allowance for extraction, and rank the rest by gain, in the analytic
       screen, the ngspice confirmation and the final choice.
     - ``tests/test_screen.py`` for the analytic screen (rejection on binding rows with their
       allowances, ranking by S21 at the worst corner in both orders); the ngspice confirmation
       and the final choice are not built yet
   * - 12
     - A 1 mH choke cannot follow the rise of supply current under drive within 20 periods, so
       the extra current comes from the output port's coupling capacitor and PAE reads high.
     - medium
     - Shown on the schematic at tt at the 1 dB drive: 42.9 mA and 21.8 % PAE with 1 mH, 52.6 mA
       and 19.5 % with 50 nH. The compression bench feeds the outputs through 50 nH and refuses a
       level whose average supply current differs by more than 1 % between successive
       4-period windows. Note that the 1 mH bench looked steady (0.01 %), so the choke is the fix
       and the window check only guards it.
     - compression bench (row pae_high_pct) and its tests

Change to the neutralisation and the ranking
--------------------------------------------

The first driver cross-couples C_N from each output to the other half's gate node, where it
acts as a negative capacitance (finding 9). The plan now takes C_N from the cascode node (the
CS drains) of each half, as the crossed capacitors of the gain stage in "Stability and
Linearity Improvement in a Multi-Mode CMOS Power Amplifier" (section II.B) do, and rejects
candidates on binding rows only. A reading of that change found five faults. The first driver
keeps its C_N at the output until the sizing flow chooses the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The fault "neutralisation capacitors deleted" could be counted as caught by a gain row.
       The gain row is pending, deleting C_N raises S21 slightly, and the gain spread does not
       move because both modes lose C_N. The first driver's C_N of about 10 fF carries about
       0.006 of mu.
     - high
     - Only a mu row may catch this fault. The tool reports the fault's change of mu at the
       frequency of the mu minimum, and the miss is listed where the change falls short.
     - not built yet (the fault entry and the fault table of the sizing report)
   * - 14
     - At the cascode node C_N adds gate capacitance, because that node swings at about -0.85 of
       the gate. Exact neutralisation puts 1.85 to 2 C_gd on the gate (18 to 26 fF more) and
       costs 0.05 to 0.07 dB, so a ranking by gain drives C_N to zero and leaves the fault
       nothing to delete. C_N at the cascode node cannot cancel gate capacitance, so it is no
       gain attempt.
     - medium
     - C_N is set from the neutralisation condition, the CS gate-drain capacitance of a half from
       the lookup tables, and never from the ranking. A per-leg share must stay above the MIM
       minimum of 1.30 um2. The gain attempts are lighter loss elements at the mu limit, leg
       geometry with a stepped bias, and gate wiring that cuts the loss in extraction.
     - ``test_neutralisation_capacitor_is_the_cs_cgd`` in ``tests/test_operating.py`` (C_N per
       leg, 17.06 fF at tt, against Cgd of the CS device from a direct ngspice operating point);
       ``test_share_under_the_area_floor_fails`` and ``test_share_just_over_the_area_floor_is_drawn``
       in ``tests/test_halfmodel.py``; the three recorded attempts are not built yet
   * - 15
     - Rejecting every candidate that misses "a row other than gain" rejects all of them, since
       stretch rows are rows too and S11 is near -1.7 dB without inductors.
     - high
     - Candidates are rejected on binding rows only. Stretch rows are printed and never reject.
     - ``test_missing_only_stretch_rows_survives`` in ``tests/test_screen.py``
   * - 16
     - Ranking by gain alone spends every other margin. At about 0.1 dB per percent of current
       the rule prefers 44.9 mA at ff_cold over 44.0 mA, inside the screen's own error, and
       corner runs on only the best three can fail together.
     - medium
     - idd_high_ma, idd_ratio, gain_spread_db and ocp1db_high_dbm are held with allowances from
       the measured error between screen and ngspice. Corner runs go down the list until three
       candidates pass, and a candidate without corner runs is never chosen.
     - ``test_allowance_edges`` and the ranking tests in ``tests/test_screen.py`` (each binding
       row just inside and just past its allowance; unequal values in both orders); the
       allowances are listed in the sizing report. The ocp1db_high_dbm allowance and the corner
       runs down the list belong to the ngspice confirmation, not built yet
   * - 17
     - The mu allowance of 0.11 was measured on a layout with C_N wired from the outputs (about
       0.01 of mu per fF) and has no ss_hot figure.
     - medium
     - The plan starts the allowance at 0.11. The screen holds mu_min with 0.14 and mu_wide_min
       with 0.03, the first driver's own loss in extraction at its worst corner (ss_hot
       included), as the sizing report's rule gives. It is measured again on the chosen layout
       at all three corners. Where the extracted mu falls short, it grows by the shortfall and
       the search runs again. Each C_N is placed beside the gate node that it drives.
     - the first driver's allowance at three corners is in the sizing report (The screen); its
       measurement on the chosen layout is not built yet (``build:mu_allowance``)

Third review
------------

A third review read the sign-off report of the first driver and drew new cases against the
Routh-Hurwitz code, and split the first driver's loss in extraction between its device form and
its parasitics. The rows below are the six that this release mends. The others of that review
(the allowances after extraction) are for the parts of the sizing flow that are not built yet
(``build:search`` and ``build:mu_allowance`` on ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - A row with samples is judged by ``signoff`` on its 10 mismatch samples at tt alone. The
       first driver's report gave "10 values" for mu_min_high, mu_min_low, s21_high_db,
       gain_spread_db and idd_high_ma, so mu_min_high 1.081 and idd_high_ma 43.72 mA at ff_cold
       and s21_high_db 9.39 dB at ss_hot were never held against their bounds.
     - high
     - The locked specification now holds those five rows without samples at every corner and
       adds five ``*_mismatch`` rows with the same bounds on the tt samples. No bound changed.
       The screen holds the mismatch rows at tt with the sample spread added to the twin's
       allowance. s21_high_db now misses at tt and ss_hot and s21_high_db_mismatch at every
       sample, and both stand on ``signoff/pending`` with their figures.
     - sign-off run of a8cb0f7 (tests/fixtures/signoff_run, the "cascode_driver" datasheet);
       ``test_mismatch_row_is_judged_at_tt_alone`` and
       ``test_mismatch_spread_covers_the_signed_off_samples`` in ``tests/test_screen.py``
   * - 20
     - The replica's drain is its gate, while the legs' CS drains sit at VCA less the CG's
       gate-source voltage, and VCA came from a divider at 2.393 V at every corner. On the first
       driver the leg current over the replica current ran 55.05 at ss_hot and 58.33 at ff_cold
       against 55.71 drawn, so the supply row bound at ff_cold and ss_hot ran over 2 mA under
       it.
     - medium
     - First gain attempt ("Sizing report", First attempt: a bias that follows the legs). A CG
       replica of the replica's size stands on the CS replica as a diode on IBIAS, so IBIAS sits
       at the VCA that puts the legs' CS drains at the replica's drain (MIRROR), and r_vca joins
       IBIAS to VCA. The ratio stays within 1.7 % of the drawn one at every corner (56.25,
       56.03 and 56.65 against 55.71). The replicas were drawn as a leg of their own by the VSS
       port, which took the extraction's supply rise away. The driver takes 775 uA, chosen on
       the extracted netlist, and its worst tt sample reaches 44.88 mA.
     - ``python3 -m athwartcap.biasstudy --compare`` on 0a2f084
       (``tests/cases/bias_comparison.csv``), ``--sweep`` on 400749d
       (``tests/cases/bias_sweep.csv``); sign-off run of adc6fad
       (``tests/fixtures/signoff_run_driver``); ``tests/test_biasstudy.py``
   * - 21
     - The float Routh table called polynomials with a root pair on the imaginary axis stable.
       The review drew 300 of (s^2 + w^2) times a stable factor, degree 7 and 8, and 11 came out
       stable, among them a degree-7 case whose exact table of the same floats has two
       right-half-plane roots. Our own draw of the kind (300, seed 20261225, poles from 1 MHz to
       10 GHz) gave 59 stable with the old code, with a near-zero entry up to 0.076 of its
       neighbours, far above the fixed tolerance of 1e-10. ``[1e200, 1, 1e-200]`` and
       ``[1e160, 1e-160, 1e-160]``, both stable, came back unstable through an overflow in the
       scaling, because NaN entries counted as sign changes.
     - medium
     - Each first-column entry carries a first-order bound on its rounding error, carried
       through the cross-multiplications of the table, and is decided only when it is 16 times
       clear of it. An entry that is not is undecided, and undecided never passes. The scaling
       works in powers of two, and any overflow or lost range is undecided with its reason.
       ``routh`` and ``routh_many`` share one table. The full screen's ranked table was
       byte-identical before and after the change (1485 of 38,880 survive, runs at 55c4cab and
       58ae255), and the negative-resistance study gave the same verdicts on all 81,608 points
       of its grids.
     - ``tests/test_routh.py``: the review's degree-7 case and one of our own are undecided,
       both extreme-range cases stable with 0, our 300 axis-pair draws all undecided, 0 of 300
       stable draws of degree 7 and 8 and 0 of 200 of degree 20 and 27 undecided
   * - 26
     - A lift of VCA that does not lift the replica's drain brings back a skew of about 6 % per
       volt at ss_hot and 18 % per volt at ff_cold, while a stack without a lift puts vstress at
       about 3.24 V at ff_cold. Held flat with the tt allowance, ss_hot was estimated to gain
       about 0.13 dB.
     - medium
     - The stack has no lift, since VCA and the replica's drain move together. Compared with
       the compression bench at every corner on the schematic, vstress_max_v rose from 2.987 to
       3.146 V at ff_cold, which is the CG's drain-source swing, and after extraction it is
       3.158 V, under the 3.3 V row. With the allowances kept, ss_hot gained 0.38 dB after
       extraction (9.39 to 9.77 dB), and about 0.3 dB in the back-annotated model against the
       first driver held at its own cap, more than the estimate because the first driver's
       extraction shift was skewed towards ff_cold.
     - the comparison in ``tests/cases/bias_comparison.csv``; sign-off run of adc6fad
   * - 27
     - The model and the schematic wrote each leg as one 13-finger device with pre_layout = 1,
       while the sign-off extraction writes 13 one-finger instances with pre_layout = 0. On the
       first driver at tt that is 11.71 dB and mu 1.245 against 12.25 dB and mu 1.009. Most of
       the mu that the screen's allowance called a loss in extraction was this change of
       netlist, so no schematic or model figure predicted the sign-off.
     - high
     - The terms behind it are named in the sizing report (Device form): the kit sets the gate
       resistance, the bulk and well resistances and the fringe capacitance per device, and
       pre_layout = 0 drops the fringe term and shortens the overlap. The model reads the legs
       from a table of one finger as Magic writes it, and a leg of n fingers is n such devices
       in parallel.
     - one leg's Y-parameters in four forms (``tests/cases/device_form_leg.csv``,
       ``tests/test_deviceform.py``); the forms of the model at three corners in
       ``tests/cases/model_residual.csv``; ``tests/test_extracted_form.py``
   * - 28
     - Against the stripped one-finger netlist the parasitics cost 1.33 dB at tt, most of it the
       gate nodes' wiring capacitance (315 fF a side, 228.5 fF of it to VSS). The gate and output
       wiring resistance raised mu, the cascode nodes' capacitance (288 fF) and VCA's resistance
       (30 ohm) lowered it. One lump allowance could not tell these apart.
     - high
     - The model reads the wiring back from the sign-off run per net class, side and leg
       (``athwartcap/backannotation.py``), lumps it per half with the VCA net as a star
       (``athwartcap/wiring.py``), and the screen's allowances are the model's residual against
       the sign-off run at three corners. mu_min_high is within -0.032 to +0.050, held as a
       0.06 allowance. The extraction's supply rise of 1.4 to 2.0 mA, which runs of the
       extracted netlist put on the VSS wiring resistance, is read back as a source shift and
       applied in the model, which then lies within 0.07 mA of the sign-off with no allowance.
       With that current S21 reads 0.07 to 0.11 dB above the sign-off.
     - ``python3 -m athwartcap.residual`` (sizing report, Back-annotated model);
       ``tests/test_residual.py``, ``tests/test_wiring.py`` and ``tests/test_backannotation.py``

Fourth review
-------------

A fourth review drew two layouts with the project's generators and signed them off whole, built
grid points at the ends of each axis, and extracted a lone cap_cmim and a lone leg with Magic.
Its rows below are answered by this release, except row 35, whose runs are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The generators built only candidates whose replica step had one finger. A step of none
       stopped the layout script with ``KeyError: 'XMSTEPP'``, and a step of two with "fingers
       too short to strap in halves", so two thirds of the grid could not be laid out.
     - high
     - The generators draw every value between the least and the greatest of the drawable ranges
       (``screen.DRAWN``), the CG fingers on their own axis, R_B up to 5 kohm and R_SH up to
       3 kohm included, and the screen's grid stays inside them. The two-finger step is strapped
       with a 0.24 um gap, and a step of none leaves the small row (doc/grid_ends.rst).
     - ``make ends`` in ``make test``: five designs that put every axis at its least and its
       greatest, and one of even finger counts, each through ``signoff run --only drc,lvs``;
       24 designs drawn at random inside the ranges passed both checks on a45a2d5 (not in CI);
       ``tests/test_gridends.py``, ``tests/test_layout.py``
   * - 30
     - The model's wiring scaled with the leg count alone. On two other layouts it read S21 0.15
       to 0.32 dB low and mu up to 0.079 high on the wider one, past the allowances.
     - high
     - The wiring scales with what the generator draws: the Metal5 plates and the added gate
       tracks from Magic's coefficients on the design's sizes, the rest of each part split on
       the first layout by what it follows (doc/backannotation.rst, Scaling). A second layout of
       our own (15 fingers, 3 of 9 legs in group B, a step of two, C_F 6 pF, C_IN 7 pF) was
       predicted and then signed off. Its wiring came close to the scaled parts (gate to VSS 108.5
       against 105.7 fF at each end of the gate wiring, gate to gate B 26.4 against 34.1 fF),
       but the model still read S21 0.15 dB high and mu_min_high up to 0.164
       low, past the bounds of 0.1 dB and 0.03, so the misses lie in the half circuit's lumping
       and stay listed.
     - "Sizing report", Second layout; ``tests/test_prediction.py`` (nine listed misses);
       ``tests/test_wiring.py`` (the gate to VSS of a 15-finger and an 11-finger design by
       hand, and the plan against the generator on six designs)
   * - 31
     - Fitted on exactly two layouts, a rule of "within 0.1 dB on each" holds by construction.
     - medium
     - The rule was set from the first layout and the coefficients alone. The prediction of the
       second layout was committed (b60b258) before the layout was built, and compared with its
       sign-off run without a change to the model. Its table was read back only afterwards, and
       only to take the allowances over both layouts and to compare the scaled parts.
     - ``python3 -m athwartcap.prediction``; ``tests/cases/second_layout_prediction.csv`` and
       ``tests/cases/model_residual_second.csv``
   * - 32
     - Turning C_IN and C_F so that their top plates face the gate saves nothing, because at
       2.45 GHz both plates sit on the gate's node.
     - high
     - Withdrawn from the plan. The plate capacitance of C_IN and C_F counts on the gate
       whichever way they face, valued from the plate's area and perimeter.
     - ``test_metal5_plate_is_magics_lone_figure`` (30.58 fF for a lone 57 um cap_cmim by hand
       against Magic's 30.58 fF) in ``tests/test_wiring.py``
   * - 33
     - A table read from a layout that CI does not build goes stale when the generators change.
     - medium
     - CI builds and extracts both layouts whose tables the model reads, the second with
       ``--only drc,lvs,pex`` because it misses rows by design, and fails when a table no longer
       matches its extraction.
     - ``make second`` in ``make test``; ``test_committed_table_is_its_layouts_extraction`` for
       both tables in ``tests/test_backannotation.py``
   * - 34
     - The supply current rises in extraction by a share of the current (3.6 to 4.9 % on the
       first driver), while the screen held a fixed 2.1 mA.
     - medium
     - The table carries the VSS wiring's source shift per ampere drawn by each set of VSS
       terminals, read with the VSS port as reference, and the model's operating point applies
       it. The rise comes from the bias row's own currents on its 28 ohm path to the port, not
       from the legs' current. The model now lies within 0.07 mA of the first driver's sign-off
       and within 0.09 mA of the second layout's, and the allowance is 0.1 mA over both.
     - doc/backannotation.rst (Source shift on VSS, Second simulation);
       ``tests/cases/supply_shift.csv``; ``tests/test_supplyshift.py``;
       ``tests/cases/model_residual_second.csv``
   * - 35
     - Crossing runs of every corner pairing with 100 samples would take over 100 thread-hours,
       and the worst of 100 samples lies about 0.5 mA beyond the worst of 10.
     - medium
     - 45 corner points without mismatch, and 100 samples at tt only, with the tail reported per
       row.
     - not built yet: the crossing runs of a later issue (``build:crossing_runs``)
