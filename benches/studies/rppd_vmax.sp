rppd vmax: the r3_cmc default of the kit's rppd model

* The kit sets no vmax for res_rppd, so r3_cmc keeps its default of 9.9e9 V. Both ends of each
* resistor sit at the same potential against bn. Only XRABOVE must be named in the
* "V(i1,c)" and "V(i2,c) voltage is greater than specified by vmax" warnings.
.lib cornerRES.lib res_typ

Vbelow below 0 9.8e9
Vabove above 0 1.0e10
XRBELOW below below 0 rppd w=2u l=3.23u m=1 b=0
XRABOVE above above 0 rppd w=2u l=3.23u m=1 b=0

.control
op
print v(below) v(above)
.endc
.end
