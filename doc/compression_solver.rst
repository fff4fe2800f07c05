Compression bench: KLU on the schematic netlist
===============================================

The compression bench runs KLU, because a level of the extracted netlist took about 70 s with
it and about 4 minutes with the default solver (Sparse 1.3), both with 1 uF coupling, in
development runs of the first driver that were not kept. Each
output is fed through a 50 nH choke, and each 50 ohm load returns to a source at the supply, so
the coupling between output and load holds no DC voltage. The deck draws that coupling as a
0 V source. With a 1 uF blocking capacitor in its place, KLU stopped at the first time steps on
the schematic netlist, and ``signoff sim ... compression --schematic`` gave no figure.

The failure
-----------

With 1 uF, KLU and the xschem netlist at tt, 9 of the 11 levels of the deck stopped at the first
time steps with ``Timestep too small ... trouble with node "inp"``. The levels at -9 and
-8.91 dBm ran to the end. The same deck without ``.option klu`` ran every level.

We reproduced this with plain ngspice on a copy of the deck that signoff wrote, with the same
start-up file, and ran four levels (-20, -9, -6 and 0 dBm, high mode) for each change below.

.. list-table::
   :header-rows: 1

   * - Change to the deck (KLU unless stated)
     - Levels that ran
   * - none
     - -9
   * - default solver instead of KLU
     - all four
   * - ``method=gear``
     - none
   * - ``pivrel=1``, ``pivrel=0.1`` or ``pivtol=1e-6``
     - -9
   * - ``itl4=100``
     - -9
   * - ``abstol=1e-9 vntol=1e-4``
     - -9, -6, 0
   * - ``abstol=1e-6 vntol=1e-3 reltol=1e-2``
     - all four
   * - no ``rshunt``
     - none
   * - 10 fF from inp and from inn to ground
     - -6
   * - cap_cmim without its 55 mohm series resistor
     - -9
   * - as above, and rppd replaced by a plain resistor
     - none
   * - 1 mohm in series with each 1 uF
     - none
   * - blocking capacitors of 100 nF
     - none
   * - blocking capacitors of 10 nF
     - 0
   * - blocking capacitors of 1 nF
     - all four
   * - 0 V source in place of each blocking capacitor
     - all four

What we read from these runs:

- The trigger is the size of the blocking capacitors. The kit's passives are not needed for
  it, since plain capacitors and resistors in the block failed too.
- The node that ngspice names moves with the circuit (inp, xdut.xcinp.1 with a capacitor on
  inp, vret#branch with 100 nF), so it does not point at the cause.
- Looser tolerances let more levels through, and more Newton iterations do not. This fits a
  solution that moves by more than the tolerances from one iteration to the next, rather than
  a node without a DC path.
- KLU's pivot options did not help. The kit's own ``.spiceinit`` leaves ``option klu``
  commented out, with the remark that KLU does not yet work correctly for every simulation.

The mechanism inside KLU was not found. At the first steps a 1 uF capacitor stamps a
conductance near 1e8 S (2C/h at h = 20 fs), against 0.02 S for the load, which is a likely
source of round-off. We did not instrument ngspice to confirm it. We also do not know why the
extracted netlist ran with 1 uF and KLU.

The 0 V coupling
----------------

The coupling carries no DC voltage in either form, so the 0 V source and the 1 uF capacitor
differ only in the charge that the capacitor collects within 8 ns. The table gives the schematic
runs of ``signoff sim signoff/cascode_driver.toml compression --schematic --samples 0``. The
1 uF columns ran a copy of the deck with the capacitor and without ``.option klu``, in
development runs that were not kept. The 0 V columns are the committed deck, and a rerun of it
on commit 60d34cd gave the same ocp1db_high_dbm, pae_high_pct and vstress_max_v at every
corner to every printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1 uF, Sparse
     - tt, 0 V, KLU
     - ss_hot, 1 uF, Sparse
     - ss_hot, 0 V, KLU
     - ff_cold, 1 uF, Sparse
     - ff_cold, 0 V, KLU
   * - ocp1db_high_dbm
     - 15.28021
     - 15.28022
     - 13.72632
     - 13.72632
     - 16.41553
     - 16.41553
   * - pae_high_pct
     - 19.35431
     - 19.35437
     - 14.59254
     - 14.59257
     - 23.47204
     - 23.47214
   * - vstress_max_v
     - 2.944159
     - 2.944159
     - 2.886104
     - 2.886104
     - 2.988914
     - 2.988913
   * - idd_p1_high_ma
     - 51.2459
     - 51.24575
     - 46.78015
     - 46.78005
     - 55.47145
     - 55.4712
   * - run time
     - 31 s
     - 30 s
     - 30 s
     - 29 s
     - 30 s
     - 30 s

The other figures agree as closely. At tt the 0 V form gave the same figures with Sparse as
with KLU, to every printed digit. With the 0 V source and KLU, every level from -24 to +12 dBm
ran at tt in both modes (32 levels, 2.4 s each). On the schematic KLU gains no time.

The extracted netlist runs with the 0 V coupling and KLU in every sign-off run. In the run of
the "cascode_driver" datasheet (``.ci/run`` on a clean clone of commit 5b0b411) a level took
about 60 s at tt and ss_hot and 65 s at ff_cold.
