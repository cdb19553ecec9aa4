# Design notes

## The design as it stands

```
 50 ohm ~ --[0.388 pF]--+-- RF --+-- 1 pF --n1   n3 ... n11 (odd nodes ride on RF)
                        |        |
                     37.99 nH   50 fF pad    VSS -M1-> n1 -M2-> n2 -M3-> ... n11 -M12 (hv)-> VOUT = VSTOR
                     (Q = 30)                          |            even nodes hold 0.49 pF to VSS
                                  gK: 38 fF to nK, diode nK->gK, cascode (gate n6) and sink (gate n2) to VSS
```

The rectifier is a six-stage single-ended PMOS doubler chain. Main devices M1 to M11 are lv 20/0.13 um
in two fingers, M12 is the hv leakage blocker (100/0.45 um). Each inner main device MK drives its gate
from a net gK of its own, which a 38 fF MIM keeps riding on its cathode nK. A tracking bias holds gK
below nK: an lv 0.15/0.13 diode from nK to gK carries the current of an lv NMOS sink 0.15/160 to VSS,
whose gate on n2 sits just above the NMOS threshold, behind an hv NMOS cascode with its gate on n6 (on
n3 at position 3). The diode's drop follows the main device's threshold, so the offset gK - nK is
about -0.24 to -0.35 V at slow_cold, -0.25 to -0.28 V at typ and -0.16 V at fast_hot, and the sink holds
the net by nanosiemens, so the level no longer drifts with the solver's step (Rectifier, "Tracking gate
bias"). An auxiliary PMOS from gK to n(K-2) sits beside each main device, as in the published scheme.
It moves no measurable charge at -15 or -10 dBm (`gatedrive` bench), so the adaptive part of the
compensation is the tracking bias. Every PMOS of position K has its well on nK. The drawing keeps
capacitance off RF: compact columns at a 30 um pitch, anodes on the inner diffusion strips and one
merged coupling plate (Rectifier layout). The monitor (reference, divider, comparator, limiter, test
path and load switch) is unchanged from the sections below.

Figures of the drawn chain at -15 dBm into 1 Mohm on the board above, extracted layout plus the kit's
junction for each drawn well (pce bench; slow_cold and fast_hot from the clean-clone CI run at 4f2557a,
typ from `signoff sim ... pce --corner typ` at 2b4e633, whose later runs outlast the restart's dip):

| corner | PCE | VOUT | share into RF | chain efficiency | inductor | loaded Q | device 5 forward, reverse | runs |
|---|---|---|---|---|---|---|---|---|
| typ | 14.62 % | 2.150 V | 49.6 % | 29.5 % | 48.9 % | 15.3 | 3.28, 0.89 fC | 2 |
| slow_cold | 14.87 % | 2.169 V | 41.4 % | 36.0 % | 57.9 % | 22.0 | 2.56, 0.19 fC | 2 |
| fast_hot | 14.08 % | 2.110 V | 51.9 % | 27.2 % | 45.9 % | 13.7 | 3.52, 1.12 fC | 1 |

The chain misses the 15 % row by 0.1 to 0.9 points. The board cannot close the gap: `measure.lsection`
puts the best board for these three corners at 14.17 % for the worst one. At every corner the
inductor takes about half of the available power, and at fast_hot main device 5 still passes back a
third of what it passes forward, because the offset there (-0.16 V) is still more than that corner's
thresholds want. The sections below keep every design failure met so far, with its cause and fix, in
the order they were met. Their figures are from the schematic at the typical corner unless a corner or
the extracted layout is named.

## Monitor

**Test-mode trip 466 mV low at 27 C.** The first divider carried 0.33 nA at 2.0 V. When the test
buffers turn on, their input pairs inject charge into VDIV, and a divider of that strength needs
milliseconds to restore the tap, so ATB_DIV crossed ATB_REF at 1.16 V. The diodes were made
24/0.5 (W/L of 48, 16 nA at 2.0 V at typ 27 C), which gives 0.04 mV at 27 C and 8.4 mV at 70 C
(`testmode` bench). At 0 C it was still -33 mV, which the test divider fixed (Test path, "Test trip
early when cold").

**Divider ratio 1/4.67 instead of 1/5.** With pA in the diodes, the comparator's gate leakage was
comparable to the divider current. Wider and shorter diodes fixed it, and the later change above
moved the current further away from the leakage.

**PG glitch near 0.7 V.** At low supply the second-stage output floated mid-rail and the first
buffer read it as high. That buffer was skewed so that a floating node reads as PG low.

**PG glitch after the 0 to 1.2 V step.** Node B of the first stage charged faster than the large
mirror diode node A. Equal current sinks on A and B fixed it without extra supply current.

**Comparator lag of 28 mV on the ramp.** The first stage was slow and the second stage was
mismatched to its load. More tail current and a second-stage device matched in current density
brought the trip to within 1 mV of the VDIV = VREF balance at 27 C.

**Hysteresis of 347 mV, or a comparator above its 60 nA.** Current injection and current sinking
either cost too much or moved with the corner. One extra INN-side input unit, switched in while
PG is high, gives 162 mV at 27 C (`trip` bench).

**PG 2.8 us late on a fast storage ramp.** VREF rose by 35 mV through coupling, and node A was slow.
Caps from the mirror gates to VDD, 0.5 pF on VREF and a wider tail brought it to 1.15 us.

**Reference slow at slow_cold.** Start-up took about 500 us because a sub-nA loop current charged
about 0.8 pF. Feeding the self-cascode eight units of the loop current brought it to 131 us.

**Solver stops at PG edges.** The trip, iq and refstart decks stopped with 'timestep too small' at
the PG edges and at the 1.2 to 3.0 V step. We give every deck `gmin=1e-15 abstol=1e-14` and 10 pF
of storage on VSTOR, and the trip deck a 0.5 us step ceiling.

**Solver stops at the PG edge, found.** After the divider was made stronger, 4 of 9 trip runs,
23 of 50 mismatch samples and 2 testmode runs stopped with 'timestep too small' (6e-19 s, reported
at vstor) in the whole sign-off run. At typ 0 C the last accepted step was 0.5 us long and ended
while node C of the second stage was falling through the first buffer's threshold, and no later
step converged at any size. The comparator's logic nodes hold 2 to 40 fF, so a whole swing is 3 to
60 fC, and ngspice's default charge tolerance (chgtol, 10 fC) let the truncation-error control step
straight over the start of the regenerative edge. VSTOR is only where the error showed, because the
edge draws its current from it. The monitor decks now set `chgtol=1e-17`, and every trip, testmode,
supply_ready and reframp run at the three corners and 0, 27 and 70 C finishes, at the same run time
(28 s for the first 17 ms of the trip ramp at fast_hot 27 C). We first put 40 fF MIMs on D and E to
slow the edge. They stay in the circuit, but alone they still left 3 of 9 trip runs stopping
(`trip` bench, schematic). The `startup` deck still needs the same option.

**False PG below the working range.** At fast_hot 70 C, PG followed VSTOR from 0.30 V and fell at
0.43 V, so the trip read 0.40 V (`trip` bench, schematic). The reference carried no current there,
the driver's enable Q had been pulled low through the tail node, and the output buffers followed
leakage. Q is now a supply-ready latch. Its pull-up is the off-current of a wide PMOS, which needs
no bias. Its pull-down is a VBN mirror in series with a release switch on E, so it releases only
once the bias flows and the comparator reads PG low, and QB then holds it released through the
trip. While Q is high, an NMOS clamps PG to VSS and the driver's header is off. Two simpler
versions failed on the `supply_ready` bench (schematic):

| release condition | failure |
|---|---|
| VBN mirror in series with the tail node | Q stays high at slow_cold 1.2 V because the tail sits near the NMOS threshold, and PG asserts 139 us after the 0.15 V/us ramp crosses the trip (`reframp` bench) |
| VBN mirror alone | PG rises to VSTOR near 1.0 V at slow_cold 0 and 70 C, because just after the reference starts the second stage carries picoamps and C sits mid-rail |

The first buffer is also skewed harder (8/0.5 NMOS against 0.3/20 PMOS), so a mid-rail C reads as
PG low at slow_cold. With the latch, PG stays at or below 18 mV and VLOAD at or below 0.2 mV while
VSTOR rises from 0 to 1.0 V at every corner and at 0, 27 and 70 C.

**Hysteresis grew with temperature and corner.** The extra INN-side unit gives n UT ln 2 at the
input only while the pair is in weak inversion. At fast_hot 70 C the loop current is about 64 nA a
unit against 2.4 nA at typ 27 C (read from the comparator's sinks), so the pair ran in moderate
inversion, the split needed 62 mV at the input, and the hysteresis read 313 mV (`trip` bench,
schematic). While PG is high, the A side now takes its input from HDIV instead of VDIV. HDIV is
the tap at 2/9 of a second diode string inside the comparator, with a MIM across each diode so
that it follows the start-up ramp. PG then falls at VSTOR = 4.5 VREF against a rise at 5 VREF, so
the hysteresis is VREF/2 and no thermal voltage enters it. It reads 165 to 210 mV over the three
corners and 0, 27 and 70 C, the most at slow_cold 0 C where the comparator is slowest.

**Reference cascode that stopped the start.** To keep PB riding up with VDD on the start-up ramp,
we put a cascode on N1's drain with its gate on VBN. With no current flowing, the cascode is off as
well, which removed N1's leakage from PB, and at typ 70 C the reference never started on the
0.1 V/ms trip ramp (PG never asserted). The cascode was taken out. A wider start-up pull-down was
tried for the same ramp and lengthened the start-up at slow_cold from 100 us to 175 us
(`refstart` bench), so it was taken out too.

**VREF lifted by the start-up ramp.** From the settled 1.2 V preset, a 0.15 V/us ramp to 2.0 V
moves VREF 10 to 33 mV away from its settled value (worst at fast_hot 70 C), and PG asserts 0.8 to
12.6 us after the ramp crosses the static trip (worst at slow_cold 0 C, `reframp` bench, schematic).
We found three causes at typ 0 C:

- PB must ride up with VDD, and P1 charges PB's capacitance to ground (mostly N1's 40 um drain) at
  0.15 V/us. That is several times the loop current, so all mirrors carry more. A cascode on N1's
  drain kept VDD - PB within 3 mV of its settled value, at the cost of the start-up (above).
- The start-up cap XCS couples SU up to about 0.6 V during the ramp, which turns XMS on again.
- The comparator's M2 and the VREF test buffer have their gates on VREF, and their source and
  well nodes follow VDIV up the ramp. We estimate 2 nA into VREF, against 19 nA in MB.

With the cascode in, the reference alone with no loads moved 0.6 mV on the same ramp. This row is
open. It needs a start-up that works without leakage through N1, so that the cascode can come back,
and more current in the self-cascode or less gate area on VREF.

**Start-up that needs no leakage through N1.** We first took the start-up cap XCS out to stop the
coupling into SU, and the reference then never started on the 0 to 1.2 V step at typ 0 C (VREF
stayed at 46 mV, `reframp` deck in a scratch copy, schematic). The kick on SU is what starts the
loop on a fast step, so it stays at 40 % of its old area (30 fF). A strong pull-down on VBN
(10/0.5) now holds SU low on the ramp, and a 30/0.5 hv PMOS with its gate on VDD pulls SU up by its
off-current. That pull-up matters only when hot, where the pull-down leaks picoamps and the small
cap alone gives 3 pA on the 0.1 V/ms trip ramp. With it, the cascode is back on N1's drain. On
that ramp from 0 V the reference now starts (VREF through 0.25 V) at VSTOR = 0.39 V at fast_hot
70 C, 0.44 V at typ 70 C, 0.48 V at slow_cold 70 C, 0.52 V at fast_hot 0 C, 0.58 V at typ 0 C and
0.63 V at slow_cold 0 C (scratch ramp deck to 1.5 V, schematic).

The planted open start-up device now leaves the reference dead below 25 mV, which the settling
rows read as settled (40.9 us and 54.2 us at typ, `refstart` bench on a patched copy, schematic).
A dead level cannot be told from a settled one by time alone, so the new `reflevel` bench takes
VREF at the preset, and the fault is aimed at its row. With the fault, `reflevel` reads 4.9 mV at typ,
4.5 mV at slow_cold and 5.4 mV at fast_hot against a lower limit of 0.27 V.

**Loads on VREF outweigh the self-cascode current.** With the cascode and the strong pull-down,
VREF still rose 11 mV on the ramp at typ 0 C. Ammeters in series with the VREF inputs read 1.0 to
1.5 nA from the comparator, 0.5 nA from the VREF test buffer and 0.15 nA from the limiter while
VSTOR ramps, against 2.1 nA in MB (`reframp` deck in a scratch copy, schematic). The unit current
is only 0.32 nA at typ 0 C, 0.12 nA at slow_cold 0 C, 1.5 nA at typ 27 C and 47 nA at fast_hot
70 C. P2 now feeds 32 units into the self-cascode instead of 8. The inputs were left as they are.

**Cascode that starved N1.** The first cascode for the new start-up was a 4/1 hv NMOS on VBN. NS
sat at 34 mV at typ 0 C, so N1 ran in triode and VREF rose from 325 mV to 357 mV. A 20/10 device
keeps N1 saturated.

**VREF trimmed with MT.** Scaling MB and MT by four along with P2 kept the current density but
still moved VREF from 325 mV to 361 mV at typ 27 C. Widening MB to 76 um brought it back to 324 mV
but tilted VREF from 329 mV at 0 C to 315 mV at 70 C. With MB at 32 um and MT at 10 um, VREF reads
331, 329 and 327 mV at typ 0, 27 and 70 C (`reframp` bench, settled at 2.0 V, schematic).

**Comparator kick at fast_hot.** With 3 pF on VREF, the row read 3.0 to 4.5 mV everywhere except
fast_hot 70 C, where it read 6.7 mV (`reframp` bench, schematic). There the comparator's VREF input
drives up to 200 nA into VREF for about 0.12 us as its input pair switches, about 24 fC, and VREF
climbs in the 0.4 us before PG rises. VREF now carries about 9 pF in five 34 x 34 um plates, and
four would do for this comparator (4.1 mV at fast_hot 70 C). The fifth plate is for a faster tail
(below), whose larger kick reads 5.3 mV at fast_hot 0 C with four. The start-up at slow_cold barely
moved (120 us with 3 pF, 132 us with 9 pF, `refstart` bench), because the loop current there, not
the VREF cap, sets the time.

**False PG at fast_hot 70 C.** With the cascode gate on VBN, PG followed VSTOR at 0.44 V on the
0.1 V/ms trip ramp at fast_hot 70 C, so `trip` read a rising trip of 0.435 V (schematic). The
reference closed its loop only near 0.38 V, and VBN trailed VREF (0.15 V at VSTOR = 0.42 V, where
the old reference had 0.29 V). The supply-ready latch let go at 0.42 V, and 20 mV later the starved
second stage left C at 50 mV, which the buffers read as PG high. The cascode gate is now on G, which
rises first, and XMS is 1/1 instead of 0.3/4 so that it pulls PB down while SU is lifted by
off-current alone. PG then stays at or below 13 mV up to 1.0 V at fast_hot 70 C (scratch ramp deck),
and `supply_ready` passes at every corner and temperature (at most 18 mV on PG, schematic).

Results with this reference, from the schematic:

| bench | corner | 0 C | 27 C | 70 C | limit |
|---|---|---|---|---|---|
| `reframp` dvref_mv | typ | 1.60 | 2.06 | 2.31 | 5 |
| | slow_cold | 2.17 | 1.58 | 2.84 | |
| | fast_hot | 2.00 | 3.06 | 3.52 | |
| `reframp` pg_lag_us | typ | 2.93 | 2.01 | 1.17 | 1.5 |
| | slow_cold | 4.88 | 2.62 | 1.56 | |
| | fast_hot | 2.18 | 1.44 | 0.86 | |
| `trip` vrise_v | typ | 1.660 | 1.644 | 1.628 | 1.35 to 1.85 |
| | slow_cold | 1.713 | 1.689 | 1.665 | |
| | fast_hot | 1.595 | 1.586 | 1.577 | |
| `trip` hyst_mv | typ | 183.1 | 174.0 | 166.4 | 100 to 300 |
| | slow_cold | 209.9 | 181.3 | 173.6 | |
| | fast_hot | 169.5 | 165.7 | 157.3 | |
| `testmode` dtrip_mv | typ | -18.2 | 3.5 | 6.8 | 25 |
| | slow_cold | -269.6 | -8.3 | 5.3 | |
| | fast_hot | 3.0 | 5.7 | 8.1 | |

| bench | typ | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| `refstart` t_start_us | 33.2 | 132.0 | 9.5 | 200 |
| `refstart` t_settle_us | 10.7 | 128.3 | 1.5 | 200 |
| `reflevel` vref_preset_v | 0.329 | 0.341 | 0.317 | 0.27 to 0.37 |
| `iq` iq_na | 132.3 | | | 150 |

The `trip`, `iq` and `reflevel` figures were taken with four VREF plates. The copy with five plates
and the faster tail described below read the same. The extra units raise `iq` at typ from 85.8 nA to 132.3 nA. The test trip at typ 0 C moved
from -32.7 mV to -18.2 mV, while slow_cold 0 C is as it was.

The new sizes spread VREF wider over the corners. At the preset it reads 341 mV at slow_cold 0 C
and 317 mV at fast_hot 70 C, where the old reference read 332 mV at both (`reflevel` bench and the
old `reframp` runs, schematic). The limiter follows VREF, so `clamp` now holds VSTOR at 2.749 V at
typ, 2.928 V at slow_cold and 2.643 V at fast_hot, against 2.827 V and 2.793 V at slow_cold and
fast_hot before (schematic). Its peak at slow_cold fell from 3.364 V to 3.214 V. Four other MB and MT
pairs, with VREF between 327 and 345 mV at typ, gave 13 to 28 mV between slow_cold 0 C and
fast_hot 70 C (scratch level deck), the smallest spread with VREF 12 mV above the present one. The mismatch run of the trip was not repeated.

**PG still late on the ramp.** With VREF held, PG now lags because of the comparator itself. At
slow_cold 0 C VDIV crosses VREF at 402.9 us, and B then takes 5 us to climb from 30 mV to the
0.6 V that the second stage needs, because the tail carries 20 units of 0.12 nA (scratch `reframp`
deck, schematic). The lag follows the unit current, from 4.9 us at slow_cold 0 C to 0.86 us at
fast_hot 70 C. Raising VBN would speed up every comparator mirror, and raise the comparator's
share of `iq` with it, while only 18 nA of that row is left. This row is open.

A tail that grows with the ramp costs no quiescent current. The comparator's 0.15 pF MIM from VDD to
PBC holds the tail steady on supply ramps. Moved to the other side, as a 6 x 6 um MIM (about
54 fF) from PBC to VSS, it makes PBC lag VDD, so XPD draws about 8 nA more at 0.15 V/us and the
tail copies twenty times that. On a patched copy of the tree with this change and the five-plate
reference, `reframp` reads 0.82 to 1.40 us of lag and 2.9 to 4.6 mV of VREF excursion at the three
corners and three temperatures, and `trip`, `supply_ready`, `refstart`, `reflevel` and `iq` pass
as above (schematic). The test trip at slow_cold 0 C becomes -393 mV instead of -270 mV, though,
and -17.1 mV at typ 0 C, because the comparator adds gate charge to VDIV faster on the test ramp.

**Tail that grows with the ramp, taken.** With the test divider holding VDIV in test mode (Test path,
below), the MIM from PBC to VSS no longer costs the test trip, so the comparator now has it. The B
clamp that the header needed (Limiter and load switch) slows B's rise near 0.6 V, and with it the 6 x 6
um MIM left 1.57 us of lag at typ 0 C and 1.61 us at fast_hot 0 C. An 8 x 8 um MIM (about 96 fF) gives
0.85 to 1.34 us of lag and 1.7 to 3.1 mV of VREF excursion over the three corners at 0, 27 and 70 C
(`reframp`, schematic, `signoff sim` of each corner).

### PG chatter at the falling trip

The header bench, swept over 0, 27 and 70 C at each corner (`signoff sim ... --at temp=0,27,70` at
a88e4cd, schematic), stopped with 'timestep too small' at vstor at ff and 0 C. The node voltages of that
run showed PG falling, rising again 0.6 us later and falling again. The trip bench swept the same way
shows the same chatter at 8 of the 9 points: PG falls 2 to 27 times within 50 to 70 us of the 0.1 V/ms
ramp, the first fall 5 to 7 mV above the last. Only slow_cold at 0 C falls once. The trip measure reads
the last fall, so the hysteresis row did not see it, and it now also prints the count (`pg_falls`).

The cause is the hysteresis hand-over. As PG falls, C rises only to about 0.46 V, so D stops near
0.69 V. XS1, which should now take node A's current from M1, has its source A1 near 0.88 V and stays
off, while XS1H is already off because E is high. Node A loses its current, B rises, C falls and PG
asserts again.

Attempt 1 moved XS1's gate from D to OUT, which swings rail to rail (same sweep, schematic). The ff 0 C
header run then finished, with drops of 28.9 to 39.8 mV over the nine points, and the trip fell once at
six points. Typ and fast_hot at 70 C still fell 2 and 3 times, and the trip run at fast_hot 27 C stopped
with 'timestep too small' at vstor, at the start of the falling edge, which the solver entered after a
2.5 us step. That attempt was taken back, and the failure is open in `signoff/pending`
(brownout_chatter). The next attempt needs a hand-over that closes one switch before the other opens at
every corner, and a step limit or edge capacitance so that the solver does not enter the edge on a long
step.

## Test path

**10 pF hidden behind the transmission gate.** At 1.35 V and IN near 0.7 V the gate's on-resistance
isolates the tester's 10 pF, and the buffer's unity-gain frequency jumped to 29 MHz with 62 degrees
of margin. A 1 pF MIM on the buffer output keeps the dominant pole on chip, and the gates were
widened.

**Buffer bias too low at slow_cold.** The first cut gave 0.42 uA per branch at 1.35 V. A shorter
bias resistor (0.8 Mohm) gives 0.52 uA.

**TEST pull-down drew 2 uA at 3.0 V.** A single 0.3/40 device was replaced by four 0.3/50 devices
in series and a keeper that is off once TEST is high, for 0.40 uA.

**Test trip early when cold.** The test trip read -33 mV at typ 0 C and -270 mV at slow_cold 0 C
(`testmode` bench, schematic). We probed a copy of the testmode deck (test half only, schematic) with
ammeters in the divider and on each of its loads. The tap itself was high, not the buffer: at
slow_cold 0 C and VSTOR = 1.4 V, VDIV sat 53 mV above VSTOR/5, while ATB_DIV was within 0.7 mV of
VDIV and ATB_REF within 1 mV of VREF.

The error is gate charge. With TEST tied to VSTOR, the DIV buffer's bias switches on near
VSTOR = 0.55 V, and its tail, which is also the input pair's well, jumps from 0.05 V to VSTOR and
then rides about 0.68 V above VDIV. The 40/2 input device then holds about 93 fC, and all of it comes
out of VDIV (53 fC by VSTOR = 0.6 V, 93 fC by 1.4 V). The comparator adds its own as its tail
starts: 2 fC by 1.4 V at slow_cold 0 C, and 38 fC at 1.1 to 1.2 V at typ 0 C. Against the tap's
1.2 pF that is 60 to 80 mV, and only the diodes can take it away. At slow_cold 0 C and 1.4 V they
carried 25 pA (XD2) and 123 pA (XD1) and had removed 24 fC. In normal mode the buffer stays off and
the ramp is ten times slower, so the same divider keeps up.

The fix is `test_divider`, a second string of five equal diodes, each eight times as wide as a main
diode, with an NMOS enable at its bottom and an NMOS switch from its tap to VDIV, both gated by TEST.
While TEST is high it carries 8/9 of the tap's conductance and pulls the charge out within the ramp
(35 to 123 pA through its tap switch between 0.8 and 1.4 V at slow_cold 0 C), and at slow_cold 0 C the
tap is 1.2 mV high at the crossing. With TEST low it draws nothing and its tap is open, so the normal-mode trip and
iq are those of the first cut. In test mode the two strings draw 0.78 uA at 1.67 V and 98 uA at 3.0 V
at fast_hot 70 C (18.5 uA at 3.0 V at typ 27 C, operating points), which the tester supplies. The
buffer's mirror was also made 8/8 (from 4/4). The figures below
are from the schematic, at each corner's own temperatures.

| bench, figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| `testmode`, test trip minus normal trip at 0 / 27 / 70 C | -0.5 / 3.7 / 10.3 mV | -10.1 / 0.4 / 5.5 mV | 3.2 / 5.9 / 11.4 mV |
| `trip`, rising trip at 0 / 27 / 70 C | 1.6312 / 1.6224 / 1.6476 V | 1.6772 / 1.6570 / 1.6556 V | not run |
| `trip`, hysteresis at 0 / 27 / 70 C | 181.8 / 172.9 / 169.3 mV | 211.2 / 179.5 / 172.6 mV | not run |
| `iq`, monitor at 2.0 V | 85.8 nA | 5.5 nA | 2406.6 nA |
| `tbuf`, phase margin at 1.35 / 3.0 V | 89.0 / 88.3 deg | 89.1 / 88.4 deg | 88.9 / 88.3 deg |
| `supply_ready`, highest PG over 0 / 27 / 70 C | 14.0 to 16.5 mV | 14.1 to 17.9 mV | 12.7 to 13.3 mV |

The rising trips and iq match the first cut to within 0.1 mV and 0.1 nA. What is left at slow_cold
0 C is mostly the normal-mode comparator, which trips 5 mV above 5 VREF on the 0.1 V/ms ramp, and the
1.2 mV of tap error, which is 6 mV in VSTOR. At fast_hot 70 C the tap crosses VREF at 1.6628 V and PG
rises at 1.6629 V. The edge's kick pulls VDIV back below VREF, so the last crossing on the pads comes
at 1.6654 V (probed deck).

Note that in test mode the tap's DC ratio is mostly the test divider's, so the test trip no longer
sees the main divider's own mismatch. A 40-sample mismatch run of the two strings (scratch deck,
operating point at 1.67 V, typ 27 C, schematic) gives a tap sigma of 1.44 mV for the main divider and
a test-mode minus normal-mode tap sigma of 1.49 mV, that is 7.5 mV at VSTOR. The offset difference
between the two buffers (40 samples, same conditions, 0.333 V in) has a sigma of 2.5 mV with the 4/4
mirror and 1.6 mV with 8/8, so 12.5 and 8.1 mV at VSTOR. Together the test then reads the trip with
about 11 mV of random error against the first cut's 12.5 mV, which is why the mirror grew. No row
covers these figures.

Two plainer fixes were tried first, a smaller buffer input pair and a wider main divider. Together they
meet the row, but each costs elsewhere. We swept them in the probed deck (test half, schematic), taking the difference to the first cut's normal trip
(1.6771 V at slow_cold 0 C, 1.6312 V at typ 0 C):

| change | slow_cold 0 C | typ 0 C | cost |
|---|---|---|---|
| first cut: input pair 40/2, diodes 24/0.5 | -270 mV | -33 mV | |
| diodes 48/0.5 | -162 mV | -3.1 mV | iq 101.8 nA at typ (`iq` bench) |
| diodes 96/0.5 | -45 mV | -0.5 mV | divider current four times the first cut's |
| input pair 10/0.5 | -28.5 mV | -15.1 mV | buffer offset difference sigma 4.8 mV (8/8 mirror) |
| input pair 1/0.5, almost no gate | -15.6 mV | -12.8 mV | |
| input pair 10/0.5, diodes 48/0.5 | -19.5 mV | -1.3 mV | both of the above |
| same, with 35 by 35 um divider MIMs | -17.0 mV | -8.2 mV | twice the MIM area |
| test divider, four times the main diodes | -32.0 mV | -1.0 mV | none in normal mode |
| test divider, eight times | -11.1 mV | -0.8 mV | none in normal mode |
| test divider, sixteen times | -6.2 mV | -0.7 mV | none in normal mode |

The small input pair with the doubled divider gives -17.5 to +12.0 mV on the `testmode` bench
(schematic, all three corners), but iq rises from 85.8 to 101.8 nA, and the short pair doubles the
buffers' offset difference (sigma 4.8 mV, 24 mV at VSTOR). The pair's gate charge and its offset
are tied by area, and the divider's recovery current shows up one for one in iq at typ. Larger MIMs
hurt at typ, because the charge then takes longer to leave. The comparator alone still leaves
-15.6 mV at slow_cold 0 C with the first-cut divider. The comparator's own input pair puts its
charge on the tap too, so the answer had to be more conductance on the tap while TEST is high.

## Rectifier

The chain keeps the first cut's six doubler stages, capacitors and hv output blocker. Main devices 2 to 11
each drive their gate from a net gK of their own. A 38 fF MIM keeps gK riding on its cathode nK, and a
diode divider of two lv PMOS from nK to n(K-2) holds gK about one node step below nK at DC. Because nK and
n(K-2) are both odd (RF-coupled) or both even (storage) nodes, the divider sees no RF across it and
carries only DC: 0.8 nA at typ, 26 pA at slow_cold and 12 nA at fast_hot per device (operating point of
one divider at its settled node step). The lower half (2.4/2) is four times wider and four times shorter
than the upper half (0.6/8), which puts gK 20 to 30 mV past the midpoint. The auxiliary of the trials
(lv 0.5/0.13 from gK to n(K-2), gate on nK) is kept.

Settled figures of this wiring, from the schematic at -15 dBm into 1 Mohm, each from a run of 30 us that
continues a settled preset, at 80 steps per RF cycle. They were run on the board of that time (0.333 pF in
series, 50.63 nH in shunt), chosen for the schematic before the layout existed, without any well junction:

| corner | PCE | VOUT | Rp, Cp | gate offsets gK - nK | offset drift, last 10 us | PCE, last 10 us |
|---|---|---|---|---|---|---|
| typ | 19.63 % | 2.492 V | 6.90 k, 260 f | -0.184 (g2) to -0.270 V | at most 0.01 mV/us | 19.64 to 19.63 % |
| slow_cold | 16.34 % | 2.273 V | 10.95 k, 268 f | -0.228 (g2) to -0.243 V | +0.11 to +0.43 mV/us, not still | 16.44 to 16.34 % |
| fast_hot | 11.77 % | 1.929 V | 3.59 k, 256 f | -0.176 (g2) to -0.215 V | at most 0.01 mV/us | 11.77 to 11.77 % |

At slow_cold the gate nets were still rising towards the divider's level (about -0.236 V, with a time
constant near 37 us because the divider carries only 26 pA there), so the final PCE there will sit a little
below 16.3 %. The chain misses the 15 % row at fast_hot, so the adaptive compensation is not finished.
On the extracted chain, with the board chosen for it, the `pce` bench gives 16.19 % at typ, 9.98 % at
slow_cold and 10.03 % at fast_hot (Rectifier layout, "Extracted chain detuned from the board"). The
clamp auxiliary of the solid-wired scheme was tried as attempts 6 to 8 and does not land. The
attempts and the analysis follow.

