* ----------------------------------------------------------------------------
* standin_noise.spice   Linear stage of known gain and kT/C noise
* ----------------------------------------------------------------------------

.subckt ct_comparator INP INN OUT EN HOLD HU HD VDD VSS
e1   amp VSS INP INN 100
r1   amp o5  1k
c1   o5  VSS 1p
rout OUT VSS 1meg
.ends ct_comparator
