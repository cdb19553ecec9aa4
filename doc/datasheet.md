# smidgen-wake datasheet

smidgen-wake is the harvested-supply hard macro of a battery-free 915 MHz wake-up radio on IHP SG13G2. A
six-stage PMOS voltage-doubler chain turns the RF input into charge on the radio's storage capacitor
(VSTOR), which sits off the macro. A monitor supplied from VSTOR alone, which draws 132 nA at typ and
27 C and up to 2.5 uA at 70 C (Operation), raises power-good (PG) and closes a PMOS header from VSTOR to
the radio's supply (VLOAD) once VSTOR passes the rising trip, and opens it again below the falling trip
(brown-out). A shunt limiter keeps VSTOR below 3.0 V when the radio sleeps in a strong field. Production
test has no RF at probe, so with TEST high the macro shows buffered copies of its divided storage node
and its reference on two analog pads, and the tester finds the trip from a storage ramp.

```
            off-macro                         smidgen_wake
 50 ohm ~ --||--+--> RF --> rectifier ---------+------------------------------------> VSTOR --||-- storage C
  915 MHz  Cs   L (Q = 30)  (6 doubler stages,  |                                                (off-macro)
                |            hv output blocker) +--> divider (1/5) --VDIV--+
               VSS                              |                          +--> comparator --+--> PG
                                                +--> reference ----VREF---+   (hysteretic)   |
                                                |                                            +--> header --> VLOAD
                                                +--> limiter (shunt near 17/2 VREF)
                                                |
                                     TEST ------+--> test divider, 2 x test buffer, test mux --> ATB_DIV, ATB_REF
```

The monitor trips on the balance VDIV = VREF. VDIV is VSTOR/5, so the rising trip is 5 VREF (about
1.65 V at typ with VREF near 0.33 V). While PG is high the comparator reads a tap at 2/9 of VSTOR instead,
so the falling trip is 4.5 VREF and the hysteresis is VREF/2. No trim is provided.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RF | analog input | RF, 915 MHz | rectifier input. Needs the off-chip L-section of the bench (series C from the source, shunt L from RF to VSS, which is also the DC return of RF). The pad adds 50 fF and has no ESD diode. |
| VSTOR | analog power, output of the rectifier and supply of the monitor | 0 to 3.0 V | storage node. The storage capacitor is placed off the macro. In test mode the tester drives it. |
| VLOAD | power output | VSTOR | radio supply through the header, closed while PG is high. At 100 uA just above the falling trip the drop is 35.5 mV at most at typ, slow_cold and fast_hot, and larger with slow transistors at 70 C (40.1 mV). |
| PG | digital output | VSTOR | power-good, high above the rising trip and low below the falling trip. Held low below the monitor's working range. |
| TEST | digital input | VSTOR | high (tied to VSTOR) selects test mode. A weak pull-down and a keeper hold it low when it is left open. |
| ATB_DIV | analog output | VSTOR | in test mode, buffered VDIV. Open (transmission gate off) otherwise. |
| ATB_REF | analog output | VSTOR | in test mode, buffered VREF. Open otherwise. |
| VSS | ground | | common ground of the chain, the monitor and the board. |

## Absolute maximum ratings

The ratings below are the device limits that the design is held to. No stress or reliability run was
made.

| item | limit | reason |
|---|---|---|
| VSTOR, VLOAD, PG, TEST, ATB_DIV, ATB_REF to VSS | 3.3 V | every monitor device and the chain's output blocker is sg13_hv |
| any of those pins below VSS | -0.5 V | drain junctions start to conduct (the lower limit of the PG and VLOAD rows) |
| any two terminals of a chain device (sg13_lv_pmos) | 1.5 V | lv device rating |
| TEST | at most VSTOR | high means tied to VSTOR |
| RF input | -15 dBm available | no run was made above -15 dBm |

The `soa` bench takes every device's largest terminal-to-terminal voltage in four cases (chain at
-15 dBm with VOUT held at 3.0 V, chain at -15 dBm unloaded, chain with RF off and 3.0 V on VSTOR, monitor
at 3.0 V). It has no row, so the sign-off does not run it. At typ (datasheet run, extracted first drawing of the rectifier without its well junctions,
monitor on the schematic):

