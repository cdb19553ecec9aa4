* RF-to-DC rectifier: six-stage PMOS doubler chain with compensated inner devices
*
* After Z. Hameed and K. Moez, "A 3.2 V -15 dBm Adaptive Threshold-Voltage Compensated RF Energy
* Harvester in 130 nm CMOS", Section III-B, cut to six doubler stages. Node nK sits between main
* devices MK and MK+1. Odd nodes couple to RF, even nodes hold charge to VSS. Every PMOS of
* position K sits in the n-well on nK, so no well junction conducts backwards at DC.

.subckt rectifier RF VOUT VSS

* chain capacitors
*   coupling caps of 1.01 pF on the odd nodes keep C_eff and the RF plate load down
*   storage caps of 0.49 pF on the even nodes, half of that, shorten start-up

* input diode, uncompensated
XM1 n1 n1 VSS n1 sg13_lv_pmos w=20u l=0.13u ng=2  ; 20 um for the current of six stages
XC1 n1 RF cap_cmim w=26u l=26u

* compensated main devices 2 to 11, each with a gate net gK of its own
*   XM   main device, 20/0.13 in two fingers for the current of six stages
*   XG   38 fF MIM that keeps gK riding on nK
*   XA   auxiliary, gate on nK, from gK to n(K-2)
*   XBU  lv diode from nK to gK, as narrow as the kit allows. At the fraction of a nA to tens
*        of nA that XSN sinks, its drop follows the main device's threshold: g3 to g11 settle
*        0.32 to 0.34 V below nK at slow_cold, 0.27 to 0.28 V at typ and 0.16 to 0.17 V at fast_hot.
*        With 0.5/0.13 over a 0.15/80 sink the slow_cold level sat 50 mV nearer nK, and that
*        corner gave 1.4 points of PCE less on the same board.
*   XSN  lv NMOS sink to VSS with its gate on n2, just above threshold. At 160 um it carries
*        about 0.1 nA at slow_cold, 3.6 nA at typ and 12 nA at fast_hot, which costs 3 % of the
*        output at fast_hot. The ten gates put 0.8 to 2.1 pF on n2, beside its 0.49 pF MIM.
*   XCN  hv NMOS cascode with its gate on n6; it holds the lv sink's drain below n6 while gK
*        reaches 2.3 V at the top of the chain. Position 3 takes its gate on n3 instead.
*        g3 swings below VSS at the RF trough, and with the gate on n6 the sink then ran
*        backwards and held g3 0.07 V above n3 at slow_cold. On n3 the cascode is off at
*        the trough, because its gate is only the offset above g3.
XM2 n2 g2 n1 n2 sg13_lv_pmos w=20u l=0.13u ng=2
XG2 g2 n2 cap_cmim w=5u l=5u
XA2 g2 n2 VSS n2 sg13_lv_pmos w=0.5u l=0.13u
XBU2 g2 g2 n2 n2 sg13_lv_pmos w=0.15u l=0.13u
XSN2 c2 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN2 g2 n6 c2 VSS sg13_hv_nmos w=0.3u l=0.45u
XC2 n2 VSS cap_cmim w=18u l=18u

* compensated main device 3
XM3 n3 g3 n2 n3 sg13_lv_pmos w=20u l=0.13u ng=2
XG3 g3 n3 cap_cmim w=5u l=5u
XA3 g3 n3 n1 n3 sg13_lv_pmos w=0.5u l=0.13u
XBU3 g3 g3 n3 n3 sg13_lv_pmos w=0.15u l=0.13u
XSN3 c3 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN3 g3 n3 c3 VSS sg13_hv_nmos w=0.3u l=0.45u  ; gate on n3, not n6
XC3 n3 RF cap_cmim w=26u l=26u

* compensated main device 4
XM4 n4 g4 n3 n4 sg13_lv_pmos w=20u l=0.13u ng=2
XG4 g4 n4 cap_cmim w=5u l=5u
XA4 g4 n4 n2 n4 sg13_lv_pmos w=0.5u l=0.13u
XBU4 g4 g4 n4 n4 sg13_lv_pmos w=0.15u l=0.13u
XSN4 c4 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN4 g4 n6 c4 VSS sg13_hv_nmos w=0.3u l=0.45u
XC4 n4 VSS cap_cmim w=18u l=18u

