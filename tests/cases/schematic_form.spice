* Written by athwartcap.design.subcircuit from design/cascode_driver.json on commit 8c48d2a, before the extracted device form was added, do not edit.
.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
XCINP INP GP cap_cmim w=57u l=57u
XRBP IBIAS GP VSS rppd w=2u l=3.23u b=0
XMREPP IBIAS IBIAS VSS VSS sg13_hv_nmos w=10.5u l=0.45u ng=2
XMSTEPP IBIAS IBIAS SP VSS sg13_hv_nmos w=1.25u l=0.45u ng=1
XMSTEPSWP SP LPG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XCACP GP GBP cap_cmim w=36u l=36u
XRBBP IBIAS GBP VSS rppd w=0.5u l=97u b=0
XMSWP GBP LPG VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1
XMCSP1 XP1 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP1 OUTP VCA XP1 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP2 XP2 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP2 OUTP VCA XP2 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP3 XP3 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP3 OUTP VCA XP3 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP4 XP4 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP4 OUTP VCA XP4 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP5 XP5 GBP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP5 OUTP VCA XP5 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP6 XP6 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP6 OUTP VCA XP6 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP7 XP7 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP7 OUTP VCA XP7 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP8 XP8 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP8 OUTP VCA XP8 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSP9 XP9 GP VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGP9 OUTP VCA XP9 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XRFP OUTP FP VSS rppd w=1u l=11.4u b=0
XCFP FP GP cap_cmim w=51u l=51u
XCNP OUTP GN cap_cmim w=2.6u l=2.6u
XRSHP OUTP VDD VSS rppd w=4u l=5.95u b=0
XCBYPP VCA VSS cap_cmim w=57u l=57u
XCINN INN GN cap_cmim w=57u l=57u
XRBN IBIAS GN VSS rppd w=2u l=3.23u b=0
XMREPN IBIAS IBIAS VSS VSS sg13_hv_nmos w=10.5u l=0.45u ng=2
XMSTEPN IBIAS IBIAS SN VSS sg13_hv_nmos w=1.25u l=0.45u ng=1
XMSTEPSWN SN LPG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XCACN GN GBN cap_cmim w=36u l=36u
XRBBN IBIAS GBN VSS rppd w=0.5u l=97u b=0
XMSWN GBN LPG VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1
XMCSN1 XN1 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN1 OUTN VCA XN1 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN2 XN2 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN2 OUTN VCA XN2 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN3 XN3 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN3 OUTN VCA XN3 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN4 XN4 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN4 OUTN VCA XN4 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN5 XN5 GBN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN5 OUTN VCA XN5 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN6 XN6 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN6 OUTN VCA XN6 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN7 XN7 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN7 OUTN VCA XN7 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN8 XN8 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN8 OUTN VCA XN8 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCSN9 XN9 GN VSS VSS sg13_hv_nmos w=65u l=0.45u ng=13
XMCGN9 OUTN VCA XN9 VSS sg13_hv_nmos w=65u l=0.45u ng=13
XRFN OUTN FN VSS rppd w=1u l=11.4u b=0
XCFN FN GN cap_cmim w=51u l=51u
XCNN OUTN GP cap_cmim w=2.6u l=2.6u
XRSHN OUTN VDD VSS rppd w=4u l=5.95u b=0
XCBYPN VCA VSS cap_cmim w=57u l=57u
XRTOP VDD VCA VSS rppd w=0.5u l=10.4u b=0
XRBOT VCA VSS VSS rppd w=0.5u l=27.9u b=0
XRLTOP LOWPWR LPG VSS rppd w=0.5u l=25.9u b=0
XRLBOT LPG VSS VSS rppd w=0.5u l=97u b=0
.ends cascode_driver
