rppd vmax warnings
==================

Every ngspice run of ``cascode_driver`` can print r3_cmc warnings of the form "V(i2,c) voltage is
greater than specified by vmax". We traced them to the operating-point search. No converged or
large-signal voltage of any rppd comes near the limit in the model, and the kit rates no
body-to-substrate voltage for rppd, so the warnings do not bind.

The model
---------

The kit's ``rppd`` subcircuit (``libs.tech/ngspice/models/resistors_mod.lib``, lines 169 to 226)
places ``NR1 1 bn 2 dt res_rppd``, so r3_cmc sees n1 = pin 1, nc = bn and n2 = pin 2. The nodes
i1 and i2 are the internal ends of the body behind the contact resistances. The warning compares
Vc2 = -type * V(nc, i2) with vmax (``libs.tech/verilog-a/r3_cmc/r3_cmc.va``, lines 85, 522 and 694
to 696), which is the voltage between the pin 2 end of the body and bn. Every rppd of the driver
has bn on VSS, the substrate under the field oxide.

The ``res_rppd`` card (lines 199 to 224) sets no vmax, so the default of r3_cmc.va line 144
applies (9.9e9 V, "maximum voltage w.r.t. control node nc"). ``benches/studies/rppd_vmax.sp``
shows it with two resistors held at 9.8e9 V and 1.0e10 V against bn. Only the second one warns.

The kit's "SG13G2 Process Specification" (Rev. 1.2, section 2.8) gives sheet resistance, width
delta, temperature and matching coefficients, contact resistance and a current density of
1.2 mA/um for rppd. It gives no voltage to the substrate. The cross-section places the poly
resistor on 400 nm of field oxide.

Where the warnings appear
-------------------------

All runs are at tt on the schematic unless marked. The counts are warning lines per run. The
schematic rows were counted on commit 60d34cd from ``signoff sim signoff/cascode_driver.toml
BENCH --schematic --corner C --samples 0``, by grep of the run log. The compression bench runs
KLU and eleven operating points, one for each level (ten in high mode, the last in low mode).

.. list-table::
   :header-rows: 1

   * - Bench
     - Mode and analysis
     - Instances and terminal
     - Count
   * - sparam
     - op ahead of each ``sp``, both modes
     - XRBP, XRBN (R_B), V(i2,c)
     - 636
   * - supply
     - ``op``, high mode and low mode
     - XRBP, XRBN, V(i2,c)
     - 156 and 158
   * - compression, tt
     - initial transient op, every level
     - XRBP, XRBN, V(i2,c)
     - 166 per level
   * - compression, ss_hot
     - initial transient op, every level
     - XRBP, XRBN, V(i2,c), and in the low-mode level also XRTOP and XRBOT
     - 4 per high-mode level, 12 in the low-mode level
   * - compression, ff_cold
     - initial transient op
     - none
     - 0
   * - sparam, extracted
     - op, low mode only
     - R_B of both halves at i2, in one extraction also the LPG divider at its LPG end
     - 12 and 346 from two extractions
   * - supply, extracted
     - op, high mode only
     - R_B of both halves, V(i2,c)
     - 172

The i2 end of R_B is the gate node (GP or GN). Every warning comes before "Starting dynamic gmin
stepping". None comes during gmin stepping or at any transient time step.

Why they do not bind
--------------------

The warnings follow the solver, not the circuit:

- Swept in a copy of the model card, vmax gave the same 155 warnings per op (high mode) from
  9.9e9 V up to 4e11 V, and none from 6e11 V up. The first Newton attempt therefore takes the
  gate end of R_B to between 4e11 and 6e11 V. With vmax at 3.5 V, above every converged value,
  R_B and R_BB still warn about 100 times each, so those iterates are far from the solution too.
- ``.option noopiter`` skips the first Newton attempt and removes every warning. The sparam
  Touchstone data then match the plain run to 1e-12 (schematic) and 1.5e-10 (extracted), and the
  supply currents are equal to every printed digit. In a copy of the tt compression run above
  with ``.option noopiter`` added, no warning was printed and ``levels.txt`` was identical to
  the plain run's.
- The count moves with the solver, the corner and the instance order. KLU in the compression
  bench gives 166 a level at tt, 4 at ss_hot and none at ff_cold. Five instance orders of the
  same netlist gave 160 to 314 warnings for two ops with Sparse 1.3, and two extractions of one
  GDS gave 12 and 346. The schematic operating point agreed to ten digits across solvers and
  orders.

The converged voltages of the body ends against VSS are small:

.. list-table::
   :header-rows: 1

   * - Resistor
     - DC at tt, high mode (V)
     - DC at tt, low mode (V)
     - Range at the 1 dB drive, tt, ss_hot, ff_cold, both modes (V)
   * - R_B, gate end
     - 1.084
     - 1.045
     - 0.49 to 1.61
   * - R_BB, gate end
     - 1.084
     - 0.217
     - -0.32 to 1.60
   * - R_F and R_SH, output end
     - 3.300
     - 3.300
     - 1.67 to 4.46
   * - VCA divider, VDD end
     - 3.288
     - 3.288
     - 3.29
   * - LPG divider, LOWPWR end
     - 0
     - 3.296
     - 0 (high mode), 3.30 (low mode)

The largest value is 4.46 V at ff_cold, on the output end of R_F. It stays nine orders of
magnitude below vmax.
