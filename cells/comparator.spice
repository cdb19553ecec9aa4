* two-stage nanoamp comparator with switched hysteresis and gated output

.subckt comparator VDD INP INN VBN OUT VSS

* PMOS bias from VBN
* same size as the reference VBN diode, so it carries I
XNB PBC VBN VSS VSS sg13_hv_nmos w=2u l=10u
* unit PMOS for the tail and second-stage mirrors
XPD PBC PBC VDD VDD sg13_hv_pmos w=1u l=10u
* PBC lags a rising supply, so the tail and second stage carry more only while VDD ramps
XCPBC PBC VSS cap_cmim w=8u l=8u

* tail
* twenty units, sets the fast-ramp delay
XPT T PBC VDD VDD sg13_hv_pmos w=20u l=10u

* input pair
* 40 um2 each for the 2 mV offset budget
XM1 A1 INP T T sg13_hv_pmos w=8u l=5u
XM2 B INN T T sg13_hv_pmos w=8u l=5u

* hysteresis
* While PG is high, M1 hands the A side to M1H, whose gate sits on its own divider at 2/9 of VDD
* instead of 1/5. PG then falls at VDD = 4.5 VREF against a rise at 5 VREF, so the hysteresis is half
* of VREF (about 160 mV) at every temperature, with no thermal voltage in it.
XM1H A2 HDIV T T sg13_hv_pmos w=8u l=5u
* short switches on the drain side, D and E are the PG state and its inverse
XS1 A D A1 T sg13_hv_pmos w=2u l=0.5u
XS1H A E A2 T sg13_hv_pmos w=2u l=0.5u

* hysteresis divider
* equal diodes in own wells, as in the monitor divider
XH9 H8 H8 VDD VDD sg13_hv_pmos w=24u l=0.5u
XH8 H7 H7 H8 H8 sg13_hv_pmos w=24u l=0.5u
XH7 H6 H6 H7 H7 sg13_hv_pmos w=24u l=0.5u
XH6 H5 H5 H6 H6 sg13_hv_pmos w=24u l=0.5u
XH5 H4 H4 H5 H5 sg13_hv_pmos w=24u l=0.5u
XH4 H3 H3 H4 H4 sg13_hv_pmos w=24u l=0.5u
XH3 HDIV HDIV H3 H3 sg13_hv_pmos w=24u l=0.5u
XH2 H1 H1 HDIV HDIV sg13_hv_pmos w=24u l=0.5u
XH1 VSS VSS H1 H1 sg13_hv_pmos w=24u l=0.5u
* about 1 pF each, two above HDIV and seven below, so HDIV follows any ramp at 2/9 of VDD
* The diodes carry pA when cold, so the MIMs hold the ratio. Across each diode they gave HDIV only 0.64 pF,
* and M1H's gate then coupled it to T, which put HDIV at 0.246 of VDD at slow_cold.
XCH9 VDD HDIV cap_cmim w=26u l=26u
XCH8 VDD HDIV cap_cmim w=26u l=26u
XCH7 HDIV VSS cap_cmim w=26u l=26u
XCH6 HDIV VSS cap_cmim w=26u l=26u
XCH5 HDIV VSS cap_cmim w=26u l=26u
XCH4 HDIV VSS cap_cmim w=26u l=26u
XCH3 HDIV VSS cap_cmim w=26u l=26u
XCH2 HDIV VSS cap_cmim w=26u l=26u
XCH1 HDIV VSS cap_cmim w=26u l=26u

* mirror load
* 40 um2 each for the offset budget, small enough for A to settle in 1 us
XL1 A A VSS VSS sg13_hv_nmos w=4u l=10u
XL2 B A VSS VSS sg13_hv_nmos w=4u l=10u

* balanced sinks on both load nodes, so B stays low while A charges at wake-up
* four units each, more than the B share of the tail at wake-up
XKA A VBN VSS VSS sg13_hv_nmos w=8u l=10u
XKB B VBN VSS VSS sg13_hv_nmos w=8u l=10u

* second stage
* wide enough to pull C near 0 V at every corner, so the skewed buffer reads it as low when hot
XN2 C B VSS VSS sg13_hv_nmos w=4u l=1u
* B clamp
* The same length as XL2 and about one unit at B's balance, so B rests about 0.1 V above it instead of near T,
* and a falling trip on a slow ramp no longer waits for nA to pull B down from there. It is off where C turns over.
XCLB B B VSS VSS sg13_hv_nmos w=0.6u l=10u
* two units of pull-up
XP2 C PBC VDD VDD sg13_hv_pmos w=2u l=10u

* buffers
* strong NMOS and very weak PMOS, so a C left mid-rail by a starved second stage reads as high and OUT stays low
XI1N D C VSS VSS sg13_hv_nmos w=8u l=0.5u
XI1P D C VDD VDD sg13_hv_pmos w=0.3u l=20u
* skewed the other way, so an undecided D gives E high and OUT low
XI2N E D VSS VSS sg13_hv_nmos w=0.3u l=2u
XI2P E D VDD VDD sg13_hv_pmos w=2u l=0.5u

* supply ready
* Q holds the driver off and clamps PG low until the bias current flows and the comparator reads PG
* low, and QB then latches the release through the trip. The pull-up is the off-current of a wide
* PMOS, so it needs no bias at all. The release waits for E because just after the reference starts
* on a slow ramp, a starved second stage can leave C mid-rail, where the buffers read it as PG high.
XPQ Q VDD VDD VDD sg13_hv_pmos w=20u l=0.5u
* 32 units against what XCQ couples in on a 0.15 V/us ramp; in triode once Q is low, so no static current
XNQB QN VBN VSS VSS sg13_hv_nmos w=16u l=2.5u
XNQE Q E QN VSS sg13_hv_nmos w=1u l=0.5u
XNQH Q QB QN VSS sg13_hv_nmos w=1u l=0.5u
* release latch, small and long because it only holds a gate
XIQP QB Q VDD VDD sg13_hv_pmos w=0.3u l=2u
XIQN QB Q VSS VSS sg13_hv_nmos w=0.3u l=2u
* keeps Q at VDD on fast supply steps while the bias is absent
XCQ VDD Q cap_cmim w=4u l=4u
* PG clamp
XNPG OUT Q VSS VSS sg13_hv_nmos w=1u l=1u

* output driver, pull-up only through the enable switch
* sized to charge 70 fF of PG load within a few hundred ns
XPSW S3 Q VDD VDD sg13_hv_pmos w=10u l=1u
XI3P OUT E S3 S3 sg13_hv_pmos w=2u l=0.5u
XI3N OUT E VSS VSS sg13_hv_nmos w=2u l=0.5u

* edge control
* about 40 fF each, to slow the regenerative loop B-C-D-E-XS1 and the PG edge
XCD D VSS cap_cmim w=5u l=5u
XCE E VSS cap_cmim w=5u l=5u

* wiring on the fast logic nodes
XWC C VSS cparasitic c=2f
XWD D VSS cparasitic c=2f
XWE E VSS cparasitic c=2f
XWQB QB VSS cparasitic c=2f
XWA1 A1 VSS cparasitic c=2f
XWA2 A2 VSS cparasitic c=2f

.ends comparator
