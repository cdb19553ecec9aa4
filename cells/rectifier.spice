* RF-to-DC rectifier: 6-stage PMOS doubler chain, first cut with diode-connected devices
*
* Chain after Z. Hameed and K. Moez, "A 3.2 V -15 dBm Adaptive Threshold-Voltage Compensated RF Energy
* Harvester in 130 nm CMOS", Section III-B, cut to six doubler stages for the 1.6 V trip: fewer inner
* capacitors to charge at start-up and a higher Rp. Node nK sits between devices MK and MK+1. Odd
* nodes couple to RF, even nodes hold charge to VSS. The solid-wired compensation of that section is
* not fitted yet (see the design notes), so every device is diode-connected.
* Every PMOS sits in its own n-well tied to its cathode nK, the higher DC node, so no well junction
* conducts backwards at DC.

.subckt rectifier RF VOUT VSS

* stage 1, device 1
XM1 n1 n1 VSS n1 sg13_lv_pmos w=20u l=0.13u ng=4  ; input diode, 20 um for the current of six stages
XC1 n1 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP1 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 1, device 2
XM2 n2 n2 n1 n2 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC2 n2 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 2, device 3
XM3 n3 n3 n2 n3 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC3 n3 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP3 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 2, device 4
XM4 n4 n4 n3 n4 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC4 n4 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 3, device 5
XM5 n5 n5 n4 n5 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC5 n5 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP5 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 3, device 6
XM6 n6 n6 n5 n6 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC6 n6 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 4, device 7
XM7 n7 n7 n6 n7 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC7 n7 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP7 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 4, device 8
XM8 n8 n8 n7 n8 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC8 n8 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 5, device 9
XM9 n9 n9 n8 n9 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC9 n9 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP9 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 5, device 10
XM10 n10 n10 n9 n10 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC10 n10 VSS cap_cmim w=18u l=18u  ; storage 0.49 pF, half the coupling cap to shorten start-up, bottom plate on VSS

* stage 6, device 11
XM11 n11 n11 n10 n11 sg13_lv_pmos w=20u l=0.13u ng=4  ; diode, 20 um for the current of six stages, four fingers for a short well
XC11 n11 RF cap_cmim w=26u l=26u  ; coupling 1.01 pF, small to keep C_eff and the RF plate load down
XP11 RF VSS cparasitic c=7.10f  ; bottom-plate estimate, 7 fF per pF, until drawn

* stage 6, device 12
XM12 VOUT VOUT n11 VOUT sg13_hv_pmos w=100u l=0.45u ng=10  ; leakage blocker, wide for a small forward drop, about 0.4 nA off at fast_hot
XC12 VOUT VSS cap_cmim w=18u l=18u  ; output reservoir 0.49 pF, bottom plate on VSS

.ends rectifier
