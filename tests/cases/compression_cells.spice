* extracted-style cells file for the netlist reader
.subckt other A B
X0 A B A A sg13_hv_nmos w=1u l=0.45u
.ends other
.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
X0 net_1 GP__1 VSS__label7xt2 VSS sg13_hv_nmos ad=0.95p
+ pd=5.38u w=5u l=0.45u
Rw0 GP GP__1 1.3
X1 OUTP vca__a1 net_1 VSS__label7xt3
+ sg13_hv_nmos w=5u l=0.45u
X2 INP GP cap_cmim w=57u l=57u
.ends cascode_driver
