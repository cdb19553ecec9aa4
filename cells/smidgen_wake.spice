* smidgen_wake: harvested-supply macro, rectifier and monitor

.subckt smidgen_wake RF VSTOR VLOAD PG TEST ATB_DIV ATB_REF VSS
Xrectifier RF VSTOR VSS rectifier
Xmonitor VSTOR TEST PG VLOAD ATB_DIV ATB_REF VSS monitor
.ends smidgen_wake
