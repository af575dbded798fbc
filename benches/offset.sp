* offset.sp   Comparator input offset by a DC search
* ----------------------------------------------------------------------------

vdd  vdd  0 {vdd}
ven  en   0 {vdd}
vcm  cm   0 {vdd/2}
vd   inp  cm 0
vn   inn  cm 0
xdut inp inn out en vdd 0 ct_comparator
bmid diff 0 v = v(out) - v(vdd) / 2

.control
* coarse search, then a fine sweep around the trip point
dc vd -0.08 0.08 0.004
meas dc coarse_v when v(diff)=0
let lo = coarse_v - 0.004
let hi = coarse_v + 0.004
dc vd $&lo $&hi 0.00005
meas dc offset_v when v(diff)=0
let offset_mv = 1e3 * offset_v
print offset_mv
.endc
.end
