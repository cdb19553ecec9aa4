* testmode: trip from the analog pads at 1 V/ms against the normal-mode trip at 0.1 V/ms
.include cells/monitor.spice
.include benches/pads.spice

* normal mode, TEST held low
VSUPPLY_N supply_n 0 pwl(0 0 30m 3.0)
RSUPPLY_N supply_n vstor_n 1k
CSTOR_N vstor_n 0 10p
VTEST_N test_n 0 0
RTEST_N test_n test_pin_n 10k
Xnormal vstor_n test_pin_n pg_n vload_n atb_div_n atb_ref_n 0 monitor
Xpads_n pg_n atb_div_n atb_ref_n 0 pads_normal

* test mode, the tester drives VSTOR with TEST tied to it
VSUPPLY_T supply_t 0 pwl(0 0 3m 3.0)
RSUPPLY_T supply_t vstor_t 10
CSTOR_T vstor_t 0 10p
RTEST_T vstor_t test_pin_t 100
Xtest vstor_t test_pin_t pg_t vload_t atb_div atb_ref 0 monitor
Xpads_t pg_t atb_div atb_ref 0 pads_test

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
set wr_singlescale
set wr_vecnames
save v(vstor_n) v(pg_n) v(vstor_t) v(atb_div) v(atb_ref)
tran 1u 30m 0 5u
wrdata testmode.txt v(vstor_n) v(pg_n) v(vstor_t) v(atb_div) v(atb_ref)
.endc
.end
