cascode_driver differential S21 through ideal baluns at 2.45 GHz

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.spice
.include bias.spice
.temp 27
.param vdd=3.3

* The operating point converges to a false solution without a shunt on every node.
.option rshunt=1e12

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* LOWPWR: low = 0 selects high mode, low = 1 low mode
.param low=0
Vlow lowpwr 0 {low*vdd}
Ibias vdd ibias {bias_current}

* DUT
Xdut inp inn outp outn vdd 0 ibias lowpwr cascode_driver

* SOURCE BALUN
* An ideal transformer of controlled sources: each pin gets half the differential
* voltage in antiphase, and the source side carries half the difference of the pin
* currents, so the pair sees 100 ohm differential and a common-mode short.
Vsrc src 0 dc 0 ac 1
Rsrc src sd 100
Einp ein 0 sd 0 0.5
Einn ein_n 0 sd 0 -0.5
Vsensep ein inp dc 0
Vsensen ein_n inn dc 0
Fsdp sd 0 Vsensep 0.5
Fsdn sd 0 Vsensen -0.5

* LOAD BALUN
Cblk3 p3 outp 1u
Cblk4 p4 outn 1u
Lfeed3 vdd outp 1m
Lfeed4 vdd outn 1m
Eoutp eout 0 ld 0 0.5
Eoutn eout_n 0 ld 0 -0.5
Vsense3 eout p3 dc 0
Vsense4 eout_n p4 dc 0
Fldp ld 0 Vsense3 0.5
Fldn ld 0 Vsense4 -0.5
Rload ld 0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 1 2.45G 2.45G
wrdata balun_high.txt v(ld)
alterparam low=1
reset
ac lin 1 2.45G 2.45G
wrdata balun_low.txt v(ld)
.endc
.end