The whole-circuit `startup` bench at typ gives PG 5.69 us after RF on (first cut 6.0 us), PG at most
0.097 V before that, and VSTOR at 1.96 V when PG asserts (schematic). The chain costs about 42 CPU seconds
per simulated microsecond at 80 steps per RF cycle (one thread, typ, on a shared machine), twice the cost
at 40 steps.

### Attempts

Each attempt is the first cut's chain with the trials' best wiring (gK with a 38 fF MIM to nK, auxiliary
from gK to n(K-2) with its gate on nK) and a different way of holding gK. Figures are from the schematic
at -15 dBm into 1 Mohm on the stock board, from transients of 3 to 30 us started from a preset.

| wiring | typ | slow_cold | fast_hot | gate drift |
|---|---|---|---|---|
| diode-connected chain (first cut, from the trials) | 11.7 %, 1.93 V | 5.8 %, 1.36 V | 19.5 %, 2.48 V | none |
| trials' best wiring, no bias (from the trials) | 18.8 % at best, 2.44 V | 8.7 % (preset -0.12 V) | 16.0 % and falling | -2.5 to -4 mV/us |
| 1: hv 0.3/0.45 from nK to gK, gate on nK (an off device), 40 steps per cycle | 18.8 %, 2.44 V | | | -3.5 mV/us |
| 2: the same device diode-connected, 40 steps per cycle | 18.8 %, 2.44 V | | | -3.3 mV/us |
| 3: lv 0.5/1 diode-connected from nK to gK, 40 steps per cycle | 17.1 % and falling, 2.33 V | | | +12 mV/us, towards -0.15 V |
| 4: matched lv 0.3/2 diode divider from nK to n(K-2), 80 steps per cycle | 19.2 %, 2.46 V | 11.1 %, 1.87 V, still rising | | below 0.1 mV/us at typ, -0.5 mV/us at slow_cold |
| 5: ratioed divider, 0.6/8 over 2.4/2 (the chain as it stands) | 19.6 %, 2.49 V | 16.3 %, 2.27 V, falling by 0.01 %/us | 11.8 %, 1.93 V | at most 0.01 mV/us at typ and fast_hot, up to +0.43 mV/us at slow_cold |
| 6: clamp lv 0.5/0.13 from nK to gK, gate on n(K-1) | 5.6 %, 1.33 V | | 10.2 %, 1.80 V | below 0.01 mV/us |
| 7: as 6, MIM from gK to RF on the odd devices | | | 10.9 % and falling after 1.5 us, 1.86 V | offsets near zero within 0.5 us |
| 8: weak clamp lv 0.15/4 | 9.0 % and falling after 3 us, 1.69 V | 4.4 % and falling after 3 us, 1.18 V | 15.5 %, 2.21 V (13 us, 0.01 % over the last 5 us) | up to +81 mV/us at typ and +76 mV/us at slow_cold, below 0.2 mV/us at fast_hot |

Main device 5 carries 3.36 fC forwards and 0.63 fC backwards per RF cycle at typ (`gatedrive` bench), so a
fifth of what it passes flows back. In the diode chain the same device passed 2.27 fC forwards and no
measurable charge backwards (a 2 us run at typ from a linear preset to 1.93 V, not settled). The trials did not
record this figure for their level-1 chains.

At slow_cold the offset was also swept with floating gate nets held by their preset: -0.25 V gave 16.0 %
and rising, and -0.35 V peaked at 17.1 % before the bottom of the chain emptied (n1 at 6 mV). At typ the
trials put the peak near -0.23 V, and the diode chain's 19.5 % at fast_hot says the best offset there is
near zero. A gate net held at a fixed share of the node step cannot serve both slow_cold and fast_hot.

### Clamp auxiliary

Attempts 6 to 8 replace the auxiliary by the clamp that the solid-wired scheme describes: a PMOS from nK to
gK with its gate on the anode n(K-1), in the n-well on nK. While main device K is reverse-biased its anode
sits below its cathode, so the clamp turns on and pulls gK towards the source nK, and in forward bias it
is off. The 38 fF MIM and the ratioed divider stay, and the main devices are drawn in two fingers (ng=2)
as the layout will have them. The table gives main device 5 (anode n4, cathode n5) as means over the last
20 RF cycles of each run, from the schematic at -15 dBm into 1 Mohm on the stock board. The short runs
continue the settled state of the chain as it stands, so they show the direction and not the end point.

| wiring | corner, run | PCE, VOUT | gK - nK, g2 to g11 | source-gate at forward peak (against cathode) | source-gate at reverse peak | charge forwards, backwards per cycle |
|---|---|---|---|---|---|---|
| 5: chain as it stands, ng=2 | fast_hot, 1.5 us | 11.7 %, 1.92 V | -0.178 to -0.214 V | 0.325 V (-0.168 V) | 0.255 V | 4.65 fC, 2.53 fC |
| 6: clamp lv 0.5/0.13 | typ, 3 us | 7.1 % and falling, 1.50 V | +0.017 to +0.053 V | 0.314 V (+0.114 V) | 0.010 V | 1.26 fC, 0.00 fC |
| 6 | fast_hot, 1.5 us | 10.7 % and falling, 1.84 V | -0.006 to +0.028 V | 0.256 V (+0.079 V) | 0.024 V | 2.74 fC, 0.01 fC |
| 6 | typ, 33 us | 5.57 %, 1.327 V | +0.024 to +0.055 V, below 0.01 mV/us | 0.319 V (+0.118 V) | 0.008 V | 1.52 fC, 0.00 fC |
| 6 | fast_hot, 31.5 us | 10.23 %, 1.799 V | -0.004 to +0.028 V, below 0.01 mV/us | 0.256 V (+0.080 V) | 0.023 V | 2.80 fC, 0.01 fC |
| 7: as 6, MIM to RF on odd devices | fast_hot, 1.5 us | 10.9 % and falling, 1.86 V | -0.005 to +0.026 V | 0.259 V (+0.069 V) | 0.022 V | 2.79 fC, 0.01 fC |
| 8: clamp hv 0.3/4 | fast_hot, 3 us | 11.3 %, 1.89 V | -0.169 to -0.205 V | 0.317 V (-0.158 V) | 0.246 V | 4.12 fC, 2.05 fC |
| 8: clamp lv 0.15/4 | fast_hot, 3 us | 15.3 % and rising, 2.20 V | -0.133 to -0.167 V | 0.301 V (-0.105 V) | 0.210 V | 3.45 fC, 0.87 fC |
| 8: clamp lv 0.15/4 | typ, 3 us | 9.0 % and falling, 1.69 V | -0.115 to +0.023 V | 0.337 V (-0.005 V) | 0.129 V | 1.29 fC, 0.00 fC |
| 8: clamp lv 0.15/4 | slow_cold, 3 us | 4.4 % and falling, 1.18 V | -0.080 to +0.019 V | 0.346 V (+0.075 V) | 0.046 V | 0.15 fC, 0.00 fC |
| 8: clamp lv 0.15/4 | fast_hot, 13 us | 15.49 %, 2.213 V | -0.134 to -0.167 V, -0.06 to -0.19 mV/us | 0.301 V (-0.107 V) | 0.212 V | 3.45 fC, 0.91 fC |
The column in parentheses is gK - nK at the forward peak, so a negative value is forward compensation.
The runs of 31.5 and 33 us continue the short ones, and their PCE moved by less than 0.01 % over the last
10 us. Attempt 6 settles below the diode chain at both corners. Its Rp rose to 18.5 k at typ and 9.6 k at
fast_hot (6.9 k and 3.6 k in the chain as it stands), so the stock board no longer matches it. The board was
not tuned again, because the chain already drives its devices less than a diode chain does.

