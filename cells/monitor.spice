* monitor: power-good and brown-out monitor, all supplied from VSTOR

.subckt monitor VSTOR TEST PG VLOAD ATB_DIV ATB_REF VSS

* trip path
Xreference VSTOR vref vbn VSS reference
Xdivider VSTOR vdiv VSS divider
Xcomparator VSTOR vdiv vref vbn PG VSS comparator

* test path, one buffer per signal so each draws its own mismatch
Xtest_divider VSTOR TEST vdiv VSS test_divider
Xbuffer_div VSTOR TEST vdiv buffered_div VSS test_buffer
Xbuffer_ref VSTOR TEST vref buffered_ref VSS test_buffer
Xmux VSTOR TEST buffered_div buffered_ref ATB_DIV ATB_REF VSS test_mux

* load release
Xswitch VSTOR PG VLOAD VSS load_switch

* storage limit
Xlimiter VSTOR vref vbn VSS limiter

* estimated wire loads, until the monitor is drawn
XCW_VREF vref VSS cparasitic c=5f
XCW_VBN vbn VSS cparasitic c=5f
XCW_PG PG VSS cparasitic c=10f
XCW_BDIV buffered_div VSS cparasitic c=5f
XCW_BREF buffered_ref VSS cparasitic c=5f

.ends monitor
