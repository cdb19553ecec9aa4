* Bench board between the 50 ohm source and the RF pin
* Series C from the source, shunt L at RF (also the DC return of RF). The inductor has Q = 30.
* Tuned at typ, -15 dBm, 1 Mohm on VOUT, on the extracted rectifier, by measure/lsection.py from its
* Rp and Cp with RF driven at the working amplitude of 0.478 V (7.75 kohm, 353.5 fF, plus the pad).
.subckt board EMF RF VSS cseries=0.419p lshunt=37.03n
Rsource EMF source 50
Cseries source RF {cseries}
Lshunt RF shunt {lshunt}
Rshunt shunt VSS {2*3.14159265*915e6*lshunt/30}
Cpad RF VSS 50f
.ends board
