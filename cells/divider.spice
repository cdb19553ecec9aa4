* supply divider for the power-good monitor, VDIV = VDD/5

.subckt divider VDD VDIV VSS

* equal diodes in own wells, 12 um2 each for the mismatch budget
* W/L of 48, about 16 nA at 2.0 V (typ, 27 C)
XD5 N4 N4 VDD VDD sg13_hv_pmos w=24u l=0.5u
XD4 N3 N3 N4 N4 sg13_hv_pmos w=24u l=0.5u
XD3 N2 N2 N3 N3 sg13_hv_pmos w=24u l=0.5u
XD2 VDIV VDIV N2 N2 sg13_hv_pmos w=24u l=0.5u
XD1 VSS VSS VDIV VDIV sg13_hv_pmos w=24u l=0.5u

* about 0.94 pF each, ten times the tap load (comparator gate, buffer, wire)
XC5 VDD N4 cap_cmim w=25u l=25u
XC4 N4 N3 cap_cmim w=25u l=25u
XC3 N3 N2 cap_cmim w=25u l=25u
XC2 N2 VDIV cap_cmim w=25u l=25u
XC1 VDIV VSS cap_cmim w=25u l=25u

* tap wiring estimate
XCW VDIV VSS cparasitic c=5f

.ends divider
