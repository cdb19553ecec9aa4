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
                          +--> test_divider (TEST) --> VDIV
                          +--> 2 x test_buffer (TEST) --> test_mux --> ATB_DIV, ATB_REF
```

The rectifier has six doubler stages. Each inner main device drives its gate from a net of its own,
held about one node step below its cathode by a small diode divider and coupled to the cathode by a
38 fF MIM, with one auxiliary PMOS beside it. The rectifier is drawn (`layout/rectifier.py`), passes
DRC and LVS, and every rectifier bench simulates its extracted netlist. In test mode a second, stronger
divider holds VDIV against the test buffer's turn-on charge. This is work in progress: the
auxiliaries do not switch at -15 dBm, so the compensation is static, the chain misses the PCE row at
slow_cold and fast_hot, the n-well junctions that the kit's extraction leaves out would detune the
board, and the Verilog-A model (`model/rectifier.va`) is fitted and judged at typ only. What is open, and why, is listed in `signoff/pending`, which
`make test` prints.

## Results

"CI" is the whole `signoff run` of `.ci/run` on a clean clone of the design as committed (2026-12-23,
commit 7300f9e, spec OPEN with 22 of 32 items passed). That run ended in SIGNOFF FAIL at the faults
check, because two layout fault builds ran at once and the PDK's PCell library shares its temporary
files; the Makefile now gives each build a temporary folder of its own, and the faults were run again
alone (`signoff run ... --only faults`). "sim" is a `signoff sim` run of the bench at that corner,
made the same day while designing. "30 us run" is a transient of 30 us continuing a settled preset,
made while designing the chain. Figures marked extracted come from the drawn rectifier; all others come from the
schematic.

| row | figure | corners | run |
|---|---|---|---|
| pce | 16.19 / 9.98 / 10.03 %, VOUT 2.263 / 1.777 / 1.781 V, limit 15 %, extracted | typ / slow_cold / fast_hot | sim |
| pce | 19.6 / 16.3 / 11.8 % (four-finger mains, plate estimates) | typ / slow_cold / fast_hot | 30 us run |
| sensitivity | -19.2 dBm (0.561 V at -22 dBm, 1.053 V at -19 dBm), limit -18 dBm, extracted | typ | sim |
| leakage | 0.40 nA, extracted | fast_hot | CI |
| loaded_q | 43.1 / 144.4 / 6.2 (Rp 12.0 / 39.9 / 1.75 k, Cp 625 / 630 / 616 fF with the pad), extracted plus the kit's n-well junctions, limit 8 | typ / slow_cold / fast_hot | CI |
| trip_rise | 1.632 to 1.663 / 1.669 to 1.717 / 1.581 to 1.597 V over 0/27/70 C | typ / slow_cold / fast_hot | sim |
| trip_rise_mismatch | 1.622 to 1.672 V, sigma 9.8 mV, 50 samples | typ | sim |
| hysteresis | 170 to 189 / 176 to 212 / 163 to 173 mV over 0/27/70 C | typ / slow_cold / fast_hot | sim |
| iq | 132.0 nA | typ | CI |
| test_trip | -3.9 to +2.9 / -13.5 to +1.9 / +0.8 to +3.6 mV over 0/27/70 C | typ / slow_cold / fast_hot | sim |
| ref_startup, ref_settle | 33.1 / 131.9 / 9.1 us and 5.6 / 129.9 / 0 us | typ / slow_cold / fast_hot | sim |
| ref_level | 0.329 / 0.341 / 0.317 V | typ / slow_cold / fast_hot | sim |
| test_buffer_pm | 88.3 to 89.1 deg at 1.35 and 3.0 V | all three | sim |
| supply_ready_pg, supply_ready_vload | PG at most 18 mV, VLOAD at most 0.16 mV while VSTOR rises to 1.0 V | all, 0/27/70 C | sim |
| ref_ramp | VREF moves 1.7 to 3.1 mV on the 0.15 V/us ramp | all, 0/27/70 C | sim |
| pg_ramp_lag | PG 0.85 to 1.34 us after the static trip crossing | all, 0/27/70 C | sim |
| limiter_clamp | 2.750 / 2.926 / 2.644 V against 10 uA | typ / slow_cold / fast_hot | sim |
| limiter_current | 3.17 nA | typ | sim |
| limiter_ready_ramp, limiter_ready_gate | 1.89 / 1.94 / 5.06 % of the harvest, READY at most 50 mV | typ / slow_cold / fast_hot | sim |
| header_drop | 33.4 / 35.5 / 32.8 mV at 100 uA | typ / slow_cold / fast_hot | sim |
| header_off | VLOAD at most 0.12 mV below the falling trip | all three | sim |
| startup_time_typ | PG 7.10 us after RF on, extracted chain | typ | CI |
| startup_time, startup_pg_low | PG 7.10 / 6.25 us after RF on with trapezoidal steps, PG at most 0.098 / 0.097 V before it, extracted chain; at slow_cold PG has not asserted 15 us after RF on (VSTOR 1.494 V at 14 us) | typ / fast_hot | sim |
| load_before_pg, load_after_pg | VLOAD at most 0.022 / 0.019 V before PG, 0.45 / 0.44 mV below VSTOR after it, extracted chain | typ / fast_hot | sim |
| unloaded_peak, unloaded_settled | peak 2.693 / 2.492 V, settled 2.693 / 1.854 V (typ from the extrapolated tail), extracted chain; the slow_cold run did not finish within 30 minutes | typ / fast_hot | CI |
| model_fit | model 4.4 mV above the extracted chain at -15 dBm into 1 Mohm, held out of the fit; -34.8 mV at slow_cold from unsettled fit runs; no figure at fast_hot | typ | CI |
| model_pce | 15.22 %, model | typ | CI |

The board (`benches/board.spice`) is the L-section chosen on the extracted rectifier at typ, -15 dBm and
1 Mohm: 0.419 pF and 37.03 nH. The extracted chain presents 404 fF with the pad in the pce bench at typ
(sim), so the loaded Q is 18, and at slow_cold, where the pce bench reads Rp at 14 k, only 31 % of the
available power reaches it (`measure/lsection.py`'s input impedance for those figures).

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
| chain alone, extracted, 80 steps per RF cycle | about 40 s per simulated us on a free core, twice that on a loaded machine |
| whole circuit, extracted chain, LTE-controlled steps | 243 s for the 250 us RF-off phase and 1.5 us of RF (68,094 time points), machine loaded to about 9 of 8 cores |
| startup run at typ, gear (PG at 8.37 us) | about 43 min on the same loaded machine |
| startup run at typ, trapezoidal (PG at 7.10 us) | 645 s of analysis, 236,482 time points, machine loaded to about 4 of 8 cores |
| unloaded run (16 us of RF) at typ, gear | about 54 min on the same loaded machine |
| pce bench at typ (one 5.9 us run) | about 10 min |
| model bench at typ (two RF-off runs, five forced runs of 2 us two at a time, two check runs) | 951 s of ngspice, 9 min 14 s wall |
| trip run (60 ms ramp, 5 us step ceiling) | about 20 s |

A whole-circuit run costs this much because every monitor device is evaluated at the chain's RF time
step, about 48 steps per RF cycle with gear and about 30 with trapezoidal steps (design notes, "Start-up
time depended on the integration method"). The clean-clone `.ci/run` of 2026-12-23 took 3118 s on 8
cores, well over the 30 minute aim, and the one at 7300f9e, with the model bench, about 67 minutes (its spec
check 3397 s, its faults 470 s). The sign-off starts the startup and unloaded runs about 15 minutes in,
and they set the end; the pce and sens runs at slow_cold and the three unloaded runs ended at their
time-outs. The startup bench has 40 minutes and the unloaded
bench 30, so that each corner's run ends on its own rather than at a time-out.

## Commands

`make run` simulates the whole circuit charging from the 1.2 V preset at typ and then the rectifier's
settled PCE. `make test` runs the measurement tests, builds the rectifier's GDS, then runs `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`. `make soa` and `make gatedrive` run
the two benches that no row uses. `make crossings` runs each block's shortest bench once at the crossing corners
of `crossings/crossings.toml` (slow and cold, fast and hot at 1.0 V and -25 dBm, passives against
transistors). It is never part of CI and takes about 35 minutes. `make model-sweep` fits the Verilog-A
model at typ and writes its PCE sweep from -25 to -10 dBm and the 100 nF charge-up into
`doc/model_sweep.md`; below -16 dBm that sweep is extrapolated (`signoff/pending`).

`signoff` is a tool that this project needs; it is installed on the design machines and judges the
benches and the layout. Only a run whose last line is SIGNOFF PASS is signed off.
