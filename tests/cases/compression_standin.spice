* Behavioural stand-in for cascode_driver: matched 50 ohm inputs, a cubic differential
* transconductance, a supply current that grows with the square of the drive, and inner
* nets NA and NB that follow the drive for the stress check.
.param g1=0.1 g3=0.034 k=0.025 i0=10m iq=5m

.subckt cascode_driver INP INN OUTP OUTN VDD VSS IBIAS LOWPWR
Rinp INP VSS 50
Rinn INN VSS 50
Ribias IBIAS VSS 1k
Rlowpwr LOWPWR VSS 1meg
Iq VDD VSS {iq}

* OUTPUT CURRENTS
Boutp OUTP VSS I = {i0} + {k}*V(INP,INN)*V(INP,INN) - 0.5*({g1}*V(INP,INN) - {g3}*V(INP,INN)*V(INP,INN)*V(INP,INN))
Boutn OUTN VSS I = {i0} + {k}*V(INP,INN)*V(INP,INN) + 0.5*({g1}*V(INP,INN) - {g3}*V(INP,INN)*V(INP,INN)*V(INP,INN))

* INNER NETS
Bna NA VSS V = 1.8 + 1.2*V(INP,INN)
Bnb NB VSS V = 0.9 + 0.3*V(INP,INN) + 0.5*V(LOWPWR)/3.3
.ends cascode_driver
