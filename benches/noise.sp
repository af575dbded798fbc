* noise.sp   Comparator input noise of the linear stages
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vcm  cm  0 {vdd/2}
vd   inp cm dc 0 ac 1
vn   inn cm 0
xdut inp inn out en 0 0 0 vdd 0 ct_comparator

.control
ac dec 10 1k 10k
let gain = abs(v(xdut.o5))
meas ac gain_1k find gain at=1e3
noise v(xdut.o5) vd dec 40 1k 10G
setplot noise2
let noise_uv = 1e6 * onoise_total / ac1.gain_1k
print noise_uv
.endc
.end
