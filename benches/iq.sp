* iq: monitor supply current with storage held at 2.0 V
.include cells/monitor.spice
.include benches/pads.spice

* storage ramped to 2.0 V in 100 us through the ammeter, then held
VSUPPLY supply 0 pwl(0 0 100u 2.0)
RSUPPLY supply vstor_source 1k
CSTOR vstor 0 10p
VAMMETER vstor_source vstor 0
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
tran 2u 4m 0 5u
meas tran iq_a avg i(vammeter) from=3m to=4m
meas tran vstor_v avg v(vstor) from=3m to=4m
meas tran pg_v avg v(pg) from=3m to=4m
let iq_na = iq_a * 1e9
echo "iq_na = $&iq_na"
.endc
.end
