# smidgen-wake

Harvested-supply hard macro of a battery-free 915 MHz wake-up radio on IHP SG13G2. A PMOS doubler chain
with compensated main devices charges the radio's storage capacitor (VSTOR), and a power-good and
brown-out monitor, nanowatt at room temperature (132 nA at typ and 27 C, up to 2.5 uA at 70 C), closes
the load switch (VLOAD) once VSTOR passes the rising trip. A shunt limiter holds VSTOR below 3.0 V when
the radio sleeps in a strong field. With TEST high, buffered copies of the divided node and the
reference appear on the pads ATB_DIV and ATB_REF.

```
RF --> rectifier --VSTOR--+--> divider --VDIV--+--> comparator --PG--> load_switch --> VLOAD
                          +--> reference -VREF-+
                          +--> limiter (shunt, referred to VREF)
                          +--> test_divider (TEST) --> VDIV
                          +--> 2 x test_buffer (TEST) --> test_mux --> ATB_DIV, ATB_REF
```

The rectifier has six doubler stages. Each inner main device drives its gate from a net of its own,
coupled to its cathode by a 38 fF MIM and held below it by a tracking bias: a narrow lv PMOS diode from
the cathode to the gate net over a long NMOS sink to VSS whose gate sits on the second chain node, just
above the NMOS threshold, behind an hv cascode. The diode's drop follows the main device's threshold, so
the gate offset is large at slow_cold and small at fast_hot, and the sink holds the gate net by
nanosiemens, so the level is set by the circuit and not by the solver's step. One auxiliary PMOS sits
beside each inner main device, as in the published scheme; it moves no measurable charge at -15 or -10
dBm. The chain has 32 PMOS and 22 MIM capacitors.
The rectifier is drawn (`layout/rectifier.py`), passes DRC and LVS, and is drawn to keep capacitance
off RF: compact columns at a 30 um pitch, anodes on the inner diffusion strips and one merged coupling
plate. The kit's extraction leaves out the n-well to substrate junction, so every bench of the drawn
rectifier simulates its extracted netlist plus the kit's junction for each drawn well, from the list
that `make layout` writes beside the GDS. In test mode a second, stronger divider holds VDIV against
the test buffer's turn-on charge. This is work in progress: what is open, and why, is listed in
`signoff/pending`, which `make test` prints.

## Results

Every figure of the drawn rectifier below counts the well junctions. "CI" is the clean-clone run of
2026-12-24 at 4f2557a (the chain with the tracking gate bias, on the board 0.388 pF and 37.99 nH), and
"sim" a `signoff sim` run of the bench at that corner, made the same day. Figures marked extracted come
from the drawn chain; all others come from the schematic. At typ the pce run of that CI did not settle
before its time-out, because every restart dipped and never caught up; the later runs were mended at
2b4e633, and the typ figure is from a `signoff sim` run there.

