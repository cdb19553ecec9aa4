* reflevel: VREF settled at the 1.2 V start-up preset, so a reference that never starts cannot pass as settled
.include cells/monitor.spice
.include benches/pads.spice

* 0 -> 1.2 V in 1 us, as in refstart
VSUPPLY supply 0 pwl(0 0 1u 1.2)
RSUPPLY supply vstor 1k
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
save v(vstor) v(xmonitor.vref)
tran 0.1u 400u 0 0.5u
meas tran vref_preset_v avg v(xmonitor.vref) from=380u to=400u
echo "vref_preset_v = $&vref_preset_v"
.endc
.end
