cascode_driver
==============

``cascode_driver`` is a differential cascode driver for 2.45 GHz in ihp-sg13g2, built of
sg13_hv_nmos devices with cap_cmim and rppd passives. This is the hand-sized first driver with
the stacked cascode bias of the first gain attempt ("Sizing report", Gain attempts). The sizing
tool has not chosen it, and every size is in ``design/cascode_driver.json``.

Circuit
-------

Each half has the same circuit. The input pin reaches the gate node through C_IN, and R_B biases
the gate node from MIRROR, which is the drain and gate of a diode-connected replica device. The
common-source devices are drawn as nine legs, each with its own common-gate device on the shared
cascode bias VCA. Eight legs (group A) take their gates from the gate node. The ninth (group B)
sits in the middle of the row and has its own gate node, coupled through C_AC and biased through
R_BB. RC feedback (R_F in series with C_F) runs from the output to the gate node, R_SH ties the
output to VDD, and C_N is cross-coupled from each output to the other half's gate node. The
plan now takes C_N from the cascode node (the CS drains) and sets it from the neutralisation
condition. This first driver keeps its C_N at the output until the sizing flow chooses the
design. A CG replica of the replica's size stands on the replica as a diode on IBIAS, so IBIAS
sits at the voltage that puts the legs' CS drains at MIRROR, where the replica's drain is, and the
leg current follows the reference current at every corner. R_VCA joins IBIAS to VCA, which is
bypassed by one cap_cmim per half.

In low mode LOWPWR turns on two switches through a divider (node LPG, about 2.6 V). The first
pulls the group B gate node to VSS through a weak device (0.5 um by 1.5 um), so the coupling
capacitor cannot load the gate node and the off leg adds little gain step. The second adds a
small device beside each replica, which lowers the current density of the legs that stay on.
A leg cut alone ties the gain step to the current step. The divider keeps the group B switch
below 3.3 V from gate to drain, because that drain swings below VSS in low mode.

.. list-table:: Devices per half
   :header-rows: 1

   * - Device
     - Size
     - Value
   * - CS and CG legs
     - 9 legs of 65 um (13 fingers of 5 um), L = 0.45 um, one leg switched
     - 585 um per half
   * - Replica, step device
     - 10.5 um (2 fingers of 5.25 um), 1.25 um (1 finger)
     - 387.5 uA together
   * - C_IN, C_AC, C_F, C_BYP
     - 57, 36, 51, 57 um square
     - about 4.9, 1.9, 3.9, 4.9 pF
   * - C_N
     - 2.6 um square
     - about 10 fF
   * - R_B, R_BB, R_F, R_SH
     - rppd 2 by 3.23, 0.5 by 97, 1 by 11.4, 4 by 5.95 um
     - about 450 ohm, 50 kohm, 3 kohm, 400 ohm
   * - CG replica
     - 10.5 um (2 fingers of 5.25 um)
     - 387.5 uA
   * - R_VCA (shared)
     - rppd 0.5 by 10.4 um
     - about 5.4 kohm, VCA 2.1 to 2.6 V
   * - LPG divider (shared)
     - rppd 0.5 by 25.9 and 0.5 by 97 um
     - about 2.6 V

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - differential RF input, AC-coupled inside the block
   * - OUTP, OUTN
     - output
     - differential RF output, open drain, DC fed from outside
   * - VDD
     - supply
     - 3.3 V, for R_SH and the reference current
   * - VSS
     - ground
     - sources, substrate ties, bypass capacitors
   * - IBIAS
     - input
     - 775 uA bias reference into the replica stacks, at about 2.1 to 2.6 V
   * - LOWPWR
     - input
     - 3.3 V selects low mode, 0 V high mode

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - LOWPWR
     - Legs on
     - Leg current density
   * - high
     - 0 V
     - 18 of 18
     - about 37 uA/um at tt
   * - low
     - 3.3 V
     - 16 of 18
     - about 32 uA/um at tt

Testbenches
-----------

The sparam bench puts a 50 ohm port on each RF pin, sweeps 100 kHz to 10 GHz (251 points) and
adds one point at exactly 2.45 GHz, in both modes. The outputs are fed through 1 mH and coupled
through 1 uF. The inputs meet their ports directly, because the block already AC-couples them
and a second series capacitor would leave the pin without a DC path. ``athwartcap.post sparam``
converts the 4-port data to mixed mode (100 ohm differential, 25 ohm common) and prints the mu,
S21 and S11 figures.

