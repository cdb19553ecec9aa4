# Design notes

Each design failure met on the way to the first cut, with its cause and the fix. Figures are from
the schematic at the typical corner unless a corner is named.

## Monitor

**Test-mode trip 466 mV low at 27 C.** The first divider carried 0.33 nA at 2.0 V. When the test
buffers turn on, their input pairs inject charge into VDIV, and a divider of that strength needs
milliseconds to restore the tap, so ATB_DIV crossed ATB_REF at 1.16 V. The diodes were made
24/0.5 (W/L of 48, about 6 nA at 2.0 V), which gives 0.04 mV at 27 C and 8.4 mV at 70 C
(`testmode` bench). At 0 C it is still -32 mV, which is open.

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

## Test path

**10 pF hidden behind the transmission gate.** At 1.35 V and IN near 0.7 V the gate's on-resistance
isolates the tester's 10 pF, and the buffer's unity-gain frequency jumped to 29 MHz with 62 degrees
of margin. A 1 pF MIM on the buffer output keeps the dominant pole on chip, and the gates were
widened.

**Buffer bias too low at slow_cold.** The first cut gave 0.42 uA per branch at 1.35 V. A shorter
bias resistor (0.8 Mohm) gives 0.52 uA.

**TEST pull-down drew 2 uA at 3.0 V.** A single 0.3/40 device was replaced by four 0.3/50 devices
in series and a keeper that is off once TEST is high, for 0.40 uA.

**Test trip early when cold.** The test trip is -33 mV at typ 0 C and -270 mV at slow_cold 0 C,
and within 16 mV elsewhere (`testmode` bench, schematic). On the 1 V/ms ramp, ATB_DIV sits above
VSTOR/5 at low storage: at slow_cold 0 C it is 54 mV high at 1.4 V, where it crosses ATB_REF, and
still 15 mV high at 1.8 V. At typ 0 C it stays flat near 0.316 V from 1.3 to 1.45 V and then catches
up. We suspect the divider, whose diodes carry far less current when cold, so a disturbance of
the tap would recover over hundreds of microseconds, the ramp's own time scale. VDIV itself has not
been probed yet, so whether the tap or the buffer holds the error is still open.

## Rectifier

The chain keeps the first cut's six doubler stages, capacitors and hv output blocker. Main devices 2 to 11
each drive their gate from a net gK of their own. A 38 fF MIM keeps gK riding on its cathode nK, and a
diode divider of two lv PMOS from nK to n(K-2) holds gK about one node step below nK at DC. Because nK and
n(K-2) are both odd (RF-coupled) or both even (storage) nodes, the divider sees no RF across it and
carries only DC: 0.8 nA at typ, 26 pA at slow_cold and 12 nA at fast_hot per device (operating point of
one divider at its settled node step). The lower half (2.4/2) is four times wider and four times shorter
than the upper half (0.6/8), which puts gK 20 to 30 mV past the midpoint. The auxiliary of the trials
(lv 0.5/0.13 from gK to n(K-2), gate on nK) is kept.

Settled figures of this wiring, from the schematic at -15 dBm into 1 Mohm on the stock board, each from a
run of 30 us that continues a settled preset, at 80 steps per RF cycle:

| corner | PCE | VOUT | Rp, Cp | gate offsets gK - nK | offset drift, last 10 us | PCE, last 10 us |
|---|---|---|---|---|---|---|
| typ | 19.63 % | 2.492 V | 6.90 k, 260 f | -0.184 (g2) to -0.270 V | at most 0.01 mV/us | 19.64 to 19.63 % |
| slow_cold | 16.34 % | 2.273 V | 10.95 k, 268 f | -0.228 (g2) to -0.243 V | +0.11 to +0.43 mV/us, not still | 16.44 to 16.34 % |
| fast_hot | 11.77 % | 1.929 V | 3.59 k, 256 f | -0.176 (g2) to -0.215 V | at most 0.01 mV/us | 11.77 to 11.77 % |

At slow_cold the gate nets were still rising towards the divider's level (about -0.236 V, with a time
constant near 37 us because the divider carries only 26 pA there), so the final PCE there will sit a little
below 16.3 %. The chain misses the 15 % row at fast_hot, so the adaptive compensation is not finished. The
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

## Rectifier layout

`layout/rectifier.py` places the kit's PCells in one row of columns, one per main device, with the
coupling caps above on a Metal5 RF trunk and the storage caps below on a Metal5 VSS trunk. Odd nodes
run on Metal3 tracks above the devices and even nodes below, and every pin reaches its track by a
Metal4 drop. The first drawing of the diode chain passed DRC and LVS at 15,563 um2; the compensated
chain with its small devices and gate caps takes 28,344 um2 (`signoff run signoff/rectifier.toml`).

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
The compensated chain is hit harder. Its extraction puts 62 fF from RF to VSS (plates and trunk) and
16 fF from RF to the odd nodes, against the 43 fF of plate estimates that the schematic carried, and on
the stock board the pce run at typ fell from a 2.5 V preset to 0.85 V within 6 us, with every gate net
pulled below the node two back (g5 at 0.20 V with n5 at 0.48 V and n3 at 0.26 V). A 1.5 us run with
every extracted capacitor removed held 2.06 V, against 1.36 V for the full netlist and 1.47 V with only
the gate nets' capacitors removed, so the capacitance at RF matters most. For Rp = 8.25 k and Cp near
306 fF the stock board passes 39 % of the available power to Rp, against 49 % for 0.332 pF and 47.8 nH.
That board did not rescue it: the pce run at typ on the extracted chain still fell to 1.04 V after two
runs. The cause is not found yet. The extracted main devices differ from the schematic ones in their
diffusion areas as well as in their wiring, and the chain was not yet run from a state that the
extracted netlist itself settles to.

**Netlist reader refused the extracted chain.** The extracted netlist lists each finger as a device, so
gate net g7 appeared on two main devices and the pce and sens benches stopped before simulating in the
first clean-clone run. The reader now accepts several devices across the same pair of string nodes and
still refuses a gate net on two different main devices (`tests/test_netlist.py`).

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
