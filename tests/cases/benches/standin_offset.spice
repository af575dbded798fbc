* ----------------------------------------------------------------------------
* standin_offset.spice   Behavioural comparator with a set offset
* ----------------------------------------------------------------------------

.subckt ct_comparator INP INN OUT EN HOLD HU HD VDD VSS
bout OUT VSS v = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN) - {trip}) * 3000))
.ends ct_comparator