The compression bench drives both inputs in antiphase from 50 ohm sources and feeds each
output through a 50 nH choke, which settles within the 20 periods of a level. A 1 mH choke
stays at its quiescent current for that time, and the extra current under drive then comes
from the load. Each 50 ohm load returns to a source at the supply, so the coupling to it holds
no DC voltage and is drawn as a 0 V source. The bench runs the KLU solver on the schematic and
the extracted netlist alike ("Compression bench: KLU on the schematic netlist"). With the earlier
1 uF coupling, on the schematic at tt, a 1 mH choke read 42.9 mA and 21.8 % PAE at the 1 dB
drive against 52.6 mA and 19.5 % with 50 nH (development runs, not kept). The present bench reads
51.25 mA and 19.35 % there (``signoff sim signoff/cascode_driver.toml compression --schematic
--corner tt --samples 0`` on commit 60d34cd). A level whose
supply current differs by more than 1 % between periods 13 to 16 and 17 to 20 fails the post.

The supply bench runs an operating point in each mode. IBIAS comes from VDD, so it is counted
in the supply current.

Results after extraction
------------------------

The figures below come from ``make all`` and ``signoff run signoff/cascode_driver.toml`` in the
clean working tree of commit adc6fad, limited to four cores (spec check 416 s), kept as
tests/fixtures/signoff_run_driver, and the table is written from that run's own output by
``python3 -m athwartcap.datasheet --commit adc6fad``. Every figure is on the netlist that Magic
extracted with wiring resistance and capacitance (``parasitics = "rc"``, 2037 fF in its 872 C
lines and 8341 R lines, counted in the extracted netlist of that run). The sign-off verdict was SIGNOFF OPEN, with lock,
drc, lvs and pex passing and the gain row and its mismatch twin open. The layout has since
gained a 5 um tall substrate tap diffusion under the VSS spine, which rule LU.b of the kit needs.
A sign-off run of the layout of a9a52f4 (not kept) read the mu rows within 0.0008, the dB and dBm
rows within 0.0007, PAE within 0.003 points and the stress within 0.1 mV of the table below, and
the supply current rows unchanged. Two sign-off runs of one earlier layout (CI of ca8bc42 and
a08ca30) differed by up to 0.004 in mu.
Each row without samples is judged at the three corners. The rows named ``*_mismatch`` hold the
same bounds and are judged by ``signoff`` on the 10 mismatch samples at tt alone, so their corner
cells are empty.

.. results table, written by python3 -m athwartcap.datasheet

Written by ``python3 -m athwartcap.datasheet`` from ``signoff run signoff/cascode_driver.toml`` at commit adc6fad (verdict OPEN).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - tt, 10 samples
   * - mu_min_high
     - at least 1.05
     - 1.128
     - 1.175
     - 1.080
     -
   * - mu_min_low
     - at least 1.05
     - 1.164
     - 1.205
     - 1.122
     -
   * - mu_wide_min_high
     - at least 1
     - 1.104
     - 1.152
     - 1.055
     -
   * - mu_wide_min_low
     - at least 1
     - 1.133
     - 1.178
     - 1.088
     -
   * - s21_high_db
     - at least 12 dB
     - 11.085
     - 9.774
     - 12.520
     -
   * - s21_low_db
     -
     - 9.751
     - 8.433
     - 11.180
     -
   * - gain_spread_db
     - at most 1.5 dB
     - 1.333
     - 1.341
     - 1.340
     -
   * - ocp1db_high_dbm
     - at least 8 dBm
     - 14.747
     - 14.140
     - 15.333
     -
   * - idd_high_ma
     - at most 45 mA
     - 43.946
     - 43.841
     - 44.161
     -
   * - idd_low_ma
     -
     - 33.594
     - 33.568
     - 33.495
     -
   * - idd_ratio
     - at most 0.8
     - 0.764
     - 0.766
     - 0.758
     -
   * - vstress_max_v
     - at most 3.3 V
     - 2.967
     - 2.784
     - 3.158
     -
   * - mu_min_high_mismatch
     - at least 1.05
     -
     -
     -
     - 1.126 to 1.128
   * - mu_min_low_mismatch
     - at least 1.05
     -
     -
     -
     - 1.162 to 1.164
   * - s21_high_db_mismatch
     - at least 12 dB
     -
     -
     -
     - 11.087 to 11.162
   * - gain_spread_db_mismatch
     - at most 1.5 dB
     -
     -
     -
     - 1.325 to 1.350
   * - idd_high_ma_mismatch
     - at most 45 mA
     -
     -
     -
     - 43.888 to 44.880
   * - s11_high_db
     - at most -10 dB (stretch)
     - -1.312
     - -1.436
     - -1.201
     -
   * - s11_low_db
     - at most -10 dB (stretch)
     - -1.385
     - -1.504
     - -1.283
     -
   * - pae_high_pct
     - at least 10 % (stretch)
     - 17.043
     - 14.957
     - 19.189
     -
   * - mu_cm_min_high
     - at least 1 (stretch)
     - 0.950
     - 0.976
     - 0.910
     -
   * - mu_cm_min_low
     - at least 1 (stretch)
     - 1.005
     - 1.031
     - 0.964
     -
   * - idd_ratio_stretch
     - at most 0.6 (stretch)
     - 0.764
     - 0.766
     - 0.758
     -

