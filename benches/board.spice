* Bench board between the 50 ohm source and the RF pin
* Series C from the source, shunt L at RF (also the DC return of RF). The inductor has Q = 30.
* Tuned at typ, -15 dBm, 1 Mohm on VOUT, on the rectifier schematic with bottom-plate estimates,
* by measure/lsection.py from the Rp and Cp that the pce bench printed (14.9 kohm, 267 fF).
.subckt board EMF RF VSS cseries=0.333p lshunt=50.63n
Rsource EMF source 50
Cseries source RF {cseries}
Lshunt RF shunt {lshunt}
Rshunt shunt VSS {2*3.14159265*915e6*lshunt/30}
Cpad RF VSS 50f
.ends board
