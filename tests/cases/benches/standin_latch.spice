* ----------------------------------------------------------------------------
* standin_latch.spice   Comparator whose output jumps between the rails
* ----------------------------------------------------------------------------

.subckt ct_comparator INP INN OUT EN HOLD HU HD VDD VSS
bout OUT VSS v = v(INP) - v(INN) > {trip} ? v(VDD) : 0
.ends ct_comparator
