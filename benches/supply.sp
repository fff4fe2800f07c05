cascode_driver supply bench

* The operating point converges to a false solution (gate nodes near -1e14 V) without a
* shunt conductance on every node. 1 Tohm moves no figure.
.option rshunt=1e12

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* LOWPWR: low = 0 selects high mode, low = 1 low mode
.param low=0
Vlow lowpwr 0 {low*vdd}
* The reference current is the design's, from bias.spice beside the netlist.
Ibias vdd ibias {bias_current}

* DUT
Xdut inp inn outp outn vdd 0 ibias lowpwr cascode_driver

* LOADS
* Inputs sit at 0 V as behind a 50 ohm port, outputs are fed through the chokes.
Rsrc1 inp 0 50
Rsrc2 inn 0 50
Lfeed3 vdd outp 1m
Lfeed4 vdd outn 1m

.control
op
let idd_high_ma = -i(vdd) * 1000
print idd_high_ma
alterparam low=1
reset
op
let idd_low_ma = -i(vdd) * 1000
let idd_ratio = idd_low_ma / op1.idd_high_ma
print idd_low_ma idd_ratio
.endc
.end
