* nanowatt voltage and bias reference, self-cascode of hv and lv NMOS

.subckt reference VDD VREF VBN VSS

* current mirror
* long channel for output resistance, unit current I
XP1 PB PB VDD VDD sg13_hv_pmos w=1u l=10u
* 32 units into the self-cascode, so VREF holds against the charge that its loads couple in on a supply ramp
XP2 G PB VDD VDD sg13_hv_pmos w=32u l=10u
* one unit into the VBN diode
XP3 VBN PB VDD VDD sg13_hv_pmos w=1u l=10u
* holds the mirror gate to VDD during fast supply steps
XCPB VDD PB cap_cmim w=10u l=10u

* loop current set by VREF on a wide hv NMOS
* W/L of 20 gives about 1.5 nA at VREF near 330 mV at typ
XN1 NS VREF VSS VSS sg13_hv_nmos w=40u l=2u
* The cascode keeps N1's 40 um drain off PB, which must ride up with VDD on the start-up ramp.
* Its gate is on G rather than VBN because G rises first, so the loop closes at a lower VSTOR
* and the comparator has its bias before the supply-ready latch lets go.
XNC PB G NS VSS sg13_hv_nmos w=20u l=10u

* self-cascode: VREF is the hv/lv gate-source voltage difference
* MT width trims VREF for a 1.6 V trip, area for VREF mismatch
XMB VREF G VSS VSS sg13_hv_nmos w=32u l=10u
* lv device never sees more than G, below 0.7 V
XMT G G VREF VSS sg13_lv_nmos w=10u l=10u
* About 9 pF in five plates. The comparator's input pair kicks about 24 fC into VREF as it switches
* at fast_hot, and its input gates couple charge in while their wells follow VDIV up a ramp.
XCREF1 VREF VSS cap_cmim w=34u l=34u
XCREF2 VREF VSS cap_cmim w=34u l=34u
XCREF3 VREF VSS cap_cmim w=34u l=34u
XCREF4 VREF VSS cap_cmim w=34u l=34u
XCREF5 VREF VSS cap_cmim w=34u l=34u

* comparator tail bias
* unit NMOS that the comparator mirrors copy
XNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=10u

* start-up
* With the cascode off at zero current nothing leaks from PB, so SU alone must start the loop.
* The cap kicks SU on supply steps and the off-current pull-up lifts it on slow ramps when hot,
* where the pull-down leaks picoamps.
XCS VDD SU cap_cmim w=4.5u l=4.5u
XPSU SU VDD VDD VDD sg13_hv_pmos w=30u l=0.5u
* strong, so SU stays low against the coupling on a 0.15 V/us ramp
XMPD SU VBN VSS VSS sg13_hv_nmos w=10u l=0.5u
* strong enough to pull PB down on a slow ramp while SU is lifted only by off-current
XMS PB SU VSS VSS sg13_hv_nmos w=1u l=1u

.ends reference
