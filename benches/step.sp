* step.sp   Comparator wake-up from EN and delay for one-LSB steps
* ----------------------------------------------------------------------------

.param lsb = {vdd / 1060}

vdd  vdd 0 {vdd}
vcm  cm  0 {vdd/2}
vn   inn cm 0
ven  en  0 pwl(0 0 1n 0 1.05n {vdd})
vd   inp cm pwl(0 {lsb} 30n {lsb} 30.01n {-lsb} 50n {-lsb} 50.01n {lsb})
xdut inp inn out en vdd 0 ct_comparator

.control
tran 5p 70n
meas tran supply_ua find i(vdd) at=29n
let settled = 0.95 * supply_ua
meas tran wake_at when i(vdd)=settled cross=last from=1n to=29n
meas tran fall_at when v(out)={vdd/2} fall=1 from=30n
meas tran rise_at when v(out)={vdd/2} rise=1 from=50n
let wake_ns = (wake_at - 1n) * 1e9
let fall_ns = (fall_at - 30n) * 1e9
let rise_ns = (rise_at - 50n) * 1e9
let supply_ua = -1e6 * supply_ua
print wake_ns fall_ns rise_ns supply_ua
.endc
.end