**The clamp cancels the forward compensation (attempts 6 and 7).** The lv 0.5/0.13 clamp peaks at 2.3 uA
and moves 0.46 fC per RF cycle at fast_hot, about 0.4 uA on average against the divider's 12 nA. On every
reverse half cycle it charges gK to the top of nK, and the MIM then holds gK there for the rest of the
cycle. The reverse path closes (0.01 fC backwards against 2.53 fC), but the forward drive goes with it.
The gate net follows its cathode only about 90 % of the way (n5 swings 1.03 V and g5 0.92 V peak to peak
at fast_hot) because the main device's gate capacitance to its anode pulls against the MIM. With its top
pinned to nK, gK therefore sits 0.08 V above nK at the forward peak, and the device is driven less than a
diode-connected one. Coupling gK to RF instead of nK on the odd devices changes almost nothing, because an
odd cathode already follows RF to within 4 % (the coupling capacitor moves only a few femtocoulombs per
cycle). No node of a single-ended chain swings further than RF or against it, so a clamp that pins the top
of gK to nK leaves no forward compensation, whatever gK is coupled to.

**A weak clamp moves the offset in the wrong direction across corners (attempt 8).** A clamp that only
partly undoes the divider trades reverse charge against forward drive. At fast_hot the lv 0.15/4 clamp
(0.19 uA peak) took the inner offsets from -0.21 V to about -0.16 V and cut the reverse charge of device 5
from 2.53 fC to 0.91 fC, and PCE settled at 15.5 % (13 us). At typ and at slow_cold the same clamp emptied
the chain (9.0 % and 4.4 % after 3 us, both still falling). The offset is set by the ratio of the clamp's
current at the reverse peak to the divider's current, and that ratio runs the wrong way. The divider works
in deep subthreshold and its current spreads about 460 times from slow_cold to fast_hot. The clamp is
driven 0.5 to 0.7 V at its reverse peak, near or above threshold, and spreads far less: at 0.6 V
source-gate and 0.12 V across it, an lv 0.15/8 carries 33 nA at slow_cold and 69 nA at fast_hot, an hv
0.3/4 0.30 nA and 12.6 nA (DC operating points). The reverse swing is also larger where the chain delivers
less, because Rp rises and the RF node swings further (0.52 V across device 5 at fast_hot in the chain as
it stands, against 0.69 V at typ from the `gatedrive` bench), and once the chain starts to empty the swing
grows further, so the collapse feeds itself. A clamp strong enough to help at fast_hot therefore overwhelms
the divider at typ and slow_cold, while the hv 0.3/4 clamp (4 nA peak), already far above the divider's 26
pA at slow_cold, moved the offsets at fast_hot by only 10 mV in 3 us. A gate bias whose current is the same
at every corner would need rhigh of millimetres. Even with one, the clamp would still pull harder at typ
than at fast_hot, because the 0.17 V of extra reverse swing at typ is larger than the threshold shift
between the two corners (about 0.1 V for an lv 0.5/0.13, DC operating points). On this board and at -15 dBm
the clamp cannot supply the corner trend that the chain needs.

### Design failures and fixes

**Gate nets pumped by the integration error.** The trials saw every floating gate net fall by 2.5 to
4 mV/us. The drift was the same without the auxiliary (-3.0 mV/us with no device on gK but the main gate and
the MIM), doubled with reltol at 1e-5, halved with trapezoidal integration, and dropped to -0.2 mV/us at 80
steps per RF cycle instead of 40. About 0.2 nA of the apparent pumping is therefore integration error in
the main device's gate charge, not a current of the circuit. The pce bench now takes 80 steps per cycle,
and the divider gives each gK a DC path that holds it against what is left.

**Auxiliary never conducts at -15 dBm.** With gK one step below nK and n(K-2) two steps below, the
auxiliary's source stays at least 0.17 V below its gate through the whole RF cycle, so it carries fA. The
compensation is static: at typ the `gatedrive` bench shows 0.41 V of source-gate drive on main device 5 at its forward peak against
0.20 V for a diode-connected device, and 0.31 V at its reverse peak, where a diode-connected device has 0 V. The gate net follows its
cathode less than fully (its gate capacitance to the anode pulls against the MIM), so the reverse drive is
about 0.1 V larger than the forward compensation, the opposite of what the scheme wants. Moving gK by
0.1 V on every cycle with an auxiliary would cost about C*dV*f = 64 fF * 0.1 V * 915 MHz = 5.9 uA per device,
more than the 2.5 uA that the chain delivers, so the adaptive part must come from coupling rather than from
charge that the auxiliary moves.

**Chain collapses at fast_hot.** With lv thresholds near their lowest and 70 C, the -0.21 V offset opens
the reverse path: Rp fell from 6.9 k (typ) to 3.6 k, VOUT settled at 1.93 V, and PCE at 11.8 % (diode chain
19.5 %). The offset has to shrink with the threshold. A divider whose upper half tracks the threshold more
steeply than its lower half moves the offset by only about 25 mV per corner (an hv over lv pair). The clamp
auxiliary from nK to gK with its gate on the anode was tried as attempts 6 to 8 above and does not fix it.

**L-section solved again.** For the chain's Rp and Cp at typ (6.89 k, 260 f) `measure/lsection.py` gives
0.409 pF and 45.58 nH. That board delivers less power to Rp than the stock one (53.3 % against 53.7 % of the
available power at typ, 41.5 % against 44.7 % at slow_cold), because the larger inductor loses less in its
series resistance than the small mismatch costs. A search for the largest delivered power gives 0.346 pF and
50.39 nH (54.6 % at typ, 43.8 % at slow_cold), within 2 % of the stock board, so the board is unchanged.

**Bench did not settle and crashed on a failed fit.** Each restart scaled every node by one factor, which
started a new transient, and a failed settling fit reached the gap check as `final=None` (TypeError).
Restarting every net from its own extrapolation, with the time constant that the first run found, was
tried first: at typ that time constant came out at 186 us and sent the inner nodes to -0.2 V and then to
tens of volts. The output also rises past its final value while the stages redistribute charge
(2.511 V at 3 us, then a slow fall towards 2.49 V at typ), so one exponential over the first run's last two
thirds extrapolated to 2.30 V. The bench now fits only the windows after the last turn of the means,
continues each run from the last-window mean of every net, gate nets included, fits the window means of
all runs together, allows twelve runs, and stops with a clear message when the fit fails. This does not settle yet.
At typ every restart from the last-window means lost about 1.3 mV of VOUT (the board's series capacitor
and inductor are not preset, and the RF-coupled nodes start away from their periodic state), so the gap
stalled between 0.30 and 0.45 % over twelve runs and the bench fails. Presetting each net to its last
sample was worse (VOUT jumped to 2.63 V), because the RF node lags the source and restarts at 0 V. A
restart needs the board's state as well, or the gate nets a stiffer bias so that the chain's slow tail
(about 10 us at typ, 37 us at slow_cold) is shorter. It also checks that
the first sample of every net matches its preset, because a failed operating point drops every `.ic`.

**Fit across runs read the restart dip as a tail.** On the extracted chain the sens run at typ and
-19 dBm showed why the joint fit stalled. Each restart dips by 2 to 3 mV in its first window and then
recovers (run 9: 1.0488, then 1.0504 to 1.0509 V), and the joint fit read the saw-tooth as a slow tail,
so the gap stayed at 10 % after nine runs while the last means moved by less than 1 mV. Each run is now
fitted on its own, as the plan's bench conditions describe, the first run on the windows after its last
turn and every later run without its first window (`tests/test_pce.py`, a restart dip case). With this
the sens bench settles at typ and fast_hot. At slow_cold it still does not, because VOUT at -19 dBm
falls by about 4 mV a run as the gate nets drift, and a five-window fit of that slope swings between
0.5 and 30 % of gap.

### First cut

**Solid-wired compensation collapses the chain.** The first cut wired the gate of each inner main
device to the storage node two positions back, with one auxiliary from the device's cathode to that
gate, driven from the RF-coupled node between them. Because that gate is a storage node with 1 pF on
it, the auxiliary cannot pull it to the source; on every reverse half cycle it joins the cathode to
the node two below instead. The lower stages emptied (n2 near 10 mV) and the output fell from 2.3 V
to 1.1 V over 16 us. Wiring the gate two nodes back without the auxiliary collapsed the same way. The
main gate needs a net of its own, so the first cut uses diode-connected devices and the compensation
stays open in `signoff/pending`.

**Board tuned on a guessed Rp.** The chip took only 2 to 11 uW. Rp and Cp are now taken from the
fundamentals of V(RF) and I(RF) in the pce bench, and `measure/lsection.py` solves the L-section
with the inductor's loss included.

**Large forward drop across the leakage blocker.** With a 10/0.45 hv PMOS the last chain node sat
about 0.5 V above VOUT, a quarter of the output. The blocker's off-current at fast_hot was 42 pA
against 5 nA, so it can be made ten times wider for about 60 mV less drop.

**The settled-PCE fit diverged on the chain's slow tail.** The output settles with a fast
redistribution between stages and then a slow tail, so a three-parameter exponential fit over
1.1 us extrapolated to negative values. The first run is now 5.9 us long and fitted without its
first third, and the later short runs reuse its time constant and fit only the final value and
amplitude.

**Whole-circuit start-up misses 10 us.** From the RF-off state the chain's inner nodes are near 0 V,
because the hv blocker holds all of VSTOR. After RF turns on, VSTOR first dips while the 23 inner
capacitors charge, and at typ it reaches 1.38 V 12 us after RF on. Fewer stages and smaller
capacitors are being tried.

**Solver stops at the PG edge came back.** After the divider was made stronger, the whole sign-off run
stopped with 'timestep too small' at the PG edge in 4 of the 9 trip runs (typ 0 C among them) and in 23
of the 50 mismatch samples. The 0.5 us step ceiling and the solver options above no longer cover it.
The cause was found later in the comparator's logic nodes and the charge tolerance (Monitor, "Solver stops
at the PG edge, found").

**Restarts that never caught up.** With the tracking bias the typ pce run ended its first run 0.305 %
from its fitted value (2.1487 V), just past the 0.25 % that counts as settled. Each later run, preset
from window means, dipped to 2.104 V and climbed back by about 8 mV a window, and its six windows
ended near 2.136 V, so the next restart dipped again. The exponential fitted to a climb that first
speeds up and then slows down gave 3.1 to 3.4 V, and four runs went by with gaps of 54 to 60 %
(clean-clone CI at 4f2557a). Later runs now take 14 windows, about 3 us, and their fit starts past the
steepest step after the last turn of the means, where the climb has become a settling tail. The
sensitivity search, which uses the same runs, now gives up on a drifting power after 4 of them.
At typ the pce run then settles in two runs at 14.62 % (`signoff sim` at 2b4e633). At slow_cold the
longer second run shows what the six-window one had hidden: VOUT rose to 2.1690 V by window 7 and then
fell by 0.1 to 0.5 mV a window, so its fit found 2.095 V and the run went on (clean-clone CI at
9919902). The 14.87 % that the first CI accepted at slow_cold after two short runs is therefore an
upper bound. The same holds for the sensitivity run at -20 dBm at fast_hot, which the first CI took
after two short runs (0.838 V, -19.2 dBm) and which was still moving after three longer ones in the
second.

### Loss split with the well junctions

The `pce` and `sens` benches now simulate the extracted layout plus the kit's `ddnwpsub` junction for each
drawn well, as `rfload` does, and the `pce` bench prints where the available power goes. The four shares
below add up to 100 % of the available power:

| figure | meaning |
|---|---|
| `p_rf_pct` | mean of V(RF) times I(VSENSE) over the last 200 cycles, so the power into the RF pin (the pad is on the board side) |
| `chain_eff_pct` | output power over that power |
| `inductor_pct` | mean power of the board's Rshunt, the Q = 30 loss of the shunt inductor |
| `reflected_pct` | the rest, because the series capacitor and the pad are lossless |

The bench also prints `loaded_q` (2 pi f Rp Cp, Cp with the pad) and `fwd_charge_fc` and `rev_charge_fc`,
the charge per RF cycle that main device 5 (n4 to n5) passes forwards and backwards. That charge is summed
over the device's fingers from the PSP channel current (`@n.xdut.x11.nsg13_lv_pmos[ids]` in the
extracted netlist). We chose the channel current rather than a 0 V source in series with each drain,
because a drain source also carries the drain junction's and the overlap's displacement current, which at
915 MHz would blur forward and reverse charge. PSP reports the channel current as a magnitude for either
orientation of a finger, so its sign is taken from V(n4) - V(n5).

**Chain collapses on the stock board with the wells.** On the stock board (0.419 pF, 37.03 nH) the chain
falls from its 2.51 V preset at every corner (`signoff sim ... pce`, extracted layout plus the kit's well
junctions). At typ VOUT fell to 0.55 V at the end of the 5.9 us first run and to 0.24 V after eight
runs, when the bench reached its 20-minute limit. At slow_cold and fast_hot the second run's settling
fit found no final value and the bench stopped. Over the last 200 cycles of the first run, the RF pin
saw a 0.18 V amplitude and drew the following (computed from the run's tables with the bench's own
functions, because the bench prints nothing for a run that does not settle):

| corner | Rp | Cp | VOUT | p_rf_pct | inductor_pct | reflected_pct |
|---|---|---|---|---|---|---|
| typ | 34.7 k | 643 fF | 0.548 V | 1.5 | 8.2 | 90.2 |
| slow_cold | 86.6 k | 643 fF | 0.448 V | 0.6 | 8.4 | 91.0 |
| fast_hot | 8.3 k | 643 fF | 0.549 V | 6.2 | 7.9 | 85.9 |

The wells put about 240 fF more on RF than the 403.5 fF the stock board was tuned for, so the board is
far off resonance and almost all of the power is reflected. The collapse then feeds itself, because the
junctions grow as the nodes fall.

**Choosing one board for the corners.** `python3 -m measure.lsection --corner NAME RP_KOHM CP_FF`, given
once for each corner, searches for the board whose worst corner gets the largest share of the available
power into Rp. For one corner with a lossless inductor it returns the board of `match()`. With Q = 30
it does not, because a slightly larger inductor loses less and costs less in mismatch than it saves: at
7.75 k and 403.5 fF the conjugate match delivers 45.2 % into Rp and the chosen board 46.3 %. From the
three rows above it chose 0.287 pF and 32.65 nH, which we passed on the board instance (`--board
"cseries=0.287p lshunt=32.65n"` in a copy of the configuration kept in `build/`). The stock board is
unchanged. On that board, extracted layout plus the kit's well junctions:

| corner | PCE | VOUT | Rp, Cp | p_rf_pct | chain_eff_pct | inductor_pct | reflected_pct | loaded Q | device 5 forward, reverse |
|---|---|---|---|---|---|---|---|---|---|
| typ, settled in 5 runs | 10.51 % | 1.823 V | 11.32 k, 631 fF | 29.41 | 35.74 | 58.85 | 11.74 | 41.1 | 2.16 fC, 0.164 fC |
| slow_cold, not settled | 5.77 % | 1.350 V | 18.11 k, 646 fF | 21.74 | 26.52 | 69.61 | 8.65 | 67.2 | 1.46 fC, 0.004 fC |
| fast_hot, settled in 2 runs | 8.75 % | 1.663 V | 5.34 k, 630 fF | 40.25 | 21.73 | 37.96 | 21.80 | 19.3 | 3.42 fC, 1.59 fC |

The typ and fast_hot rows are what the bench printed. At fast_hot the device passes back almost half
of the charge it passes forward, so the chain itself loses most of the pin's power there. The slow_cold row is the end of its eighth run, read the same way
as the collapse rows: VOUT was still falling by about 8 mV a run when the bench reached its limit, and
the well of n1 swung to -0.425 V, close to the 0.459 V limit of the junction model. The shares at typ
agree with the L-section's own arithmetic for that board and load (29.2 % into the pin, 58.5 % in the
inductor, 12.3 % reflected). With the wells the loaded Q is near 41 at typ, and at that Q an inductor of
Q = 30 takes more power than the chain, so a better match alone cannot recover the 16 % of the chain
without wells. The RF capacitance of the wells has to come down.

### Wells taken off RF

The wells of the odd columns sit on RF-coupled nodes, and their edges set most of their capacitance. We
tried three ways of taking that capacitance off the RF pin. The first screen was made on the extracted
netlist of the first drawing, edited by hand, on the `rfload` footing (0.478 V drive through 1 ohm, 1.5
us from the bench's preset, kit's junction for each well, typ). These runs are not settled, so they rank
the variants and say nothing of PCE.

| variant | Rp | Cp | VOUT | loaded Q |
|---|---|---|---|---|
| extraction without any well | 7.77 k | 404 fF | 2.274 V | 18.1 |
| wells as first drawn, one per column on its cathode | 12.00 k | 625 fF | 2.032 V | 43.1 |
| every device of an odd position with body and well on n(K+1) | 21.37 k | 453 fF | 1.627 V | 55.7 |
| odd main devices in a 2.6 x 11.6 um well on nK, their small devices moved to n(K+1) | 18.18 k | 553 fF | 1.794 V | 57.8 |
| odd wells shrunk to 8 x 10 um on nK, nothing else changed | 9.41 k | 512 fF | 2.142 V | 27.7 |
| the same with 0.5 pF coupling caps | 13.76 k | 463 fF | 1.855 V | 36.6 |
| the same with the hv blocker behind a new storage node n12 (lv 20/0.13 diode into it) | 9.74 k | 515 fF | 1.988 V | 28.8 |
| the same with 14 um main devices | 10.47 k | 478 fF | 2.129 V | 28.8 |
| the same with 28 um main devices | 8.81 k | 554 fF | 2.101 V | 28.1 |

