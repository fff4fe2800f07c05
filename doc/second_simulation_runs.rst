Second simulation runs
======================

The analytic half-circuit model of the driver is checked against ngspice on the first driver and
on three study variants of it. ``athwartcap.variants`` builds every variant from the device list
of ``athwartcap.design``, so the variants differ from the first driver only where stated below.
The variant netlists are study netlists. The block's own netlist stays the one that xschem
writes.

Variants
--------

============  ==============================================================================
Variant       Change from the first driver
============  ==============================================================================
first         none
rf_open       R_F removed in both halves; C_F stays from F to G
cn_cascode    C_N removed from the output; one cap_cmim a leg from X{half}{k} to G{other}
cn_off        C_N removed, nothing in its place
============  ==============================================================================

The per-leg MIM of cn_cascode is given as width and length (``--cn-w-um``, ``--cn-l-um``) or as
the side of a square (``--cn-side-um``, 3.3 um by default). Every leg carries one, the group B
leg included.

Runs
----

Each variant gets a netlist and a sign-off configuration in ``build/variants/NAME/``. The
configuration is the main one with two lines changed: its name is ``cascode_driver-NAME``, so
its runs land in ``build/signoff/cascode_driver-NAME.sim.sparam/``, and its schematic is the
variant netlist. It includes the locked limits file unchanged. Only
``signoff sim ... --schematic`` is meaningful on it, because the layout entry still names the
first driver's layout.

The table is written by::

    taskset -c 3 python3 -m athwartcap.variants --write tests/cases/second_simulation.csv --cn-side-um 3.32

The committed table was written on commit 841e071. The side of 3.32 um is the neutralisation
value of the first driver (``athwartcap model neutralisation``).

For every corner it runs the sparam bench on the main configuration and on each variant, one
ngspice thread a run. Without ``--write`` it only writes the netlists and configurations.

- S21 is the differential S21 at 2.45 GHz of the bench's point run.
- S11 is the differential S11 at 2.45 GHz of the same point run.
- The mu minima are taken from the sweep files on the bench's grid (50 points a decade), over
  0.1 to 10 GHz and over 100 kHz to 10 GHz, both edges included. The common-mode minimum is taken
  from 100 kHz only, as the bench prints it. Every figure must agree with what ``signoff sim``
  printed to its last printed digit, or the run fails.
- The first variant must give exactly the printed figures of the xschem netlist and the same
  sweep figures to 8 digits at every corner, or the command exits with an error after writing
  the tables.

The wall time of every ``signoff sim`` run goes to ``tests/cases/second_simulation_times.csv``.

The supply bench of the first driver is run at every corner by::

    taskset -c 3 python3 -m athwartcap.variants --supply tests/cases/supply_bench.csv

Its figures (idd_high_ma, idd_low_ma and idd_ratio) are read at the 11 digits of the ngspice log
and must agree with the printout to its last digit. The committed file was written on commit
a776649.

Candidates of the sizing grid
-----------------------------

A candidate of the sizing grid gets a study netlist in the same way. Its design is the one
that ``candidate.design_of`` draws, and its C_N and R_F follow the candidate:

==========  ====================================================================================
C_N place   C_N in the study netlist
==========  ====================================================================================
cascode     one cap_cmim a leg from X{half}{k} to G{other}, a square of the side that
            ``candidate.neutralisation_side`` gives for the drawn design
output      the design's XCN from OUT{half} to G{other}, at the drawn size of ``c_n_output_f``
none        no C_N
==========  ====================================================================================

R_F is removed in both halves when the candidate has R_F open. The study of candidate NAME is
``screen-NAME`` in ``build/variants/``, so its runs land in
``build/signoff/cascode_driver-screen-NAME.sim.sparam/``.

``signoff sim`` exits 1 when a binding row is missed on the schematic, which is expected for an
unstable candidate. The candidate runs take that exit as a run only when every line of the output
is the summary line, a row line (met or missed at the run's corner) or the closing line. Any
other line, or any other exit code, fails the run. The missed rows go to the times table.

The screen agreement list is run by::

    python3 -m athwartcap.agreement --screen --run

It writes ``tests/cases/screen_agreement_ngspice.csv`` and
``tests/cases/screen_agreement_times.csv`` at tt, from the candidates of
``tests/cases/screen_agreement.csv`` (written by
``python3 -m athwartcap.agreement --screen --write-cases``).

Caveats
-------

- The frequency of a minimum is a grid point, so it is known to about 2.3 % either side.
- Where mu still falls below 0.1 GHz (cn_off at every corner in the committed table), the band
  minimum sits on the band edge. Its frequency is then the edge and not a resonance.
- The per-leg MIM size is not checked against the kit's smallest cap_cmim.
