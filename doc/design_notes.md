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
