# smidgen-wake

Harvested-supply hard macro of a battery-free 915 MHz wake-up radio on IHP SG13G2. A PMOS doubler
chain with compensated main devices charges the radio's storage capacitor (VSTOR), and a nanowatt
power-good and brown-out monitor closes the load switch (VLOAD) once VSTOR passes the rising trip. A
shunt limiter holds VSTOR below 3.0 V when the radio sleeps in a strong field. With TEST high,
buffered copies of the divided node and the reference appear on the pads ATB_DIV and ATB_REF.

```
RF --> rectifier --VSTOR--+--> divider --VDIV--+--> comparator --PG--> load_switch --> VLOAD
                          +--> reference -VREF-+
                          +--> limiter (shunt, referred to VREF)
                          +--> 2 x test_buffer (TEST) --> test_mux --> ATB_DIV, ATB_REF
```

The rectifier has six doubler stages. Each inner main device drives its gate from a net of its own,
held about one node step below its cathode by a small diode divider and coupled to the cathode by a
38 fF MIM, with one auxiliary PMOS beside it. The rectifier is drawn (`layout/rectifier.py`), passes
DRC and LVS, and every rectifier bench simulates its extracted netlist. This is work in progress: the
auxiliaries do not switch at -15 dBm, so the compensation is static, the extracted chain's output
collapses at -15 dBm for a reason not found yet, and the model is not built. What is open, and why, is listed in
`signoff/pending`, which `make test` prints.

## Results

"CI" is the whole `signoff run` of `.ci/run` on a clean clone of the commit before the last pending
and time-out changes (2026-12-22). "sim" is a `signoff sim` run made while designing. "30 us run" is a
transient of 30 us continuing a settled preset, made while designing the chain. Figures marked
extracted come from the drawn rectifier; all others from the schematic.

| row | figure | corners | run |
|---|---|---|---|
| pce | 19.6 / 16.3 / 11.8 % (four-finger mains, plate estimates), limit 15 % | typ / slow_cold / fast_hot | 30 us run |
| pce | 16.4 %, VOUT 2.28 V, Rp 8.25 k, Cp 236 fF (two-finger mains, no plate estimates) | typ | sim |
| pce | collapses towards 0.85 V on the stock board and 1.04 V on a retuned one, extracted | typ | sim |
| leakage | 0.40 nA, extracted | fast_hot | CI |
| trip_rise | 1.575 to 1.677 V over 0/27/70 C | all three | CI |
| trip_rise_mismatch | 1.594 to 1.648 V, sigma 12 mV, 50 samples | typ | CI |
| hysteresis | 166 to 210 mV over 0/27/70 C | all three | CI |
| iq | 85.8 nA (limiter 3.7 nA of it) | typ | CI |
| test_trip | -32.7 mV at typ 0 C, -270 mV at slow_cold 0 C, within 16 mV elsewhere | all three | CI |
| ref_startup, ref_settle | 18.3 / 99.6 / 6.5 us and 11.6 / 44.2 / 5.0 us | typ / slow_cold / fast_hot | CI |
| test_buffer_pm | 89.7 to 90.0 deg at 1.35 and 3.0 V | all three | CI |
| supply_ready_pg, supply_ready_vload | PG at most 18 mV, VLOAD at most 0.16 mV while VSTOR rises to 1.0 V | all, 0/27/70 C | CI |
| ref_ramp, pg_ramp_lag | VREF moves 10.7 to 32.6 mV, PG 0.8 to 12.7 us late on the 0.15 V/us ramp | all, 0/27/70 C | CI |
| limiter_clamp | 2.715 / 2.827 / 2.793 V against 10 uA | typ / slow_cold / fast_hot | CI |
| header_drop | 33.9 / 30.7 mV at 100 uA; not taken at slow_cold | typ / fast_hot | CI |
| startup_time_typ | 5.69 us from RF on to PG, four-finger mains | typ | sim |

The `gatedrive` bench (`make gatedrive`, no row, schematic, typ, -15 dBm) prints for main device 5 a
source-gate voltage of 0.410 V at its forward peak, against 0.201 V for a diode-connected device,
and 0.313 V at its reverse peak, where a diode-connected device has 0 V. The device carries 3.36 fC
forwards and 0.63 fC backwards per RF cycle.

The drawn rectifier takes 28,344 um2 (`signoff run signoff/rectifier.toml`, which passes DRC, LVS,
the leakage row on the extracted netlist and its planted layout fault). The picture is
`doc/rectifier_layout.png`, drawn by `make layout-png`.

## Simulation time

| run | CPU time |
|---|---|
| chain alone, schematic, 80 steps per RF cycle | about 26 to 42 s per simulated us |
| chain alone, extracted, two-finger mains | about 34 s per simulated us at 40 steps per cycle |
| whole circuit at slow_cold, schematic | about 107 s per simulated us |
| trip run (60 ms ramp, 5 us step ceiling) | about 20 s |
| unloaded run (16 us of RF) | about 22 min |

A whole-circuit run costs this much because every monitor device is evaluated at the chain's RF time
step. The first clean-clone run of this design took over an hour on 8 cores, well over the 30 minute
aim; its whole-circuit runs dominate. Each bench's time-out bounds the whole run below CI's limit.

## Commands

`make run` simulates the whole circuit charging from the 1.2 V preset at typ and then the rectifier's
settled PCE. `make test` runs the measurement tests, builds the rectifier's GDS, then runs `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`. `make soa` and `make gatedrive` run
the two benches that no row uses.

`signoff` is a tool that this project needs; it is installed on the design machines and judges the
benches and the layout. Only a run whose last line is SIGNOFF PASS is signed off.
