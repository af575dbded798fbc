* margin.sp   Bias margin: the first stage's load drop at the operating point
* ----------------------------------------------------------------------------
* The drop across the first stage's load resistors, from their common-mode
* node c1 to the mean of the drains a1 and b1, is the stage's gm R in volts
* (n Ut gm R). A mismatched bias that collapses it leaves the later stages'
* offsets unscaled, which is how the comparator failed at ff_cold.

vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vcm  cm  0 {vdd/2}
xdut cm cm out en 0 0 0 vdd 0 ct_comparator

.control
op
let drop_mv = 1e3 * (v(xdut.c1) - (v(xdut.a1) + v(xdut.b1)) / 2)
print drop_mv
.endc
.end
