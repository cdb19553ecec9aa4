* header: load switch drop at 100 uA just above the falling trip, and the header off below it
.include cells/monitor.spice
.include benches/pads.spice

* storage charged to 1.2 V, held while the reference starts, up to 2.0 V, then down at 0.1 V/ms to vlow and held
.param vlow=1.0 iload=0
.param t_down={200u + (2.0 - vlow) / 100} t_load={t_down + 100u}
VSUPPLY supply 0 pwl(0 0 2u 1.2 150u 1.2 160u 2.0 200u 2.0 {t_down} {vlow} 20m {vlow})
RSUPPLY supply vstor 10
CSTOR vstor 0 10p
VTEST test 0 0
RTEST test test_pin 10k
Xmonitor vstor test_pin pg vload atb_div atb_ref 0 monitor
Xpads pg atb_div atb_ref 0 pads_normal

* radio: 1 Mohm asleep, 100 uA drawn from t_load on
RLOAD vload 0 1meg
ILOAD vload 0 pwl(0 0 {t_load} 0 {t_load + 1u} {iload})

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
* A failed measure keeps its old value across reset, so each one starts from -100 and is checked.

* falling trip on the way down to 1.0 V, and VLOAD below it
tran 5u 10.3m 0 0.5u
let half = 0.5 * v(vstor)
let t_fall = -100
meas tran t_fall when v(pg)=half fall=last
if t_fall < -99
  echo "header: PG never de-asserts on the way down"
  quit 1
end
let vfall_v = -100
meas tran vfall_v find v(vstor) at=$&t_fall
let t_off = t_fall + 10u
let vload_off_v = -100
meas tran vload_off_v max v(vload) from=$&t_off to=10.2m
if vfall_v < -99 or vload_off_v < -99
  echo "header: falling trip or VLOAD below it not measured"
  quit 1
end

* again, held at the falling trip plus 20 mV, with 100 uA drawn
* Plain variables carry the first run's figures, because its vectors are gone after reset.
let vhold = vfall_v + 0.02
set vhold = $&vhold
set vfall_v = $&vfall_v
set vload_off_v = $&vload_off_v
alterparam vlow = $vhold
alterparam iload = 100u
reset
tran 5u 8.6m 0 0.5u
let t_end = 200u + (2.0 - $vhold) / 100 + 300u
let t_start = t_end - 50u
let drop = v(vstor) - v(vload)
let drop_v = -100
let pg_end_v = -100
let vstor_end_v = -100
meas tran drop_v avg drop from=$&t_start to=$&t_end
meas tran pg_end_v find v(pg) at=$&t_end
meas tran vstor_end_v find v(vstor) at=$&t_end
if drop_v < -99 or pg_end_v < -99 or vstor_end_v < -99
  echo "header: drop at 100 uA not measured"
  quit 1
end
if pg_end_v < 0.5 * vstor_end_v
  echo "header: PG is not asserted at the falling trip plus 20 mV"
  quit 1
end
let drop_mv = 1000 * drop_v
echo "vfall_v = $vfall_v"
echo "vload_off_v = $vload_off_v"
echo "drop_mv = $&drop_mv"
.endc
.end
