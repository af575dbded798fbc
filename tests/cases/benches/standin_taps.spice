* standin_taps.spice   Ideal stand-ins for the taps bench: delays by lines
* ----------------------------------------------------------------------------
* Tap k follows START by 0.3 ns a tap, tap 5 by 0.4 ns; TL follows tap 29 by
* 0.3 ns. Each plate of SIGN 0 follows its tap by 0.5 ns, n11 (step 2) by
* 0.6 ns. DONE follows TL by 0.2 ns.

.subckt delay_line START RST SHIFT SIGN LAST0 LAST1 LAST2 LAST3 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 TL
+ DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 VDD VSS VREFP VREFN
eb0 s0 0 START 0 1
tlin1 s0 0 T1 0 z0=50 td=0.3n
rl1 T1 0 50
tlin2 s0 0 T2 0 z0=50 td=0.6n
rl2 T2 0 50
tlin3 s0 0 T3 0 z0=50 td=0.9n
rl3 T3 0 50
tlin4 s0 0 T4 0 z0=50 td=1.2n
rl4 T4 0 50
tlin5 s0 0 T5 0 z0=50 td=1.6n
rl5 T5 0 50
tlin6 s0 0 T6 0 z0=50 td=1.9n
rl6 T6 0 50
tlin7 s0 0 T7 0 z0=50 td=2.2n
rl7 T7 0 50
tlin8 s0 0 T8 0 z0=50 td=2.5n
rl8 T8 0 50
tlin9 s0 0 T9 0 z0=50 td=2.8n
rl9 T9 0 50
tlin10 s0 0 T10 0 z0=50 td=3.1n
rl10 T10 0 50
tlin11 s0 0 T11 0 z0=50 td=3.4n
rl11 T11 0 50
tlin12 s0 0 T12 0 z0=50 td=3.7n
rl12 T12 0 50
tlin13 s0 0 T13 0 z0=50 td=4.0n
rl13 T13 0 50
tlin14 s0 0 T14 0 z0=50 td=4.3n
rl14 T14 0 50
tlin15 s0 0 T15 0 z0=50 td=4.6n
rl15 T15 0 50
tlin16 s0 0 T16 0 z0=50 td=4.9n
rl16 T16 0 50
tlin17 s0 0 T17 0 z0=50 td=5.2n
rl17 T17 0 50
tlin18 s0 0 T18 0 z0=50 td=5.5n
rl18 T18 0 50
tlin19 s0 0 T19 0 z0=50 td=5.8n
rl19 T19 0 50
tlin20 s0 0 T20 0 z0=50 td=6.1n
rl20 T20 0 50
tlin21 s0 0 T21 0 z0=50 td=6.4n
rl21 T21 0 50
tlin22 s0 0 T22 0 z0=50 td=6.7n
rl22 T22 0 50
tlin23 s0 0 T23 0 z0=50 td=7.0n
rl23 T23 0 50
tlin24 s0 0 T24 0 z0=50 td=7.3n
rl24 T24 0 50
tlin25 s0 0 T25 0 z0=50 td=7.6n
rl25 T25 0 50
tlin26 s0 0 T26 0 z0=50 td=7.9n
rl26 T26 0 50
tlin27 s0 0 T27 0 z0=50 td=8.2n
rl27 T27 0 50
tlin28 s0 0 T28 0 z0=50 td=8.5n
rl28 T28 0 50
tlin29 s0 0 T29 0 z0=50 td=8.8n
rl29 T29 0 50
tlin30 s0 0 T30 0 z0=50 td=9.1n
rl30 T30 0 50
tlin31 s0 0 T31 0 z0=50 td=9.4n
rl31 T31 0 50
tlin32 s0 0 T32 0 z0=50 td=9.7n
rl32 T32 0 50
tlin33 s0 0 TL 0 z0=50 td=9.1n
rl33 TL 0 50
eb1 b1 0 T1 0 1
tdrv1 b1 0 d1 0 z0=50 td=0.5n
rd1 d1 0 50
bDP12 DP12 0 v=v(d1)
eb2 b2 0 T2 0 1
tdrv2 b2 0 d2 0 z0=50 td=0.6n
rd2 d2 0 50
bDN11 DN11 0 v=v(VDD)-v(d2)
eb3 b3 0 T3 0 1
tdrv3 b3 0 d3 0 z0=50 td=0.5n
rd3 d3 0 50
bDP10 DP10 0 v=v(d3)
eb4 b4 0 T4 0 1
tdrv4 b4 0 d4 0 z0=50 td=0.5n
rd4 d4 0 50
bDN9 DN9 0 v=v(VDD)-v(d4)
eb5 b5 0 T5 0 1
tdrv5 b5 0 d5 0 z0=50 td=0.5n
rd5 d5 0 50
bDP8 DP8 0 v=v(d5)
eb6 b6 0 T6 0 1
tdrv6 b6 0 d6 0 z0=50 td=0.5n
rd6 d6 0 50
bDN7 DN7 0 v=v(VDD)-v(d6)
eb7 b7 0 T7 0 1
tdrv7 b7 0 d7 0 z0=50 td=0.5n
rd7 d7 0 50
bDP6 DP6 0 v=v(d7)
eb8 b8 0 T8 0 1
tdrv8 b8 0 d8 0 z0=50 td=0.5n
rd8 d8 0 50
bDN5 DN5 0 v=v(VDD)-v(d8)
eb9 b9 0 T9 0 1
tdrv9 b9 0 d9 0 z0=50 td=0.5n
rd9 d9 0 50
bDP4 DP4 0 v=v(d9)
eb10 b10 0 T10 0 1
tdrv10 b10 0 d10 0 z0=50 td=0.5n
rd10 d10 0 50
bDN3 DN3 0 v=v(VDD)-v(d10)
eb11 b11 0 T11 0 1
tdrv11 b11 0 d11 0 z0=50 td=0.5n
rd11 d11 0 50
bDP2 DP2 0 v=v(d11)
eb12 b12 0 T12 0 1
tdrv12 b12 0 d12 0 z0=50 td=0.5n
rd12 d12 0 50
bDN1 DN1 0 v=v(VDD)-v(d12)
eb13 b13 0 T13 0 1
tdrv13 b13 0 d13 0 z0=50 td=0.5n
rd13 d13 0 50
bDP3 DP3 0 v=v(VDD)*(1-(v(SHIFT)/v(VDD))*(1-v(d13)/v(VDD)))
eb14 b14 0 T14 0 1
tdrv14 b14 0 d14 0 z0=50 td=0.5n
rd14 d14 0 50
bDN4 DN4 0 v=v(VDD)*(v(SHIFT)/v(VDD))*(1-v(d14)/v(VDD))
eb15 b15 0 T15 0 1
tdrv15 b15 0 d15 0 z0=50 td=0.5n
rd15 d15 0 50
bDP1 DP1 0 v=v(VDD)*(1-(v(SHIFT)/v(VDD))*(1-v(d15)/v(VDD)))
eb16 b16 0 T16 0 1
tdrv16 b16 0 d16 0 z0=50 td=0.5n
rd16 d16 0 50
bDN2 DN2 0 v=v(VDD)*(v(SHIFT)/v(VDD))*(1-v(d16)/v(VDD))
rDP5 DP5 VREFP 1k
rDP7 DP7 VREFP 1k
rDP9 DP9 VREFP 1k
rDP11 DP11 VREFP 1k
rDN6 DN6 VREFN 1k
rDN8 DN8 VREFN 1k
rDN10 DN10 VREFN 1k
rDN12 DN12 VREFN 1k
.ends delay_line

.subckt code_capture CMP SIGN START RST TL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 DONE VDD VSS
ec bc 0 TL 0 1
tcap bc 0 DONE 0 z0=50 td=0.2n
rc DONE 0 50
.ends code_capture

.subckt slope_array VXP VXN DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 VSS
cp VXP VSS 110f
cn VXN VSS 110f
.ends slope_array
