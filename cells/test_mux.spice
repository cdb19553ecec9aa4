* test_mux: analog test bus switches for ATB_DIV and ATB_REF

.subckt test_mux VDD TEST DIV REF ATB_DIV ATB_REF VSS

* pin pull-down and keeper
* The always-on pull-down is four long devices in series to keep its current near 0.5 uA when TEST is tied to VSTOR at 3.0 V.
XNPULL1 TEST VDD pull1 VSS sg13_hv_nmos w=0.3u l=50u   $ weak always-on pull-down, only has to start the keeper
XNPULL2 pull1 VDD pull2 VSS sg13_hv_nmos w=0.3u l=50u  $ second quarter of the 200 um channel
XNPULL3 pull2 VDD pull3 VSS sg13_hv_nmos w=0.3u l=50u  $ third quarter
XNPULL4 pull3 VDD VSS VSS sg13_hv_nmos w=0.3u l=50u    $ last quarter
XNKEEP TEST TESTB VSS VSS sg13_hv_nmos w=0.3u l=2u     $ holds TEST low against pin leakage, off once TEST is driven high

* TEST inverter
XPINV TESTB TEST VDD VDD sg13_hv_pmos w=0.6u l=1u      $ small, only drives the TG PMOS gates and the keeper
XNINV TESTB TEST VSS VSS sg13_hv_nmos w=0.3u l=1u      $ small, threshold near mid-rail with XPINV

* DIV transmission gate
XNDIV DIV TEST ATB_DIV VSS sg13_hv_nmos w=16u l=0.5u    $ wide, both halves are weak near 0.7 V at VDD = 1.35 V
XPDIV DIV TESTB ATB_DIV VDD sg13_hv_pmos w=32u l=0.5u  $ carries the high end, twice XNDIV for the weaker hole mobility

* REF transmission gate
XNREF REF TEST ATB_REF VSS sg13_hv_nmos w=16u l=0.5u    $ same as XNDIV so both paths match
XPREF REF TESTB ATB_REF VDD sg13_hv_pmos w=32u l=0.5u  $ same as XPDIV

.ends test_mux
