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

## Test path

**10 pF hidden behind the transmission gate.** At 1.35 V and IN near 0.7 V the gate's on-resistance
isolates the tester's 10 pF, and the buffer's unity-gain frequency jumped to 29 MHz with 62 degrees
of margin. A 1 pF MIM on the buffer output keeps the dominant pole on chip, and the gates were
widened.

**Buffer bias too low at slow_cold.** The first cut gave 0.42 uA per branch at 1.35 V. A shorter
bias resistor (0.8 Mohm) gives 0.52 uA.

**TEST pull-down drew 2 uA at 3.0 V.** A single 0.3/40 device was replaced by four 0.3/50 devices
in series and a keeper that is off once TEST is high, for 0.40 uA.

## Rectifier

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
The cause is not found yet. The rows stay in `signoff/pending`.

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
| supply ready | READY is pulled up by four times a quarter-unit copy of the reference current (VBN) and down by a pA device from the bottom of the sense divider, so the shunt path is open while the reference current is absent and VSTOR moves slowly. |

The window has to absorb the spread of VREF as well as the limiter's own offset times 8.5, so the
clamp is centred near 2.75 V rather than just under 3.0 V. The limiter takes 3.7 nA at 2.0 V at
typ (`iq` bench, 87.9 nA with the limiter against 84.2 nA without, schematic), within its 5 nA
share of the iq budget.

The load switch is unchanged. Its drop at 100 uA is taken at each corner's falling trip plus 20 mV,
reached from above, by the `header` bench, which also checks that VLOAD stays below 0.1 V across
1 Mohm once PG has fallen.

### Results

Every figure is from the schematic, at each corner's own temperature.

| figure | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| VSTOR held against 10 uA | 2.715 V | 2.827 V | 2.793 V | `clamp` |
| limiter current at VSTOR = 2.0 V | 3.7 nA | 0.1 nA | 66 nA | `clamp` |
| VSTOR peak, 10 uA from 2.0 V into 16 pF | 2.95 V | 3.36 V | 2.87 V | `clamp` (printed only) |
| unloaded VSTOR peak after RF on | 2.703 V | not settled | 2.493 V | `unloaded` |
| unloaded VSTOR settled | 2.700 V | not settled | 2.136 V | `unloaded` |
| falling trip | 1.473 V | 1.513 V | 1.345 V | `header` |
| header drop at 100 uA, falling trip plus 20 mV | 33.1 mV | 35.0 mV | 35.7 mV | `header` |
| VLOAD below the falling trip, 1 Mohm | 0.3 uV | -1.2 uV | 118 uV | `header` |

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

**Shunt path closed without the reference on a fast ramp (open).** READY is pulled up by a copy of
the reference current and has no other pull-down than pA. When VSTOR rises at 0.6 V/us with VREF
and VBN at 0 V (scratch testbench), the drain junction of the READY pull-up couples READY to 0.7
to 0.95 V, the enable device half conducts, and the amplifier, which reads VREF = 0 as an
overvoltage, drives GATE high. VSTOR is then held at 2.0 V (fast_hot) to 2.4 V (slow_cold) against
10 uA. A 24 to 54 fF MIM from READY to VSS keeps READY below 0.3 to 0.5 V in that case, but the
reference's unit current is only tens of pA at 1.2 V at slow_cold (and about 50 nA at fast_hot),
so READY then no longer rises at slow_cold once the reference runs. The fix needs a reference
current that is at least about 1 nA at slow_cold, or a readiness signal from the monitor's own
supply-ready condition.
