* two-stage nanoamp comparator with switched hysteresis and gated output

.subckt comparator VDD INP INN VBN OUT VSS

* PMOS bias from VBN
* same size as the reference VBN diode, so it carries I
XNB PBC VBN VSS VSS sg13_hv_nmos w=2u l=10u
* unit PMOS for the tail and second-stage mirrors
XPD PBC PBC VDD VDD sg13_hv_pmos w=1u l=10u
* keeps the tail current steady during fast supply ramps
XCPBC VDD PBC cap_cmim w=10u l=10u

* tail
* twenty units, sets the fast-ramp delay
XPT T PBC VDD VDD sg13_hv_pmos w=20u l=10u

* input pair
* 40 um2 each for the 2 mV offset budget
XM1 A INP T T sg13_hv_pmos w=8u l=5u
XM2 B INN T T sg13_hv_pmos w=8u l=5u

* hysteresis unit on the INN side, switched in while OUT is high
* equal to M2, a 2:1 width ratio gives n*UT*ln(2) at the input
XMH H INN T T sg13_hv_pmos w=8u l=5u
* short switch on the drain side, so it adds little to B
XPH B E H T sg13_hv_pmos w=2u l=0.5u

* mirror load
* 40 um2 each for the offset budget, small enough for A to settle in 1 us
XL1 A A VSS VSS sg13_hv_nmos w=4u l=10u
XL2 B A VSS VSS sg13_hv_nmos w=4u l=10u

* balanced sinks on both load nodes, so B stays low while A charges at wake-up
* four units each, more than the B share of the tail at wake-up
XKA A VBN VSS VSS sg13_hv_nmos w=8u l=10u
XKB B VBN VSS VSS sg13_hv_nmos w=8u l=10u

* second stage
* small gate on B for speed
XN2 C B VSS VSS sg13_hv_nmos w=1u l=2.5u
* two units of pull-up
XP2 C PBC VDD VDD sg13_hv_pmos w=2u l=10u

* buffers
* strong NMOS and weak PMOS, so a floating C reads as high and OUT stays low
XI1N D C VSS VSS sg13_hv_nmos w=2u l=0.5u
XI1P D C VDD VDD sg13_hv_pmos w=0.3u l=4u
* skewed the other way, so an undecided D gives E high and OUT low
XI2N E D VSS VSS sg13_hv_nmos w=0.3u l=2u
XI2P E D VDD VDD sg13_hv_pmos w=2u l=0.5u

* output enable, low only while the first stage is biased and its tail is up
* one unit of pull-up
XPQ Q PBC VDD VDD sg13_hv_pmos w=1u l=10u
* long, so only a tail near its working level pulls Q down
XNQ Q T VSS VSS sg13_hv_nmos w=1u l=4u
* holds Q at VDD while the bias is absent
XCQ VDD Q cap_cmim w=12u l=12u

* output driver, pull-up only through the enable switch
* sized to charge 70 fF of PG load within a few hundred ns
XPSW S3 Q VDD VDD sg13_hv_pmos w=10u l=1u
XI3P OUT E S3 S3 sg13_hv_pmos w=2u l=0.5u
XI3N OUT E VSS VSS sg13_hv_nmos w=2u l=0.5u

* wiring on the fast logic nodes
XWC C VSS cparasitic c=2f
XWD D VSS cparasitic c=2f
XWE E VSS cparasitic c=2f
XWH H VSS cparasitic c=2f

.ends comparator