| case | largest voltage on an lv device | on an hv device |
|---|---|---|
| -15 dBm, VOUT held at 3.0 V | 0.636 V | 2.344 V |
| -15 dBm, no load | 0.642 V | 2.858 V |
| RF off, VSTOR at 3.0 V | 0.002 V | 2.989 V |
| monitor, VSTOR at 3.0 V | 0.480 V | 2.993 V |

The slow and fast corners were not run. A tester or board source that holds VSTOR above the limiter's
clamp (2.64 to 2.93 V over the corners) supplies the shunt. With VSTOR held at 2.993 V through 10 ohm the
monitor takes 0.676 mA, nearly all of it in the shunt (same run).

## Operating conditions

| item | range |
|---|---|
| input power, available from 50 ohm | -25 to -15 dBm at 915 MHz |
| board match | series 0.388 pF from the source, shunt 37.99 nH (Q = 30) at RF, one board for every corner, chosen for the worst corner on the rectifier with its tracking gate bias and its well junctions |
| VSTOR | 0 to 3.0 V |
| temperature | 0 to 70 C |
| storage capacitor | 10 pF in the start-up rows; a larger one takes longer to reach the trip |
| VLOAD load | 1 Mohm in the rows, 100 uA for the header drop |
| capacitance on VLOAD | below C_STOR x (V_rise - V_fall) / V_fall, which is 0.11 C_STOR with the trips below (fast_hot, 70 C), so 1.1 pF with the 10 pF of the start-up rows. When the header closes, this capacitance takes its share of the storage charge, and a larger one pulls VSTOR under the falling trip, so PG toggles until VLOAD has charged. The rule counts charge sharing alone, and the load's current while VLOAD charges takes more. |
| analog pads in test mode | 10 pF in parallel with 1 Gohm each (tester) |

The rows hold at three corners: typ (tt, 27 C), slow_cold (ss, 0 C, wcs passives) and fast_hot (ff,
70 C, bcs passives). The trip, hysteresis, test-trip, supply-ready and reference-ramp rows are also
taken at 0, 27 and 70 C at each process corner. The other monitor rows are taken at the three corners
only, and the iq row at typ only.

## Operation

At power-up VSTOR starts at 0 V. Until the reference's bias current flows, a supply-ready latch in
the comparator holds PG low and the header off, and the limiter's own ready circuit holds its shunt off,
so neither PG nor VLOAD rises while VSTOR climbs from 0 to 1.0 V (at most 18 mV on PG). The reference
starts from a 1.2 V step within 132 us at slow_cold. Once VSTOR passes 5 VREF, PG rises and the header
closes. When the radio draws VSTOR below 4.5 VREF, PG falls and the header opens, and VLOAD stays
below 0.1 V with 1 Mohm on it. PG chatters there before it settles low (see the limits under Results).

The monitor's supply current rises steeply with temperature and with fast transistors. The 132 nA of
the iq row is at typ and 27 C. With VSTOR held at 2.0 V, the iq bench gives (sim sweep, schematic):

| process and passives | 0 C | 27 C | 70 C |
|---|---|---|---|
| typ (tt) | 29.2 nA | 132.0 nA | 999 nA |
| slow_cold (ss, wcs) | 9.4 nA | 47.1 nA | 404 nA |
| fast_hot (ff, bcs) | 94.8 nA | 386 nA | 2.52 uA |

A harvest that delivers less than the monitor's own current near the rising trip never lifts VSTOR to
it, so a weak-field budget must take the figure at the hottest temperature of use, up to 19 times the
typ figure.

