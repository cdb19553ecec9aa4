* one gate net wired to two main devices by mistake, which the reader must refuse
.subckt rectifier RF VOUT VSS
XM1 n1 n1 VSS n1 sg13_lv_pmos w=20u l=0.13u ng=2
XC1 n1 RF cap_cmim w=26u l=26u
XM2 n2 g2 n1 n2 sg13_lv_pmos w=20u l=0.13u ng=2
XG2 g2 n2 cap_cmim w=5u l=5u
XC2 n2 VSS cap_cmim w=18u l=18u
XM3 n3 g2 n2 n3 sg13_lv_pmos w=20u l=0.13u ng=2
XC3 n3 RF cap_cmim w=26u l=26u
XM4 VOUT VOUT n3 VOUT sg13_hv_pmos w=100u l=0.45u ng=10
.ends rectifier
