* tbuf: loop gain of each test buffer in unity gain, driving the mux, pad and tester
.include cells/test_buffer.spice
.include cells/test_mux.spice
.include benches/pads.spice

.param vstor=2.0
VSUPPLY supply 0 {vstor}
RSUPPLY supply vstor 10

* the loop is opened at each buffer's inverting input and closed for DC through a sub-nHz low-pass
VIN_DIV in_div 0 0.33
Xbuffer_div vstor vstor in_div feedback_div out_div 0 test_buffer_core
RLOWPASS_DIV out_div lowpass_div 1g
CLOWPASS_DIV lowpass_div 0 1
EHOLD_DIV held_div 0 lowpass_div 0 1
VAC_DIV feedback_div held_div dc 0 ac 1

VIN_REF in_ref 0 0.33
Xbuffer_ref vstor vstor in_ref feedback_ref out_ref 0 test_buffer_core
RLOWPASS_REF out_ref lowpass_ref 1g
CLOWPASS_REF lowpass_ref 0 1
EHOLD_REF held_ref 0 lowpass_ref 0 1
VAC_REF feedback_ref held_ref dc 0 ac 1

Xmux vstor vstor out_div out_ref atb_div atb_ref 0 test_mux
Xpads pg atb_div atb_ref 0 pads_test
RPG pg 0 1meg

.control
ac dec 20 10 1g
let loop_div = -v(out_div)/(v(feedback_div)-v(held_div))
let loop_ref = -v(out_ref)/(v(feedback_ref)-v(held_ref))
let db_div = db(loop_div)
let db_ref = db(loop_ref)
let phase_div = 180/pi*cph(loop_div)
let phase_ref = 180/pi*cph(loop_ref)
meas ac ugf_div when db_div=0
meas ac ugf_ref when db_ref=0
meas ac phase_at_ugf_div find phase_div when db_div=0
meas ac phase_at_ugf_ref find phase_ref when db_ref=0
let pm_div = 180 + phase_at_ugf_div
let pm_ref = 180 + phase_at_ugf_ref
let ugf_div_khz = ugf_div / 1e3
let ugf_ref_khz = ugf_ref / 1e3
echo "pm_deg = $&pm_div"
echo "pm_deg = $&pm_ref"
echo "ugf_khz = $&ugf_div_khz"
echo "ugf_khz = $&ugf_ref_khz"
.endc
.end
