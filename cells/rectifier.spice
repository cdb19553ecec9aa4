* RF-to-DC rectifier: 12-stage PMOS doubler chain, first cut with plain diode-connected devices
*
* Chain after Z. Hameed and K. Moez, "A 3.2 V -15 dBm Adaptive Threshold-Voltage Compensated RF Energy
* Harvester in 130 nm CMOS", Section III-B (12 doubler stages, 10 um devices). Node nK sits between
* devices MK and MK+1. Odd nodes couple to RF, even nodes hold charge to VSS.
* The solid-wired compensation of that section is not fitted yet. With the gate of MK wired to nK-2
* and an auxiliary from nK to that gate, the auxiliary connects nK to nK-2 on every reverse half cycle
* and the lower stages collapse (n2 falls to about 10 mV), so every device is diode-connected here.
* Every PMOS sits in its own n-well tied to its cathode nK, the higher DC node, so no well junction
* conducts backwards at DC.

.subckt rectifier RF VOUT VSS

* stage 1, device 1
XM1 n1 n1 VSS n1 sg13_lv_pmos w=10u l=0.13u ng=4  ; uncompensated input diode, 10 um is the optimum width of Section III-B
XC1 n1 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP1 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 1, device 2
XM2 n2 n2 n1 n2 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC2 n2 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 2, device 3
XM3 n3 n3 n2 n3 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC3 n3 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP3 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 2, device 4
XM4 n4 n4 n3 n4 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC4 n4 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 3, device 5
XM5 n5 n5 n4 n5 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC5 n5 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP5 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 3, device 6
XM6 n6 n6 n5 n6 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC6 n6 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 4, device 7
XM7 n7 n7 n6 n7 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC7 n7 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP7 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 4, device 8
XM8 n8 n8 n7 n8 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC8 n8 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 5, device 9
XM9 n9 n9 n8 n9 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC9 n9 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP9 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 5, device 10
XM10 n10 n10 n9 n10 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC10 n10 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 6, device 11
XM11 n11 n11 n10 n11 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC11 n11 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP11 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 6, device 12
XM12 n12 n12 n11 n12 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC12 n12 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 7, device 13
XM13 n13 n13 n12 n13 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC13 n13 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP13 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 7, device 14
XM14 n14 n14 n13 n14 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC14 n14 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 8, device 15
XM15 n15 n15 n14 n15 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC15 n15 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP15 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 8, device 16
XM16 n16 n16 n15 n16 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC16 n16 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 9, device 17
XM17 n17 n17 n16 n17 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC17 n17 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP17 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 9, device 18
XM18 n18 n18 n17 n18 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC18 n18 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 10, device 19
XM19 n19 n19 n18 n19 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC19 n19 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP19 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 10, device 20
XM20 n20 n20 n19 n20 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC20 n20 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 11, device 21
XM21 n21 n21 n20 n21 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC21 n21 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP21 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 11, device 22
XM22 n22 n22 n21 n22 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC22 n22 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 12, device 23
XM23 n23 n23 n22 n23 sg13_lv_pmos w=10u l=0.13u ng=4  ; diode, 10 um per Section III-B, four fingers for a short well
XC23 n23 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP23 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 12, device 24
XM24 VOUT VOUT n23 VOUT sg13_hv_pmos w=10u l=0.45u  ; leakage blocker, holds VOUT with RF off; 10 um for forward drop, its off-current is still tens of pA
XC24 VOUT VSS cap_cmim w=18u l=18u  ; output reservoir 0.49 pF, bottom plate on VSS

.ends rectifier
