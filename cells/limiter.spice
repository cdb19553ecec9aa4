* storage limiter: shunt that holds VDD near 17/2 of VREF

.subckt limiter VDD VREF VBN VSS

* sense divider, TAP at 2/17 of VDD
* equal diodes in own wells set the DC ratio by count, 4/1 for pA at 2 V
XS17 N16 N16 VDD VDD sg13_hv_pmos w=4u l=1u
XS16 N15 N15 N16 N16 sg13_hv_pmos w=4u l=1u
XS15 N14 N14 N15 N15 sg13_hv_pmos w=4u l=1u
XS14 N13 N13 N14 N14 sg13_hv_pmos w=4u l=1u
XS13 N12 N12 N13 N13 sg13_hv_pmos w=4u l=1u
XS12 N11 N11 N12 N12 sg13_hv_pmos w=4u l=1u
XS11 N10 N10 N11 N11 sg13_hv_pmos w=4u l=1u
XS10 N9 N9 N10 N10 sg13_hv_pmos w=4u l=1u
XS9 N8 N8 N9 N9 sg13_hv_pmos w=4u l=1u
XS8 N7 N7 N8 N8 sg13_hv_pmos w=4u l=1u
XS7 N6 N6 N7 N7 sg13_hv_pmos w=4u l=1u
XS6 N5 N5 N6 N6 sg13_hv_pmos w=4u l=1u
XS5 N4 N4 N5 N5 sg13_hv_pmos w=4u l=1u
XS4 N3 N3 N4 N4 sg13_hv_pmos w=4u l=1u
XS3 TAP TAP N3 N3 sg13_hv_pmos w=4u l=1u
XS2 N1 N1 TAP TAP sg13_hv_pmos w=4u l=1u
XS1 VSS VSS N1 N1 sg13_hv_pmos w=4u l=1u

* tap capacitors, 2 units above and 15 below
* The diodes carry pA and cannot follow a storage ramp, so the MIMs hold the same 2/17 ratio while VDD moves.
* About 2.6 pF in all, so the pair's gate moves the ratio by well under 1 %.
XCT1 VDD TAP cap_cmim w=10u l=10u
XCT2 VDD TAP cap_cmim w=10u l=10u
XCB1 TAP VSS cap_cmim w=10u l=10u
XCB2 TAP VSS cap_cmim w=10u l=10u
XCB3 TAP VSS cap_cmim w=10u l=10u
XCB4 TAP VSS cap_cmim w=10u l=10u
XCB5 TAP VSS cap_cmim w=10u l=10u
XCB6 TAP VSS cap_cmim w=10u l=10u
XCB7 TAP VSS cap_cmim w=10u l=10u
XCB8 TAP VSS cap_cmim w=10u l=10u
XCB9 TAP VSS cap_cmim w=10u l=10u
XCB10 TAP VSS cap_cmim w=10u l=10u
XCB11 TAP VSS cap_cmim w=10u l=10u
XCB12 TAP VSS cap_cmim w=10u l=10u
XCB13 TAP VSS cap_cmim w=10u l=10u
XCB14 TAP VSS cap_cmim w=10u l=10u
XCB15 TAP VSS cap_cmim w=10u l=10u

* bias stack
* Four diodes at VDD/4 each: subthreshold at 2 V, so the tail grows about 90 times from 2.0 to 2.85 V at typ.
XB4 PB PB VDD VDD sg13_hv_pmos w=1u l=5u
XB3 P2 P2 PB PB sg13_hv_pmos w=1u l=5u
XB2 P1 P1 P2 P2 sg13_hv_pmos w=1u l=5u
XB1 VSS VSS P1 P1 sg13_hv_pmos w=1u l=5u

* tail, four times the stack
XPT T PB VDD VDD sg13_hv_pmos w=4u l=5u

* input pair, small gates to keep kickback off VREF
XM1 D1 TAP T T sg13_hv_pmos w=4u l=1u
XM2 D2 VREF T T sg13_hv_pmos w=4u l=1u

* current-mirror output stage, eight times the pair current into GATE
XN1 D1 D1 VSS VSS sg13_hv_nmos w=1u l=2u
XN2 D2 D2 VSS VSS sg13_hv_nmos w=1u l=2u
XN1O GATE D1 VSS VSS sg13_hv_nmos w=8u l=2u
XN2O U D2 VSS VSS sg13_hv_nmos w=8u l=2u
XPU U U VDD VDD sg13_hv_pmos w=2u l=1u
XPUO GATE U VDD VDD sg13_hv_pmos w=2u l=1u

* quarter-unit keeper, holds GATE low while the tail is still pA
XKEEP GATE VBN VSS VSS sg13_hv_nmos w=0.5u l=10u

* shunt, small gate so GATE slews fast, 10 uA at VGS near 0.9 V at slow_cold
XSH VDD GATE SOURCE VSS sg13_hv_nmos w=2u l=0.5u
* enable in series, fully on once READY is at VDD
XEN SOURCE READY VSS VSS sg13_hv_nmos w=4u l=0.5u

* supply ready
* HOLD rests at VDD and follows any rise through XCH until the reference current pulls it down, so READY
* stays low on a fast rise while the bias is absent. Once HOLD is low, XCH can lift it by at most 0.85 of
* a rise, and XNH takes away what a 0.6 V/us rise couples in.
XPH HOLD VDD VDD VDD sg13_hv_pmos w=10u l=0.5u          $ off-current pull-up, needs no bias and outleaks XNH when hot
XCH VDD HOLD cap_cmim w=5u l=5u                         $ about 40 fF, five times what HOLD has to VSS
XNH HOLD VBN VSS VSS sg13_hv_nmos w=2u l=0.6u           $ about sixteen units with a small gate, in triode once HOLD is low
* inverter with a low threshold, so a HOLD that lags a fast rise still reads as not ready
XIRP READY HOLD VDD VDD sg13_hv_pmos w=0.3u l=4u
XIRN READY HOLD VSS VSS sg13_hv_nmos w=1u l=1u

.ends limiter
