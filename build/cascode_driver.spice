.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
XCINP INP GP cap_cmim w=57u l=57u
XRBP IBIAS GP VSS rppd w=2u l=2.06u b=0
XMREPP IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMSTEPP IBIAS IBIAS SP VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMSTEPSWP SP LOWPWR VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XCACP GP GBP cap_cmim w=36u l=36u
XRBBP IBIAS GBP VSS rppd w=0.5u l=19.2u b=0
XMSWP GBP LOWPWR VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCSP1 XP1 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP1 OUTP VCA XP1 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP2 XP2 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP2 OUTP VCA XP2 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP3 XP3 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP3 OUTP VCA XP3 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP4 XP4 GBP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP4 OUTP VCA XP4 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP5 XP5 GBP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP5 OUTP VCA XP5 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP6 XP6 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP6 OUTP VCA XP6 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP7 XP7 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP7 OUTP VCA XP7 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSP8 XP8 GP VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGP8 OUTP VCA XP8 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XRFP OUTP FP VSS rppd w=1u l=11.4u b=0
XCFP FP GP cap_cmim w=51u l=51u
XCNP OUTP GN cap_cmim w=2.6u l=2.6u
XRSHP OUTP VDD VSS rppd w=4u l=5.95u b=0
XCBYPP VCA VSS cap_cmim w=57u l=57u
XCINN INN GN cap_cmim w=57u l=57u
XRBN IBIAS GN VSS rppd w=2u l=2.06u b=0
XMREPN IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMSTEPN IBIAS IBIAS SN VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMSTEPSWN SN LOWPWR VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XCACN GN GBN cap_cmim w=36u l=36u
XRBBN IBIAS GBN VSS rppd w=0.5u l=19.2u b=0
XMSWN GBN LOWPWR VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCSN1 XN1 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN1 OUTN VCA XN1 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN2 XN2 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN2 OUTN VCA XN2 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN3 XN3 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN3 OUTN VCA XN3 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN4 XN4 GBN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN4 OUTN VCA XN4 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN5 XN5 GBN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN5 OUTN VCA XN5 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN6 XN6 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN6 OUTN VCA XN6 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN7 XN7 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN7 OUTN VCA XN7 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCSN8 XN8 GN VSS VSS sg13_hv_nmos w=75u l=0.45u ng=15
XMCGN8 OUTN VCA XN8 VSS sg13_hv_nmos w=75u l=0.45u ng=15
XRFN OUTN FN VSS rppd w=1u l=11.4u b=0
XCFN FN GN cap_cmim w=51u l=51u
XCNN OUTN GP cap_cmim w=2.6u l=2.6u
XRSHN OUTN VDD VSS rppd w=4u l=5.95u b=0
XCBYPN VCA VSS cap_cmim w=57u l=57u
XRTOP VDD VCA VSS rppd w=0.5u l=10.4u b=0
XRBOT VCA VSS VSS rppd w=0.5u l=27.9u b=0
.ends cascode_driver
