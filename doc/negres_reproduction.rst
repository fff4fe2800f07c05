Negative-resistance amplifier: stability reproduction
=====================================================

This note reproduces section 3 of "Stability Analysis and Stabilization of an Amplifier with
Nonlinearity Compensation" (Wu and Ali) with the project's Routh-Hurwitz code. The amplifier is
the inverting stage of the paper's Figure 4 (R_F = 2 kohm, R_G = 500 ohm) with the negative
resistance of Figure 5 at its inverting input: R_N = 390 ohm from the node to the output of the
auxiliary amplifier, R_1 = 10 kohm from that output to the auxiliary amplifier's inverting
input, and R_2 = 10 kohm from there to ground. Section 3.2 puts C_A across R_N, C_B across R_1
and C_C across R_2. Both amplifiers are one-pole models with a unity-gain frequency of 300 MHz.

Every figure below was printed by ``athwartcap routh negres --plot doc/negres_region.png`` at
commit 62ac988, which also runs the ngspice deck ``benches/studies/negres.sp`` for every case
and writes the region plot. Two figures come from ``python -m pytest tests/test_negres.py`` at
the same commit instead: the match of the ``.pz`` poles to the model roots and the closed form
of the C_A threshold.

Derivation
----------

``athwartcap.negres`` writes the nodal equations of the two inputs and the two amplifier
outputs and solves them with sympy. Each amplifier is omega_T / (s + omega_T / A0), so the
printed equation (15), which assumes an integrator, is the same derivation at infinite A0.

- At infinite A0 the derived numerator and denominator equal the printed N'(s) and D'(s) of
  equation (15) term by term, after division by R_G. This holds only with R_1 and C_B as the
  auxiliary amplifier's feedback branch and R_2 and C_C to ground. The tests hold their own
  transcription of equation (15) and check both the derivation and the module's copy of the
  printed coefficients against it.
- With A0 = 100 the denominator stays fourth order. Its coefficients change, and so do the
  verdicts near the boundary.
- With C_B = C_C = 0 the s^4 coefficient is exactly zero, so the test drops it and works on a
  cubic. With C_A = 0 as well, the s^3 coefficient goes too and a quadratic is left.

The Routh test uses the full set of conditions: every entry of the first column positive, which
includes the positivity of every coefficient. Conditions (14a) to (14c) as printed omit a0, a1
and a4. A quartic that meets all three and is still unstable is (s - 0.1)(s + 1)^3, which is a
case in ``tests/test_routh.py``. The plotted slices below hold 40,804 points, of which 30,600
have a true quartic denominator. On every one of these the printed conditions give the verdict
of the full set, both with A0 = 100 and with equation (15), so the paper's region is not wrong
because of the omission. They do not apply where C_A = 0 or C_B = C_C = 0, since a4 is zero
there.

Cases
-----

The damping ratio is the least ``-Re(p) / |p|`` over the roots, negative where a root lies in the
right half-plane. The ngspice columns are the verdicts of ``.pz`` (every pole in the left
half-plane) and of the paper's -0.1 V step at 0.1 us (the ringing from 0.9 to 1.1 us smaller
than from 0.15 to 0.35 us). ngspice needs a finite gain, so 1e6 stands in for the infinite
gain of equation (15).

.. list-table::
   :header-rows: 1

   * - Case
     - Amplifier
     - Routh
     - Damping ratio
     - ngspice .pz
     - ngspice step
   * - C_A 3.3 pF, C_B = C_C = 0
     - A0 = 100
     - unstable, 2 roots
     - -0.0788
     - unstable
     - unstable
   * - C_A = C_B = C_C = 0
     - A0 = 100
     - stable
     - 0.2504
     - stable
     - stable
   * - C_A 0.9 x threshold, C_B = C_C = 0
     - A0 = 100
     - stable
     - 0.0477
     - stable
     - stable
   * - C_A 1.1 x threshold, C_B = C_C = 0
     - A0 = 100
     - unstable, 2 roots
     - -0.0478
     - unstable
     - unstable
   * - C_A 3.3 pF, C_B 3.3 pF, C_C 2.8 pF
     - A0 = 100
     - stable
     - 0.0055
     - stable
     - stable
   * - C_A 3.3 pF, C_B = C_C = 0
     - equation (15)
     - unstable, 2 roots
     - -0.1141
     - unstable
     - unstable
   * - C_A = C_B = C_C = 0
     - equation (15)
     - stable
     - 0.2079
     - stable
     - stable
   * - C_A 0.9 x threshold, C_B = C_C = 0
     - equation (15)
     - stable
     - 0.0408
     - stable
     - stable
   * - C_A 1.1 x threshold, C_B = C_C = 0
     - equation (15)
     - unstable, 2 roots
     - -0.0425
     - unstable
     - unstable
   * - C_A 3.3 pF, C_B 3.3 pF, C_C 2.8 pF
     - equation (15)
     - unstable, 2 roots
     - -0.0265
     - unstable
     - unstable

ngspice agrees with the Routh test in all ten cases. For the Figure 12 values with A0 = 100 the
four poles from ``.pz`` equal the roots of the derived denominator to better than 0.1 % in
the tests.

.. list-table::
   :header-rows: 1

   * - Boundary
     - A0 = 100
     - Equation (15)
   * - Least C_A that is unstable with C_B = C_C = 0
     - 2.828 pF
     - 2.598 pF
   * - Greatest stable C_C with C_A = C_B = 3.3 pF
     - 2.832 pF
     - 2.656 pF

The threshold for equation (15) is also computed in closed form in the tests (the cubic turns
unstable where c d = b e, which is linear in C_A), and the two agree to 1e-9.

Where the paper holds
---------------------

- "When C_B = C_C = 0, the amplifier is unstable" (section 3.2) needs a condition: it holds for
  C_A above 2.60 pF with the paper's own equation and above 2.83 pF with A0 = 100. With
  C_A = 0 the circuit is stable.
- The example of section 3.1 has no compensating capacitors, and we find it stable but
  underdamped (damping ratio 0.21 with equation (15), 0.25 with A0 = 100). The ngspice step
  peaks at 0.627 V with A0 = 1e6 and at 0.596 V with A0 = 100, against the 0.614 V of
  Figure 7. The ringing of the one-pole model dies out within 0.1 us of the step. From 0.2 us
  to the end of the run the output swings by 0.102 mV with A0 = 1e6 and by 0.015 mV with
  A0 = 100. Figure 7 rings until 0.75 us, so the transistor amplifier of the paper has poles
  that a one-pole model does not hold.
- The stabilised values of Figure 12 (C_A = 3.3 pF, C_B = 3.3 pF, C_C = 2.8 pF) are stable with
  A0 = 100, but only just: the damping ratio is 0.0055 and C_C is 1.1 % below the boundary of
  2.832 pF. With equation (15), which the paper uses to draw its regions, the same point is
  unstable, 0.14 pF past the boundary. The paper's claim of stabilisation therefore rests on
  the finite gain of its amplifiers, not on the equation that it plots.

Stable region
-------------

.. image:: negres_region.png

The plot is written by ``athwartcap routh negres --plot``. It shows slices at four values of
C_A over C_B and C_C from 0 to 10 pF. The blue area is stable with A0 = 100 and the red line is
the boundary of equation (15). Larger C_C raises the auxiliary amplifier's gain at high
frequency and with it the negative conductance, so the stable side is below the line. Larger
C_A narrows the region.
