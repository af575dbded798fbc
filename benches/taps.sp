* ----------------------------------------------------------------------------
* taps.sp   Delay line with its capture and slope array: tap delays, tap L and DONE
* ----------------------------------------------------------------------------
* SIGN low, CMP held low so that tap L raises DONE. The first-stage CDAC on
* each top plate is a bench capacitor of 1048 units, held at its DC level by
* 1 Gohm. The line holds 48 taps, and LAST = 31 selects L = 48, so every tap
* is timed. Taps 1 to 16 move the slope units; taps 17 to 48 carry dummy
* loads in place of the SIGN gates and feed only the capture. Times are
* taken at mid-supply.

.param tunit = 9.2f

vdd   vdd   0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vrst  rst   0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vshf  shift 0 pwl(0 0 1.5n 0 1.55n {vdd})
vsta  start 0 pwl(0 0 3n 0 3.05n {vdd})
vsgn  sign  0 0
vcmp  cmp   0 0
vl0   last0 0 {vdd}
vl1   last1 0 {vdd}
vl2   last2 0 {vdd}
vl3   last3 0 {vdd}
vl4   last4 0 {vdd}
cxp   vxp   0 {1048 * tunit}
cxn   vxn   0 {1048 * tunit}
rxp   vxp   0 1g
rxn   vxn   0 1g

xdl start rst shift sign last0 last1 last2 last3 last4
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 tl
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12
+ vdd 0 vrefp vrefn delay_line
xcc cmp sign shift start rst tl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40
+ q41 q42 q43 q44 q45 q46 q47 q48
+ hold hu hd done vdd 0 code_capture
xsa vxp vxn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 0 slope_array

.control
* an end on a round figure stopped ngspice with a time-step error at its last point at ss_cold
tran 20p 31.37n
let half = v(vdd)[0] / 2
meas tran t_start when v(start)=half rise=1
let prev = t_start
let k = 1
let tap_min_ns = 1e3
let tap_max_ns = 0
let slope_sum = 0
let capture_sum = 0
while k <= 48
    meas tran t_now when v(t$&k)=half rise=1
    let tap_ns = (t_now - prev) * 1e9
    echo "tap_ns_$&k = $&tap_ns"
    if k > 1
        let tap_min_ns = min(tap_min_ns, tap_ns)
        let tap_max_ns = max(tap_max_ns, tap_ns)
    end
    if k > 1
        if k <= 16
            let slope_sum = slope_sum + tap_ns
        end
    end
    if k > 17
        if k < 48
            let capture_sum = capture_sum + tap_ns
        end
    end
    let prev = t_now
    let k = k + 1
end
* tap 1 holds the chain's input gate and tap 48 drives only the end load: the
* slope mean is over taps 2 to 16, the capture mean over taps 18 to 47
meas tran t_first when v(t1)=half rise=1
let tap_mean_ns = (prev - t_first) * 1e9 / 47
let slope_tap_ns = slope_sum / 15
let capture_tap_ns = capture_sum / 30
let tap_agree = abs(capture_tap_ns / slope_tap_ns - 1)
meas tran t_last when v(t48)=half rise=1
let tapl_ns = (t_last - t_start) * 1e9
meas tran t_done when v(done)=half rise=1
let done_ns = (t_done - t_start) * 1e9
let done_lag_ns = done_ns - tapl_ns
* plates of SIGN 0 in switching order, from their tap to mid-swing
let k = 1
let late = 0
let early = 1
foreach plate dp12 dn11 dp10 dn9 dp8 dn7 dp6 dn5 dp4 dn3 dp2 dn1 dp3 dn4 dp1 dn2
    meas tran t_tap when v(t$&k)=half rise=1
    meas tran t_plate when v($plate)=half cross=1 from=3.1n
    let drive_ns = (t_plate - t_tap) * 1e9
    echo "drive_ns_$&k = $&drive_ns"
    let late = max(late, drive_ns)
    let early = min(early, drive_ns)
    let k = k + 1
end
let drive_skew_ns = late - early
print tap_mean_ns tap_min_ns tap_max_ns slope_tap_ns capture_tap_ns tap_agree tapl_ns done_ns done_lag_ns drive_skew_ns
.endc
.end