The start-up curve below is the whole circuit at typ on the first drawing of the chain, without the n-well
junctions that the kit's extraction leaves out and on the board of that drawing (0.419 pF, 37.03 nH):
extracted rectifier, monitor on the schematic, 10 pF of storage charged to 1.2 V with RF off, 1 Mohm on
VLOAD, then -15 dBm from time 0. PG asserted there 8.16 us after RF on (datasheet run, gear steps). It
has not been drawn again for the chain as it stands. With the wells counted, the tracking gate bias and
today's board, the startup bench gives PG 7.29 us after RF on at typ, 8.21 us at fast_hot and 17.66 us at
slow_cold, with PG at most 0.098 V and VLOAD at most 0.021 V before it and 0.45 to 0.49 mV below VSTOR 3
us after it (CI; slow_cold read from the run's table). Note that at the
PG edge VLOAD swung briefly to -0.26 V in the datasheet run, where nothing but 1 Mohm loads it. No row
judges that excursion. The radio's own decoupling on VLOAD was not simulated, and it must stay within
the capacitance on VLOAD given under operating conditions.

![Start-up at typ](startup_typ.png)

Drawn by `python3 doc/plots.py startup` from the whole-circuit `startup` run of `make datasheet-data`.

The rising and falling trips on the 0.1 V/ms storage ramp, at each corner and 0, 27 and 70 C, all
from the schematic (datasheet run):

![Trip against temperature](trip_temperature.png)

Drawn by `python3 doc/plots.py trip` from the `trip` runs of `make datasheet-data`.

| corner | rising trip at 0 / 27 / 70 C | falling trip | hysteresis |
|---|---|---|---|
| typ | 1.6626 / 1.6461 / 1.6316 V | 1.4733 / 1.4688 / 1.4617 V | 189.3 / 177.2 / 169.9 mV |
| slow_cold | 1.7165 / 1.6912 / 1.6685 V | 1.5050 / 1.5023 / 1.4926 V | 211.5 / 188.9 / 175.9 mV |
| fast_hot | 1.5970 / 1.5885 / 1.5809 V | 1.4235 / 1.4211 / 1.4184 V | 173.5 / 167.4 / 162.5 mV |

The rising trip over 50 mismatch samples at typ and 27 C, untrimmed, from the schematic (datasheet run),
lies between 1.6222 and 1.6719 V, with a mean of 1.646 V and a sigma of 9.8 mV. Every sample is inside
the 1.35 to 1.85 V window. The run draws the same fixed seeds as the sign-off, and its range and sigma
are those of the sim run in the results below.

![Rising trip over the mismatch run](trip_mismatch.png)

Drawn by `python3 doc/plots.py mismatch` from the 50-sample `trip` run of `make datasheet-data`.

### PCE and VOUT against input power

This curve comes from the Verilog-A rectifier model (`model/rectifier.va`). The model is fitted at -15
and -13 dBm only, and below -16 dBm its sweep reads far below the transistors (0.521 V against 1.053 V
at -19 dBm, typ), so the curve is not drawn yet. Its place in `doc/plots.py` is the `pce` plot, which reads `build/datasheet/pce_model.csv` (columns corner,
pav_dbm, pce_pct, vout_v) and writes `doc/pce_model.png`. Until then, the PCE figures at -15 dBm in the
results below are the only ones, and they come from the extracted rectifier.

## Results

Every row of the specification, of the macro's sign-off configuration and of the rectifier's own
configuration, with the worst figure over the corners and temperatures that the row names. The run
labels are:

- CI: the `signoff run` of the CI script on a clean clone at commit 4f2557a, 2026-12-24, the chain with
  the tracking gate bias on the board 0.388 pF and 37.99 nH (spec OPEN, 21 of 32 items passed; its
  fault runs were stopped before they ended). The monitor's rows did not change since the previous
  clean-clone runs and read the same there.
- With wells: the drawn rectifier's extraction plus the kit's n-well junction for each drawn well, which
  the extraction leaves out. Every figure of the drawn chain in this table counts them.
- sim: a `signoff sim` run of the bench at that corner, made the same day while designing.
- sim sweep: `signoff sim signoff/smidgen-wake.toml BENCH --corner C --at temp=0,27,70` at commit
  a88e4cd on 2026-12-24, for the header, iq and trip benches at each corner (schematic). It takes each
  corner's process and passives to every temperature of the span, beyond the corners that the rows
  name.
- datasheet: the runs of `make datasheet-data` behind the curves above.

Source says what was simulated. "Extracted" is the drawn rectifier's capacitance extraction, and a
whole-circuit row marked "extracted chain" has the extracted rectifier with the monitor on the
schematic. The monitor is not drawn yet, so every monitor row is from the schematic.

### Rows of the specification

| row | limit | worst figure | where | source | run | status |
|---|---|---|---|---|---|---|
| pce | at least 15 % | 14.08 %; 14.62 % at typ, 14.87 % at slow_cold | fast_hot | extracted, with wells | CI; sim for typ | open (1) |
| sensitivity | at most -18 dBm | not measured at typ (no settled run at -18 dBm) and slow_cold (0.25 V at -18 dBm); -19.2 dBm at fast_hot | slow_cold | extracted, with wells | CI | open (2) |
| leakage | at most 5 nA | 0.40 nA | fast_hot | extracted, with wells | CI | met |
| trip_rise | 1.35 to 1.85 V | 1.717 V | slow_cold, 0 C | schematic | sim; 1.7165 V datasheet | met |
| trip_rise_mismatch | 1.35 to 1.85 V, every sample | 1.622 to 1.672 V, sigma 9.8 mV | typ, 50 samples | schematic | sim | met |
| hysteresis | 100 to 300 mV | 163 mV | fast_hot, 70 C | schematic | sim; 162.5 mV datasheet | met |
| iq | at most 150 nA | 132.0 nA at 27 C; 999 nA at 70 C, and 404 nA and 2.52 uA at slow_cold and fast_hot with 70 C (outside the row's corner) | typ | schematic | CI; sim sweep for 70 C | met |
| test_trip | within 25 mV | -13.5 mV | slow_cold | schematic | sim | met |
| ref_startup | at most 200 us | 131.9 us | slow_cold | schematic | sim | met |
| ref_settle | at most 200 us | 129.9 us | slow_cold | schematic | sim | met |
| test_buffer_pm | at least 45 deg | 88.3 deg | all, at 1.35 and 3.0 V | schematic | sim | met |
| startup_time_typ | at most 10 us | 7.29 us | typ | extracted chain, with wells | CI | met |
| startup_time | at most 10 us | 17.66 us (from the run's table); 7.29 us at typ, 8.21 us at fast_hot | slow_cold | extracted chain, with wells | CI | open (3) |
| startup_pg_low | at most 0.2 V | 0.098 V; no figure from the bench at slow_cold | typ | extracted chain, with wells | CI | open (3) |
| model_fit | within 60 mV | +5.1 mV at typ, +1.1 mV at fast_hot; no figure at slow_cold | typ | model against extracted chain, with wells | CI | open (4) |
| model_pce | at least 15 % | 14.99 % | typ | model, fitted with wells | CI | open (7) |
| pce_stretch | at least 25 % | 14.62 % | typ | extracted, with wells | sim | stretch, not met |
| sensitivity_stretch | at most -20 dBm | not measured (no settled run at -18 dBm) | typ | extracted, with wells | CI | stretch, not met |

### Rows of the sign-off configurations

| row | limit | worst figure | where | source | run | status |
|---|---|---|---|---|---|---|
| load_before_pg | at most 0.1 V | 0.021 V; no figure from the bench at slow_cold | typ | extracted chain, with wells | CI | open (3) |
| load_after_pg | at most 50 mV | 0.45 mV; no figure from the bench at slow_cold | typ | extracted chain, with wells | CI | open (3) |
| supply_ready_pg | -0.5 to 0.1 V | 18 mV | all, 0 / 27 / 70 C | schematic | sim | met |
| supply_ready_vload | -0.5 to 0.1 V | 0.16 mV | all, 0 / 27 / 70 C | schematic | sim | met |
| ref_ramp | at most 5 mV | 3.1 mV | all, 0 / 27 / 70 C | schematic | sim | met |
| pg_ramp_lag | within 1.5 us | 1.34 us | all, 0 / 27 / 70 C | schematic | sim | met |
| unloaded_peak | at most 3.0 V | 2.569 V; 1.976 V at fast_hot; still rising at slow_cold | typ | extracted chain, with wells | CI | open (5) |
| unloaded_settled | at most 3.0 V | 2.569 V; 1.976 V at fast_hot; still rising at slow_cold | typ | extracted chain, with wells | CI | open (5) |
| limiter_clamp | 2.5 to 3.0 V | 2.926 V | slow_cold | schematic | sim | met |
| limiter_current | at most 5 nA | 3.17 nA | typ | schematic | sim | met |
| limiter_ready_ramp | at most 10 % | 5.06 % | fast_hot | schematic | sim | met |
| limiter_ready_gate | -0.1 to 0.3 V | 50 mV | all three | schematic | sim | met |
| header_drop | at most 50 mV | 35.5 mV at the row's corners; 40.1 mV with slow transistors and wcs passives at 70 C (outside them), where the run at ff and 0 C stopped (PG chatter, below) | slow_cold | schematic | sim; sim sweep for 70 C | met |
| header_off | -0.05 to 0.1 V | 0.12 mV | all three | schematic | sim | met |
| ref_level | 0.27 to 0.37 V | 0.341 V | slow_cold | schematic | sim | met |
| loaded_q | at most 8 | 15.6; 12.4 at typ, 11.2 at fast_hot | slow_cold | extracted, plus the kit's n-well junctions | CI | open (6) |
| rectifier: leakage | at most 5 nA | 0.40 nA | fast_hot | extracted, with wells | CI | met |
| rectifier: DRC, LVS, planted layout fault | zero errors, match, caught | passed | | drawn rectifier | datasheet | met |

Why the open rows are open:

1. Every figure of the drawn chain counts the n-well junctions that the kit's extraction leaves out. The
   RF pin carries about 410 fF with the pad, so at every corner the board's Q = 30 inductor takes 46 to
   58 % of the available power. At fast_hot the gate offset of the tracking bias (-0.16 V) is still more
   than that corner's thresholds want, main device 5 passes back 1.12 of 3.52 fC a cycle, and the
   chain's own efficiency is 27.2 %. No board lifts the worst corner above 14.2 %. The wirings, boards
   and layouts tried are in the design notes (Rectifier, Chain search).
2. The sensitivity is -19.2 dBm at fast_hot (CI). At slow_cold the chain gives 1.115 V at -16 dBm and
   0.25 V at -18 dBm, where the board chosen at -15 dBm no longer matches it. At typ the run at -18 dBm
   gave 1.04 V but did not settle within its runs.
3. At slow_cold PG asserts 17.66 us after RF on, because VSTOR holds at 1.20 V for 4 us while the empty
   chain fills. The start-up bench then runs on unloaded and stops without figures at that corner,
   because VSTOR is still rising when its 30 us of RF end. The figures read from that run's table are in
   the rows above.
4. The Verilog-A model is fitted from forced runs of 2 us at fixed output voltages. At slow_cold one of
   them swings the well of n1 past the range where the kit's junction model is continuous, and the
   bench stops.
5. At slow_cold the unloaded storage is still rising (2.37 V) at the end of the start-up run. The
   limiter alone holds 10 uA at 2.64 to 2.93 V (`clamp` bench).
6. The loaded Q is 12.4 to 15.6 against a budget of 8. The rest of the RF load is the pad (50 fF), about
   133 fF of wiring, about 100 fF of odd wells and about 130 fF of devices.
7. The model's PCE follows the chain's, which misses 15 % at typ. The planted coupling-cap fault, which
   the row was to catch, can catch nothing until the row is met.

Other limits that an integrator should know, each from the open-items list of the sign-off:

- The auxiliary devices of the chain move no measurable charge at -15 or -10 dBm (`make gatedrive`), so
  the adaptive part of the threshold compensation is the tracking gate bias alone.
- With 10 uA into 16 pF from 2.0 V, VSTOR overshoots to 3.212 V at slow_cold, and to 3.311 V with ss
  transistors at 0 C and bcs passives (a crossing corner outside the sign-off), before the limiter acts
  (`clamp` bench, schematic). The second is above the 3.3 V rating. The settled clamp is within its row.
- At -25 dBm into 1 Mohm the extracted chain gives 26 mV at slow_cold, so it harvests nothing at the
  bottom of the input span with slow, cold transistors.
- PG chatters at the falling trip. On the 0.1 V/ms ramp down of the `trip` bench it falls 2 to 27 times
  within 50 to 70 us, the first fall 5 to 7 mV above the last, at every corner and temperature but
  slow_cold at 0 C (sim sweep of the trip bench, schematic). The header follows PG (header bench at ff
  and 0 C, where VLOAD fell to 14 mV and rose again), so the radio sees that many short brown-outs.
  The falling trips and hysteresis in this datasheet are those of the last fall.

## Test mode

With TEST high, a second divider eight times stronger than the main one holds VDIV, two unity-gain
buffers that are off in normal mode drive VDIV and VREF, and transmission gates put them on ATB_DIV and
ATB_REF. The rising trip is where VDIV rises through VREF, so the tester finds it without RF:

1. Tie TEST to VSTOR with VSTOR at 0 V.
2. Drive VSTOR from 0 to 3.0 V at 1 V/ms. Each analog pad may carry the tester's 10 pF and 1 Gohm.
3. The test trip is VSTOR at the last rise of ATB_DIV through ATB_REF before the top of the ramp.

The test trip minus the normal-mode trip (PG on the 0.1 V/ms ramp, TEST low) of the same corner and
temperature, from the `testmode` bench on the schematic (sim):

| corner | 0 / 27 / 70 C, range | limit |
|---|---|---|
| typ | -3.9 to +2.9 mV | within 25 mV |
| slow_cold | -13.5 to +1.9 mV | |
| fast_hot | +0.8 to +3.6 mV | |

These figures have no mismatch. In test mode the tap takes 8/9 of its conductance from the test divider,
so with one die's mismatch at typ the difference has a sigma of 11.5 mV, and 1 of 30 samples lay beyond
25 mV (design review, case H1, from the review's own mismatch decks). No row runs the test trip under
mismatch yet, so a trip found in test mode may lie more than 25 mV from the die's normal-mode trip.

Sequencing rules (design review, cases H2 and H3):

- TEST must be tied to VSTOR before VSTOR rises. Raising TEST with VSTOR already up kicks VDIV by 45 to
  64 mV, and at slow_cold 0 C with VSTOR 40 mV below the trip, PG asserts falsely and stays high through
  the hysteresis.
- After test mode, VSTOR must return to 0 V, or 4 ms must pass after TEST falls before the trip is
  relied on. Releasing TEST with VSTOR up dips VDIV by about 30 mV, which takes 2 to 4 ms to recover at
  slow_cold.

Test-mode current (design review, case H4, and the design notes' operating points, schematic): the
two dividers and buffers raise the supply current about ninefold, to 18.5 uA at 3.0 V at typ 27 C and
98 uA at 3.0 V at fast_hot 70 C (0.78 uA at 1.67 V there). The tester supplies it. Near the top of the
ramp the limiter's shunt adds its own current (0.676 mA at 2.993 V at typ), so the tester's source must
hold VSTOR against it.

## Area

| block | area | source |
|---|---|---|
| rectifier, drawn | 14,901 um2 (0.015 mm2) | `signoff run signoff/rectifier.toml`, CI (SIGNOFF PASS: DRC, LVS, leakage, layout fault) |
| monitor, devices only | 22,019 um2 (0.022 mm2) | estimate, `doc/monitor_area.py` |
| monitor, with the rectifier's overhead | 51,106 um2 (0.051 mm2) | estimate, `doc/monitor_area.py` |

The monitor is not drawn, so its area is an estimate. `doc/monitor_area.py` sums the gate area (W x L)
of every MOS, the plate area of every MIM and the body of the rhigh resistor over the monitor's
schematic, repeated instances included. Its 175 devices hold 3,443 um2 of gate, 18,316 um2 of MIM and
260 um2 of rhigh. The drawn rectifier takes 2.32 times the same sum over its own devices, the rest being
trunks, tracks, wells and spacing, and the second line scales the monitor's sum by that ratio. The true
figure depends on how the monitor is placed. Most of its area is MIM, which lies between the upper
metals, so MIM placed over devices would bring it down.

![Rectifier layout](rectifier_layout.png)

`make layout-png` draws the picture from the built GDS.

## Comparison with the published adaptive rectifier

The rectifier follows the adaptive solid-wired scheme of Z. Hameed and K. Moez, "A 3.2 V -15 dBm
Adaptive Threshold-Voltage Compensated RF Energy Harvester in 130 nm CMOS", IEEE Transactions on Circuits
and Systems I, 2015. Their figures below are from that paper's measured results (Section IV, Experimental
Results). Ours are simulated at typ on the extracted rectifier, through the bench board with an inductor
Q of 30.

| figure | published chip, measured | smidgen-wake, simulated (typ) |
|---|---|---|
| chain | 12 stages | 6 doubler stages, 12 main devices |
| PCE at -15 dBm into 1 Mohm | 32 % | 12.88 % (8.87 % at slow_cold), with the well junctions |
| VOUT at -15 dBm into 1 Mohm | 3.2 V | 2.018 V |
| input power for 1.0 V across 1 Mohm | -20.5 dBm | above -19 dBm (0.59 V at -19 dBm), with the well junctions |
| PCE above 20 % | 15 to 78 uW of input | no sweep yet (it comes from the model) |
| rectifier area | 0.25 mm2 active die area | 0.015 mm2 drawn |

Note that the published figures are bench measurements of a chip, while ours are simulations that
include the loss of our own board. The area figures are not like for like either: theirs is the active
die area of the adaptive chip, ours the drawn chain without pads. Our chain does not yet switch its
auxiliaries at -15 dBm, so its compensation is static, which is not what the scheme intends.
