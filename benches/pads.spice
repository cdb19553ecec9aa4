* pads and tester seen by the monitor pins

* normal mode: PG pad, analog pads unloaded by the tester
.subckt pads_normal PG ATB_DIV ATB_REF VSS
CPG PG VSS 50f
CDIV ATB_DIV VSS 50f
CREF ATB_REF VSS 50f
.ends pads_normal

* test mode: each analog pad also carries the tester's 10 pF // 1 Gohm
.subckt pads_test PG ATB_DIV ATB_REF VSS
CPG PG VSS 50f
CDIV ATB_DIV VSS 50f
CREF ATB_REF VSS 50f
CTDIV ATB_DIV VSS 10p
RTDIV ATB_DIV VSS 1g
CTREF ATB_REF VSS 10p
RTREF ATB_REF VSS 1g
.ends pads_test
