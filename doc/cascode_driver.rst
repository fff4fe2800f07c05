cascode_driver
==============

``cascode_driver`` is a differential cascode driver for 2.45 GHz in ihp-sg13g2, built of
sg13_hv_nmos devices with cap_cmim and rppd passives. This is the first, hand-sized driver. The
sizing tool has not chosen it, and every size is in ``design/cascode_driver.json``.

Circuit
-------

Each half has the same circuit. The input pin reaches the gate node through C_IN, and R_B biases
the gate node from IBIAS, which is the drain and gate of a diode-connected replica device. The
common-source devices are drawn as nine legs, each with its own common-gate device on the shared
cascode bias VCA. Eight legs (group A) take their gates from the gate node. The ninth (group B)
sits in the middle of the row and has its own gate node, coupled through C_AC and biased through
R_BB. RC feedback (R_F in series with C_F) runs from the output to the gate node, R_SH ties the
output to VDD, and C_N is cross-coupled from each output to the other half's gate node. VCA
comes from an rppd divider on VDD, bypassed by one cap_cmim per half.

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
     - 10 um (2 fingers), 1.25 um (1 finger)
     - 35 uA/um high mode
   * - C_IN, C_AC, C_F, C_BYP
     - 57, 36, 51, 57 um square
     - about 4.9, 1.9, 3.9, 4.9 pF
   * - C_N
     - 2.6 um square
     - about 10 fF
   * - R_B, R_BB, R_F, R_SH
     - rppd 2 by 3.23, 0.5 by 97, 1 by 11.4, 4 by 5.95 um
     - about 450 ohm, 50 kohm, 3 kohm, 400 ohm
   * - VCA divider (shared)
     - rppd 0.5 by 10.4 and 0.5 by 27.9 um
     - about 2.4 V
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
     - 3.3 V, for the cascode divider and R_SH
   * - VSS
     - ground
     - sources, substrate ties, bypass capacitors
   * - IBIAS
     - input
     - 700 uA bias reference into the replica devices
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
     - 35 uA/um at tt
   * - low
     - 3.3 V
     - 16 of 18
     - about 30 uA/um at tt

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
from the load through the blocking capacitor. On the schematic at tt the 1 mH bench read
42.9 mA and 21.8 % PAE at the 1 dB drive, against 52.6 mA and 19.5 % with 50 nH. A level whose
supply current differs by more than 1 % between periods 13 to 16 and 17 to 20 fails the post.

The supply bench runs an operating point in each mode. IBIAS comes from VDD, so it is counted
in the supply current.

Results after extraction
------------------------

RESULTS

Known limits
------------

- S21 misses the 12 dB row. The 50 ohm source driving the gate capacitance sets the ceiling,
  and the layout adds gate-node capacitance (about 260 fF per gate node, mostly the C_IN and
  C_F plates over the substrate). The row stands on ``signoff/pending``.
- S11 (stretch) is near -1 dB to -4 dB because there is no input match in this release.
- The compression bench gives no figure on the schematic netlist (see ``signoff/pending``).
