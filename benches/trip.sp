* trip: monitor on a storage ramp 0 -> 3.0 -> 0 V at 0.1 V/ms
.include cells/monitor.spice
.include benches/pads.spice

VSUPPLY supply 0 pwl(0 0 30m 3.0 60m 0)
RSUPPLY supply vstor 1k
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal
RLOAD vload 0 1meg

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
set wr_singlescale
set wr_vecnames
save v(vstor) v(pg)
tran 5u 60m 0 5u
wrdata trip.txt v(vstor) v(pg)
.endc
.end
