* refstart: reference start-up at the 1.2 V preset and settling after a step to 3.0 V
.include cells/monitor.spice
.include benches/pads.spice

* 0 -> 1.2 V in 1 us, then 1.2 -> 3.0 V in 4 us at 400 us
VSUPPLY supply 0 pwl(0 0 1u 1.2 400u 1.2 404u 3.0)
RSUPPLY supply vstor 1k
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
set wr_singlescale
set wr_vecnames
save v(vstor) v(xmonitor.vref)
tran 0.1u 800u 0 0.5u
wrdata refstart.txt v(xmonitor.vref)
.endc
.end
