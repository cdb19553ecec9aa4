* Bench board between the 50 ohm source and the RF pin
* Series C from the source, shunt L at RF (also the DC return of RF). The inductor has Q = 30.
* One board for every corner, chosen by measure/lsection.py for the largest share into Rp at the worst
* corner from the pce bench's Rp, Cp and chain efficiency at -15 dBm into 1 Mohm, on the compact drawing
* with the tracking gate bias rewired into its extraction and the kit's well junctions (typ 6.75 k, 419 fF,
* 30.3 %; slow_cold 9.60 k, 422 fF, 36.4 %; fast_hot 6.05 k, 415 fF, 27.7 %).
.subckt board EMF RF VSS cseries=0.388p lshunt=37.99n
Rsource EMF source 50
Cseries source RF {cseries}
Lshunt RF shunt {lshunt}
Rshunt shunt VSS {2*3.14159265*915e6*lshunt/30}
Cpad RF VSS 50f
.ends board
