Stability figures
=================

``athwartcap.stability`` computes the figures that the sparam bench's post script reports. From
a 2-port it gives mu (load side) and mu prime (source side) in the form of Edwards and Sinsky,
Rollett K, delta and B1. From the bench's 4-port (ports INP, INN, OUTP, OUTN) it gives the
mixed-mode blocks Sdd, Scc, Sdc and Scd, with a differential reference of 100 ohm and a common
reference of 25 ohm. The post script also writes each sweep as a Touchstone file,
``sweep_high.s4p`` and ``sweep_low.s4p``, in the run folder under ``build/``, so that the data
can be opened in scikit-rf or Qucs-S.

Numerics
--------

At 100 kHz the differential ``|S11|`` of the driver is within 1e-6 of one, S21 is about 0.01
and S12 is near 3e-7. The textbook
denominator of mu, ``|S22 - delta conj(S11)|``, subtracts two nearly equal terms there, so the
module writes it as ``S22 (1 - |S11|^2) + S12 S21 conj(S11)``, which keeps full precision.

A non-finite input raises an error. Where ``S12 S21 = 0``, mu is undefined if ``|S11| = 1`` and
mu prime if ``|S22| = 1``. K is 0/0 at both of these points and raises the same error, and it is
infinite at every other point with ``S12 S21 = 0``. Each message gives the index of the first bad
point.

Comparison with scikit-rf
-------------------------

scikit-rf 2.3.0 (pinned in ``requirements.txt``) is the second calculation. The comparison
reads each case with the project's Touchstone reader and with scikit-rf's own, and compares:

- K with ``Network.stability``;
- the mixed-mode blocks with ``Network.se2gmm(p=2)``, which pairs ports 1 and 2 and ports 3 and
  4 as the bench does and orders the result d1, d2, c1, c2;
- mu and mu prime with the distance from the Smith chart centre to the load and source
  stability circles of ``Network.stability_circle``, whose centre and radius are recovered
  from three of its points.

The figure is the largest relative error over the case's frequencies. Each mixed-mode block is
compared entry by entry against the largest entry of its own scikit-rf block. The conversion
blocks of the driver are small (3e-3 to 0.05) but not noise, since the layout is not an exact
mirror. The bar is 1e-9.

The cases are in ``tests/cases`` and are written by ``tests/cases/stability_cases.py``. The
driver's 4-port is the high-mode sweep of the tt sparam run of the sign-off run in the
"cascode_driver" datasheet (``.ci/run`` on a clean clone of commit 5b0b411, extracted layout,
mu_min_high 1.1351 and s21_high_db 10.912 in that run). The table is the output of
``athwartcap stability compare tests/cases/stability_*.s?p`` on commit dd2be4f.

.. list-table::
   :header-rows: 1

   * - Case
     - What it holds
     - Largest relative error
   * - ``stability_unilateral.s2p``
     - S12 = 0 at four frequencies, so K is infinite and mu is ``1 / |S22|`` (2.0)
     - 6.7e-16 (mu); K infinite in both
   * - ``stability_attenuator.s2p``
     - resistive T of 30, 56 and 68 ohm with 1 pF across the output; K 5.8, mu 1.25 to 2.28
     - 4.6e-16 (K)
   * - ``stability_unstable.s2p``
     - a device with K from 0.17 to 0.58 and mu from 0.26 to 0.82
     - 3.0e-15 (mu)
   * - ``stability_driver_tt_high.s4p``
     - the driver, 251 points from 100 kHz to 10 GHz
     - 3.1e-10 (differential mu); Sdd and Scc 4.4e-16, Sdc 1.1e-13, Scd 1.8e-13

Every figure is below 1e-9. The largest errors are those of mu at the bottom of the driver's
band, where ``|S11|`` of the differential 2-port is within 1e-6 of one. They come from the textbook form
of the stability circle, whose centre and radius both grow as ``1 / (|S22|^2 - |delta|^2)`` and
cancel in the distance. ``tests/test_stability.py`` holds the module's mu at 100 kHz to 1e-12 of
the textbook form evaluated with 50 digits (mpmath), so the error is scikit-rf's rounding. A test
also exchanges INN and OUTP before our conversion and finds the differential block off by more
than 0.1, so a wrong port pairing cannot pass.

Plots
-----

.. image:: sparam_tt.png

``athwartcap plot sparam RUN --out doc/sparam_tt.png`` draws differential and common-mode mu
in both modes, and differential S21 and S11, from the same tt run folder of commit 5b0b411. The grey lines are
the limits of 1.0 and 1.05 and the edges of the 0.1 GHz band and of the 2.45 GHz point. The
common-mode mu of the plot dips twice, near 6 MHz and near 2.6 GHz. In the sign-off run of the
"cascode_driver" datasheet (commit adc6fad) its minimum at tt lies near 6.5 MHz: 0.950 in high
mode and 1.005 in low mode, so low mode stays above one at tt. At ff_cold the minimum lies at
2.63 GHz, inside the band, with the figures that the "cascode_driver" datasheet gives under
Known limits. These are the stretch rows mu_cm_min_high and mu_cm_min_low on
``signoff/pending``.
