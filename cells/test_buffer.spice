* test_buffer: unity-gain analog test buffer with own enable-gated bias

* OTA core, feedback input brought out for loop-gain benches
.subckt test_buffer_core VDD EN INP INN OUT VSS

* bias reference, I = (VDD - Vsg)/R
XPREF bias bias VDD VDD sg13_hv_pmos w=16u l=2u        $ long L to match the tail
XRBIAS bias rtop VSS rhigh w=0.5u l=26u b=9            $ about 0.8 Mohm in ten legs, keeps 0.5 uA at 1.35 V slow_cold
XNEN rtop EN VSS VSS sg13_hv_nmos w=1u l=0.5u          $ enable switch, its drop is negligible against the resistor
XPOFF bias EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u       $ pulls the bias gate to VDD while EN is low, so the tail is off hard

* tail and input pair
XPTAIL tail bias VDD VDD sg13_hv_pmos w=16u l=2u       $ 1:1 copy of the reference, wide for a small Vsd at 0.9 V in
XPINP mirror INP tail tail sg13_hv_pmos w=40u l=2u     $ weak inversion for headroom at 1.35 V, well tied to tail so Cgb is bootstrapped
XPINN OUT INN tail tail sg13_hv_pmos w=40u l=2u        $ matched to XPINP

* mirror load
XNMD mirror mirror VSS VSS sg13_hv_nmos w=8u l=8u      $ large area for offset
XNMO OUT mirror VSS VSS sg13_hv_nmos w=8u l=8u         $ matched to XNMD

* output capacitor
* Keeps the dominant pole on chip when the TG on-resistance isolates the 10 pF tester load near the top of the range.
XCOUT OUT VSS cap_cmim w=26u l=26u                     $ about 1 pF

.ends test_buffer_core

.subckt test_buffer VDD EN IN OUT VSS
Xcore VDD EN IN OUT OUT VSS test_buffer_core
.ends test_buffer
