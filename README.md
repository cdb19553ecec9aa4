# smidgen-wake

Harvested-supply hard macro of a battery-free 915 MHz wake-up radio on IHP SG13G2. A PMOS doubler
chain charges the radio's storage capacitor (VSTOR), and a nanowatt power-good and brown-out monitor
closes the load switch (VLOAD) once VSTOR passes the rising trip. With TEST high, buffered copies of
the divided node and the reference appear on the pads ATB_DIV and ATB_REF.

```
RF --> rectifier --VSTOR--+--> divider --VDIV--+--> comparator --PG--> load_switch --> VLOAD
                          +--> reference -VREF-+
                          +--> 2 x test_buffer (TEST) --> test_mux --> ATB_DIV, ATB_REF
```

This is the first cut on transistors at the typical corner. It is work in progress: the rectifier is a
plain diode-connected six-stage chain without its threshold compensation, and several rows are still open. What is
open, and why, is listed in `signoff/pending`.

## Results so far

Every figure is from the schematic. "CI" is the whole `signoff run` of `.ci/run` on a clean clone. "sim" is a
`signoff sim ... --corner typ` run made while designing.

| row | figure | corner | run |
|---|---|---|---|
| startup_time_typ | 6.01 us from RF on to PG, VSTOR 1.91 V at PG | typ | CI |
| startup_pg_low | 0.097 V | typ | sim |
| iq | 84.2 nA | typ | CI |
| leakage | 0.41 nA | fast_hot | CI |
| ref_startup | 20.4 / 131 / 7.1 us | typ / slow_cold / fast_hot | CI |
| ref_settle | 12.9 / 38.9 / 6.1 us | typ / slow_cold / fast_hot | CI |
| test_buffer_pm | 89.7 to 90.0 deg at 1.35 and 3.0 V | all three | CI |
| sensitivity | -17.5 dBm | typ | CI |
| pce | 11.7 % (VOUT 1.93 V); the third run ended 0.26 % from settled, so the bench fails | typ | sim |
| test_trip | -32 / 0.04 / 8.4 mV at 0 / 27 / 70 C | typ | sim |
| trip_rise, hysteresis | 1.628 V and 162 mV at 27 C; runs at 0 C stop at the PG edge in CI | typ | sim |

## Simulation time

The chain costs about 12.6 CPU seconds per simulated microsecond at 40 steps per RF cycle (12-stage
chain, one thread, measured while designing). At typ, on one core, one startup run takes 11.3 min
(250 us RF-off hold, then 12 us of RF), one soa run 2.7 min, one trip run about 70 s, and one
testmode run about 20 s. `.ci/run` on a clean clone took 1361 s (22.7 min) on 8 cores and ended
SIGNOFF OPEN, with every failing row listed in `signoff/pending`. The `soa` bench is run by `make soa`,
because the sign-off skips benches that no row uses, and it has not been run on the six-stage chain yet.

## Commands

`make run` simulates the whole circuit charging from the 1.2 V preset at typ and then the rectifier's
settled PCE. `make test` runs the measurement tests, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

`signoff` is a tool that this project needs; it is installed on the design machines and judges the
benches. Only a run whose last line is SIGNOFF PASS is signed off.