**Odd wells on the quiet node above lose more than they save.** Putting each odd position's devices in
the well of the even node above removes the junctions from RF (Rectifier layout, "Odd wells moved to the
even node above", drawn and extracted). But the odd main devices then conduct with their source two node
steps below their well, and their dividers shift with the body bias, so Rp rises further than Cp falls.
On the settled-PCE bench the shared-well chain gave 6.44 % at typ, 6.12 % at fast_hot and 2.84 % at
slow_cold, still falling after 12 runs (board 0.40 pF, 35.6 nH, scratch netlist with the odd wells moved
by hand plus the kit's junctions). A divider search on that chain, 36 dividers screened and one run at
the three corners, found none better (next section). Moving only the small devices off RF keeps the
body-effect loss of their dividers and saves little, because the main device's well keeps its edge.

**Smaller odd wells are the lever that works.** The 8 x 10 um screen cut the loaded Q from 43 to 28 with
no body effect at all. The coupling caps, the blocker's position and the main width each moved Q by less
than 10 %, so they stay as they are. The layout now draws the odd columns compactly, with 6.3 x 10.6 um
wells (Rectifier layout, "Small wells on the odd nodes").

**Unloaded run stopped at the PG edge of its RF-off charge.** With the wells added, the `unloaded` run
stopped with 'timestep too small' at 152.19 us at fast_hot and slow_cold, while the bench source took
VSTOR from 1.2 to 2.5 V and VSTOR passed the rising trip (1.55 V). ngspice named the well junction of
n1, but n1 sat at +1 mV, so that junction was only where the error showed. It is the PG edge that the
monitor decks already met (Monitor, "Solver stops at the PG edge, found"): the default charge tolerance
lets the step run over the start of the regenerative edge. The unloaded deck now sets `chgtol=1e-17` as
the monitor decks do, and the same RF-off charge at fast_hot then runs through (a rerun to 153 us; a
shunt of 1e12 ohm on every node also passed, and was not kept).

### Gate level with shared wells

A divider screen drove each divider with the chain's node voltages and RF fundamentals from a chain run
at that corner and found its DC level and the conductance that holds it (the hold). On the baseline at
fast_hot it lands within 4 to 11 mV of the settled chain. The stock divider trends the wrong way: its
level is less negative at slow_cold than at fast_hot (even positions -0.16 to -0.11 V against -0.20 to
-0.11 V, shared-well netlist). Only a narrow, short upper half (lv 0.15/0.13 over lv 2/0.5) turns the
trend, and by only 10 to 30 mV. On the chain it raised the chain's own efficiency at fast_hot from 12.7 %
to 20.5 %, but Rp rose, and it lost at typ (3.44 %) and slow_cold. hv halves made the hold weaker at
slow_cold, or pulled the level towards zero at both corners. At slow_cold no divider screened holds its
gate net by more than 0.3 nS, a time constant of hundreds of microseconds on about 80 fF. Against the
integration error of about 16 pA that the bench's step leaves on the net, holding 5 mV needs 3 nS, so
the slow_cold gate level is the preset drifting, not a level that the circuit sets. Every divider
screened would fail the step test (80 against 160 steps per cycle), which was not run.

### Where the chain stands

With the compact odd wells and the board chosen for the worst corner (0.323 pF, 36.00 nH, chosen by
`measure/lsection.py` from a first pass on the hand-edited 8 x 10 um screen), the `pce` bench on the
extracted layout plus the kit's well junctions gives:

| corner | PCE | VOUT | Rp, Cp | p_rf_pct | chain_eff_pct | inductor_pct | reflected_pct | loaded Q | device 5 forward, reverse |
|---|---|---|---|---|---|---|---|---|---|
| typ, settled in 1 run | 12.88 % | 2.018 V | 9.55 k, 494 fF | 34.40 | 37.44 | 52.68 | 12.92 | 27.1 | 2.48 fC, 0.31 fC |
| slow_cold, not settled | 8.87 % | 1.675 V | 14.50 k, 502 fF | 28.11 | 31.56 | | | 41.9 | |
| fast_hot, settled in 2 runs | 9.49 % | 1.733 V | 4.41 k, 493 fF | 47.01 | 20.19 | 33.20 | 19.79 | 12.5 | 4.04 fC, 2.14 fC |

The slow_cold row is the end of run 9 of 12, read from the run's tables with the bench's own functions,
because the bench prints nothing for a run that does not settle. VOUT was still falling by 6 to 10 mV a
run, as the gate nets drift.

With the same chain and board the whole-circuit `startup` bench (extracted chain plus the kit's well
junctions, monitor schematic) asserts PG 7.78 us after RF on at typ and 9.49 us at fast_hot, with PG at
most 0.099 V and 0.100 V before it. At slow_cold PG does not assert within the run's 15 us of RF: VSTOR
holds near 1.20 V for 4 us while the chain fills and then rises by about 35 mV/us, to 1.603 V at 15 us,
against a trip near 1.69 V. The model bench at typ fits the chain within -1.3 mV at the held-out
point, and the model's PCE there is 10.97 % (chain output 1.863 V from its forced runs, against 2.018 V
from the settled pce run).

The split says where each corner loses. At typ the inductor takes more than half of the available power,
because the loaded Q is 27 against the budget's 8. At fast_hot the match is better, but main device 5
passes back more than half of what it passes forward, so the chain's own efficiency halves: its gate
offset of -0.19 to -0.21 V is right for typ and far too much for fast_hot's thresholds. At slow_cold Rp
rises and the gate nets drift. Reaching 15 % at typ alone would need about 42 % into the pin, so a loaded
Q near 20 at the same chain efficiency, or about 100 fF less at RF. The remaining RF load is the pad
(50 fF), the wiring (about 150 fF, of which 62 fF on the RF trunk and 14 fF on each odd node's tracks),
the devices and the six odd wells (about 15 fF each).

### Chain search

Every candidate below keeps six stages, lv 20/0.13 main devices in two fingers, the hv 100/0.45
blocker, 1.01 pF coupling and 0.49 pF storage caps, the wells of position K on nK (except where said),
and the lv 0.5/0.13 auxiliary from gK to n(K-2), which conducts at no corner. All figures are from the
pce bench or its harness at -15 dBm into 1 Mohm, on the extracted layout plus the kit's well
junctions. "Rewired" means the extraction of the drawing named, with its gate bias replaced by
`measure/gate_wiring.py`, so the new bias's own wiring is missing. The board is series C and shunt L
(Q = 30). The split (share into RF, chain efficiency) is given where the run settled; the sections
named hold the rest.

| drawing, gate bias | board | typ | slow_cold | fast_hot | fast_hot device 5 forward, reverse | step test (80 against 160 steps) | section |
|---|---|---|---|---|---|---|---|
| odd wells 6.3 x 10.6 um, 48 um pitch, divider lv 0.6/8 over 2.4/2 | 0.323 pF, 36.00 nH | 12.88 % (34.4, 37.4) | 8.87 %, drifting | 9.49 % (47.0, 20.2) | 4.04, 2.14 fC | not run; no divider holds gK at slow_cold by more than 0.3 nS | Where the chain stands |
| odd wells on n(K+1), divider | 0.40 pF, 35.6 nH | 6.44 % | 2.84 %, drifting | 6.12 % | | not run | Wells taken off RF |
| compact columns, 30 um pitch, divider | 0.306 pF, 41.43 nH | 16.22 % (44.0, 36.8) | 12.39 % (35.3, 35.1) | 10.39 % (51.9, 20.0) | | not run | Rectifier layout, "Board chosen again" |
| compact columns, divider | 0.375 pF, 38.26 nH | 16.85 % (46.2, 36.5) | 11.56 %, drifting | 11.10 % (58.3, 19.0) | | not run | the same |
| 48 um pitch rewired, diode lv 2/0.13, sink 0.15/80, cascodes on n6 | 0.323 pF, 36.00 nH | 10.32 %, drifting | 8.80 %, drifting | 10.57 % (33.3, 31.8) | 2.40, 0.26 fC | 0.51 mV at fast_hot | Tracking gate bias |
| compact, bias of the row above drawn | 0.375 pF, 38.26 nH | 13.55 % (40.5, 33.4) | about 10 %, VOUT still falling 9 mV a run after 9 runs (g3 above n3) | 14.07 % (43.6, 32.3) | 2.85, 0.35 fC | not run | this table |
| compact rewired, diode 0.5/0.13, sink 0.15/80, g3's cascode on n3 | 0.309 pF, 41.26 nH | 14.94 % (43.7, 34.2) | 13.32 % (37.0, 36.0) | 13.42 % (47.2, 28.4) | 3.33, 0.91 fC | not run | Sizes on the compact drawing |
| compact rewired, diode 0.15/0.13, sink 0.15/160, g3's cascode on n3 | 0.388 pF, 37.99 nH | 14.67 %, flat but not accepted | 14.50 % (40.2, 36.1) | 14.21 % (51.8, 27.4) | 3.54, 1.13 fC | 1.40 mV at slow_cold, 0.53 mV at fast_hot | the same |
| compact, bias of the row above drawn (the chain as it stands) | 0.388 pF, 37.99 nH | 14.62 % (49.6, 29.5) | 14.87 % (41.4, 36.0) | 14.08 % (51.9, 27.2) | 3.52, 1.12 fC | not run on the drawing | The design as it stands |

The row "bias drawn" at 0.375 pF was run with `signoff sim` and a copy of the configuration whose pce
command takes `--board "cseries=0.375p lshunt=38.26n"`; its slow_cold run reached run 9 of 12 still
falling (1.791 V), because position 3's cascode then still had its gate on n6. Three levers of the plan
are left untried: main devices longer than 0.13 um (they would need `rfmode=1`), another stage count
or main width on this board, and an auxiliary that does work somewhere in range. At fast_hot every
candidate with the tracking bias still passes back about a third of the forward charge of device 5,
and the inductor takes 46 to 58 % of the available power at every corner, so the row is missed by
0.1 to 0.9 points at best.

### Tracking gate bias

The divider sets gK at a fixed share of the node step, because both halves are subthreshold diodes and
their thresholds cancel. For the level to follow the threshold, the element that sets the drop from nK
must be a diode and the element that pulls gK down must carry a current that hardly depends on the
threshold. We keep the upper half as a short lv diode (lv 2/0.13 from nK to gK) and replace the lower
half by a sink to VSS: an lv NMOS 0.15/80 with its gate on n2, under an hv NMOS 0.3/0.45 cascode with its
gate on n6. n2 sits 0.24 to 0.29 V above VSS at every corner, just above the lv NMOS threshold, so the
sink carries about 1.4 nA at slow_cold and 21 nA at fast_hot for L = 40 um (15 times, DC operating
points at Vds = 0.5 V), against 460 times for a subthreshold half. The upper diode at a fixed 1 nA drops
0.29, 0.17 and 0.04 V at slow_cold, typ and fast_hot for lv 1/0.13 (DC operating points), so the level
follows the threshold less the log of the sink's spread. The cascode holds the lv sink's drain below n6,
because gK at the top of the chain reaches 2.3 V at typ (n11 at 2.12 V with a 0.43 V swing).

`python3 -m measure.gate_screen` drives any bias wiring with the chain's node voltages and RF
fundamentals (the divider screen, generalized), and gives each net's level and hold. With the node
figures of the drawn chain as it stands:

| wiring | slow_cold level, hold | typ level | fast_hot level, hold |
|---|---|---|---|
| divider (as drawn) | -0.198 to -0.154 V, 0.17 to 1.6 nS | -0.25 to -0.24 V | -0.195 to -0.160 V, 54 to 155 nS |
| lv 2/0.13 diode, NMOS sink 0.15/80 on n2, hv cascode on n6 | -0.257 to -0.121 V, 19 to 41 nS | -0.202 to -0.177 V | -0.088 to -0.077 V, 273 to 328 nS |

Without the cascode the sink gives levels 15 to 30 mV more negative at slow_cold and about the same at
fast_hot, but its drain then sees the full gate voltage. g3 is the exception at slow_cold (-0.12 V),
because g3 swings below VSS at the RF trough, so the sink runs backwards for part of the cycle.

Figures on the edited extracted netlist (every divider of the drawn chain rewired by
`measure/gate_wiring.py`, kit well junctions added, gate nets preset at their screened levels) on the
board as it stands (0.323 pF, 36.00 nH), from `python3 -m measure.gate_trial pce`:

| corner | PCE | VOUT | Rp, Cp | p_rf_pct | chain_eff_pct | loaded Q | offsets gK - nK | device 5 forward, reverse | status |
|---|---|---|---|---|---|---|---|---|---|
| typ | 10.32 % | 1.806 V | 11.16 k, 496 fF | 31.81 | 32.44 | 31.8 | -0.195 to -0.168 V | 2.08 fC, 0.086 fC | not settled, VOUT falling 12 mV a run, stopped in run 3 |
| slow_cold | 8.80 % | 1.668 V | 14.64 k, 504 fF | 28.13 | 31.28 | 42.4 | -0.249 to -0.222 V, g3 -0.132 V | 1.66 fC, 0.012 fC | not settled, VOUT falling 6 mV a window |
| fast_hot | 10.57 % | 1.829 V | 9.48 k, 489 fF | 33.26 | 31.79 | 26.6 | -0.108 to -0.089 V | 2.40 fC, 0.26 fC | settled in 1 run |

At fast_hot the reverse charge of main device 5 fell from 2.14 to 0.26 fC a cycle and the chain's own
efficiency rose from 20.2 to 31.8 %. Rp doubled (4.41 to 9.48 k), so the board as it stands now leaves
half of the power in the inductor there. At slow_cold the level and the chain are about where the
divider left them (offsets -0.21 to -0.24 V before), so that corner gains nothing yet, and it stays
limited by its loaded Q of 42. At typ the level moved to -0.17 to -0.20 V, less than the -0.24 V
that the divider gave and that suits typ, so the forward drive fell with the reverse charge, the chain's
efficiency fell from 37.4 to 32.4 % and VOUT from 2.018 to 1.806 V (still falling). The worst corner is
therefore not raised: slow_cold stays near 8.8 % and typ drops below fast_hot. A narrower upper diode
(lv 0.5/0.13 screens at -0.26 to -0.29 V at typ and -0.14 to -0.18 V at fast_hot, without the cascode)
and a board chosen again for these Rp and Cp are the next trials.

The step test continues the settled fast_hot run for 1.3 us (about four time constants of the gate nets
there) at 80 and at 160 steps per RF cycle: the mean gK - nK of every net moved by at most 0.51 mV
(`python3 -m measure.gate_trial step`). At slow_cold the test was stopped before its 160-step run.

**Slow_cold run stopped on the settling fit.** The second run at slow_cold fell almost linearly, from
1.693 to 1.668 V over five windows, so the exponential fit returned a negative final value and the
harness stopped. The gate nets had settled (offsets moved by at most 3 mV between the runs, g3 apart),
and the output was still on the chain's slow tail from the 2.5 V preset, so the run needs a preset
near 1.6 V or runs of more windows.

#### Sizes on the compact drawing

The bias is now sized as follows: an lv 0.15/0.13 upper diode from nK to gK, an lv 0.15/160 sink to
VSS with its gate on n2, and an hv 0.3/0.45 cascode with its gate on n6, except at position 3, whose
cascode takes its gate on n3. One board serves all three corners (`cseries=0.388p lshunt=37.99n`), and
the worst corner is fast_hot at 14.21 %. Every figure here comes from the extracted netlist of the
compact drawing with its dividers rewired by `measure/gate_wiring.py`, plus the kit's well junctions, at
-15 dBm into 1 Mohm. The bias itself is not drawn yet, so its own wiring and junctions are not in these
figures.

The extraction of this branch keeps Magic's net names, because LVS does not match the new schematic.
`measure/gate_wiring.py` therefore gives the string nodes and gate nets their chain names (nK, gK)
before it rewires. Without that step the sink and cascode gates (n2, n6) and every junction of the well
list would sit on new nets that float beside the chain, and nothing would say so. `measure/gate_trial.py`
now refuses a well list whose nets the netlist lacks.

**Screen.** On the node figures of a settled chain run with the 0.5/0.13 diode, the screen gives these
levels gK - nK and holds for positions 4 to 11 (cascode on n6):

| upper diode | sink | slow_cold level, hold | fast_hot level, hold |
|---|---|---|---|
| lv 0.5/0.13 | lv 0.15/80 | -0.282 to -0.268 V, 18 to 22 nS | -0.158 to -0.148 V, 440 to 450 nS |
| lv 0.5/0.13 | lv 0.15/160 | -0.270 to -0.256 V, 12 to 13 nS | -0.128 to -0.118 V, 233 to 237 nS |
| lv 0.3/0.13 | lv 0.15/80 | -0.309 to -0.295 V, 18 to 20 nS | -0.180 to -0.170 V, 419 to 509 nS |
| lv 0.3/0.13 | lv 0.15/160 | -0.296 to -0.282 V, 13 to 15 nS | -0.149 to -0.139 V, 223 to 271 nS |
| lv 0.15/0.13 | lv 0.15/80 | -0.354 to -0.340 V, 23 to 26 nS | -0.193 to -0.182 V, 540 to 550 nS |
| lv 0.15/0.13 | lv 0.15/160 | -0.343 to -0.329 V, 13 to 18 nS | -0.165 to -0.154 V, 271 to 276 nS |

A narrower diode moves every corner down, and a longer sink moves fast_hot up by more than twice as
much as slow_cold. After the first trials slow_cold wanted more drive and fast_hot less reverse charge, so we
took the narrowest diode over the longer sink. Against 0.5/0.13 over 0.15/80 it gives 60 mV more at
slow_cold and 7 mV more at fast_hot.
Without the cascode the levels moved by 2 mV or less, but the lv sink would then see gK, up to 2.3 V.

**Position 3.** With every cascode on n6, g3 settled 0.067 V above n3 at slow_cold. The mean of g3 there
is about its RF amplitude (0.24 V against 0.41 V), so g3 dips below VSS at the trough, the sink runs
backwards through the cascode and charges g3. Device 3 then drops about 0.55 V, n3 sat below n2 (0.171
against 0.241 V), and VOUT stayed near 1.90 V. With the cascode gate on n3, the cascode sees only the
offset (about 0.3 V) at the trough and stays off, g3 settles 0.26 to 0.34 V below n3, and slow_cold rose
from 11.5 to 13.3 % on the same board. g3 moved by 14 mV at typ (settled) and 22 mV at fast_hot
(screen). Only
position 3 changes, since n5 and above would lift the lv sink's drain too far.

**Settled PCE.** Board 1 (`cseries=0.309p lshunt=41.26n`) was chosen by `measure.lsection` from Rp and
Cp estimated before these trials. The own board of the last candidate comes from its runs on board 1
(typ from the tables of its first run). Holds are screened on the node figures of a settled run of
the same or the previous candidate at that corner.

| bias | board | corner | PCE | VOUT | chain_eff_pct | p_rf_pct | inductor_pct | reflected_pct | Rp, Cp | loaded Q | gK - nK | device 5 forward, reverse | hold | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5/0.13, 0.15/80, all on n6 | 1 | typ | 14.03 % | 2.107 V | 31.59 | 44.42 | 47.96 | 7.61 | 7.72 k, 419 fF | 18.6 | -0.248 to -0.224 V | 2.78, 0.41 fC | 104 to 197 nS | settled in 2 runs |
| 0.5/0.13, 0.15/80, all on n6 | 1 | slow_cold | 11.45 % | 1.903 V | | | | | | | -0.294 to -0.224 V, g3 +0.067 V | | | not settled, stopped in run 4 |
| 0.5/0.13, 0.15/80, g3 on n3 | 1 | typ | 14.94 % | 2.174 V | 34.22 | 43.67 | 48.86 | 7.48 | 8.00 k, 418 fF | 19.2 | -0.251 to -0.233 V | 2.91, 0.45 fC | 84 to 197 nS | settled in 1 run |
| 0.5/0.13, 0.15/80, g3 on n3 | 1 | slow_cold | 13.32 % | 2.052 V | 35.99 | 37.00 | 59.21 | 3.79 | 11.44 k, 422 fF | 27.8 | -0.286 to -0.220 V | 2.30, 0.043 fC | 5.6 to 35 nS | settled in 1 run |
| 0.5/0.13, 0.15/80, g3 on n3 | 1 | fast_hot | 13.42 % | 2.060 V | 28.41 | 47.23 | 41.88 | 10.89 | 6.34 k, 415 fF | 15.1 | -0.159 to -0.147 V | 3.33, 0.91 fC | 257 to 481 nS | settled in 1 run |
| 0.15/0.13, 0.15/160, g3 on n3 | 1 | slow_cold | 14.75 % | 2.159 V | 36.41 | 40.50 | 54.37 | 5.14 | 9.59 k, 422 fF | 23.3 | -0.341 to -0.208 V | 2.54, 0.168 fC | | settled in 4 runs |
| 0.15/0.13, 0.15/160, g3 on n3 | 1 | fast_hot | 13.25 % | 2.047 V | 27.65 | 47.94 | 40.57 | 11.49 | 6.05 k, 415 fF | 14.4 | -0.166 to -0.155 V | 3.36, 1.03 fC | | settled in 1 run |
| 0.15/0.13, 0.15/160, g3 on n3 | 1 | typ | 14.11 % | 2.113 V | 30.25 | | | | 6.74 k, 419 fF | | | | | not settled, stopped in run 3 |
| 0.15/0.13, 0.15/160, g3 on n3 | own | typ | 14.67 % | 2.154 V | 29.85 | 49.13 | 48.55 | 2.31 | 6.50 k, 419 fF | 15.7 | -0.280 to -0.245 V | 3.28, 0.90 fC | 56 to 100 nS | flat, not accepted by the fit (below) |
| 0.15/0.13, 0.15/160, g3 on n3 | own | slow_cold | 14.50 % | 2.141 V | 36.11 | 40.16 | 57.47 | 2.38 | 9.42 k, 422 fF | 22.9 | -0.338 to -0.219 V | 2.57, 0.21 fC | 1.6 to 4.4 nS | settled in 2 runs |
| 0.15/0.13, 0.15/160, g3 on n3 | own | fast_hot | 14.21 % | 2.119 V | 27.42 | 51.81 | 45.79 | 2.40 | 5.82 k, 415 fF | 13.9 | -0.169 to -0.157 V | 3.54, 1.13 fC | 176 to 305 nS | settled in 1 run |

The least negative offset at slow_cold is always g2. Its sink has no headroom there, because g2 sits
about 0.04 V below VSS. The unsettled rows are read from the run's tables with the bench's own functions.
For the 0.5/0.13 diode with g3 on n3, `measure.lsection` gives `cseries=0.321p lshunt=40.95n` and
estimates 13.42 % at its worst corner (slow_cold), against 14.14 % for the chosen sizes on their own
board, which measured 14.21 %.

The chosen sizes trade the corners against each other. Against the 0.5/0.13 diode, slow_cold gains 1.4
points on board 1 through a lower Rp (9.6 against 11.4 k), so the board can move towards fast_hot.
fast_hot loses 0.2 points to reverse charge, and its device 5 still passes back a third of what it passes
forward. The inductor takes 46 to 57 % of the available power at every corner.

**Step test.** Each continuation ran six windows from the settled run on the own board, at 80 and at
160 steps per RF cycle. The mean gK - nK moved by at most 0.53 mV at fast_hot and 1.40 mV at slow_cold
(both at g3), within the 5 mV allowed.

**Sinks.** `python3 -m measure.sink_current` drives the ten sinks and cascodes with the settled node
figures on the own board. Each sink's charge leaves nK through its upper diode, so its cost is its
current times nK. The gate capacitance is the kit's Cgg at the sinks' bias.

| corner | sink current, positions 4 to 11 | g2, g3 | ten sinks | share of the output | gates on n2 |
|---|---|---|---|---|---|
| slow_cold | 0.11 nA | -0.49, 0.05 nA | 1.2 nW | 0.03 % | 0.84 pF |
| typ | 3.6 nA | 1.18, 1.71 nA | 42.7 nW | 0.92 % | 1.89 pF |
| fast_hot | 12.0 nA | 10.2, 6.6 nA | 142.6 nW | 3.18 % | 2.13 pF |

The sink at g2 runs backwards at slow_cold, so the gate charge that the main device pumps sets that level.
The gates add 0.8 to 2.1 pF to the 0.49 pF MIM on n2, which start-up will have to charge. The start-up
bench has not been run with this bias.

**Failures met.**

- With every cascode on n6, g3 rose above n3 at slow_cold (Position 3, above).
- The settling fit failed at slow_cold with the 0.5/0.13 diode on n6. Each restart from window means
  lifted VOUT by about 6 mV and let it fall back slowly, so the fit on that tail returned 1.63 and 1.83
  V. The run was stopped in run 4, because the bias was already replaced.
- At typ the fit failed for the chosen sizes on both boards. Each restart from window means dips about
  35 mV and climbs back over about 1 us, longer than a six-window continuation, so runs 2 to 4 on the
  own board ended at 2.1386, 2.1382 and 2.1388 V with fits above 3 V, and we stopped it in run 5. A new
  first run, preset from the last means of the first (`--preset-from`), recovered to 2.1540 V and then
  drifted down by 0.04 mV a window over ten windows. On that nearly flat tail the fit returned 2.132 V, a
  gap of 2.0 %. The first run had ended at 2.1534 V, still rising, so typ lies between 2.1534 and
  2.1536 V, but the bench has not accepted it. Typ is not the worst corner.
- The slow_cold fit failure of the first trial did not return. A first preset near the corner's own
  output (`--vout`) let the chain settle in one or two runs.
- The screen left the body of a device line as a net of its own when two VSS stood side by side, so the
  sinks' bodies floated. It now maps every VSS to ground. On the same figures g3 moved by 23 mV.

**Commands.** From the worktree, with the trial folders under `build/`:

```
make layout
signoff sim signoff/smidgen-wake.toml leak --corner typ --samples 0 --out build/extract
python3 -m measure.gate_wiring build/extract/netlists/rectifier.spice build/trial/B3/rectifier.spice \
    --upper 0.15/0.13 --sink 0.15/160 --cascode 0.3/0.45 --on-cathode 3
python3 -m measure.gate_screen --header /work/scratch/header_slow_cold.spice --nodes NODES --vout VOUT \
    --folder build/screen/B3/slow_cold \
    --device "XBU: {gate} {gate} {cathode} {well} sg13_lv_pmos w=0.15u l=0.13u" \
    --device "XSN: {gate}c n2 VSS VSS sg13_lv_nmos w=0.15u l=160u" \
    --device "XCN: {gate} n6 {gate}c VSS sg13_hv_nmos w=0.3u l=0.45u"
python3 -m measure.gate_trial pce --netlist build/trial/B3/rectifier.spice --corner slow_cold \
    --folder build/trial/B3/pce_own_slow_cold --board "cseries=0.388p lshunt=37.99n" \
    --levels LEVELS --vout 2.15
python3 -m measure.lsection --corner typ 6.745 419.0 30.25 --corner slow_cold 9.595 421.9 36.41 \
    --corner fast_hot 6.049 415.4 27.65
python3 -m measure.gate_trial step --netlist build/trial/B3/rectifier.spice --corner slow_cold \
    --folder build/trial/B3/step_slow_cold --board "cseries=0.388p lshunt=37.99n" \
    --settled build/trial/B3/pce_own_slow_cold/pce/run2
python3 -m measure.sink_current --header /work/scratch/header_slow_cold.spice --nodes NODES --vout 2.14131 \
    --folder build/sinks/slow_cold --sink 0.15/160 --cascode 0.3/0.45 --on-cathode 3
```

NODES is the nodes.txt of a settled run at that corner, and LEVELS the screen's printout. The screen of
position 3 uses `{cathode}` in place of n6 for the cascode gate.

## Rectifier layout

`layout/rectifier.py` places the kit's PCells in one row of columns, one per main device, with the
coupling caps above on one merged Metal5 plate (RF) and the storage caps below on a Metal5 VSS trunk.
Odd nodes run on Metal3 tracks above the devices and even nodes below, and every pin reaches its track
by a Metal4 drop. Every inner column is drawn compactly at the top of the row, with the anode of each
main device on its inner diffusion strip, and the stage pitch is 30 um. The NMOS of the tracking gate
bias sit outside the wells: each column's cascode just under its well, and the ten sinks in a bank
under the storage caps. The first drawing of the diode chain passed DRC and LVS at 15,563 um2. The
compensated chain took 28,344 um2 until its RF load was taken out of the drawing (below), and now takes
14,901 um2 with the tracking gate bias drawn in the same outline (`signoff run signoff/rectifier.toml`).
The subsections below are in the order they were met, so the earlier ones describe drawings since
replaced.

**Gate contact off the poly bar.** The first gate bar was drawn from the first finger's edge, so the
contact at the finger's centre stuck out by 15 nm (Cnt.g). The bar now extends 0.15 um past the
outer contacts.

**Fingers drawn at full width.** The first script took the PCell's total width as the finger height,
so every finger was four times too tall, latch-up distance (LU.a) failed and pin stacks landed on the
tracks. The finger height is now w/ng.

**Drops that shorted the tracks.** With the small devices added, two Metal4 drops of one column lay
0.4 um apart, one ending on the near track and one passing it, and their stacks merged every odd node
into one net (LVS). The small devices' drops now run in five lanes 1.2 um apart, right of the widest
device.

**VSS drop ending in the air.** The auxiliary of device 2 goes to VSS, and its drop ended on a Metal5
stub between two storage caps, away from any plate. VSS drops now run to the trunk itself.

**Extracted chain twice as slow.** Magic extracts every finger as a device of its own, so the chain with
four-finger main devices simulated at 46 CPU s per us against 26 for the schematic (1 us of RF at
typ, ngspice alone). The main devices are now drawn, and listed in the schematic, in two fingers of
10 um, which keeps every point within the latch-up distance of the one tap and brings the extracted
chain to 34 CPU s per us. A single 20 um finger with a second tap beyond the gate bar failed NBL.a
in the kit's deck, so it was dropped.

**Extracted chain detuned from the board.** On the diode chain the extracted netlist added about 20 fF
at RF, and the pce run at typ fell to 0.55 V (Rp 34 k, Cp 286 f) on the board tuned on the schematic.
The compensated chain is hit harder. Its extraction puts 62 fF from RF to VSS (plates and trunk), 13 to
21 fF from every chain node to VSS, and 3 to 7 fF between neighbouring nodes. On the stock board the pce
run at typ fell from a 2.5 V preset to 0.85 V within 6 us. A board of 0.332 pF and 47.8 nH, chosen from
the Rp and Cp of that falling run, did not stop it (1.04 V after two runs).

The cause is the match, not the gate nets. We drove RF straight from a 0.478 V sine (the amplitude that
the schematic settles to on the stock board) and read the fundamental of the RF current over the last
ten cycles of a 1.5 us run at typ:

| netlist | Rp | Cp at RF, without the pad | VOUT |
|---|---|---|---|
| schematic | 8.43 k | 185 fF | 2.274 V |
| extracted | 7.75 k | 354 fF | 2.270 V |

At the same drive the extracted chain delivers the same output, but it presents 169 fF more at RF. The
stock board was tuned for 217 fF, so on the board the RF swing on the odd nodes halved (0.46 V against
0.92 V peak to peak), the chain fell, and as it fell its Cp rose further (356 fF at 1.24 V out), so the
fall fed itself. The board chosen last time came from Rp and Cp read on such a falling run. Two checks
agree. Removing the extracted capacitors one group at a time (2 us runs at typ on the stock board) gave
2.56 V with only the RF-to-VSS capacitance kept, 2.01 V with only the node capacitances kept, and 1.24 V
with all of them. A larger gate MIM (8 by 8 or 11 by 11 um) or a divider four times stiffer changed the
fall by less than 30 mV, because the gate offsets stayed near 0.25 V while the stage steps shrank.

`measure/lsection.py` gives 0.419 pF and 37.03 nH for 7.75 k and 354 fF plus the pad, and that is now the
board. The pce bench at typ on the extracted chain then settles in one run at 16.19 % (VOUT 2.263 V),
and reads Rp 7.87 k and Cp 404 fF with the pad, for which the same script gives 0.417 pF and 37.06 nH, so
the board is at its own fixed point. The loaded Q is 18.3 against the 8 of the budget, and the inductor
takes 55 % of the power delivered, because the layout nearly doubled Cp.

**Well junctions that the extraction leaves out.** Every PMOS of position K sits in one n-well on nK,
drawn as a rectangle of 16.3 by 22.8 um (372 um2) around the four PMOS of each of columns 2 to 11.
The kit's extraction rules give no capacitance from the n-well to the substrate (their section on well
capacitance is marked as still to be done), and the MOS models do not carry that junction either, so
neither the schematic nor the extracted netlist sees it. By the kit's model of the n-well to substrate
junction (the outer diode of its isolation box, 70 aF/um2 and about 0.47 fF/um of edge at zero bias)
each inner well holds about 63 fF at 0 V and 44 fF at 1 V, and the model's corner term adds 5.6 fF
and 4.0 fF. The wells of the odd nodes follow RF, so together with the small well of n1 they put about
190 fF at RF. We added one such diode per drawn well to the extracted netlist in scratch runs at typ
(80 steps per cycle):

| netlist | RF at 0.478 V: Rp, Cp, VOUT | on the board, 2.5 us from a 2.5 V preset |
|---|---|---|
| extracted | 7.75 k, 354 fF, 2.270 V | settles near 2.26 V |
| extracted, wells as drawn | 24.7 k, 566 fF, 2.412 V | falls to 0.97 V |
| extracted, odd devices' wells on n(K+1) | 21.6 k, 403 fF, 1.624 V | falls to 1.41 V |

With the wells as drawn the chain collapsed on the board in this run, and an L-section for 24.7 k and 616 fF would
have a loaded Q of 87 and pass 18 % of the power to the chain. Moving the wells of the odd devices to the
next even node takes them off RF, but the odd devices then see one to two node steps of body bias and
the chain delivers far less at the same drive. Wells drawn tight, one per device, were tried next
("Tight wells" below).

**Tight wells, tried and taken back.** We drew every PMOS of the chain in a well of its own, still on its
cathode. The main device's well enclosed its channel by 0.31 um (0.62 um for the hv blocker) and its tap
by 0.24 um. The auxiliary and the two divider devices each had a well with the same margins and a 1 by
1 um tap on the left, and a Metal1 spine joined the three taps to the cathode. That layout passed
`signoff run signoff/rectifier.toml` (DRC, LVS, the leakage row and its planted fault) at the same
28,344 um2. It gained nothing (below), so the script draws one well per column again, and its GDS is the
same as before the change (XOR of every layer empty). What stays is the list of junctions that
`make layout` writes beside the GDS (`build/gds/rectifier_wells.spice`): one `ddnwpsub` from each merged
well to VSS, with a rectangle of the same area and edge.

The figures below are the kit's junction terms evaluated on the drawn wells, not a simulation: 70.1 aF/um2
of area (mj 0.387, vj 0.336), 0.471 fF/um of edge (mjsw 0.284, php 0.637), and a corner term that adds
5.6 fF at 0 V to every well whatever its size.

| node | wells | area | edge | area and edge terms at 0 V / 1 V | corner terms at 0 V / 1 V |
|---|---|---|---|---|---|
| n1, before | 1 | 25.5 um2 | 30.2 um | 16.0 / 11.9 fF | 5.6 / 4.0 fF |
| n1, tight | 1 | 26.2 um2 | 28.9 um | 15.4 / 11.5 fF | 5.6 / 4.0 fF |
| each of n2 to n11, before | 1 | 372.0 um2 | 78.2 um | 63.0 / 43.5 fF | 5.6 / 4.0 fF |
| each of n2 to n11, tight | 4 | 60.6 um2 | 77.5 um | 40.8 / 30.4 fF | 22.5 / 16.2 fF |
| VOUT, before | 1 | 133.8 um2 | 46.9 um | 31.5 / 22.4 fF | 5.6 / 4.0 fF |
| VOUT, tight | 1 | 127.9 um2 | 45.7 um | 30.5 / 21.7 fF | 5.6 / 4.0 fF |

The area falls by 84 % but the edge by only 1 %, because the small devices are long and narrow, and each
new well brings its own tap and its own corner term. With every term counted, an inner node holds 47.5 fF
at 1 V before and 46.6 fF with the tight wells, so the tight wells take almost nothing off RF.

The `rfload` bench measures what RF sees. It drives the pin from a 0.478 V sine at 915 MHz through 1 ohm
(no board), starts from the pce bench's preset with 1 Mohm on VOUT, and reads Rp and Cp from the
fundamentals over the last ten RF cycles of 1.5 us at 80 steps per cycle. Cp includes the 50 fF pad. The
figures come from the extracted netlist plus the kit's junction model, one instance per well. The rows
with tight wells are `signoff sim` runs of the bench on the tight-well layout. The other rows ran the
same script by hand with the same corner headers, on the extraction and well list of the layout with one
well per column, which was the layout before the odd columns were redrawn ("before"), or on that extraction with a list whose only
junction sits from VSS to VSS ("none").

| corner | wells | Rp | Cp | VOUT at 1.5 us | loaded Q |
|---|---|---|---|---|---|
| typ | none (extraction alone) | 7.58 k | 420 fF | 2.243 V | 18.3 |
| typ | before | 12.00 k | 625 fF | 2.032 V | 43.1 |
| typ | tight | 12.08 k | 636 fF | 2.004 V | 44.1 |
| slow_cold | none (extraction alone) | 26.50 k | 428 fF | 1.710 V | 65.2 |
| slow_cold | before | 39.87 k | 630 fF | 1.623 V | 144.4 |
| slow_cold | tight | 42.79 k | 642 fF | 1.597 V | 158.0 |
| fast_hot | none (extraction alone) | 1.33 k | 428 fF | 2.647 V | 3.3 |
| fast_hot | before | 1.75 k | 616 fF | 2.575 V | 6.2 |
| fast_hot | tight | 1.72 k | 631 fF | 2.531 V | 6.2 |

The wells add 190 to 215 fF at RF, and the tight wells 11 to 15 fF more than one well per column,
which is the extra corner terms. The loaded Q stays far above the budget's 8 at typ and slow_cold. It
meets 8 at fast_hot only because Rp is low there, where the reverse path is open (Rectifier, "Chain
collapses at fast_hot"), which is no gain. Note that the earlier scratch run with the wells as drawn
read 24.7 k and 2.412 V at typ, and we could not repeat it. Without the change to the junction model
described next, the same run stops within 20 ns.

A smaller RF load needs less edge rather than less area. As an estimate only, we ran the same bench at
typ with a list of one well of 6.2 by 12.3 um per inner column, as if the main device's well were widened
to take the three small devices beside its channel with the long divider device turned upright. This
is not drawn. It gave 9.46 k, 527 fF and a loaded Q
of 28.7. This is still well above 8, so the wells alone cannot bring the match within budget.

**Odd wells moved to the even node above, tried and not kept.** To take the wells off RF, every PMOS of an odd position K
(the main device, its auxiliary and both divider halves, or M1 alone) was given its body on n(K+1), and
the layout drew the two columns of each stage in one n-well on that even node. For the last stage
the well was on VOUT, and device 11 with its small devices shared the hv blocker's well. The kit's deck
accepts lv devices beside the thick-oxide one in one well, and column 11 lies 24 um from the
blocker's ThickGateOx. Each column kept its own outline, and a strip of NWell across the gap joined the two
where their heights overlap. The odd column kept its tap, dropped on Metal4 to the even node's
track, because the even column's tap lies about 26 um from the odd main device and LU.a allows 20 um.
Six wells remained (n2 at 441 um2, n4 to n10 at 835 um2 each, VOUT at 523 um2), the columns did not
move, and the area stayed 28,344 um2. `signoff run signoff/rectifier.toml` passed with DRC, LVS, the
leakage row and the planted RF feed fault. The blocker's planted fault then drew the blocker's well
apart from device 11's and tapped it to n11, and it raised the leakage to 107 nA at fast_hot.

With the odd bodies off their own channel, a main device no longer had its well on one end of its
channel, so the netlist reader was changed to find the string another way, and it keeps that rule. A step now joins two chain nets, which
are VSS, VOUT and every net with a MIM to RF or to VSS. Gate nets have their MIM on their own cathode,
so the auxiliaries and divider halves stay off the string.

The figures below come from the extracted layout plus one kit `ddnwpsub` per drawn well, on the
`rfload` bench (`signoff sim` at each corner). The "before" rows are those of the layout with one
well per column on its cathode (table above).

| corner | wells | Rp | Cp | VOUT at 1.5 us | loaded Q |
|---|---|---|---|---|---|
| typ | before | 12.00 k | 625 fF | 2.032 V | 43.1 |
| typ | odd wells on n(K+1) | 20.11 k | 468 fF | 1.573 V | 54.1 |
| typ | odd wells on n(K+1), no junctions | 20.39 k | 465 fF | 1.543 V | 54.5 |
| slow_cold | before | 39.87 k | 630 fF | 1.623 V | 144.4 |
| slow_cold | odd wells on n(K+1) | 59.57 k | 477 fF | 1.478 V | 163.2 |
| fast_hot | before | 1.75 k | 616 fF | 2.575 V | 6.2 |
| fast_hot | odd wells on n(K+1) | 4.35 k | 463 fF | 1.672 V | 11.6 |

Cp falls by 153 to 157 fF at every corner, and the junctions no longer matter at RF (the row without
them, run by hand with a list whose only junction sits from VSS to VSS, differs by 3 fF). Cp stays
45 fF above the 420 fF of the old extraction alone, because the odd devices' drain and source
junctions now sit between the chain nodes and a quiet well. The loaded Q still rises at every corner,
and fast_hot no longer meets 8, because Rp rises further than Cp falls. At the same drive the chain
delivers 0.46 V less at typ and 0.90 V less at fast_hot. Since the junctions do not cause it, the
loss comes from the moved bodies. The odd main devices conduct with their source two node steps below
their well, and the odd dividers and auxiliaries see body bias too, so the gain at RF is paid for
with output. The chain went back to wells on the cathodes (Rectifier, "Wells taken off RF"); this drawing is kept
in the record only.

**Small wells on the odd nodes.** The odd inner columns (n3 to n11) are now drawn that way. The main
device keeps its two 10 um fingers, and the upper divider half (0.6/8) stands upright beside it with its
gate pad on the far side. The lower half, the auxiliary and the well tap are stacked in a second column
to the right. The gate cap sits above the well, the anode is dropped straight from the main device's
Metal2, and the other drops leave from outside the well. Each of these wells is 6.3 by 10.6 um (66.9 um2
and 33.8 um of edge, against 372 um2 and 78.2 um). The well of n1, the even columns and the blocker are
as before, and so are the device sizes, the schematic and the bounding box (28,344 um2). We kept two
fingers because Magic extracts every finger as a device of its own, and the edge is already under 40 um.
The farthest point of the main device is about 10 um from the tap (LU.a allows 20 um).

The figures come from `signoff sim` runs of the rfload bench on the new extraction and its well list,
with the same drive and preset as the table above:

| corner | Rp | Cp | VOUT at 1.5 us | loaded Q | loaded Q before |
|---|---|---|---|---|---|
| typ | 9.01 k | 492 fF | 2.183 V | 25.5 | 43.1 |
| slow_cold | 30.13 k | 499 fF | 1.702 V | 86.4 | 144.4 |
| fast_hot | 1.47 k | 493 fF | 2.685 V | 4.2 | 6.2 |

Cp falls by 123 to 133 fF at every corner, a little more than the estimate above, and Rp falls with it
towards the figure of the extraction alone, so the chain takes more of the same drive and VOUT rises by
0.08 to 0.15 V. The loaded Q is still above the budget's 8 at typ and slow_cold.

**Junction model stops the run.** With the wells added, the rfload run stopped with 'timestep too small'
at 18.3 ns at typ, on an RF trough. A single `ddnwpsub` driven by a sine reproduces it. In forward bias
past fcs times php, ngspice charges a diode's sidewall with the F1 coefficient of the area term. The kit's
corner term has no area capacitance (so ngspice's defaults mj 0.5 and vj 1 apply), and its charge jumps
from 1.54 fC to 3.29 fC between 0.25 and 0.26 V of forward bias while its capacitance stays smooth. The
area term's own sidewall jumps by 1.9 fC at 0.32 V. The well of n1 swings to -0.35 V at typ, because n1
swings 0.48 V about 0.2 V. The bench now sets fcs to 0.9 on both capacitance terms of every well with
`altermod` before the transient. That moves the switch to the linear extension out to 0.46 V (corner)
and 0.57 V (area), and the depletion charge below those points is unchanged. The bench prints the
coefficients back and checks them, and it fails when any well goes more than 0.459 V forward, where the
model's charge could jump again.

**Gate-net level resolved only to tens of millivolts.** The gate nets settle through their dividers with
a time constant near 1 us at typ, and their level depends on the simulator's settings by more than the
row can afford. From the same preset at typ on the extracted chain, the offset n5 - g5 after 0.6 us read
0.250 V at 80 steps per RF cycle, 0.290 V at 160, 0.283 V at 320, and 0.226 V at 80 or 160 steps with
six 0 V probes in series with g5's terminals. At 160 steps per cycle the chain then fell to 2.08 V
within 1.5 us, while at 80 it settled. The probes show why. At typ g5's lower diode pulls 2.4 nA down,
its upper diode gives 0.8 nA, and each finger of the main device leaks 0.2 to 0.3 nA of gate current into
g5, while the gate MIM carries a displacement current near 0.2 mA peak on every RF cycle. A gate net held
by a few nanoamps against that is at the limit of what the solver resolves at reltol 1e-4, and at
slow_cold, where the divider carries 26 pA, the main device's gate current sets the level. This is open.
A stiffer hold costs its current at fast_hot, where the same divider already carries 12 nA.

**Netlist reader refused the extracted chain.** The extracted netlist lists each finger as a device, so
gate net g7 appeared on two main devices and the pce and sens benches stopped before simulating in the
first clean-clone run. The reader now accepts several devices across the same pair of string nodes and
still refuses a gate net on two different main devices (`tests/test_netlist.py`).

**RF load taken out of the drawing.** On the Q = 30 board every femtofarad at RF is power lost in the
inductor, and at the settled typ point the pin carried 494 fF. Everything from RF, an odd node or an
odd gate net to a quiet net (VSS, VOUT, an even node or an even gate net) loads the pin. In the rfload
run at typ the odd nodes follow RF at 0.94 to 0.95 of its fundamental and the odd gate nets at 0.82 to
0.83, so a capacitance on an odd node costs about 0.95 of itself at the pin. We took three steps, each
checked by DRC, LVS and an rfload run at typ (0.478 V drive, extracted chain plus the kit's junction
for each drawn well, Cp with the pad):

| drawing | Rp | Cp | VOUT at 1.5 us | loaded Q |
|---|---|---|---|---|
| compact odd wells, 48 um pitch (before) | 9.01 k | 491.7 fF | 2.183 V | 25.5 |
| anode on the inner diffusion strip | 8.49 k | 455.8 fF | 2.248 V | 22.3 |
| odd columns and M1 at the top of the row | 8.42 k | 446.5 fF | 2.257 V | 21.6 |
| every inner column compact, 30 um pitch, one coupling plate | 8.57 k | 417.0 fF | 2.240 V | 20.6 |

The first step is in the devices, not the wiring. A main device of two fingers has two outer diffusion
strips and one inner strip that its fingers share. Magic gives an outer strip 3.4 um2 and 20.7 um of
edge per finger, and the inner strip 1.9 um2 and 10.4 um. The cathode strips are shorted to their
own well, but the anode's junction to the cathode's well always joins an odd and an even node (VSS and
n1 for M1, n11 and VOUT for the blocker), so it loads RF. The anode now sits on the inner strip and the
cathode on the outer ones. By the kit's PSP junction parameters (0.86 fF/um2 of bottom and 0.032 fF/um
of STI edge) that takes about 3 fF off each main device at zero bias, and the blocker's n11 moves from
two outer and four inner strips to its five inner ones. The schematic is unchanged, because LVS
exchanges source and drain freely. The rfload run shows 36 fF less.

The second step moved the odd columns and M1 to the top of the row, next to the odd tracks, which cut
about 30 um of Metal4 drop from every odd node. The third redrew the even columns, which still had
the wide first layout (a 16.3 by 22.8 um well around the upper divider half lying flat), as the same
compact column as the odd ones, also at the top of the row. The odd node of an even column (its anode)
keeps a short drop, and the even nodes take the long drops down to their tracks. The stage pitch falls
from 48 to 30 um, the odd tracks get about 18 um shorter, and the six coupling caps' bottom plates, now
2.8 um apart, merge into one Metal5 plate with no trunk, which has far less edge than six plates on a
trunk. The even wells are now 6.3 by 10.6 um like the odd ones, and the area falls from 28,344 to 14,901
um2. The extracted wiring, counted with `python3 doc/rf_wiring.py` on the netlists of the first and
last rfload runs (run folder, `netlists/rectifier.spice`):

| net | to VSS, before | to all quiet nets, before | to VSS, now | to all quiet nets, now |
|---|---|---|---|---|
| RF | 62.0 fF | 62.0 fF | 44.5 fF | 44.8 fF |
| n1 | 16.1 fF | 19.6 fF | 12.6 fF | 15.5 fF |
| n3 | 12.4 fF | 18.6 fF | 8.1 fF | 13.4 fF |
| n5 | 12.1 fF | 18.5 fF | 8.0 fF | 13.3 fF |
| n7 | 12.4 fF | 18.6 fF | 8.1 fF | 13.4 fF |
| n9 | 12.1 fF | 18.4 fF | 8.0 fF | 13.3 fF |
| n11 | 10.0 fF | 21.5 fF | 7.3 fF | 18.5 fF |
| g3 to g11, each | 2.4 fF | 3.2 fF | 2.3 fF | 2.7 fF |
| all of them | 149.3 fF | 193.3 fF | 108.0 fF | 146.0 fF |

At slow_cold the rfload run now gives 29.34 k, 421.1 fF and a loaded Q of 71.0 (86.4 before), and at
fast_hot 1.31 k, 425.0 fF and 3.2 (4.2 before).

Some options were worked out and not drawn:

- Turning the coupling MIM, so that its TopMetal1 plate is on RF and its Metal5 plate on the odd node,
  does not help. The Metal5 plate would still load the pin at 0.95 of itself, and six plates on six odd
  nodes could no longer merge. By the kit's extraction rules six separate plates hold about 50 fF to
  the substrate, or 47 fF at the pin, against 44.5 fF for the merged plate on RF, before any RF link
  between the top plates.
- Thinner or higher RF wiring saves little, because edge capacitance dominates on these layers (Metal5
  7.1 aF/um2 of area and 27.5 aF/um of edge to the substrate, TopMetal1 5.6 aF/um2 and 37.4 aF/um).
  The extraction has no resistance either, so it would not show what a narrow RF feed costs. Merging
  the plates removes edge instead.
- The odd wells stay 6.3 by 10.6 um. The main device's 10 um fingers set the height and the small
  devices beside them the width, and stacking the small devices above the main device gives more edge.
- The blocker's 8.8 fF from n11 to VOUT is mostly its ten fingers' Metal1 strips beside their VOUT
  gates and strips, inside the PCell. Moving the Metal1 bar that joins the outer strips 0.16 um
  further from the inner strips' ends changed it by less than 0.01 fF, so it was not kept. The 2.4 to
  2.6 fF between neighbouring odd and even nodes is likewise mostly inside the main devices.

The first move of the odd columns failed DRC (TM1.b, two errors at x = 108.5 and 204.5 um). The gate
cap's TopMetal1 plate came within 1.1 um of the TopMetal1 pad of the coupling cap's strap on the lower
odd track, and TM1.b needs 1.64 um. The gate cap now stays 1.8 um under the odd tracks. The three
planted faults that patch the layout script were regenerated against the new drawing. With their
patched schematics, the blocker and coupling-cap faults still pass DRC and LVS, and the blocker fault
still fails the leakage row (143.6 nA at fast_hot, at most 5 nA).

**Tracking gate bias drawn.** The two divider halves are gone from the columns. The bias diode (lv
2/0.13) takes the lower half's place beside the main device, under the auxiliary, in the same well on
nK. Its left strip and gate join the gK spine. Its right strip gets the cathode on Metal2 from the main
device's outer strip and passes it on to the auxiliary's gate, so only the tap still climbs to the
cathode bus. Without the upright 0.6/8 half every inner well shrinks from 6.3 by 10.6 um to 4.05 by
10.6 um (43.0 um2 and 29.3 um of edge, against 66.9 um2 and 33.8 um).

The NMOS are placed so that only one short wire touches a net that rides on RF. The hv cascode sits
0.72 um under each well (NW.d1 asks 0.62 um). Its drain is a 1 um Metal1 stub from the gK spine's via
stack, and its gate is on one Metal1 line on n6 that runs under all ten columns and joins the n6 track.
Everything on the far side of the cascode (cK, n2, n6 and VSS) is quiet. An 80 um sink does not fit
in a 15 um column, so the sinks lie in a bank of ten rows at 1.53 um pitch under the storage caps, where
the Metal5 VSS plates cover them. Each cK drops on Metal2 straight from its cascode to its sink's drain,
so the sinks of columns 2 to 6 run right from their column and those of columns 7 to 11 run left. All
ten then overlap between x = 80 and 94 um, and their gates are contacted there on one Metal1 line that
goes up to the n2 track. Each source drops on Metal1 to the VSS trunk, and a ptap at the top of every
such line keeps the cascodes within 20 um of a substrate tie (LU.b). Every sink is drawn as one device,
so the schematic is unchanged. The sizes are the parameters `BIAS_DIODE`, `CASCODE` and `SINK` at the
top of `layout/rectifier.py`, and the bank is placed from the PCell's outline. The script stops with an
error if the sinks get shorter than about 64 um, because they then no longer share a stretch for the
gate line.

The first drawing failed DRC twice. The Metal1 pads under the Via1s on the cascode sources and the sink
drains were 0.06 um2 (M1.d asks 0.09 um2), so they are now 0.26 by 0.36 um. The deck also grows its own
nBuLay inside every well wider than 3 um, and at the narrower well the tap's nBuLay stuck out above
that region and left a notch of 0.89 um (NBL.a, two errors per column). The tap now sits 0.8 um lower,
inside the height of the grown layer.

`signoff run signoff/rectifier.toml` passes DRC, LVS (74 devices), the leakage row (0.40 nA at
fast_hot) and the planted RF feed fault, which LVS catches. The three layout fault patches were
regenerated against this drawing. With its patched schematic the blocker fault passes DRC and LVS and
fails the leakage row at 1123 nA (143.6 nA before the bias was drawn). We have not looked into why the
fault leaks more now. The coupling-cap fault passes DRC and LVS with its patched schematic, and its
`model_pce` row was not rerun.

The rfload bench (`signoff sim signoff/smidgen-wake.toml rfload --corner typ --samples 0 --out
build/rf_typ`, and likewise at the other two corners) gives:

| corner | drawing | Rp | Cp | VOUT at 1.5 us | loaded Q |
|---|---|---|---|---|---|
| typ | compact columns, divider | 8.57 k | 417.0 fF | 2.240 V | 20.6 |
| typ | tracking bias drawn | 10.81 k | 408.4 fF | 2.076 V | 25.4 |
| slow_cold | compact columns, divider | 29.34 k | 421.1 fF | not recorded | 71.0 |
| slow_cold | tracking bias drawn | 16.04 k | 412.7 fF | 1.954 V | 38.1 |
| fast_hot | compact columns, divider | 1.31 k | 425.0 fF | not recorded | 3.2 |
| fast_hot | tracking bias drawn | 8.15 k | 403.4 fF | 2.203 V | 18.9 |

Cp falls by 8 to 22 fF. The smaller wells and the missing long divider device account for that,
since the extracted wiring from RF, the odd nodes and the odd gate nets to quiet nets rose from 146.0
to 148.9 fF (`python3 doc/rf_wiring.py`). The cascode stubs add 0.3 fF to each of g3 to g11 and the
Metal2 cathode bridges 0.4 to 0.5 fF to each odd node. The shift in Rp follows from the bias rather than the drawing.
The gate level at typ is less negative than the divider's, so the chain takes less of the same drive
and VOUT falls by 0.16 V. At fast_hot the reverse path closes, so Rp rises sixfold and the loaded Q
with it, as in the trial on the edited netlist (Tracking gate bias). The loaded Q therefore says
little about PCE here, and the board has not been chosen again for these Rp and Cp.

**Bias at the searched sizes.** The sizes that the search chose (Tracking gate bias, "Sizes on the
compact drawing") needed three changes to the drawing. An lv PMOS of 0.15 um is a dogbone in the kit:
its channel is narrower than the 0.3 um contact ends, and its gate and second strip sit 0.03 and
0.06 um off the usual pitch. The first draw at that width failed Gat.b, Gat.e, M1.b and M1.d, because
the gate bar stopped 0.075 um short of the PCell's poly and the strip pads missed the contact metal.
The device helper now reads its strips, gates and poly end from the PCell and gives a dogbone's
across pad 0.44 um of height. At 160 um the sinks' sources lie past the ends of the caps, so their
ties missed the VSS trunk (LVS found every sink joined to VSS only through the substrate), and no tie
lay within 20 um of a cascode (LU.b). The VSS trunk now reaches every source tie, and each cascode
has a ptap of its own 6 um to the right of its column, with a Metal4 drop to the trunk. Position 3's
cascode takes its gate on n3: its stub leaves the gate tab downwards, turns left away from the c3
line, and climbs to the n3 track on Metal4 1 um left of the column, clear of the anode's drop. The n6
line under the columns sits 1.3 um below the cascode gates to leave room for that turn. The sink bank
is now as wide as the sinks, so the area grows from 14,901 to 25,580 um2. `signoff run
signoff/rectifier.toml` gives SIGNOFF PASS (DRC, LVS, the leakage row and the RF feed fault), and the
three layout fault patches were made again against this drawing.

## Rectifier model

`model/rectifier.va` describes the chain from VOUT to VSS as a current source with a knee, plus the
reverse leakage of the output blocker. The available power is an instance parameter (`pav_dbm`) and not
an RF port, so the model runs at the storage node's time scale. A 100 nF charge-up takes tens of
milliseconds, which at the chain's RF step would cost days. The equations, with P the available power
in mW and V the voltage from VOUT to VSS, are:

    I_out = I_sc / (1 + exp((V - V_oc) / V_knee)) - I_leak
    I_sc  = isc_ref * P^isc_slope
    V_oc  = voc_ref * P^voc_slope
    I_leak = ioff * (1 - exp(-V / V_T)) * exp(ileak_slope * V)

Well below V_oc every stage pumps a fixed charge per RF cycle, so the output is a current source. Near
V_oc the main devices stop conducting forwards and the current falls off over V_knee. Past V_oc only the
leakage is left, so with RF off (P near 0) the model is the blocker's off-current. A Thevenin source
(open-circuit voltage and output resistance that follow the power) was tried first and does not describe
the chain ("Thevenin form" below).

### Fit

The `model` bench (`python3 -m measure.model`, cell rectifier) simulates the extracted chain on the
board with VOUT forced by a DC source, so the mean output current over the last 200 RF cycles needs no
output RC to settle. Every run starts from the pce bench's preset and lasts 2 us (nine 200-cycle
windows). Two chains with RF off, held at 1.0 and 2.0 V for 40 ms as in the leak bench, set the
leakage. The fit points leave out -15 dBm into 1 Mohm. The model is then compiled with OpenVAF and
solved at -15 dBm into 1 Mohm. The chain is forced 0.1 V either side of the model's VOUT, and its own
output is where the line through those two points meets the 1 Mohm load line.

| point | forced VOUT | chain current | last window against the one before |
|---|---|---|---|
| fit, -15 dBm | 1.9 V | 2.3433 uA | +0.58 % |
| fit, -15 dBm | 2.1 V | 2.2554 uA | +0.59 % |
| fit, -15 dBm | 2.4 V | 1.9916 uA | +0.21 % |
| fit, -13 dBm | 2.6 V | 4.0240 uA | -0.16 % |
| fit, -13 dBm | 3.0 V | 2.4107 uA | -0.21 % |
| fit, RF off | 1.0 V | -4.171 pA | |
| fit, RF off | 2.0 V | -4.736 pA | |
| held out, -15 dBm | 2.0935 V | 2.2589 uA | +0.60 % |
| held out, -15 dBm | 2.2935 V | 2.1130 uA | +0.41 % |

Fitted parameters at typ (five RF points, five parameters, so the fit meets every point exactly):

| parameter | typ |
|---|---|
| isc_ref | 803.3 uA |
| isc_slope | 1.678 |
| voc_ref | 3.701 V |
| voc_slope | 0.0762 |
| vknee | 0.300 V |
| ioff | 3.67 pA |
| ileak_slope | 0.127 /V |

At -15 dBm into 1 Mohm the model gives 2.1935 V (PCE 15.22 %) and the extracted chain 2.1891 V, so the
model is 4.4 mV high against the 60 mV of the specification (`signoff sim ... model --corner typ`,
extracted chain). The pce bench, which settles the chain on its 1 Mohm load over up to twelve runs,
gives 2.263 V at typ. The 2 us forced runs are still moving by up to 0.6 % a window, and at 2.263 V the
model gives 2.137 uA, 6 % below the pce bench's settled current. The held-out figure compares like with
like, but the model's absolute PCE is about 1 point below the pce bench's 16.19 %.

The bench cost 951 CPU s of ngspice at typ (seven chain runs of 2 us, two at a time, 9 min 14 s of wall
time on the shared machine), against the 12 CPU minutes that we aimed at. Dropping the -15 dBm point at
1.9 V would bring it near 14 minutes, but then the knee is not pinned.

`make model-sweep` runs the fitted model from -25 to -10 dBm into 1 Mohm and 500 kohm, and charges 100 nF
from 0 V at -15 dBm. Its table is `doc/model_sweep.md`. From the typ fit the charge to 1.65 V takes
67.8 ms. The model was fitted at -15 and -13 dBm only, and outside that range it is an extrapolation: at
-19 and -22 dBm into 1 Mohm it gives 0.521 and 0.163 V, where the sens bench measures 1.053 and 0.561 V
on the extracted chain. The sweep below -16 dBm is therefore not to be trusted yet.

### Other corners

The fit points are fixed voltages chosen around the typ output, and the runs are 2 us long, so the bench
does not yet serve the other corners (`signoff sim ... model`, extracted chain):

| corner | fit | model at -15 dBm, 1 Mohm | chain from the held-out runs | model_fit |
|---|---|---|---|---|
| typ | exact, five points | 2.1935 V, 15.22 % | 2.1891 V | +4.4 mV |
| slow_cold | 0.36 % worst point, but voc_ref 2.2e44 V, voc_slope 33.5, vknee 2.43 V | 1.1168 V, 3.94 % | 1.1515 V | -34.8 mV |
| fast_hot | no fit: at -13 dBm and 3.0 V the chain drives current back into VOUT | | | not measured |

At slow_cold the chain delivers 0.91 uA at 1.9 V after 2 us, where the pce bench settles at 1.777 V
into 1 Mohm. The gate nets there settle with a time constant near 37 us (Rectifier), so the forced runs
are far from settled. Every fit point also lies past the knee, which leaves V_oc free. The -34.8 mV
compares two figures from the same unsettled runs and says nothing of the chain at slow_cold. At
fast_hot the chain settles at 1.781 V into 1 Mohm, so 2.4 V at -15 dBm (0.035 uA) and 3.0 V at -13 dBm
lie at or past its open-circuit voltage, and the bench stops as it should. Fit points that follow each
corner's output, and runs long enough for its gate nets, are still to be done.

### Design failures and fixes

**Thevenin form.** The first model was a Thevenin source whose open-circuit voltage rose with the square
root of the power and whose output resistance followed a power law. It failed twice at typ. At -16 and
-14 dBm (1.8 and 2.2 V, 2.2 and 2.7 V) the line through each power's two points gave an open-circuit
voltage that fell as the power rose (5.33 V at -16 dBm, 4.07 V at -14 dBm), so the fitted gain came out
at -30.7 V and the fit refused it. At -15 and -13 dBm (2.1 and 2.4 V, 2.6 and 3.0 V) the gain came out at
-23.2 V, and the compiled model refused it as out of its range. The chain's current is nearly flat
well below its output and falls steeply above it (at -15 dBm 2.34 uA at 1.9 V, 1.99 uA at 2.4 V), and a
line through two points reads that as an output resistance that depends on where the points sit. The
knee form above follows that shape with one more parameter, and a third point at -15 dBm pins it.

**Forced runs far from their power's operating point.** The first fit points were at -18 dBm (1.0 and
1.4 V) and -12 dBm (2.8 and 3.4 V). At -18 dBm the chain's current was still rising after 2 us (0.29 to
0.49 uA at 1.0 V, about 1.5 % a window), and at -12 dBm the current fell from 4.85 to 0.93 uA between
2.8 and 3.4 V. Neither pair was usable in 2 us. The points now sit within 0.4 V of each power's 1 Mohm
output.

