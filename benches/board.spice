* Bench board between the 50 ohm source and the RF pin
* Series C from the source, shunt L at RF (also the DC return of RF). The inductor has Q = 30.
* One board for every corner, chosen by measure/lsection.py for the largest share into Rp at the worst
* corner from the pce bench's Rp and Cp at -15 dBm into 1 Mohm, on the extracted rectifier with compact odd
* wells and the kit's well junctions (typ 8.82 k, 513 fF; slow_cold 14.3 k, 522 fF; fast_hot 4.38 k, 513 fF).
.subckt board EMF RF VSS cseries=0.323p lshunt=36.00n
Rsource EMF source 50
Cseries source RF {cseries}
Lshunt RF shunt {lshunt}
Rshunt shunt VSS {2*3.14159265*915e6*lshunt/30}
Cpad RF VSS 50f
.ends board
