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