**Sign of the forcing source's current.** The chain's current flows into VOUT and on through the forcing
source, so `i(vforce)` is positive when the chain delivers. The first bench negated it and stopped with
"the chain delivers no current".

### Planted fault

`tests/faults/coupling_cap_tenth.patch` draws the coupling capacitor of n5 at 8.2 by 8.2 um, a tenth of
the others, in the schematic and in the layout script. It is judged on the row `model_pce` (the model's
PCE at -15 dBm into 1 Mohm, at least 15 %, the specification's limit). With the patch applied to a copy,
the model bench at typ refits the model on the faulty chain and gives 13.49 % (VOUT 2.065 V), so the row
fails, while the model still agrees with that chain within 7.4 mV (`signoff sim ... model --corner typ`
on the patched copy, extracted). The fit points fell by 7.5 to 33 % in current, most at -13 dBm and
3.0 V.

## Limiter and load switch

The limiter is a shunt on VSTOR that holds it near 17/2 of VREF (2.71 V at typ, 2.83 V at slow_cold,
2.79 V at fast_hot with 10 uA to absorb, `clamp` bench, schematic). It is there for the radio's sleep
in a strong field, when the chain delivers more than the radio takes and nothing else would stop VSTOR
below the 3.3 V rating of the hv devices.

| part | what it does |
|---|---|
| sense divider | 17 equal diode-connected hv PMOS, each in its own well, with the tap two diodes up (TAP = 2/17 of VSTOR). The diodes carry pA and set the DC ratio by count, and 17 equal MIMs (2 above the tap, 15 below) hold the same ratio while VSTOR moves. |
| bias stack | four diode-connected hv PMOS from VSTOR, each at VSTOR/4, so the stack current is subthreshold at 2.0 V and grows about 90 times by 2.85 V at typ. The error amplifier's tail is four times the stack current. |
| error amplifier | PMOS pair comparing TAP with VREF, NMOS diode loads, and a current-mirror output stage that drives GATE with eight times the pair's current difference. |
| shunt | a small hv NMOS from VSTOR with GATE on its gate, in series with an enable device driven by READY. |
| supply ready | HOLD is pulled up by the off-current of a wide PMOS and held at VSTOR through a 40 fF MIM, and pulled down by about sixteen units of the reference current (VBN). An inverter with a low threshold drives READY from it, so the shunt path stays off while the reference current is absent, however fast VSTOR rises. |

The window has to absorb the spread of VREF as well as the limiter's own offset times 8.5, so the
clamp is centred near 2.75 V rather than just under 3.0 V. The limiter takes 3.3 nA at 2.0 V at
typ (`clamp` bench, schematic), within its 5 nA share of the iq budget, and the whole monitor takes
85.5 nA (`iq` bench, typ, schematic).

The load switch is unchanged. Its drop at 100 uA is taken at each corner's falling trip plus 20 mV,
reached from above, by the `header` bench, which also checks that VLOAD stays below 0.1 V across
1 Mohm once PG has fallen.

### Results

Every figure is from the schematic, at each corner's own temperature.

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| VSTOR held against 10 uA | 2.716 V | 2.828 V | 2.794 V | `clamp` |
| limiter current at VSTOR = 2.0 V | 3.3 nA | 0.07 nA | 53 nA | `clamp` |
| VSTOR peak, 10 uA from 2.0 V into 16 pF | 2.95 V | 3.33 V | 2.87 V | `clamp` (printed only) |
| harvest taken by the limiter, 0 to 2.9 V at 0.6 V/us, no reference | 1.9 % | 1.9 % | 5.1 % | `readyramp` |
| highest READY in that rise | 40 mV | 50 mV | 27 mV | `readyramp` |
| unloaded VSTOR peak after RF on | 2.703 V | not settled | 2.493 V | `unloaded` |
| unloaded VSTOR settled | 2.700 V | not settled | 2.136 V | `unloaded` |
| falling trip | 1.444 V | 1.463 V | 1.491 V | `header` |
| header drop at 100 uA, falling trip plus 20 mV | 34.2 mV | 36.9 mV | 30.7 mV | `header` |
| VLOAD below the falling trip, 1 Mohm | 0.3 uV | -1.2 uV | 121 uV | `header` |

The two unloaded rows come from the readiness circuit and comparator before the fixes below, and
have not been run again. At fast_hot the readyramp figure is mostly the amplifier's own bias, which
grows steeply with VSTOR by design, while READY stays at 27 mV.

The first-cut diode chain cannot lift an unloaded VSTOR to the clamp at fast_hot. After the
pump-up dip it settles at 2.14 V, because the monitor takes about 0.7 uA there (0.6 uA of it in the
reference), so the unloaded rows are met there without the limiter acting. At typ VSTOR creeps up
to the clamp and settles at 2.70 V. At slow_cold the dip lasts 6 us and VSTOR is still rising by
17 mV/us at 2.64 V when the 16 us run ends, so that run fails its settling check. The limiter is sized for the adaptive chain, and the `clamp`
bench shows that it holds 10 uA below 2.83 V at every corner.

At VSTOR held at 3.0 V by a stiff source (`soa` bench, monitor case, typ) every limiter device sees
at most 2.99 V, and the shunt takes 0.68 mA.

### Design failures and fixes

Figures in this section come from a scratch testbench unless a project bench is named: the
reference and the limiter on a 16 pF storage node (10 pF plus an estimate of the chain's own
capacitance), charged to 2.4 V by a source that then lets go, and fed by an ideal current source
of 4 uA (0.25 V/us) or 10 uA (0.6 V/us). Every figure is from the schematic.

**Hold-off that fired on the approach.** The first cut held the shunt gate low through an NMOS
whose gate was coupled to VSTOR by a MIM and pulled down by a copy of the reference current. On a
0.6 V/us approach the MIM lifted that gate faster than the nA copy could discharge it, so the
hold-off closed just as the clamp was needed, and VSTOR ran to 7.5 V at typ. The hold-off is now an
enable device in series with the shunt, driven by READY, which is pulled up to VSTOR by a copy of
the reference current. Once READY is at VSTOR it follows any ramp. Without the reference it is held
low only by pA, which a fast ramp can overcome (see the last note).

**Shunt gate floating up at low VSTOR.** At slow_cold the tail is a few pA below 2 V, so nothing
held the shunt gate low and it drifted to 0.7 V at VSTOR = 2.0 V, drawing 170 nA. A quarter-unit
keeper from VBN now holds the gate low. It costs nothing at rest, because the gate sits at 0 V.

**Clamp too slow with a comparator-style first stage.** With a mirror load and the shunt on the
mirror output, the gate can only be charged with the tail current times the pair's steering,
which is a few nA at the start of the approach. VSTOR peaked at 3.6 V at typ (10 uA). The
current-mirror output stage gives eight times that current, and the shunt was made small
(2/0.5 um instead of 10/1 um) because GATE can now swing nearly to VSTOR. A feed-forward MIM from
VSTOR to GATE was tried and dropped: it raised the peak at typ by 20 to 40 mV and lifted GATE
during the start-up ramp.

**Bias spread between corners.** The stack current at a fixed voltage differs by about 15 times
between fast_hot and slow_cold at 2.85 V, and by about 200 times at 2.0 V. Sizing it for speed at
slow_cold leaves fast_hot with 66 nA at 2.0 V against 3.7 nA at typ and 0.1 nA at slow_cold (`clamp`
bench), and a bias limit from the reference
current made both corners slow (peak 4.6 V at slow_cold), so it was dropped. The 5 nA share holds
at typ. A three-diode stack was tried and took 11 nA at typ at 2.0 V.

**VREF moves during the approach.** On a 0.25 V/us ramp VREF rises by 9 mV at slow_cold through the
reference's own supply coupling, and by about 3 mV more through the pair's gate when the tail node
follows TAP. Because the limiter senses at 8.5 times VREF, that is 100 mV of late clamp, and it is
the main part of the slow_cold peak (3.04 V at 4 uA, 3.18 V at 10 uA, from 2.4 V). A smaller pair
(4/1 um instead of 4/2 um) removed part of the kickback. A filter between VREF and the pair was
not used, because its capacitor would load VREF at start-up.

**Shunt path closed without the reference on a fast ramp.** READY was pulled up by a copy of the
reference current and had no other pull-down than pA. When VSTOR rose at 0.6 V/us with VREF and VBN
at 0 V (scratch testbench), the drain junction of the READY pull-up coupled READY to 0.7 to 0.95 V,
the enable device half conducted, and the amplifier, which reads VREF = 0 as an overvoltage, drove
GATE high. VSTOR was then held at 2.0 V (fast_hot) to 2.4 V (slow_cold) against 10 uA. A 24 to 54 fF
MIM from READY to VSS kept READY below 0.3 to 0.5 V, but the quarter-unit copy of the reference
current is only tens of pA at 1.2 V at slow_cold, so READY then no longer rose once the reference ran.

We turned the node around, as in the comparator's supply-ready latch. HOLD is high when the limiter is
not ready. Its pull-up is the off-current of a wide PMOS, which needs no bias, and a 40 fF MIM to
VSTOR makes it follow any rise while the bias is absent. About sixteen units of VBN pull it down once
the reference runs, and READY is HOLD inverted. Once HOLD is low, the MIM can lift it by at most 0.85
of a rise, which stays below the inverter's threshold, and the pull-down removes the rest. Neither
state draws more than leakage, so the limiter takes 0.4 nA less at typ than before. The readiness stays
inside the limiter, so the limiter has no new port and the `clamp` bench needs no comparator.

The `readyramp` bench is the fast-ramp case: 10 uA into 16 pF from 0 V, VREF and VBN held at 0 V
through 100 kohm, up to VSTOR = 2.9 V. With the old pull-up VSTOR never reaches 2.9 V at typ and
fast_hot, and READY reaches 0.80 V at slow_cold. With HOLD, READY stays at or below 50 mV and the
limiter takes 1.9 to 5.1 % of the harvest (Results). The first sizing failed on the same bench. A
strong PMOS and weak NMOS in the inverter (threshold near 0.6 VDD) with 25 fF on HOLD let READY reach
0.37 V at fast_hot, where HOLD followed only 0.68 of VSTOR because the 8/2.5 um pull-down's gate
loaded it. A 2/0.6 um pull-down, a 40 fF MIM and a low-threshold inverter fixed it.

**Header drop not taken at slow_cold.** At slow_cold the `header` bench took the falling trip at
1.324 V on the 0.1 V/ms ramp down, but PG fell 220 us into the hold at 1.344 V, before the drop
could be measured (schematic). The load is not involved, and two faults in the comparator add up.

The first is delay. At the hold, HDIV was already 1.5 mV below VREF (0.3306 V against 0.3320 V),
because the comparator's static falling point was 1.350 V, and the ramp read it 26.2 mV late. The
tail is 20 units of 0.14 nA there (VBN 0.455 V at 1.34 V), so the first stage needed about 260 us to
pull B from its rest near the tail node (1.0 V) down to about 0.4 V, where C turns over. In the hold,
B fell at about 2 mV/us. The architecture gives the comparator 5 mV of delay at 0.1 V/ms.

The second is the hysteresis tap. HDIV sat at 0.246 of VSTOR instead of 2/9, so the falling point
was 1.350 V instead of 4.5 VREF = 1.494 V. With a MIM across each diode, HDIV had only 0.64 pF to
the rails, and the gate of M1H (40 um2) couples it to the tail node T, which rises by about 0.7 V as
the reference starts. After the 0 to 1.2 V step HDIV started at 0.219 of VSTOR and drifted to 0.265
within 100 us. The hysteresis diodes carry only 0.6 pA at 0.14 V each at slow_cold, so they cannot
restore the DC ratio within milliseconds, and the falling trip depended on the storage history. This
also cost header margin, since the drop was taken about 0.15 V lower than at the intended trip.

Two changes fix it:

- A clamp diode on B (0.6/10 um, the same length as the mirror XL2) carries about one unit at B's
  balance, so while PG is high B rests near 0.59 V instead of 1.0 V (slow_cold). It is off where C
  turns over, so the trip itself does not move.
- The nine hysteresis MIMs are placed two from VDD to HDIV and seven from HDIV to VSS. The ratio is
  the same 2/9, HDIV now has 9 pF to the rails, and the gate coupling moves it 14 times less.

On a scratch copy of the `header` deck at slow_cold, HDIV sits at 0.2246 of VSTOR and the ramp reads
the falling point 14.8 mV late (schematic). The drop is taken at every corner (Results), the rising
trip moved up by 2 to 5 mV where we compared it (typ 27 C, slow_cold 0 C, fast_hot 70 C), and the
hysteresis reads 167 to 213 mV over the three corners at 0, 27 and 70 C (`trip` bench, schematic).
With PG low the clamp carries no current, and the whole monitor's iq at typ stays at 85.5 nA.

Four other versions failed:

| change | result |
|---|---|
| XN2 at 2/0.5 um instead of 4/1 um, less gate on B | delay 22.8 mV at slow_cold, and a false PG at VSTOR = 0.43 V at fast_hot 70 C (`trip` bench) |
| a short clamp (0.3/2.25 um) with XN2 at 1/2 um | delay 7.9 mV at slow_cold, but at fast_hot the clamp held B at 0.45 V, 0.14 V below A. C, D and E settled mid-rail with both hysteresis switches half on, and PG followed VSTOR down to 1.0 V (`header` bench) |
| the same clamp with XN2 at 2/0.5 um | the same mid-rail state at fast_hot |
| the split MIMs with the short clamp and XN2 at 1/2 um | while D fell and E rose, both A-side switches were off for about 10 us, A lost its current and B returned high, so PG fell, rose again and fell for good 100 us later (slow_cold). With the 0.6/10 um clamp B cannot return that far, and PG falls once |

The remaining delay comes from the first stage's current, 20 units of a reference unit that falls
from 0.82 nA at 2.0 V to 0.14 nA at 1.34 V at slow_cold. It leaves about 5 mV of the header's 20 mV
at slow_cold, and a reference whose unit current holds up at low VSTOR would widen it.

## Whole circuit and sign-off runs

**Header bench fails at slow_cold after the merge.** With the repaired comparator in, the `header` bench
at slow_cold found PG already low when VSTOR was held at the ramp's falling trip plus 20 mV (first
clean-clone run, schematic), so the drop was not taken. The limiter's own runs, made with the first
cut's comparator, took it at 35.0 mV. The cause and the fix are under Limiter and load switch.

