* ----------------------------------------------------------------------------
* standin_dead.spice   Comparator whose output never leaves ground
* ----------------------------------------------------------------------------

.subckt ct_comparator INP INN OUT EN HOLD HU HD VDD VSS
rout OUT VSS 1k
.ends ct_comparator
