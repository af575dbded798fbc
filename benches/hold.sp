* hold.sp   Top-plate kick of the comparator's hold and release
* ----------------------------------------------------------------------------
* Each comparator sits on two floating top plates of 1060 kit MIM units, left
* 0.5 LSB on its "not crossed" side. The hold runs from SHIFT to START as in
* the fine quantizer; the kick is the largest change of the plates'
* difference from before SHIFT until 3 ns after START. xup holds OUT high
* (HU), xdn holds it low (HD).

.param lsb   = {vdd / 1060}
.param shift = 8n
.param start = 9n

vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vcm   cm   0 {vdd/2}

* plates charged until 7 ns, then left floating
vchg  chg  0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
vpu   pu   cm {lsb/4}
vnu   nu   cm {-lsb/4}
vpd   pd   cm {-lsb/4}
vnd   nd   cm {lsb/4}
s1    pu   inpu chg 0 plate
s2    nu   innu chg 0 plate
s3    pd   inpd chg 0 plate
s4    nd   innd chg 0 plate
.model plate sw vt={vdd/2} vh=0 ron=100 roff=1e15
xcpu  inpu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1060
xcnu  innu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1060
xcpd  inpd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1060
xcnd  innd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1060

* SHIFT to START hold
vhold hold 0 pwl(0 0 {shift} 0 {shift+50p} {vdd} {start} {vdd} {start+50p} 0)
xup   inpu innu outu en hold hold 0    vdd 0 ct_comparator
xdn   inpd innd outd en hold 0    hold vdd 0 ct_comparator

.control
tran 2p 12n
let du = v(inpu) - v(innu)
let dd = v(inpd) - v(innd)
meas tran du0 find du at=7.9n
meas tran dd0 find dd at=7.9n
let eu = abs(du - du0)
let ed = abs(dd - dd0)
meas tran ku max eu from=9n to=12n
meas tran kd max ed from=9n to=12n
meas tran outu_start find v(outu) at=9n
meas tran outd_start find v(outd) at=9n
meas tran supply find v(vdd) at=9n
let lsb_v = supply / 1060
let kick_up_lsb = ku / lsb_v
let kick_down_lsb = kd / lsb_v
let kick_lsb = kick_up_lsb
if kick_down_lsb > kick_up_lsb
  let kick_lsb = kick_down_lsb
end
let held_high = outu_start gt supply / 2
let held_low = outd_start lt supply / 2
print kick_up_lsb kick_down_lsb kick_lsb held_high held_low
.endc
.end
