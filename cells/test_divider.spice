* test_divider: divider copy that holds VDIV while TEST is high

.subckt test_divider VDD TEST VDIV VSS

* The test buffer and the comparator put about 100 fC of gate charge on VDIV as they turn on, and when cold the
* main divider's diodes carry only tens of pA, too little to remove it within the 1 V/ms test ramp. This string
* takes eight times the main divider's current while TEST is high and draws nothing in normal mode.

* equal diodes in own wells, eight main-divider diodes each
XB5 M4 M4 VDD VDD sg13_hv_pmos w=192u l=0.5u ng=8
XB4 M3 M3 M4 M4 sg13_hv_pmos w=192u l=0.5u ng=8
XB3 M2 M2 M3 M3 sg13_hv_pmos w=192u l=0.5u ng=8
XB2 MT MT M2 M2 sg13_hv_pmos w=192u l=0.5u ng=8
XB1 BOT BOT MT MT sg13_hv_pmos w=192u l=0.5u ng=8

* enable and tap switches
XNBOT BOT TEST VSS VSS sg13_hv_nmos w=10u l=0.5u     $ wide, its drop lifts the tap by 4/5 of it
XNTAP MT TEST VDIV VSS sg13_hv_nmos w=1u l=0.5u      $ small, it carries only the difference between the two taps

.ends test_divider
