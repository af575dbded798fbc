* step.sp   Comparator wake-up from EN and delay for one-LSB steps
* ----------------------------------------------------------------------------

.param lsb = {vdd / 1060}

vdd  vdd 0 {vdd}
vcm  cm  0 {vdd/2}
vn   inn cm 0
ven  en  0 pwl(0 0 1n 0 1.05n {vdd} 62n {vdd} 62.05n 0)
vd   inp cm pwl(0 {lsb} 30n {lsb} 30.01n {-lsb} 50n {-lsb} 50.01n {lsb})
xdut inp inn out en 0 0 0 vdd 0 ct_comparator

.control
tran 5p 72n
meas tran supply_ua find i(vdd) at=29n
let away = abs(i(vdd) / supply_ua - 1)
meas tran wake_at when away=0.05 cross=last from=1n to=29n
let settled = 0.95 * supply_ua
meas tran reach_at when i(vdd)=settled cross=1 from=1n to=29n
meas tran fall_at when v(out)={vdd/2} fall=1 from=30n
meas tran rise_at when v(out)={vdd/2} rise=1 from=50n
let wake_ns = (wake_at - 1n) * 1e9
let reach_ns = (reach_at - 1n) * 1e9
let fall_ns = (fall_at - 30n) * 1e9
let rise_ns = (rise_at - 50n) * 1e9
let supply_ua = -1e6 * supply_ua
let drawn = -i(vdd)
meas tran tail_max max drawn from=62n to=72n
meas tran tail_q integ drawn from=62n to=72n
let tail_peak_ua = 1e6 * tail_max
let tail_pc = 1e12 * tail_q
print wake_ns reach_ns fall_ns rise_ns supply_ua tail_peak_ua tail_pc
.endc
.end
