cascode_driver sparam bench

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

* PORTS
Vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vport3 p3 0 dc 0 ac 1 portnum 3 z0 50
Vport4 p4 0 dc 0 ac 1 portnum 4 z0 50

* BIAS TEES
* The inputs are AC-coupled inside the block, so the ports meet them directly. A second
* series capacitor would leave the pin without a DC path.
Cblk3 p3 outp 1u
Cblk4 p4 outn 1u
Lfeed3 vdd outp 1m
Lfeed4 vdd outn 1m

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
sp dec 50 100k 10G
wrdata sweep_high.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1 2.45G 2.45G
wrdata point_high.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam low=1
reset
sp dec 50 100k 10G
wrdata sweep_low.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1 2.45G 2.45G
wrdata point_low.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
