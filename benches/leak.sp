* leak: reverse current from storage held at 2.0 V into the rectifier, RF off
.include benches/board.spice

* RF source off, its 50 ohm and the L-section still in place
VRF emf 0 0
Xboard emf rf 0 board

* storage forced to 2.0 V through the ammeter
VSTORE store 0 pwl(0 0 10u 2.0)
RSTORE store vstor_source 1k
VAMMETER vstor_source vout 0
Xdut rf vout 0 rectifier

* the string's inner nodes charge through nA, so wait out their millisecond time constants
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
tran 10u 40m 0 100u
meas tran irev_a avg i(vammeter) from=35m to=40m
meas tran irev_start_a avg i(vammeter) from=25m to=30m
let irev_na = irev_a * 1e9
let drift_pct = 100 * (irev_a - irev_start_a) / irev_a
echo "irev_na = $&irev_na"
echo "irev_drift_pct = $&drift_pct"
.endc
.end
