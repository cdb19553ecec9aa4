* the same chain as an extractor lists it: one device a finger, drain and source swapped on one
.subckt rectifier RF VOUT VSS
X0 n1 n1 VSS n1 sg13_lv_pmos w=10u l=0.13u
X1 VSS n1 n1 n1 sg13_lv_pmos w=10u l=0.13u
X2 n1 RF cap_cmim w=26u l=26u
X3 n2 g2 n1 n2 sg13_lv_pmos w=10u l=0.13u
X4 n1 g2 n2 n2 sg13_lv_pmos w=10u l=0.13u
X5 g2 n2 cap_cmim w=5u l=5u
X6 g2 n2 VSS n2 sg13_lv_pmos w=0.5u l=0.13u
X7 g2 g2 n2 n2 sg13_lv_pmos w=0.6u l=8u
X8 VSS VSS g2 n2 sg13_lv_pmos w=2.4u l=2u
X9 n2 VSS cap_cmim w=18u l=18u
X10 n3 g3 n2 n3 sg13_lv_pmos w=10u l=0.13u
X11 n2 g3 n3 n3 sg13_lv_pmos w=10u l=0.13u
X12 g3 n3 cap_cmim w=5u l=5u
X13 g3 n3 n1 n3 sg13_lv_pmos w=0.5u l=0.13u
X14 g3 g3 n3 n3 sg13_lv_pmos w=0.6u l=8u
X15 n1 n1 g3 n3 sg13_lv_pmos w=2.4u l=2u
X16 n3 RF cap_cmim w=26u l=26u
X17 VOUT VOUT n3 VOUT sg13_hv_pmos w=50u l=0.45u
X18 n3 VOUT VOUT VOUT sg13_hv_pmos w=50u l=0.45u
Cw0 RF n1 2.5e-15
Cw1 g2 n1 1.2e-16
.ends rectifier
