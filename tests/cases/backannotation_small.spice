* cascode_driver, extracted by Magic
.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
X0 xp1__a_10_10t0 gp__a_20_20t1 VSS__label6xt0 VSS__label6xt0 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 OUTP__label2xt0 vca__a_30_30t1 xp1__a_10_10t1 VSS__label6xt0 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 VSS__label6xt1 gn__a_40_40t1 xn1__a_50_50t0 VSS__label6xt1 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 xn1__a_50_50t1 vca__a_30_30t2 OUTN__label3xt0 VSS__label6xt1 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 INP__label0xt0 gp__a_20_20t0 cap_cmim l=57u w=57u
X5 INN__label1xt0 gn__a_40_40t0 cap_cmim l=57u w=57u
X6 IBIAS__label5xt0 gp__a_20_20t2 VSS__label6xt2 rppd l=3.23u w=2u postsim=1
X7 IBIAS__label5xt1 gn__a_40_40t2 VSS__label6xt2 rppd l=3.23u w=2u postsim=1
X8 vca__a_30_30t0 VSS__label6xt3 cap_cmim l=57u w=57u
X9 IBIAS__label5xt0 IBIAS__label5xt1 VSS__label6xt2 VSS__label6xt2 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5.25u l=0.45u pre_layout=0
Rw0 INP INP__label0xt0 1.0
Rw1 INN INN__label1xt0 1.0
Rw2 gp__a_20_20t0 gp__a_20_20n0 2.0
Rw3 gp__a_20_20n0 gp__a_20_20t1 6.0
Rw4 gp__a_20_20t1 gp__a_20_20n0 3.0
Rw5 gp__a_20_20t2 gp__a_20_20n0 5.0
Rw6 gn__a_40_40t0 gn__a_40_40t1 1.0
Rw7 gn__a_40_40t2 gn__a_40_40t1 1.0
Rw8 vca__a_30_30t0 vca__a_30_30t1 10.0
Rw9 vca__a_30_30t0 vca__a_30_30t2 20.0
Rw10 VSS VSS__label6xt0 0.5
Rw11 VSS VSS__label6xt1 0.5
Rw12 VSS VSS__label6xt2 0.5
Rw13 VSS VSS__label6xt3 0.5
Rw14 OUTP OUTP__label2xt0 7.0
Rw15 OUTN OUTN__label3xt0 8.0
Rw16 xp1__a_10_10t0 xp1__a_10_10t1 0.25
Rw17 xn1__a_50_50t0 xn1__a_50_50t1 0.5
Rw18 IBIAS__label5xt0 IBIAS__label5xt1 1.0
Cw0 gp__a_20_20n0 VSS 3e-15
Cw1 VSS__label6xt0 gp__a_20_20t1 1.5f
Cw2 gn__a_40_40t1 VSS 2e-15
Cw3 xp1__a_10_10t0 OUTP__label2xt0 0.7f
Cw4 OUTP__label2xt0 xp1__a_10_10t1 0.4f
Cw5 OUTP gn__a_40_40t1 0.3f
Cw6 net_9_9_1_1 VSS 0.2f
Cw7 vca__a_30_30t1 xp1__a_10_10t1 0.6f
Rfloat0 net_9_9_1_1 0 1e15
.ends cascode_driver
