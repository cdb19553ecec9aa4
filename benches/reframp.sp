* reframp: VREF and PG on the 0.15 V/us start-up ramp from the settled 1.2 V preset
.include cells/monitor.spice
.include benches/pads.spice

.param t_ramp=400u

* fast instance: 0 -> 1.2 V in 1 us, held while the reference settles, then 1.2 -> 2.0 V at 0.15 V/us
VSUPPLY_F supply_f 0 pwl(0 0 1u 1.2 {t_ramp} 1.2 {t_ramp + 5.333u} 2.0)
RSUPPLY_F supply_f vstor_f 1k
CSTOR_F vstor_f 0 10p
VTEST_F test_f 0 0
RTEST_F test_f test_pin_f 10k
Xfast vstor_f test_pin_f pg_f vload_f atb_div_f atb_ref_f 0 monitor
Xpads_f pg_f atb_div_f atb_ref_f 0 pads_normal
RLOAD_F vload_f 0 1meg

* static instance: the same preset, then 0.1 V/ms, for the static trip at this corner
VSUPPLY_S supply_s 0 pwl(0 0 1u 1.2 {t_ramp} 1.2 {t_ramp + 8m} 2.0)
RSUPPLY_S supply_s vstor_s 1k
CSTOR_S vstor_s 0 10p
VTEST_S test_s 0 0
RTEST_S test_s test_pin_s 10k
Xstatic vstor_s test_pin_s pg_s vload_s atb_div_s atb_ref_s 0 monitor
Xpads_s pg_s atb_div_s atb_ref_s 0 pads_normal
RLOAD_S vload_s 0 1meg

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
save v(vstor_f) v(pg_f) v(xfast.vref) v(vstor_s) v(pg_s)
tran 0.1u 8.5m 0 0.5u

* VREF excursion over the ramp, against its settled value at 2.0 V
meas tran vref_final_v avg v(xfast.vref) from=8.3m to=8.5m
meas tran vref_max_v max v(xfast.vref) from=400u to=405.333u
meas tran vref_min_v min v(xfast.vref) from=400u to=405.333u
let dvref_mv = 1000 * max(abs(vref_max_v - vref_final_v), abs(vref_min_v - vref_final_v))
echo "dvref_mv = $&dvref_mv"

* PG lag behind the static trip crossing; asserted means PG above VSTOR/2
meas tran t_static when v(pg_s)=v(vstor_s)/2 rise=1 td=401u
meas tran vtrip_static_v find v(vstor_s) at=t_static
meas tran t_cross when v(vstor_f)=$&vtrip_static_v rise=1 td=401u
meas tran t_pg when v(pg_f)=v(vstor_f)/2 rise=1 td=401u
let pg_lag_us = 1e6 * (t_pg - t_cross)
echo "vtrip_static_v = $&vtrip_static_v"
echo "pg_lag_us = $&pg_lag_us"
.endc
.end