**Trip runs at a 0.5 us step ceiling.** The ceiling was the first cut's cure for the solver stops. With
the charge tolerance at 1e-17 C the cause is gone, and at typ 27 C a 5 us ceiling gives the same rising
trip (1.6224 V) and hysteresis (172.85 against 172.88 mV) in a seventh of the CPU time; eight mismatch
samples at typ all finished (1.594 to 1.648 V, `signoff sim ... trip --samples 8`).

**Whole-circuit runs are slow.** At slow_cold the whole circuit costs about 107 CPU s per simulated us
and twice that with the charge tolerance at 1e-17 C (2 us of RF, ngspice alone, schematic), because all
the monitor's devices are evaluated at the chain's RF step. The RF-off hold of 250 us costs 1.4 s with
a 1 us step ceiling, so the whole-circuit decks now take that ceiling and keep the default charge
tolerance. In the first clean-clone run the three startup runs were still going after 40 minutes.

**Start-up on the extracted chain.** With the board chosen on the extracted rectifier, the `startup`
bench at typ gives PG 8.37 us after RF on, PG at most 0.099 V before it, VSTOR 1.806 V at PG, VLOAD at
most 0.021 V before PG and 0.45 mV below VSTOR after it (`signoff sim`, extracted chain, monitor
schematic). On a machine loaded to about 9 of its 8 cores the run took about 43 minutes, over the
bench's 20, so the bench now has 40 minutes and the run ends 1 us after PG instead of 3 us. The sign-off
read the gap of 0.45 mV as a figure missing its unit's prefix, so the bench lists it as printed.
At fast_hot PG comes 6.96 us after RF on (PG at most 0.098 V before it). At slow_cold PG never asserts
within the 15 us of RF: VSTOR holds near 1.20 V for 5 us while the chain fills and then rises by about
18 mV/us, to 1.350 V at 14 us, against a trip near 1.69 V, so PG would come near 30 us. That is the
chain's 10 % PCE at slow_cold (`signoff sim` of each corner, extracted chain).

