* cascode_driver, VSS wiring of two legs a side, the replica, a step switch and the VCA divider
.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
XCGP1 OUTP vca xp1 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCSP1 xp1 gp VSS__sp1 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCGP2 OUTP vca xp2 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCSP2 VSS__sp2 gp xp2 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCGN1 OUTN vca xn1 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCSN1 xn1 gn VSS__sn1 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCGN2 xn2 vca OUTN VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XCSN2 xn2 gn VSS__sn2 VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XREPP IBIAS IBIAS VSS__r VSS__b sg13_hv_nmos w=5.25u l=0.45u pre_layout=0
XREPN VSS__r IBIAS IBIAS VSS__b sg13_hv_nmos w=5.25u l=0.45u pre_layout=0
XSTEP IBIAS IBIAS sp VSS sg13_hv_nmos w=1.25u l=0.45u pre_layout=0
XSTEPSW sp lpg VSS__t VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
XRTOP VDD vca VSS rppd l=10.4u w=0.5u
XRBOT vca VSS__d VSS rppd l=27.9u w=0.5u
RA VSS VSS__m 0.5
R1 VSS__m VSS__sp1 3.0
R2 VSS__sp1 VSS__sp2 8.0
R3 VSS VSS__sn1 2.0
R4 VSS__sn1 VSS__sn2 6.0
RR VSS__m VSS__r 5.0
RB VSS__sp2 VSS__b 4.0
RT VSS__sp1 VSS__t 7.0
RD VSS__m VSS__d 9.0
.ends cascode_driver
