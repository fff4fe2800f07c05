Layout of the sizing grid
=========================

The layout generators (``layout/cascode_driver.py`` with ``layout/cells.py``) draw every
candidate whose axes lie in the drawable ranges, ``DRAWN`` in athwartcap/screen.py. The screen's
grid stays inside them, and a test holds every grid value there. A candidate is drawn through
``candidate.design_of``, so a passive axis becomes an rppd length at a fixed width or the side of a
square cap_cmim at tt.

.. list-table::
   :header-rows: 1

   * - Axis
     - Least
     - Greatest
     - Drawn at the ends
   * - CS fingers a leg (``fingers``)
     - 11
     - 15
     - 5 um fingers
   * - CG fingers a leg (``cg_fingers``)
     - 9
     - 17
     - 5 um fingers
   * - Group B legs of 9 (``group_b``)
     - 1
     - 3
     - orders AAAABAAAA and ABAABAABA
   * - Replica step fingers (``step_fingers``)
     - 0
     - 2
     - 1.25 um fingers
   * - R_B
     - 300 ohm
     - 5 kohm
     - 2.05 and 38.42 um at 2 um
   * - R_F
     - 2 kohm
     - 40 kohm
     - 7.51 and 155.42 um at 1 um
   * - R_SH
     - 300 ohm
     - 3 kohm
     - 4.36 and 46.02 um at 4 um
   * - C_F
     - 2 pF
     - 6 pF
     - 36.46 and 63.19 um a side
   * - C_IN
     - 3 pF
     - 7 pF
     - 44.67 and 68.26 um a side

A design file may give the CG legs their own finger count (``legs.cg_fingers``). Without it the
CG legs have as many fingers as the CS legs, as in the first driver. The half-circuit model and the
screen do not take the key yet, so ``operating.parts`` and the screen's candidate check refuse a
design or candidate whose CG count differs.

Drawing each axis
-----------------

- A replica step of no fingers has neither XMSTEP nor XMSTEPSW, and the small row closes up.
- The step of two 1.25 um fingers is strapped in halves like the other multi-finger devices,
  with a 0.24 um gap between its drain and source bars instead of 0.6 um. The 0.6 um gap is the
  Metal3 space beside wide metal (M3.f, a line over 10 um wide and a run over 10 um), which the
  CS source bars join through the VSS spine. On 1.25 um fingers it leaves no room for a Via2 row.
  The step's bars are 0.475 um tall and 1.86 um long, so only M3.e applies there (0.24 um beside
  a line over 0.39 um wide with a run over 1 um). The gap is chosen by finger length, so every
  multi-finger device of the first driver keeps the 0.6 um gap.
- The CS and CG devices of a leg are centred on one column, whose pitch the wider sets. The
  cascode node's Metal3 spans both devices.
- An even leg count puts both end strips of each leg device on its source, as the kit's pattern
  and the extracted device form have it. An odd count, such as the first driver's 13, is drawn as
  before. The replica and the step switch keep the first driver's drawing, in which an even count
  has its drain on both end strips.
- Group B legs are spread by ``candidate.leg_order``. The gate towers and the channel routes of
  the first driver already served one to three group B legs.
- R_B stays on the group A bus left of the legs and grows to the left. R_F and R_SH lengthen the
  small row, and C_IN and C_F widen the capacitor row, so R_F at 40 kohm makes the block about
  560 um wide against 339 um for the first driver.
- The generator fails unless every device of the design is placed exactly once.

The first driver's layout is unchanged: an XOR of every layer, the labels and the placements
against the layout of commit be65def found no difference.

Grid ends
---------

``python3 -m athwartcap.gridends --write tests/cases/grid_ends`` writes five designs from the
ranges. The step of one finger is that of the first driver.

.. list-table::
   :header-rows: 1

   * - Design
     - Axes
   * - least
     - every axis at its least
   * - greatest
     - every axis at its greatest
   * - least_devices
     - the four device axes at their least, the passives at their greatest
   * - greatest_devices
     - the device axes at their greatest, the passives at their least
   * - even
     - 12 CS and 14 CG fingers, 2 group B legs, one step finger, R_B 1 kohm, R_F 10 kohm,
       R_SH 600 ohm, C_F 4 pF, C_IN 5 pF