.. end of results table

The compression bench took about 60 s per drive level on the extracted netlist at tt and
ss_hot and 65 s at ff_cold (11 levels per corner, two corners at a time on two cores, from the
file times of the run folders), so one corner took 11 to 12 minutes. The largest device stress at every corner was VDS of a CG finger in high mode. Small-signal
gain in the compression bench was 11.0 dB at tt, 9.5 dB at ss_hot and 12.6 dB at ff_cold.

The compression bench also runs on the schematic netlist, which the sizing confirmation needs.
At tt the two netlists compare as follows (schematic: ``signoff sim
signoff/cascode_driver.toml compression --schematic --corner tt --samples 0`` on commit
60d34cd, about 27 s; extracted: the sign-off run above).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - ocp1db_high_dbm
     - 15.280
     - 14.357
   * - pae_high_pct
     - 19.354
     - 16.245
   * - vstress_max_v
     - 2.944
     - 2.954
   * - gain_small_high_db
     - 11.762
     - 11.006
   * - idd_p1_high_ma
     - 51.246
     - 49.566

Extraction costs 0.76 dB of small-signal gain and 0.92 dB of output compression point, and the
PAE falls by 3.1 points with them. The stress moves by 10 mV.

The margins that matter most after layout are thin at ff_cold: mu_wide_min_high is 1.052 and
mu_min_high 1.081, and the gain spread is 1.34 dB to 1.36 dB against 1.5 dB.

Known limits
------------

- S21 misses the 12 dB row. The 50 ohm source driving the gate capacitance sets the ceiling,
  and the layout adds gate-node capacitance (about 260 fF per gate node, mostly the C_IN and
  C_F plates over the substrate). The row stands on ``signoff/pending``.
- S11 (stretch) is near -1 dB to -4 dB because there is no input match in this release.
- Common-mode mu (stretch) falls to 0.910 in high mode and 0.964 in low mode at ff_cold, at
  2.63 GHz, 0.18 GHz above the 2.45 GHz point and inside the 0.1 to 10 GHz band of the mu rows
  (sign-off run of adc6fad). The common mode is only conditionally stable there: a common-mode
  termination with little loss near 2.63 GHz, such as a power stage and its matching network may
  present, can make the pair oscillate in common mode. At tt and ss_hot the minimum lies near
  6.5 MHz instead. The rows stand on ``signoff/pending``.
- The ngspice logs carry r3_cmc warnings "V(i2,c) voltage is greater than specified by vmax"
  on R_B. They come from the model's placeholder limit of 9.9e9 V, which only diverging
  iterates of the first operating-point attempt cross, and no rppd of the driver holds more
  than 4.5 V to the substrate at any corner up to the 1 dB drive ("rppd vmax warnings").
- The kit's "SG13G2 Process Specification" (Rev. 1.2, section 2.4) heads its HV-NMOS table
  with VGS at most 3.3 V at 27 C for gate lengths of at least 0.6 um. The legs are drawn at
  0.45 um, the kit's least length, so the row vstress_max_v is judged against 3.3 V for a
  shorter device than that table names. This is not resolved in this release.
- vstress_max_v covers gate-source, gate-drain and drain-source voltages of the MOS devices
  only. On the schematic at ff_cold the outputs reach 4.46 V against VSS at the 1 dB drive
  ("rppd vmax warnings"), which is a drain-to-bulk voltage that no row judges.
