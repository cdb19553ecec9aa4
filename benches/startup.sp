* startup: whole circuit from the 1.2 V preset, RF at -15 dBm, 1 Mohm on VLOAD
.include cells/monitor.spice
.include cells/smidgen_wake.spice
.include benches/board.spice
.include benches/pads.spice

.param pav_dbm=-15 t_rf=250u
.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, pav_dbm / 10))}

* RF-off charge of the 10 pF to 1.2 V, held while the reference starts, released at RF on
VCHARGE charge 0 pwl(0 0 2u 1.2)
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
RLOAD vload 0 1meg

* Up to 15 us of RF. The run pauses once PG passes 1.0 V and ends 1 us later, so a passing corner
* costs no more than it needs; the post script judges the assertion itself. The whole circuit costs
* about a minute of CPU per microsecond of RF, so a corner whose PG is later than 15 us is reported as
* never asserting rather than run for another half hour.
* Trapezoidal steps, lightly damped. Under RF, gear at this reltol put PG 1.3 us late at typ (8.16 us
* against 6.9 to 7.2 us at reltol 3e-5), pure trap stops at the reference's start-up edge at slow_cold,
* and xmu=0.499 gives 7.10 us with a third fewer time points than gear.
.options method=trap xmu=0.499 reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
save v(vstor) v(pg) v(vload)
stop when v(pg) > 1.0
tran 10n 265u 0 1u
let t_paused = time[length(time) - 1]
if t_paused < 264.9u
  let t_end = t_paused + 1u
  delete all
  stop when time > $&t_end
  resume
end
wrdata startup.txt v(vstor) v(pg) v(vload)
.endc
.end
