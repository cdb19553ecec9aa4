* soa: terminal voltages of every device, chain with RF on and off, monitor at 3.0 V
.include cells/monitor.spice
.include benches/board.spice
.include benches/pads.spice

.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, -15 / 10))}

* -15 dBm with VOUT held at 3.0 V
VRF_LOADED emf_loaded 0 sin(0 {amplitude} 915meg)
Xboard_loaded emf_loaded rf_loaded 0 board
Xloaded rf_loaded vout_loaded 0 rectifier
VHOLD_LOADED hold_loaded 0 3.0
RHOLD_LOADED hold_loaded vout_loaded 10

* -15 dBm with no load, preset near its open-circuit output
VRF_OPEN emf_open 0 sin(0 {amplitude} 915meg)
Xboard_open emf_open rf_open 0 board
Xopen rf_open vout_open 0 rectifier

* RF off with storage at 3.0 V
VRF_OFF emf_off 0 0
Xboard_off emf_off rf_off 0 board
Xoff rf_off vout_off 0 rectifier
VHOLD_OFF hold_off 0 pwl(0 0 10u 3.0)
RHOLD_OFF hold_off vout_off 1k

* monitor at 3.0 V
* The source is stiff because the limiter clamps near 2.75 V, and 1 kohm would let it pull VSTOR down to its clamp.
VSUPPLY supply 0 pwl(0 0 10u 3.0)
RSUPPLY supply vstor 10
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal
RLOAD vload 0 1meg

.ic v(vout_loaded)=3.0 v(vout_open)=3.5
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
set filetype=ascii

* RF cases: 1.5 us from the preset, the last 130 cycles recorded
tran 27p 1.5u 1.36u 27p
write soa_rf.raw

* RF off and monitor: the string's inner nodes take milliseconds to charge through leakage
alter @vrf_loaded[sin] = [ 0 0 915meg ]
alter @vrf_open[sin] = [ 0 0 915meg ]
tran 10u 40m 39m 100u
write soa_dc.raw
meas tran vstor_monitor_v avg v(vstor) from=39.5m to=40m
meas tran isupply_monitor_a avg i(vsupply) from=39.5m to=40m
let monitor_current_ma = -1000 * isupply_monitor_a
echo "monitor_current_ma = $&monitor_current_ma"
.endc
.end
