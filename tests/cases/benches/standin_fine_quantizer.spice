* ----------------------------------------------------------------------------
* standin_fine_quantizer.spice   Resistive loads, RC plates and an RC tap chain
* ----------------------------------------------------------------------------
* Each supply draws through a resistor (VDDA only while EN is high), SHIFT
* moves each top plate through 4k and 35 fF, and DONE is tap 20.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {w*l*2e-15}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt fine_quantizer VDD VDDA VSS VREFP VREFN VXP VXN RST EN SIGN SHIFT START LAST0 LAST1 LAST2 LAST3 LAST4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 DONE
* supplies
ra   VDDA na 5k
sa   na VSS EN VSS swen
.model swen sw(vt=0.9 vh=0.05 ron=10 roff=1e12)
rd   VDD VSS 20k
rp   VREFP VSS 40k

* level shift, away from zero for either sign
bsp  sp VSS v = v(SHIFT) * (v(SIGN) > 0.9 ? 1 : -1)
bsn  sn VSS v = -v(sp)
rsp  sp np 4k
csp  np VXP 35f
rsn  sn nn 4k
csn  nn VXN 35f

* taps from START, comparator at tap 5
rt1 START rc1 1k
ct1 rc1 VSS 0.3p
bt1 tap1 VSS v = v(rc1) > 0.9 ? 1.8 : 0
ro1 tap1 T1 1
rt2 tap1 rc2 1k
ct2 rc2 VSS 0.3p
bt2 tap2 VSS v = v(rc2) > 0.9 ? 1.8 : 0
ro2 tap2 T2 1
rt3 tap2 rc3 1k
ct3 rc3 VSS 0.3p
bt3 tap3 VSS v = v(rc3) > 0.9 ? 1.8 : 0
ro3 tap3 T3 1
rt4 tap3 rc4 1k
ct4 rc4 VSS 0.3p
bt4 tap4 VSS v = v(rc4) > 0.9 ? 1.8 : 0
ro4 tap4 T4 1
rt5 tap4 rc5 1k
ct5 rc5 VSS 0.3p
bt5 tap5 VSS v = v(rc5) > 0.9 ? 1.8 : 0
ro5 tap5 T5 1
rt6 tap5 rc6 1k
ct6 rc6 VSS 0.3p
bt6 tap6 VSS v = v(rc6) > 0.9 ? 1.8 : 0
ro6 tap6 T6 1
rt7 tap6 rc7 1k
ct7 rc7 VSS 0.3p
bt7 tap7 VSS v = v(rc7) > 0.9 ? 1.8 : 0
ro7 tap7 T7 1
rt8 tap7 rc8 1k
ct8 rc8 VSS 0.3p
bt8 tap8 VSS v = v(rc8) > 0.9 ? 1.8 : 0
ro8 tap8 T8 1
rt9 tap8 rc9 1k
ct9 rc9 VSS 0.3p
bt9 tap9 VSS v = v(rc9) > 0.9 ? 1.8 : 0
ro9 tap9 T9 1
rt10 tap9 rc10 1k
ct10 rc10 VSS 0.3p
bt10 tap10 VSS v = v(rc10) > 0.9 ? 1.8 : 0
ro10 tap10 T10 1
rt11 tap10 rc11 1k
ct11 rc11 VSS 0.3p
bt11 tap11 VSS v = v(rc11) > 0.9 ? 1.8 : 0
ro11 tap11 T11 1
rt12 tap11 rc12 1k
ct12 rc12 VSS 0.3p
bt12 tap12 VSS v = v(rc12) > 0.9 ? 1.8 : 0
ro12 tap12 T12 1
rt13 tap12 rc13 1k
ct13 rc13 VSS 0.3p
bt13 tap13 VSS v = v(rc13) > 0.9 ? 1.8 : 0
ro13 tap13 T13 1
rt14 tap13 rc14 1k
ct14 rc14 VSS 0.3p
bt14 tap14 VSS v = v(rc14) > 0.9 ? 1.8 : 0
ro14 tap14 T14 1
rt15 tap14 rc15 1k
ct15 rc15 VSS 0.3p
bt15 tap15 VSS v = v(rc15) > 0.9 ? 1.8 : 0
ro15 tap15 T15 1
rt16 tap15 rc16 1k
ct16 rc16 VSS 0.3p
bt16 tap16 VSS v = v(rc16) > 0.9 ? 1.8 : 0
ro16 tap16 T16 1
rt17 tap16 rc17 1k
ct17 rc17 VSS 0.3p
bt17 tap17 VSS v = v(rc17) > 0.9 ? 1.8 : 0
ro17 tap17 T17 1
rt18 tap17 rc18 1k
ct18 rc18 VSS 0.3p
bt18 tap18 VSS v = v(rc18) > 0.9 ? 1.8 : 0
ro18 tap18 T18 1
rt19 tap18 rc19 1k
ct19 rc19 VSS 0.3p
bt19 tap19 VSS v = v(rc19) > 0.9 ? 1.8 : 0
ro19 tap19 T19 1
rt20 tap19 rc20 1k
ct20 rc20 VSS 0.3p
bt20 tap20 VSS v = v(rc20) > 0.9 ? 1.8 : 0
ro20 tap20 T20 1
rt21 tap20 rc21 1k
ct21 rc21 VSS 0.3p
bt21 tap21 VSS v = v(rc21) > 0.9 ? 1.8 : 0
ro21 tap21 T21 1
rt22 tap21 rc22 1k
ct22 rc22 VSS 0.3p
bt22 tap22 VSS v = v(rc22) > 0.9 ? 1.8 : 0
ro22 tap22 T22 1
rt23 tap22 rc23 1k
ct23 rc23 VSS 0.3p
bt23 tap23 VSS v = v(rc23) > 0.9 ? 1.8 : 0
ro23 tap23 T23 1
rt24 tap23 rc24 1k
ct24 rc24 VSS 0.3p
bt24 tap24 VSS v = v(rc24) > 0.9 ? 1.8 : 0
ro24 tap24 T24 1
rt25 tap24 rc25 1k
ct25 rc25 VSS 0.3p
bt25 tap25 VSS v = v(rc25) > 0.9 ? 1.8 : 0
ro25 tap25 T25 1
rt26 tap25 rc26 1k
ct26 rc26 VSS 0.3p
bt26 tap26 VSS v = v(rc26) > 0.9 ? 1.8 : 0
ro26 tap26 T26 1
rt27 tap26 rc27 1k
ct27 rc27 VSS 0.3p
bt27 tap27 VSS v = v(rc27) > 0.9 ? 1.8 : 0
ro27 tap27 T27 1
rt28 tap27 rc28 1k
ct28 rc28 VSS 0.3p
bt28 tap28 VSS v = v(rc28) > 0.9 ? 1.8 : 0
ro28 tap28 T28 1
rt29 tap28 rc29 1k
ct29 rc29 VSS 0.3p
bt29 tap29 VSS v = v(rc29) > 0.9 ? 1.8 : 0
ro29 tap29 T29 1
rt30 tap29 rc30 1k
ct30 rc30 VSS 0.3p
bt30 tap30 VSS v = v(rc30) > 0.9 ? 1.8 : 0
ro30 tap30 T30 1
rt31 tap30 rc31 1k
ct31 rc31 VSS 0.3p
bt31 tap31 VSS v = v(rc31) > 0.9 ? 1.8 : 0
ro31 tap31 T31 1
rt32 tap31 rc32 1k
ct32 rc32 VSS 0.3p
bt32 tap32 VSS v = v(rc32) > 0.9 ? 1.8 : 0
ro32 tap32 T32 1
rt33 tap32 rc33 1k
ct33 rc33 VSS 0.3p
bt33 tap33 VSS v = v(rc33) > 0.9 ? 1.8 : 0
ro33 tap33 T33 1
rt34 tap33 rc34 1k
ct34 rc34 VSS 0.3p
bt34 tap34 VSS v = v(rc34) > 0.9 ? 1.8 : 0
ro34 tap34 T34 1
rt35 tap34 rc35 1k
ct35 rc35 VSS 0.3p
bt35 tap35 VSS v = v(rc35) > 0.9 ? 1.8 : 0
ro35 tap35 T35 1
rt36 tap35 rc36 1k
ct36 rc36 VSS 0.3p
bt36 tap36 VSS v = v(rc36) > 0.9 ? 1.8 : 0
ro36 tap36 T36 1
rt37 tap36 rc37 1k
ct37 rc37 VSS 0.3p
bt37 tap37 VSS v = v(rc37) > 0.9 ? 1.8 : 0
ro37 tap37 T37 1
rt38 tap37 rc38 1k
ct38 rc38 VSS 0.3p
bt38 tap38 VSS v = v(rc38) > 0.9 ? 1.8 : 0
ro38 tap38 T38 1
rt39 tap38 rc39 1k
ct39 rc39 VSS 0.3p
bt39 tap39 VSS v = v(rc39) > 0.9 ? 1.8 : 0
ro39 tap39 T39 1
rt40 tap39 rc40 1k
ct40 rc40 VSS 0.3p
bt40 tap40 VSS v = v(rc40) > 0.9 ? 1.8 : 0
ro40 tap40 T40 1
rt41 tap40 rc41 1k
ct41 rc41 VSS 0.3p
bt41 tap41 VSS v = v(rc41) > 0.9 ? 1.8 : 0
ro41 tap41 T41 1
rt42 tap41 rc42 1k
ct42 rc42 VSS 0.3p
bt42 tap42 VSS v = v(rc42) > 0.9 ? 1.8 : 0
ro42 tap42 T42 1
rt43 tap42 rc43 1k
ct43 rc43 VSS 0.3p
bt43 tap43 VSS v = v(rc43) > 0.9 ? 1.8 : 0
ro43 tap43 T43 1
rt44 tap43 rc44 1k
ct44 rc44 VSS 0.3p
bt44 tap44 VSS v = v(rc44) > 0.9 ? 1.8 : 0
ro44 tap44 T44 1
rt45 tap44 rc45 1k
ct45 rc45 VSS 0.3p
bt45 tap45 VSS v = v(rc45) > 0.9 ? 1.8 : 0
ro45 tap45 T45 1
rt46 tap45 rc46 1k
ct46 rc46 VSS 0.3p
bt46 tap46 VSS v = v(rc46) > 0.9 ? 1.8 : 0
ro46 tap46 T46 1
rt47 tap46 rc47 1k
ct47 rc47 VSS 0.3p
bt47 tap47 VSS v = v(rc47) > 0.9 ? 1.8 : 0
ro47 tap47 T47 1
rt48 tap47 rc48 1k
ct48 rc48 VSS 0.3p
bt48 tap48 VSS v = v(rc48) > 0.9 ? 1.8 : 0
ro48 tap48 T48 1
bcmp cmp VSS v = v(SIGN) > 0.9 ? (v(tap5) > 0.9 ? 0 : 1.8) : (v(tap5) > 0.9 ? 1.8 : 0)
rdn  tap20 DONE 1
.ends fine_quantizer
