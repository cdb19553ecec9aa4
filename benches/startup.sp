* startup: whole circuit from the 1.2 V preset at -15 dBm, 1 Mohm on VLOAD until 3 us after PG, then VLOAD open up to the limiter's clamp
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

* load release timer
* Once PG passes 1.0 V the timer charges at 1 V/us, and the switch takes the 1 Mohm off VLOAD at 3 V.
* A timer in the circuit, because ngspice cannot alter a device and then resume the transient.
BTIMER 0 timer i=1u * (1 + tanh((v(pg) - 1.0) / 0.02)) / 2
CTIMER timer 0 1p
SLOAD vload loaded 0 timer release_at_3v
.model release_at_3v sw vt=-3 vh=0.01 ron=1 roff=1e15
RLOAD loaded 0 1meg

* Trapezoidal steps, lightly damped. Under RF, gear at this reltol put PG 1.3 us late at typ (8.16 us
* against 6.9 to 7.2 us at reltol 3e-5), pure trap stops at the reference's start-up edge at slow_cold,
* and xmu=0.499 gives 7.10 us with a third fewer time points than gear.
.options method=trap xmu=0.499 reltol=1e-4 gmin=1e-15 abstol=1e-14

* At most 30 us of RF, looked at every 2 us from 10 us on. Once VLOAD has been open for 6 us the run
* ends when the last three 2 us means of VSTOR step by less than 2 mV, or shrink by a steady ratio
* whose geometric tail is below 10 mV, because the whole circuit costs about 100 CPU s per microsecond
* of RF. The post script judges the figures itself, with the same extrapolation.
.control
set wr_singlescale
set wr_vecnames
save v(vstor) v(pg) v(vload) v(timer)
let t_next = 260u
stop when time > $&t_next
tran 10n 280u 0 1u

let t_release = 0
while time[length(time) - 1] < 279.9u
  let t_now = time[length(time) - 1]
  if t_release = 0
    if v(timer)[length(time) - 1] > 3
      let t_release = t_now
    end
  end
  if t_release > 0
    if t_now - t_release >= 6u
      let t_first = t_now - 6u
      let t_second = t_now - 4u
      let t_third = t_now - 2u
      meas tran mean_first avg v(vstor) from=$&t_first to=$&t_second
      meas tran mean_second avg v(vstor) from=$&t_second to=$&t_third
      meas tran mean_third avg v(vstor) from=$&t_third to=$&t_now
      let step_first = mean_second - mean_first
      let step_second = mean_third - mean_second
      if abs(step_second) < 2m
        break
      end
      let ratio = step_second / step_first
      if ratio > 0
        if ratio < 0.8
          if abs(step_second * ratio / (1 - ratio)) < 10m
            break
          end
        end
      end
    end
  end
  let t_next = t_now + 2u
  delete all
  stop when time > $&t_next
  resume
end
wrdata startup.txt v(vstor) v(pg) v(vload) v(timer)
.endc
.end
