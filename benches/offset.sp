* offset.sp   Comparator input offset by a DC search
* ----------------------------------------------------------------------------
* The input is first closed around the comparator, so one operating point
* settles at the input that holds OUT at mid-supply. Where that loop finds
* no such point, the loop is opened and a coarse then a fine DC sweep look
* for the crossing instead.

.param kfb = 1

vdd  vdd  0 {vdd}
ven  en   0 {vdd}
vcm  cm   0 {vdd/2}
vn   inn  cm 0
bfb  fb   cm v = -kfb * (v(out) - v(vdd) / 2)
vd   inp  fb 0
xdut inp inn out en 0 0 0 vdd 0 ct_comparator
bmid diff 0 v = v(out) - v(vdd) / 2

.control
op
let settle = abs(v(out) - v(vdd) / 2)
if settle < 0.01
  let offset_mv = 1e3 * (v(inp) - v(cm))
  print offset_mv
else
  alterparam kfb = 0
  reset
  dc vd -0.08 0.08 0.004
  meas dc coarse_v when v(diff)=0
  let lo = coarse_v - 0.004
  let hi = coarse_v + 0.004
  dc vd $&lo $&hi 0.00005
  meas dc offset_v when v(diff)=0
  let offset_mv = 1e3 * offset_v
  print offset_mv
end
.endc
.end
