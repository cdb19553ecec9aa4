* n-well to substrate junctions of the drawn rectifier, with a MIM where a well should be
XWn1_1 n1 VSS ddnwpsub w=2.1300u l=12.3100u $ 26.22 28.88
XWn2_1 n2 VSS cap_cmim w=2.1300u l=12.3100u
