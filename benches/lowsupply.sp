* lowsupply: monitor held at the bottom of its working range, where PG and VLOAD must stay low
.include cells/monitor.spice
.include benches/pads.spice

* 0 -> vhold in 1 us, as the reference's start-up step, then held
.param vhold=1.0
VSUPPLY supply 0 pwl(0 0 1u {vhold})
RSUPPLY supply vstor 1k
CSTOR vstor 0 10p
VAMMETER vstor vstor_monitor 0
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor_monitor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal
RLOAD vload 0 1meg

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
save v(vstor) v(pg) v(vload) v(xmonitor.vref) v(xmonitor.vdiv) v(xmonitor.vbn) i(vammeter)
tran 0.1u 600u 0 0.5u

* A failed measure keeps an old value, so each starts from -100 and is checked.
let pg_max_v = -100
let vload_max_v = -100
let vref_v = -100
let vref_before_v = -100
let vdiv_v = -100
let vbn_v = -100
let vstor_v = -100
let isupply_a = -100
meas tran pg_max_v max v(pg) from=0 to=600u
meas tran vload_max_v max v(vload) from=0 to=600u
meas tran vref_v avg v(xmonitor.vref) from=580u to=600u
meas tran vref_before_v avg v(xmonitor.vref) from=480u to=500u
meas tran vdiv_v avg v(xmonitor.vdiv) from=580u to=600u
meas tran vbn_v avg v(xmonitor.vbn) from=580u to=600u
meas tran vstor_v avg v(vstor) from=580u to=600u
meas tran isupply_a avg i(vammeter) from=500u to=600u
if pg_max_v < -99 or vload_max_v < -99 or vref_v < -99 or vref_before_v < -99 or vdiv_v < -99 or vbn_v < -99 or vstor_v < -99 or isupply_a < -99
  echo "lowsupply: a measure failed"
  quit 1
end
let vref_drift_mv = 1000 * (vref_v - vref_before_v)
let vdiv_ratio = vdiv_v / vstor_v
let margin_mv = 1000 * (vref_v - vdiv_v)
let isupply_na = 1e9 * isupply_a
echo "pg_max_v = $&pg_max_v"
echo "vload_max_v = $&vload_max_v"
echo "vref_v = $&vref_v"
echo "vref_drift_mv = $&vref_drift_mv"
echo "vdiv_ratio = $&vdiv_ratio"
echo "margin_mv = $&margin_mv"
echo "vbn_v = $&vbn_v"
echo "isupply_na = $&isupply_na"
.endc
.end
