* two-stage chain for the netlist reader: wide main devices, narrow auxiliaries
.subckt rectifier RF VOUT VSS
XM1 n1 n1 VSS n1 sg13_lv_pmos w=10u l=0.13u ng=4  ; first main device
XC1 n1 RF cap_cmim w=26u l=26u
XM2 n2 VSS n1 n2 sg13_lv_pmos w=10u l=0.13u ng=4
XA2 VSS n1 n2 n2 sg13_lv_pmos w=0.5u l=0.13u $ auxiliary bridging VSS and n2
XC2 n2 VSS cap_cmim w=26u l=26u
XM3 n3 n1 n2 n3 sg13_lv_pmos
+ w=10u l=0.13u ng=4
XA3 n1 n2 n3 n3 sg13_lv_pmos w=0.5u l=0.13u
XC3 n3 RF cap_cmim w=26u l=26u
XM4 VOUT VOUT n3 VOUT sg13_hv_pmos w=4u l=0.45u
.ends rectifier