**Unloaded run still rising.** At typ the `unloaded` run dips from 2.48 to 2.40 V over the first 4 us
while the empty chain fills, and then rises with a time constant of about 3 us, to 2.684 V at the end
of the 16 us of RF. The last two 2 us windows still differ by 10.7 mV against the 3 mV the measurement
allows, so neither row is judged (`signoff sim`, extracted chain). The run needs about 5 us more of RF,
or the chain's nodes preset to their shares of VSTOR so that the dip goes.
In the clean-clone run of 2026-12-23, with every bench sharing the 8 cores, none of the three unloaded
runs finished within the bench's 30 minutes, and the pce and sens runs at slow_cold ended at their
time-outs too, so those rows were not judged there (`.ci/run`, 3118 s).

**Start-up time depended on the integration method.** The whole-circuit runs used gear at reltol 1e-4,
and t_pg at typ moved by 1.6 us between integration settings (`startup` bench at typ, extracted chain,
monitor schematic, one run each):

| method | reltol | t_pg | time points |
|---|---|---|---|
| gear | 1e-4 | 8.16 us (clean-clone run of 2026-12-23) | about 45,000 per us of RF |
| gear | 3e-5 | 7.16 us | 579,050 |
| trap | 3e-5 | 6.86 us | 374,792 |
| trap | 1e-4 | 6.96 us | 232,710 |
| trap | 3e-4 | 7.95 us | 169,498 |
| trap, xmu=0.49 | 1e-4 | 8.46 us | |
| trap, xmu=0.499 | 1e-4 | 7.10 us | 236,482 |

