* standin_margin.spice   Stand-in for the margin bench: fixed inner voltages
* ----------------------------------------------------------------------------
* c1 at 1.50 V, a1 at 1.40 V and b1 at 1.38 V: a drop of 110 mV.

.subckt ct_comparator INP INN OUT EN HOLD HU HD VDD VSS
vc1 c1 VSS 1.50
va1 a1 VSS 1.40
vb1 b1 VSS 1.38
rout OUT VSS 1k
.ends ct_comparator
