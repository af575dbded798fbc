* standby.sp   Comparator supply current with EN low, between conversions
* ----------------------------------------------------------------------------
* The plan charges any current that flows between conversions to each one
* over a 50 ns sample period, so the powered-down comparator must draw none.

vdd  vdd 0 {vdd}
ven  en  0 0
vcm  cm  0 {vdd/2}
xdut cm cm out en 0 0 0 vdd 0 ct_comparator

.control
op
let standby_ua = -1e6 * i(vdd)
print standby_ua
.endc
.end
