* unloaded: whole circuit at -15 dBm with VLOAD open, VSTOR held by the limiter
.include cells/monitor.spice
.include cells/smidgen_wake.spice
.include benches/board.spice
.include benches/pads.spice

.param pav_dbm=-15 t_rf=240u
.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, pav_dbm / 10))}

* RF-off charge of the 10 pF, released at RF on
* The charge stops at 1.2 V until the reference has started, then goes on to 2.5 V and waits 82 us for VREF to
* settle there. Each microsecond of RF costs over a minute of CPU, and from 1.2 V the chain would need about
* 20 us to reach the clamp.
VCHARGE charge 0 pwl(0 0 2u 1.2 150u 1.2 158u 2.5)
SCHARGE charge vstor release 0 charger
VRELEASE release 0 pwl(0 1 {t_rf - 10n} 1 {t_rf} 0)
.model charger sw vt=0.5 vh=0.1 ron=1k roff=1e13
CSTOR vstor 0 10p

VRF emf 0 sin(0 {amplitude} 915meg {t_rf})
Xboard emf rf 0 board
VTEST test 0 0
RTEST test test_pin 10k
Xdut rf vstor vload pg test_pin atb_div atb_ref 0 smidgen_wake
Xpads pg atb_div atb_ref 0 pads_normal

* Gear steps: trap, even lightly damped, stops at the PG edge of the RF-off charge at slow_cold and fast_hot.
* The charge tolerance is the monitor decks' own, because the default lets the step skip the start of the
* PG edge on the way to 2.5 V, where the run then stopped with the wells added.
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 chgtol=1e-17
.control
set wr_singlescale
set wr_vecnames
save v(vstor) v(pg)
tran 10n 256u 0 1u
wrdata unloaded.txt v(vstor) v(pg)
.endc
.end
