Negative-resistance amplifier of the stability paper, one-pole amplifier macromodels

.include case.param
.param rf=2k rg=500 rn=390 r1=10k r2=10k ft=300meg
* Each amplifier is a gain of a0 behind one pole at ft / a0, so its unity-gain frequency is ft.
.param rpole=1k cpole={a0/(6.283185307179586*ft*rpole)}

* STEP OF SECTION 3.1
Vin in 0 DC 0 AC 1 PULSE(0 -0.1 0.1u 10p 10p 1 2)

* MAIN AMPLIFIER, GAIN -RF/RG
Rg in n1 {rg}
Rf n1 out {rf}
Emain pmain 0 0 n1 {a0}
Rmain pmain qmain {rpole}
Cmain qmain 0 {cpole}
Emainout out 0 qmain 0 1

* NEGATIVE RESISTANCE: Y_A to the auxiliary output, Y_B its feedback, Y_C to ground
Rn n1 x {rn}
Ca n1 x {ca}
Eaux paux 0 n1 n3 {a0}
Raux paux qaux {rpole}
Caux qaux 0 {cpole}
Eauxout x 0 qaux 0 1
R1 x n3 {r1}
Cb x n3 {cb}
R2 n3 0 {r2}
Cc n3 0 {cc}

.control
set num_threads=1
pz in 0 out 0 vol pz
print all
tran 0.1n 1.1u
wrdata step.txt v(out)
.endc
.end