* compensated main device 5
XM5 n5 g5 n4 n5 sg13_lv_pmos w=20u l=0.13u ng=2
XG5 g5 n5 cap_cmim w=5u l=5u
XA5 g5 n5 n3 n5 sg13_lv_pmos w=0.5u l=0.13u
XBU5 g5 g5 n5 n5 sg13_lv_pmos w=0.15u l=0.13u
XSN5 c5 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN5 g5 n6 c5 VSS sg13_hv_nmos w=0.3u l=0.45u
XC5 n5 RF cap_cmim w=26u l=26u

* compensated main device 6
XM6 n6 g6 n5 n6 sg13_lv_pmos w=20u l=0.13u ng=2
XG6 g6 n6 cap_cmim w=5u l=5u
XA6 g6 n6 n4 n6 sg13_lv_pmos w=0.5u l=0.13u
XBU6 g6 g6 n6 n6 sg13_lv_pmos w=0.15u l=0.13u
XSN6 c6 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN6 g6 n6 c6 VSS sg13_hv_nmos w=0.3u l=0.45u
XC6 n6 VSS cap_cmim w=18u l=18u

* compensated main device 7
XM7 n7 g7 n6 n7 sg13_lv_pmos w=20u l=0.13u ng=2
XG7 g7 n7 cap_cmim w=5u l=5u
XA7 g7 n7 n5 n7 sg13_lv_pmos w=0.5u l=0.13u
XBU7 g7 g7 n7 n7 sg13_lv_pmos w=0.15u l=0.13u
XSN7 c7 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN7 g7 n6 c7 VSS sg13_hv_nmos w=0.3u l=0.45u
XC7 n7 RF cap_cmim w=26u l=26u

* compensated main device 8
XM8 n8 g8 n7 n8 sg13_lv_pmos w=20u l=0.13u ng=2
XG8 g8 n8 cap_cmim w=5u l=5u
XA8 g8 n8 n6 n8 sg13_lv_pmos w=0.5u l=0.13u
XBU8 g8 g8 n8 n8 sg13_lv_pmos w=0.15u l=0.13u
XSN8 c8 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN8 g8 n6 c8 VSS sg13_hv_nmos w=0.3u l=0.45u
XC8 n8 VSS cap_cmim w=18u l=18u

* compensated main device 9
XM9 n9 g9 n8 n9 sg13_lv_pmos w=20u l=0.13u ng=2
XG9 g9 n9 cap_cmim w=5u l=5u
XA9 g9 n9 n7 n9 sg13_lv_pmos w=0.5u l=0.13u
XBU9 g9 g9 n9 n9 sg13_lv_pmos w=0.15u l=0.13u
XSN9 c9 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN9 g9 n6 c9 VSS sg13_hv_nmos w=0.3u l=0.45u
XC9 n9 RF cap_cmim w=26u l=26u

* compensated main device 10
XM10 n10 g10 n9 n10 sg13_lv_pmos w=20u l=0.13u ng=2
XG10 g10 n10 cap_cmim w=5u l=5u
XA10 g10 n10 n8 n10 sg13_lv_pmos w=0.5u l=0.13u
XBU10 g10 g10 n10 n10 sg13_lv_pmos w=0.15u l=0.13u
XSN10 c10 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN10 g10 n6 c10 VSS sg13_hv_nmos w=0.3u l=0.45u
XC10 n10 VSS cap_cmim w=18u l=18u

* compensated main device 11
XM11 n11 g11 n10 n11 sg13_lv_pmos w=20u l=0.13u ng=2
XG11 g11 n11 cap_cmim w=5u l=5u
XA11 g11 n11 n9 n11 sg13_lv_pmos w=0.5u l=0.13u
XBU11 g11 g11 n11 n11 sg13_lv_pmos w=0.15u l=0.13u
XSN11 c11 n2 VSS VSS sg13_lv_nmos w=0.15u l=160u
XCN11 g11 n6 c11 VSS sg13_hv_nmos w=0.3u l=0.45u
XC11 n11 RF cap_cmim w=26u l=26u

* output device: hv leakage blocker, wide for a small forward drop, about 0.4 nA off at fast_hot
XM12 VOUT VOUT n11 VOUT sg13_hv_pmos w=100u l=0.45u ng=10
XC12 VOUT VSS cap_cmim w=18u l=18u

.ends rectifier