The even design carries the even finger counts and the order of two group B legs, which no end
holds. A design built into its own folder (``make DESIGN=... BUILD=... all``) is first checked by
``python3 -m athwartcap.gridends --check``, which names every axis outside the ranges, a leg count
other than the first driver's nine and a leg order other than ``candidate.leg_order``'s spread.
The sizes that no axis moves (C_AC, C_BYP, C_N, R_BB, the dividers, the replica and the switches)
are not checked, so a design that changes them is built without this assurance. ``make ends`` builds each design into ``build/ends/NAME`` and runs ``signoff run
signoff/cascode_driver.toml -D build=build/ends/NAME -D variant=-ends-NAME --only drc,lvs``.
``make test`` runs it after the main sign-off and fails when one of them fails.

``taskset -c 2,3 make ends`` on commit a45a2d5, with the tables built, took 1 min 29 s (an
earlier run on the same layout code took 2 min 13 s while other jobs shared the machine). The
tests that came with the list add about 20 s to pytest. ``taskset -c 2,3 .ci/run`` on a fresh
clone of commit 7d180fb took 22 min 3 s in all, with the main run ending SIGNOFF OPEN as before,
the five grid ends passing and 1617 tests passing with 18 listed misses. Every
design passed both checks. The area is the figure of the sign-off run, and the bounding box is that
of the top cell.

.. list-table::
   :header-rows: 1

   * - Design
     - drc
     - lvs
     - Area (um2)
     - Box (um)
   * - least
     - pass
     - pass
     - 86,045
     - 318.5 x 270.2
   * - greatest
     - pass
     - pass
     - 165,740
     - 559.4 x 296.3
   * - least_devices
     - pass
     - pass
     - 159,350
     - 544.4 x 292.7
   * - greatest_devices
     - pass
     - pass
     - 92,493
     - 333.5 x 277.4
   * - even
     - pass
     - pass
     - 104,610
     - 380.2 x 275.1
   * - first driver (for comparison)
     - pass
     - pass
     - 92,888
     - 339.3 x 273.8

The list holds the ends, while the gate towers and the channel routes pick their places from the
positions of the capacitor plates over the legs, which move with every size. We therefore also
built 24 designs drawn at random inside the ranges (``python3 -m athwartcap.gridends --write
build/sample --sample 24``, seed 22) and ran ``taskset -c 2,3 make ENDS="build/sample/*.json" ends``
on commit a45a2d5 in 7 min 32 s. All 24 passed drc and lvs, with areas from 93,744 to 147,170 um2.
They hold 10, 7 and 7 designs with a step of 0, 1 and 2 fingers, 7, 9 and 8 with 1, 2 and 3 group
B legs, and 14 designs with the CG legs wider than the CS legs, 7 narrower and 3 equal. The sample
is not part of CI.

Names of runs and the pending list
----------------------------------

The configuration's ``[vars]`` give the build folder (``build``) and a suffix of the run's name
(``variant``, empty by default), so a plain ``signoff run signoff/cascode_driver.toml`` keeps its
name and its folder ``build/signoff/cascode_driver``. The plain run of commit 2fb81e3 (``taskset -c
2,3 signoff run signoff/cascode_driver.toml``, 14 min 43 s) ended SIGNOFF OPEN with s21_high_db and
s21_high_db_mismatch failing under their pending rows, as before, and the committed back-annotation
table matched its extraction.

We probed how the pending keys meet a run of another name with ``signoff run
signoff/cascode_driver.toml -D build=build/nothing -D variant=... --only drc,lvs`` (signoff 1.6c),
on a working tree of be65def whose configuration took its name from a variable, with two temporary
pending rows for drc and lvs. Both checks failed for want of files, and:

- a key ``cascode_driver:CHECK`` covered the runs named cascode_driver-copy, cascode_driver_copy
  and ends-least alike, since the key of the configuration's file name covers every run of it;
- a key ``cascode_driver-copy:CHECK`` covered the run cascode_driver-copy and neither
  cascode_driver-other nor cascode_driver_copy.

No run name therefore escapes the rows of ``cascode_driver:``. None of them covers drc or lvs
today, and a test fails if one ever does, because a grid end's failure under such a row would end
with exit status 0.