| row | figure | corners | run |
|---|---|---|---|
| pce | 14.62 / 14.87 / 14.08 %, VOUT 2.150 / 2.169 / 2.110 V, limit 15 %, extracted | typ / slow_cold / fast_hot | sim / CI / CI |
| pce loss split | 49.6 / 41.4 / 51.9 % of the available power enters RF, chain efficiency 29.5 / 36.0 / 27.2 %, inductor 48.9 / 57.9 / 45.9 %, loaded Q 15.3 / 22.0 / 13.7 | typ / slow_cold / fast_hot | sim / CI / CI |
| Cp at RF, with the pad | 408.9 fF extracted with wells (rfload), against 329.5 fF for the schematic with wells, at typ | typ | CI, sim |
| loaded_q | 12.4 / 15.6 / 11.2 (Rp 5.27 / 6.58 / 4.84 k, Cp 409 / 414 / 404 fF), rfload bench, limit 8, extracted | typ / slow_cold / fast_hot | CI |
| sensitivity | -19.2 dBm at fast_hot; at slow_cold 0.25 V at -18 dBm; at typ the -18 dBm run did not settle (1.04 V) | all three | CI |
| startup_time_typ, startup_time | PG 7.29 / 17.66 / 8.21 us after RF on, PG at most 0.098 V before it at every corner, extracted chain | typ / slow_cold / fast_hot | CI (slow_cold read from the run's table) |
| load_before_pg, load_after_pg | VLOAD at most 0.021 / 0.020 / 0.019 V before PG, 0.45 / 0.49 / 0.45 mV below VSTOR 3 us after it | typ / slow_cold / fast_hot | CI (slow_cold read from the run's table) |
| unloaded_peak, unloaded_settled | 2.569 / 1.976 V, VLOAD open from 3 us after PG; at slow_cold still rising at 2.37 V after the run's 30 us of RF | typ / fast_hot | CI |
| leakage | 0.40 nA at fast_hot, extracted | fast_hot | CI |
| model_fit, model_pce | model 5.1 / 1.1 mV above the extracted chain at -15 dBm into 1 Mohm, held out of the fit; no figure at slow_cold; model PCE 14.99 % at typ | typ / fast_hot | CI |
| gate-level step | 1.40 / 0.53 mV between 80 and 160 steps per RF cycle, on the compact drawing's extraction with the bias rewired | slow_cold / fast_hot | design notes (Sizes on the compact drawing) |

The monitor's rows (trip, hysteresis, iq, test trip, reference, test buffers, limiter, header) did not
change in this round. Their figures are those of the clean-clone run at 7300f9e and of the design
notes' runs, schematic:

| row | figure | corners |
|---|---|---|
| trip_rise | 1.632 to 1.663 / 1.669 to 1.717 / 1.581 to 1.597 V over 0/27/70 C | typ / slow_cold / fast_hot |
| trip_rise_mismatch | 1.622 to 1.672 V, sigma 9.8 mV, 50 samples | typ |
| hysteresis | 170 to 189 / 176 to 212 / 163 to 173 mV over 0/27/70 C | typ / slow_cold / fast_hot |
| iq | 132.0 nA at 27 C; 999 nA at 70 C, 2.52 uA at fast_hot's process and 70 C (sim sweep) | typ |
| test_trip | -3.9 to +2.9 / -13.5 to +1.9 / +0.8 to +3.6 mV over 0/27/70 C | typ / slow_cold / fast_hot |
| ref_startup, ref_settle | 33.1 / 131.9 / 9.1 us and 5.6 / 129.9 / 0 us | typ / slow_cold / fast_hot |
| test_buffer_pm | 88.3 to 89.1 deg at 1.35 and 3.0 V | all three |
| limiter_clamp | 2.750 / 2.926 / 2.644 V against 10 uA | typ / slow_cold / fast_hot |
| header_drop | 33.4 / 35.5 / 32.8 mV at 100 uA; 40.1 mV with slow transistors at 70 C (sim sweep) | typ / slow_cold / fast_hot |

"sim sweep" is `signoff sim signoff/smidgen-wake.toml BENCH --corner C --at temp=0,27,70` on the
schematic at a88e4cd, which takes each corner's process to every temperature of the span. The
datasheet gives the whole sweep of the iq bench. The same sweep of the trip bench shows PG chattering at
the falling trip (`signoff/pending`, brownout_chatter).

The board (`benches/board.spice`) is one L-section for every corner, 0.388 pF in series and 37.99 nH
in shunt, chosen by `python3 -m measure.lsection --corner ...` for the largest share of the available
power into Rp at the worst corner, from the pce figures of the chain with the tracking bias at the three
corners. The drawn rectifier takes 25,580 um2; the bank of ten 160 um bias sinks
makes it 10,679 um2 larger than the same drawing with 80 um sinks (`signoff run signoff/rectifier.toml`, which passes DRC, LVS, the leakage
row on the extracted netlist with its wells and its planted layout fault). The picture is
`doc/rectifier_layout.png`, drawn by `make layout-png`.

## Simulation time

The clean-clone `.ci/run` of 2026-12-24 at commit 24cecc4 (fresh clone beside the shared folder, empty
HOME, 8 cores) exited 0 after 6291 s of `make test`, and its children took 493 CPU minutes.
`signoff/rectifier.toml` gave SIGNOFF PASS, and `signoff/smidgen-wake.toml` ended OPEN, with spec at 21
of 32 items in 5634 s and faults at 2 of 3 in 632 s, every miss on the pending list. Its pce run at typ
reached its time-out, and its start-up run at slow_cold printed no figures. The plan's bound of 200 CPU
minutes is not met, and on a 2-core machine this CI would not finish within 120 minutes (ci_time in
`signoff/pending`). Each bench's share in that run, from `python3 doc/ci_table.py` on its folders:

| bench | runs | CPU time | counted by |
|---|---|---|---|
| smidgen-wake: startup | 3 | 180.4 min | cpu, wall |
| smidgen-wake: sens | 3 | 116.2 min | wall |
| smidgen-wake: model | 3 | 56.9 min | cpu, wall |
| smidgen-wake: pce | 3 | 53.9 min | wall |
| smidgen-wake: trip | 59 | 40.9 min | wall |
| smidgen-wake: reframp | 9 | 11.9 min | wall |
| smidgen-wake fault coupling_cap_tenth: model | 1 | 10.4 min | wall |
| smidgen-wake: rfload | 3 | 7.2 min | wall |
| smidgen-wake: testmode | 9 | 6.2 min | wall |
| smidgen-wake: header | 3 | 3.8 min | wall |
| smidgen-wake: supply_ready | 9 | 0.9 min | wall |
| smidgen-wake: refstart | 3 | 0.4 min | wall |
| smidgen-wake: clamp | 3 | 0.3 min | wall |
| smidgen-wake fault reference_startup_open: reflevel | 3 | 0.2 min | wall |
| smidgen-wake: reflevel | 3 | 0.2 min | wall |
| smidgen-wake: iq | 1 | 0.1 min | wall |
| smidgen-wake: readyramp | 3 | 0.0 min | wall |
| smidgen-wake: tbuf | 6 | 0.0 min | wall |
| smidgen-wake: leak | 1 | 0.0 min | cpu |
| rectifier: leak | 1 | 0.0 min | cpu |
| smidgen-wake fault blocker_well_on_anode: leak | 1 | 0.0 min | cpu |
| all | 130 | 490.0 min | |

"cpu" counts the CPU seconds that the bench printed for its own ngspice runs, and "wall" the time from the
first to the last file of the run's folder. The sens and model benches run two simulations at once, so
their CPU time is up to twice the wall figure, and on a machine running near 10 jobs on 8 cores the wall
figures also overstate CPU time.

## Commands

`make run` simulates the whole circuit at typ, charging from the 1.2 V preset to PG, then unloaded up to
its settled storage, and then the rectifier's settled PCE. `make test` runs the measurement tests, builds the rectifier's GDS, then runs `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`. `make soa` and `make gatedrive` run
the two benches that no row uses: device voltages, and the drive of main device 5 with the charge its
auxiliary moves, settled at -15 and -10 dBm with and without the auxiliaries. `make crossings` runs each block's shortest bench once at the crossing corners
of `crossings/crossings.toml` (slow and cold, fast and hot at 1.0 V and -25 dBm, passives against
transistors). It is never part of CI and takes about 35 minutes. `make model-sweep` fits the Verilog-A
model at typ and writes its PCE sweep from -25 to -10 dBm and the 100 nF charge-up into
`doc/model_sweep.md`; below -16 dBm that sweep is extrapolated (`signoff/pending`).

`signoff` is a tool that this project needs; it is installed on the design machines and judges the
benches and the layout. Only a run whose last line is SIGNOFF PASS is signed off.
