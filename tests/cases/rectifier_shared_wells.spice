* two-stage chain whose odd devices sit in the well of the even node above, as drawn now
.subckt rectifier RF VOUT VSS
XM1 n1 n1 VSS n2 sg13_lv_pmos w=20u l=0.13u ng=2
XC1 n1 RF cap_cmim w=26u l=26u
XM2 n2 g2 n1 n2 sg13_lv_pmos w=20u l=0.13u ng=2
XG2 g2 n2 cap_cmim w=5u l=5u
XA2 g2 n2 VSS n2 sg13_lv_pmos w=0.5u l=0.13u
XBU2 g2 g2 n2 n2 sg13_lv_pmos w=0.6u l=8u
XBD2 VSS VSS g2 n2 sg13_lv_pmos w=2.4u l=2u
XC2 n2 VSS cap_cmim w=18u l=18u
XM3 n3 g3 n2 VOUT sg13_lv_pmos w=20u l=0.13u ng=2
XG3 g3 n3 cap_cmim w=5u l=5u
XA3 g3 n3 n1 VOUT sg13_lv_pmos w=0.5u l=0.13u
XBU3 g3 g3 n3 VOUT sg13_lv_pmos w=0.6u l=8u
XBD3 n1 n1 g3 VOUT sg13_lv_pmos w=2.4u l=2u
XC3 n3 RF cap_cmim w=26u l=26u
XM4 VOUT VOUT n3 VOUT sg13_hv_pmos w=100u l=0.45u ng=10
XC4 VOUT VSS cap_cmim w=18u l=18u
.ends rectifier
