* supply_ready: PG and VLOAD while storage rises from 0 to 1.0 V at 0.1 V/ms
.include cells/monitor.spice
.include benches/pads.spice

* 0 -> 1.0 V at the trip bench's rate, then held for 1 ms
VSUPPLY supply 0 pwl(0 0 10m 1.0 11m 1.0)
RSUPPLY supply vstor 1k
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal
RLOAD vload 0 1meg

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
save v(vstor) v(pg) v(vload)
tran 2u 11m 0 5u
meas tran pg_max_v max v(pg) from=0 to=11m
meas tran vload_max_v max v(vload) from=0 to=11m
meas tran vstor_end_v avg v(vstor) from=10.5m to=11m
echo "pg_max_v = $&pg_max_v"
echo "vload_max_v = $&vload_max_v"
echo "vstor_end_v = $&vstor_end_v"
.endc
.end
