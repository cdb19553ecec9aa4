* nanowatt voltage and bias reference, self-cascode of hv and lv NMOS

.subckt reference VDD VREF VBN VSS

* current mirror
* long channel for output resistance, unit current I
XP1 PB PB VDD VDD sg13_hv_pmos w=1u l=10u
* eight units into the self-cascode, so VREF settles fast at slow_cold
XP2 G PB VDD VDD sg13_hv_pmos w=8u l=10u
* one unit into the VBN diode
XP3 VBN PB VDD VDD sg13_hv_pmos w=1u l=10u
* holds the mirror gate to VDD during fast supply ramps
XCPB VDD PB cap_cmim w=10u l=10u

* loop current set by VREF on a wide hv NMOS
* W/L of 20 gives about 2 nA at VREF near 320 mV at typ
XN1 PB VREF VSS VSS sg13_hv_nmos w=40u l=2u

* self-cascode: VREF is the hv/lv gate-source voltage difference
* width trims VREF for a 1.6 V trip, area for VREF mismatch
XMB VREF G VSS VSS sg13_hv_nmos w=8u l=10u
* lv device never sees more than G, below 0.7 V, area for mismatch
XMT G G VREF VSS sg13_lv_nmos w=4u l=10u
* about 0.5 pF to ride through supply ramps and comparator kickback
XCREF VREF VSS cap_cmim w=18u l=18u

* comparator tail bias
* unit NMOS that the comparator mirrors copy
XNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=10u

* start-up
* couples SU to VDD on power-up
XCS VDD SU cap_cmim w=7u l=7u
* wide enough to clear SU within microseconds once VBN is up
XMPD SU VBN VSS VSS sg13_hv_nmos w=2u l=1u
* narrow and long to cap the start-up kick current
XMS PB SU VSS VSS sg13_hv_nmos w=0.3u l=4u

.ends reference
