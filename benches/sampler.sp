Lewvane sampler bench: resolution time of lw_sampler at 20 mV

.param vcm = 0.48
.param vid = 0.02
.param vpre = 0.02
* ckdc = 1 holds the clock high at t = 0 (operating point of the evaluating phase)
.param ckdc = 0

* separate supplies, so that the sampler's power is read alone
Vdd   vdd   0 {vdd}
Vdds  vdds  0 {vdd}
Vddc  vddc  0 {vdd}

* clock: 1.6 GHz through a kit INVx2 from 30 ps ramps, ck rising near 205 ps + k x 625 ps
Vcki cki 0 PWL(0 {vdd*(1-ckdc)} 150p {vdd*(1-ckdc)} 170p {vdd}
+ 185p {vdd} 215p 0 497.5p 0 527.5p {vdd}
+ 810p {vdd} 840p 0 1122.5p 0 1152.5p {vdd}
+ 1435p {vdd} 1465p 0 1747.5p 0 1777.5p {vdd}
+ 2060p {vdd} 2090p 0 2372.5p 0 2402.5p {vdd})
Xcki 0 vddc cki cko INVx2_ASAP7_75t_L
* 0 V ammeter at the clock pin
Vckm cko ck 0

* data behind 300 ohm a leg, changing mid-precharge: cycle 0 -vpre, 1 +vid, 2 -vid, 3 -vid
Vsp sp 0 PWL(0 {vcm-vpre/2} 650p {vcm-vpre/2} 660p {vcm+vid/2}
+ 1275p {vcm+vid/2} 1285p {vcm-vid/2}) AC 1
Vsn sn 0 PWL(0 {vcm+vpre/2} 650p {vcm+vpre/2} 660p {vcm-vid/2}
+ 1275p {vcm-vid/2} 1285p {vcm+vid/2})
Rsp sp inp {300*rscale}
Rsn sn inn {300*rscale}
Cwi1 inp 0 {cwire*cscale}
Cwi2 inn 0 {cwire*cscale}

Xdut inp inn ck q qb vdds 0 lw_sampler

* loads: one flip-flop D pin on each output (clock low)
Xlq  0 vdd 0 q  qn1 DFFHQNx1_ASAP7_75t_L
Xlqb 0 vdd 0 qb qn2 DFFHQNx1_ASAP7_75t_L
Cwq  q  0 {cwire*cscale}
Cwqb qb 0 {cwire*cscale}
Cwk  ck 0 {cwire*cscale}

.options method=gear
.control
set noaskquit
let worst = 0
let allok = 1

* 20 mV at vcm 0.48 V, with the figures that come from the same run
alterparam vid = 0.02
alterparam vcm = 0.48
reset
tran 1p 2.4n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
meas tran q1   find v(q)  at=1250p
meas tran q2   find v(q)  at=1875p
let resolve_cm480_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
let ok = (q1 gt vh) and (q2 lt vh)
let allok = allok and ok
let worst = resolve_cm480_ps gt worst ? resolve_cm480_ps : worst
print resolve_cm480_ps
* the held output in cycle 3, decided again the same way
meas tran qg max v(q) from=2050p to=2400p
let q_glitch_mv = 1e3*qg
print q_glitch_mv
meas tran iavg avg i(Vdds) from=650p to=1900p
let power_uw = -1e6*iavg*v(vdd)[0]
print power_uw
* clock pin charge over the rising edge of cycle 1, as a capacitance at vdd
meas tran qck integ i(Vckm) from=750p to=950p
let ck_load_ff = 1e15*qck/v(vdd)[0]
print ck_load_ff
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran tckr20 when v(ck)=$&v20 rise=1 td=700p
meas tran tckr80 when v(ck)=$&v80 rise=1 td=700p
let ck_rise_ps = 1e12*(tckr80-tckr20)
print ck_rise_ps
* kickback: differential disturbance at the pins against the source, cycle 1
let kb = (v(inp)-v(inn)) - (v(sp)-v(sn))
meas tran kbmax max kb from=800p to=1150p
meas tran kbmin min kb from=800p to=1150p
let kick_mv = 1e3*(abs(kbmax) gt abs(kbmin) ? abs(kbmax) : abs(kbmin))
print kick_mv

* 20 mV at the common-mode ends
alterparam vcm = 0.45
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
meas tran q1   find v(q)  at=1250p
meas tran q2   find v(q)  at=1875p
let resolve_cm450_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
let ok = (q1 gt vh) and (q2 lt vh)
let allok = allok and ok
let worst = resolve_cm450_ps gt worst ? resolve_cm450_ps : worst
print resolve_cm450_ps

alterparam vcm = 0.52
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
meas tran q1   find v(q)  at=1250p
meas tran q2   find v(q)  at=1875p
let resolve_cm520_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
let ok = (q1 gt vh) and (q2 lt vh)
let allok = allok and ok
let worst = resolve_cm520_ps gt worst ? resolve_cm520_ps : worst
print resolve_cm520_ps

let decision_ok = allok
let resolve_ps = decision_ok ? worst : 1000
print decision_ok
print resolve_ps

* 1 mV right after a 300 mV decision the other way (memory); may not resolve in the window
alterparam vcm = 0.48
alterparam vid = 0.001
alterparam vpre = 0.3
reset
tran 1p 1.3n 0 1p
let vh = v(vdd)[0]/2
meas tran after300_s trig v(ck) val=$&vh rise=1 td=700p targ v(q) val=$&vh rise=1 td=700p
alterparam vid = 0.02
alterparam vpre = 0.02

* input capacitance of inp at 1 GHz, clock low (precharge) and high (decided)
alterparam ckdc = 0
reset
op
ac lin 1 1g 1g
let cin_pre_ff = 1e15*imag(-i(Vsp)/v(inp))/(2*pi*1e9)
print cin_pre_ff
alterparam ckdc = 1
reset
op
ac lin 1 1g 1g
let cin_eval_ff = 1e15*imag(-i(Vsp)/v(inp))/(2*pi*1e9)
print cin_eval_ff
.endc
.end