Every setting that adds damping (gear, a looser reltol, xmu further below 0.5) makes PG later. We take
this to be numerical damping of the RF swing on the coupled nodes: the chain's output charge per cycle
is a small difference of forward and reverse charge, so a small loss of swing shows as a large loss of
charge. After 1 us of RF, VSTOR was 1.19534 V with gear at 1e-5, 1.19531 V with trap at 1e-4 and
1.19499 V with gear at 1e-4. Pure trap stopped with 'timestep too small' at slow_cold 4.79 us into the
RF-off charge, where the reference starts and the comparator's tail node rises from 0.33 to 0.83 V in
0.6 us; xmu=0.499 mixes in just enough backward Euler to pass that edge (VSTOR 1.2012 V after 1 us of
RF at slow_cold). Switching from gear to trap at RF on with `option method=trap` between `stop` and
`resume` had no effect (the same 45,568 time points and VSTOR as gear). The `startup` deck now
takes trap with xmu=0.499 at reltol 1e-4, which is both closer to the converged figure and a third
cheaper. The `unloaded` deck keeps gear: with trap and xmu=0.499 its RF-off charge from 1.2 to 2.5 V
stopped with 'timestep too small' at fast_hot (151.9 us, VSTOR near 1.51 V on the ramp, about where PG
asserts) and at slow_cold (163.7 us, 5.7 us after the ramp ends), and we did not locate those events
further. Its rows judge the limiter's level, which the damping moves far less than it moves t_pg.
With trapezoidal steps the `startup` bench gives PG 7.10 us after RF on at typ and 6.25 us at fast_hot,
with PG at most 0.098 / 0.097 V and VLOAD at most 0.022 / 0.019 V before it (`signoff sim`, extracted
chain). At slow_cold PG still does not assert within the 15 us of RF: VSTOR holds at 1.20 V for 3 us
(5 us with gear) and then rises by about 28 mV/us (18 with gear), to 1.494 V at 14 us against a trip
near 1.69 V, so PG would come near 21 us. That run took about 30 minutes on a machine loaded to about
6 of 8 cores. The settled-chain benches keep gear at a fixed 80 steps per cycle: there the step is
set by the gate nets and not by the error control, trap at the same step gave 16.28 % against
16.19 % at typ, and trap with a 40-step ceiling moved the gate offsets by up to 50 mV (15.94 %, `pce`
bench at typ, extracted).

**One whole-circuit run a corner.** The unloaded rows had a deck of their own, which charged the storage
to 2.5 V with RF off and then started RF. With the wells counted none of its three runs finished within
30 minutes, because the empty chain first pulled VSTOR down while it filled. The `startup` deck now
carries on past PG instead. A timer in the bench starts when PG passes 1.0 V and, 3 us later, opens a
switch that takes the 1 Mohm off VLOAD. The gap VSTOR - VLOAD is read just before that, and from there
on the run is the unloaded case with PG high. The deck looks at VSTOR every 2 us and ends once the
last three 2 us means step by less than 2 mV, or shrink by a steady ratio whose geometric tail is
below 10 mV, with at most 30 us of RF. The post script extrapolates the same way (Aitken's
delta-squared over the last three 2 us windows) and refuses a tail above 20 mV. The exponential fit
that the unloaded deck used had started at the steepest step, so it took the near-linear climb for the
head of an exponential and put the end 79 mV too high. At typ, on the chain as it stood before the
tracking bias, PG came 7.78 us after RF on, the load came off at 10.78 us, and VSTOR climbed from 1.75 V
at about 95 mV/us and then settled with its steps shrinking by 0.58 every 2 us, to 2.664 V, 15 mV past
the end of the 30 us (`signoff sim ... startup --corner typ`, extracted chain plus the kit's well
junctions, monitor schematic). That run took about 43 minutes of one core, so the whole-circuit run
of a corner costs about 86 CPU s per microsecond of RF.

## Crossing corners

The sign-off corners pair slow transistors with cold and fast ones with hot, and put the passives on
the same side as the transistors. We also ran each block's shortest bench once at the crossings that
the specification's ranges allow. The corners are in `crossings/crossings.toml`, which includes the
sign-off configuration and adds three corners, and `make crossings` runs the benches there one
simulation at a time with `signoff sim`. `make signoff` reads only `signoff/`, so CI never runs them.

| corner | MOS | temperature | res, cap | storage and input |
|---|---|---|---|---|
| slow_cold | ss | 0 C | wcs | as each bench sets it (the sign-off corner) |
| fast_hot_low | ff | 70 C | bcs | VSTOR held at 1.0 V, chain at -25 dBm |
| fast_hot_rc_wcs | ff | 70 C | wcs | as each bench sets it |
| slow_cold_rc_bcs | ss | 0 C | bcs | as each bench sets it |

The passive crossings keep the transistors' temperature. The only rhigh in the macro is the test
buffer's bias resistor, and the MIMs set ratios (main divider, hysteresis tap, limiter tap) that a cap
corner scales together, so we expected little to move there beyond the test buffer's bandwidth and
whatever absolute capacitance sets.

Two decks were written for the crossings, and their rows are in `crossings/crossings.toml`:

- `lowsupply` steps VSTOR to 1.0 V in 1 us through 1 kohm (10 pF of storage), holds it for 600 us with
  TEST low and 1 Mohm on VLOAD, and reads the highest PG and VLOAD, VREF, VDIV and the monitor's supply
  current at the end of the hold. It also reads VREF minus VDIV, so that PG is seen to be low because
  the comparator reads it so, not only because the supply-ready latch holds it.
- `weakfield` runs the extracted chain at -25 dBm into 1 Mohm on the bench board for 6 us, from every
  string node at its share of an estimated VOUT and every gate net a fixed offset from its cathode. It
  reads VOUT over the last 200 RF cycles and 2 us earlier, and the same for the offsets gK - nK of main
  devices 2, 5, 8 and 11. "Still" is taken as a drift of at most 1 mV/us.

The other benches hold their own supply (the trip ramp, the 1.2 V preset, the 2.0 V holds), so at
fast_hot_low they would repeat the fast_hot runs of the sign-off, and only the two new decks run
there. The test buffers' working range starts at 1.35 V, where the sign-off already takes their phase
margin at fast_hot.

### Results

Every figure comes from one `signoff sim` run of the bench named, on the schematic, except the
rectifier's (`leak`, `weakfield`), which are on the extracted chain.

| block | bench | crossing | figure | works |
|---|---|---|---|---|
| reference | `refstart` | slow_cold | start-up 131.8 us, settling 129.9 us (limit 200 us) | yes |
| | | fast_hot_rc_wcs | start-up 9.7 us, settling 0 us (VREF stays within 1 %) | yes |
| | | slow_cold_rc_bcs | start-up 126.1 us, settling 124.0 us | yes |
| | `reflevel` | slow_cold | 0.3408 V (0.27 to 0.37 V) | yes |
| | | fast_hot_rc_wcs | 0.3168 V | yes |
| | | slow_cold_rc_bcs | 0.3407 V | yes |
| monitor at 1.0 V | `lowsupply` | fast_hot_low | PG at most 21.2 mV, VLOAD at most 15.4 mV, VREF 0.3168 V, VDIV/VSTOR 0.2000, VREF - VDIV 117.3 mV, 1.92 uA | yes |
| | | slow_cold | PG 27.0 mV, VLOAD 16.3 mV, VREF 0.3403 V, VDIV/VSTOR 0.2184, 121.9 mV, 8.9 nA | yes |
| | | fast_hot_rc_wcs | PG 20.4 mV, VLOAD 15.4 mV, VREF 0.3168 V, 0.2000, 117.3 mV, 1.92 uA | yes |
| | | slow_cold_rc_bcs | PG 28.1 mV, VLOAD 16.3 mV, VREF 0.3402 V, 0.2221, 118.1 mV, 8.8 nA | yes |
| divider and comparator | `trip` | slow_cold | rising 1.7167 / 1.6912 / 1.6685 V, hysteresis 211.4 / 188.8 / 175.9 mV at 0 / 27 / 70 C | yes |
| | | fast_hot_rc_wcs | 1.5970 / 1.5884 / 1.5808 V, 173.2 / 167.5 / 162.4 mV | yes |
| | | slow_cold_rc_bcs | 1.7167 / 1.6911 / 1.6685 V, 212.1 / 189.3 / 176.2 mV | yes |
| test path | `tbuf` | slow_cold | phase margin 89.1 / 88.4 deg at 1.35 / 3.0 V, unity gain at 91 / 272 kHz | yes |
| | | fast_hot_rc_wcs | 89.0 / 88.4 deg, 108 / 277 kHz | yes |
| | | slow_cold_rc_bcs | 89.0 / 88.2 deg, 140 / 401 kHz | yes |
| limiter | `clamp` | slow_cold | settled 2.926 V against 10 uA, peak 3.212 V, 0.07 nA at 2.0 V | settled yes, peak no |
| | | fast_hot_rc_wcs | settled 2.646 V, peak 2.715 V, 63.3 nA at 2.0 V | yes |
| | | slow_cold_rc_bcs | settled 2.917 V, peak 3.311 V, 0.07 nA at 2.0 V | settled yes, peak no |
| load switch | `header` | slow_cold | drop 35.5 mV at 100 uA (falling trip 1.4991 V), VLOAD -1.2 uV below it | yes |
| | | fast_hot_rc_wcs | 32.8 mV (1.4215 V), 0.12 mV | yes |
| | | slow_cold_rc_bcs | 35.6 mV (1.4957 V), -1.2 uV | yes |
| rectifier | `leak` | slow_cold | 0.12 pA at 2.0 V, RF off, still falling 5 % between 25 and 40 ms | yes |
| | | fast_hot_rc_wcs | 0.399 nA (limit 5 nA at fast_hot) | yes |
| | | slow_cold_rc_bcs | 0.12 pA | yes |
| | `weakfield` | fast_hot_low | VOUT 0.2959 V, moving -0.13 mV/us; offsets -0.149 (g2) to -0.192 V (g5), moving -1.8 to +1.5 mV/us | VOUT yes, gates not still |
| | | fast_hot_rc_wcs | VOUT 0.3071 V, +0.69 mV/us; offsets -0.150 to -0.193 V, -2.5 to +1.1 mV/us | VOUT yes, gates not still |
| | | slow_cold | VOUT 0.0262 V, +0.09 mV/us; offsets -0.207 to -0.214 V, -3.2 to -4.5 mV/us | no |
| | | slow_cold_rc_bcs | VOUT 0.0048 V, +3.7 mV/us; offsets -0.227 to -0.242 V, -2.6 to -5.8 mV/us | no |

The deck's preset (VOUT 0.30 V, gate offsets -0.17 V) comes from the end of two earlier 6 us runs at
fast_hot_low, preset at 0.40 V with one node step of offset and then at 0.31 V and -0.16 V, and the
fast_hot figures above are from runs with that preset, as `make crossings` makes them. In those runs the
string nodes sit at n2 = 8.5 mV, n5 = 146 mV, n8 = 287 mV and n11 = 424 mV at fast_hot_low, with the
RF node swinging 0.289 V peak to peak, so the output blocker drops 0.13 V. The slow_cold run started
from 0.25 V and -0.16 V. The slow_cold_rc_bcs figures are from a
second run preset at 0.025 V and -0.20 V, after a first run from 0.25 V had fallen to 21.1 mV.

The slow_cold runs above were made again on the present tree rather than copied. The rising trips
lie within 4 mV of the table under Monitor, which was taken before the comparator's clamp diode and
split hysteresis MIMs, and the hysteresis within 8 mV.

Two rows that `signoff sim` judged need a word. `clamp` flags `limiter_current` at fast_hot_rc_wcs
(63.3 nA against 5 nA), but that row holds at typ alone, and fast_hot itself reads 63.5 nA on the same
bench (schematic), so the crossing adds nothing. `leak` prints 0.12 pA at the slow crossings, which
`signoff sim` will not judge against the row's nanoampere limit because it looks like a wrong prefix.
The leakage row holds at fast_hot alone, so `make crossings` lists both as failed runs although
neither is a miss of a row at its own corner.

### Failures at the crossings

**Limiter overshoot with slow transistors.** With 10 uA into 16 pF from 2.0 V (0.6 V/us), VSTOR peaks at
3.212 V at slow_cold and 3.311 V at slow_cold_rc_bcs (`clamp` bench, schematic), above the limiter's
3.0 V budget and, at the crossing, above the 3.3 V rating of the hv devices. The settled clamp (2.93 V
and 2.92 V) is within its row. We probed a scratch copy of the `clamp` deck at both corners (schematic).
The amplifier is not what is late. GATE passes 0.9 V at VSTOR = 3.14 V at both corners and sits at
3.17 V (slow_cold) and 3.28 V (slow_cold_rc_bcs) at the peak. The enable device is. During the rise
XCH lifts HOLD past the low threshold of the READY inverter (HOLD is still at 0.87 to 0.88 V at the
peak), so READY falls from
VSTOR to 0.09 V and the shunt path opens just as GATE is driven. XNH carries sixteen units of the
reference current, about 0.8 nA a unit at 2.0 V at slow_cold, so it takes microseconds to pull the
40 fF of XCH back down, and the peak comes as READY recovers. At slow_cold_rc_bcs READY passes 1.5 V
at 402.78 us, 2.8 us into the rise and 20 ns after the peak, with 8.4 uA in the limiter. At fast_hot_rc_wcs the pull-down is fast and the peak is 2.715 V. What makes the bcs
passives 0.1 V worse than wcs was not isolated. The fix belongs to the limiter's supply-ready circuit,
which must not let a rise that starts with the reference running unready the shunt.

**No harvest at -25 dBm with slow transistors.** At slow_cold the extracted chain falls from a 0.25 V
preset to 26 mV across 1 Mohm within 4 us, and at slow_cold_rc_bcs to 21 mV (`weakfield` bench). In the
second slow_cold_rc_bcs run the RF node swings 0.377 V peak to peak, and the string nodes sit at
n2 = -85 mV, n5 = -14 mV, n8 = 65 mV and n11 = 169 mV with VOUT at 4.8 mV. The top of the string does
build up, but the hv output blocker passes only nanoamps with 0.16 V across it, because its threshold at
ss 0 C is far above the swing that -25 dBm gives a stage, and the bottom stages are driven below ground.
Every gate net keeps falling (offsets near -0.21 to -0.24 V, at 2.6 to 5.8 mV/us), because its divider
carries only tens of picoamps at ss 0 C. No row holds the chain at -25 dBm, but the specification's
input span starts there, and the model's PCE sweep from -25 dBm will have to carry it at the slow
corner.

**Gate nets not still at -25 dBm, fast and hot.** At fast_hot_low and fast_hot_rc_wcs the chain delivers
0.30 to 0.31 V into 1 Mohm and VOUT moves by less than 1 mV/us, but the gate offsets still move by up to
1.8 and 2.5 mV/us, and at fast_hot_low they did so in each of three runs that continued one another
(`weakfield` bench, extracted). They settle near -0.15 V on
g2 and -0.19 V further up, where the coupling to the cathode takes them, well below the one node step
(25 mV) that their dividers aim at. That is the same weak hold as at -15 dBm (Rectifier layout,
"Gate-net level resolved only to tens of millivolts"), with smaller node steps across each divider.
