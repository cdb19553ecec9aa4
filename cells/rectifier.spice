* RF-to-DC rectifier: 12-stage PMOS doubler chain with adaptive solid-wired threshold compensation
*
* Topology after Z. Hameed and K. Moez, "A 3.2 V -15 dBm Adaptive Threshold-Voltage Compensated
* RF Energy Harvester in 130 nm CMOS", Section III-B (solid-connection back-compensation).
* Node nK sits between main devices MK and MK+1. Odd nodes couple to RF, even nodes hold charge to VSS.
* Every inner main device MK has its gate wired to node nK-2, so it conducts with one stage of extra
* source-gate drive. Its auxiliary AK, gated from the local node nK-1, turns on only while MK is
* reverse-biased and ties the gate net to the MK source of that half cycle (nK).
* Bulk of every PMOS is its own n-well tied to the cathode side nK, the higher DC node, so no well
* junction conducts backwards at DC.

.subckt rectifier RF VOUT VSS

* stage 1, device 1
XM1 n1 n1 VSS n1 sg13_lv_pmos w=10u l=0.13u ng=4  ; uncompensated input diode, 10 um is the optimum width of Section III-B
XC1 n1 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP1 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 1, device 2
XM2 n2 VSS n1 n2 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA2 VSS n1 n2 n2 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC2 n2 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 2, device 3
XM3 n3 n1 n2 n3 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA3 n1 n2 n3 n3 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC3 n3 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP3 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 2, device 4
XM4 n4 n2 n3 n4 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA4 n2 n3 n4 n4 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC4 n4 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 3, device 5
XM5 n5 n3 n4 n5 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA5 n3 n4 n5 n5 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC5 n5 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP5 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 3, device 6
XM6 n6 n4 n5 n6 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA6 n4 n5 n6 n6 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC6 n6 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 4, device 7
XM7 n7 n5 n6 n7 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA7 n5 n6 n7 n7 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC7 n7 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP7 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 4, device 8
XM8 n8 n6 n7 n8 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA8 n6 n7 n8 n8 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC8 n8 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 5, device 9
XM9 n9 n7 n8 n9 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA9 n7 n8 n9 n9 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC9 n9 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP9 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 5, device 10
XM10 n10 n8 n9 n10 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA10 n8 n9 n10 n10 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC10 n10 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 6, device 11
XM11 n11 n9 n10 n11 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA11 n9 n10 n11 n11 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC11 n11 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP11 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 6, device 12
XM12 n12 n10 n11 n12 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA12 n10 n11 n12 n12 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC12 n12 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 7, device 13
XM13 n13 n11 n12 n13 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA13 n11 n12 n13 n13 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC13 n13 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP13 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 7, device 14
XM14 n14 n12 n13 n14 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA14 n12 n13 n14 n14 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC14 n14 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 8, device 15
XM15 n15 n13 n14 n15 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA15 n13 n14 n15 n15 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC15 n15 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP15 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 8, device 16
XM16 n16 n14 n15 n16 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA16 n14 n15 n16 n16 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC16 n16 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 9, device 17
XM17 n17 n15 n16 n17 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA17 n15 n16 n17 n17 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC17 n17 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP17 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 9, device 18
XM18 n18 n16 n17 n18 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA18 n16 n17 n18 n18 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC18 n18 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 10, device 19
XM19 n19 n17 n18 n19 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA19 n17 n18 n19 n19 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC19 n19 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP19 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 10, device 20
XM20 n20 n18 n19 n20 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA20 n18 n19 n20 n20 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC20 n20 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 11, device 21
XM21 n21 n19 n20 n21 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA21 n19 n20 n21 n21 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC21 n21 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP21 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 11, device 22
XM22 n22 n20 n21 n22 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA22 n20 n21 n22 n22 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC22 n22 VSS cap_cmim w=26u l=26u  ; storage 1.01 pF, equal to the coupling cap, bottom plate on VSS

* stage 12, device 23
XM23 n23 n21 n22 n23 sg13_lv_pmos w=10u l=0.13u ng=4  ; main device, 10 um per Section III-B, four fingers for a short well
XA23 n21 n22 n23 n23 sg13_lv_pmos w=0.5u l=0.13u  ; auxiliary, a twentieth of the main so it adds little node capacitance
XC23 n23 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP23 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 12, device 24
XM24 VOUT VOUT n23 VOUT sg13_hv_pmos w=4u l=0.45u  ; leakage blocker, holds VOUT with RF off; narrow for about 2 nA at fast_hot and 2 V
XC24 VOUT VSS cap_cmim w=26u l=26u  ; output reservoir 1.01 pF, bottom plate on VSS

.ends rectifier
