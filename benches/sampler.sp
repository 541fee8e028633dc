Lewvane sampler deck: resolution time, clock and input load, kickback and power of lw_sampler
* The sampler bench (Lewvane architecture, section 5): prints resolve_ps, from the sampling
* clock's 50 % edge to the SR latch output's 50 % crossing with 20 mV differential at the input,
* at vcm 0.48 V; the same delay at 1, 5 and 100 mV and at the input common-mode ends 0.45 and
* 0.52 V; the clock pin's charge load, the input capacitance per leg in both clock phases, the
* differential kickback at the pins, and the sampler's supply power at 1.6 GHz.
*
* Drive: ck from a PWL at the input of a kit inverter (INVx2), so the clock edge is a real one;
* inp/inn from ideal PWL sources behind 300 ohm a leg (the buffer's output impedance), the data
* changing in the middle of each precharge phase: cycle 0: -vpre, 1: +vid, 2: -vid, 3: -vid. The
* latch toggles in cycles 1 and 2 (the delays); cycle 3 repeats cycle 2's decision, where the held
* output must not glitch while the losing StrongARM output dips (q_glitch_mv). Load: q and qb each
* drive the D pin of one kit flip-flop (DFFHQNx1, clock held low) plus the wire load, as in
* lw_retime.
* Supplies: the sampler, the clock inverter and the loads each have their own source, so the
* sampler's power is read alone.

.param vcm = 0.48
.param vid = 0.02
* vpre: size of the cycle-0 input (opposite sign), to look for memory of a large last decision
.param vpre = 0.02
* ckdc = 1 holds the clock high at t = 0 (for the operating point of the input-capacitance run)
.param ckdc = 0

Vdd   vdd   0 {vdd}
Vdds  vdds  0 {vdd}
Vddc  vddc  0 {vdd}

* Clock: 1.6 GHz, 50 % duty, ck rising at about 205 ps + k x 625 ps; 30 ps ramps at the inverter
* input give about 15 ps edges (0-100 %) at the sampler's clock pin, as lw_ck2cmos makes.
Vcki cki 0 PWL(0 {vdd*(1-ckdc)} 150p {vdd*(1-ckdc)} 170p {vdd}
+ 185p {vdd} 215p 0 497.5p 0 527.5p {vdd}
+ 810p {vdd} 840p 0 1122.5p 0 1152.5p {vdd}
+ 1435p {vdd} 1465p 0 1747.5p 0 1777.5p {vdd}
+ 2060p {vdd} 2090p 0 2372.5p 0 2402.5p {vdd})
Xcki 0 vddc cki cko INVx2_ASAP7_75t_L
* 0 V ammeter between the clock driver and the sampler's clock pin (bench only)
Vckm cko ck 0

* Data: +-vid/2 (cycle 0: vpre/2) around vcm, 10 ps edges in the precharge phase.
Vsp sp 0 PWL(0 {vcm-vpre/2} 650p {vcm-vpre/2} 660p {vcm+vid/2}
+ 1275p {vcm+vid/2} 1285p {vcm-vid/2}) AC 1
Vsn sn 0 PWL(0 {vcm+vpre/2} 650p {vcm+vpre/2} 660p {vcm-vid/2}
+ 1275p {vcm-vid/2} 1285p {vcm+vid/2})
Rsp sp inp {300*rscale}
Rsn sn inn {300*rscale}
Cwi1 inp 0 {cwire*cscale}
Cwi2 inn 0 {cwire*cscale}

Xdut inp inn ck q qb vdds 0 lw_sampler

* Loads: one kit flip-flop D pin on each output, clock low, plus wire.
Xlq  0 vdd 0 q  qn1 DFFHQNx1_ASAP7_75t_L
Xlqb 0 vdd 0 qb qn2 DFFHQNx1_ASAP7_75t_L
Cwq  q  0 {cwire*cscale}
Cwqb qb 0 {cwire*cscale}
Cwk  ck 0 {cwire*cscale}

.options method=gear
.control
set noaskquit
* --- one transient per (vid, vcm); the delay is the worse of q rising (cycle 1) and qb rising
* --- (cycle 2); the decision of each cycle is checked after it.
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
let resolve_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
* the decisions: q high after cycle 1 and low after cycle 2 (1 = right)
let decision_ok = (q1 gt vh) and (q2 lt vh)
print resolve_ps decision_ok
* glitch: the highest q reaches in cycle 3 (q held low, decided again the same way)
meas tran qg max v(q) from=2050p to=2400p
let q_glitch_mv = 1e3*qg
print q_glitch_mv
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
* power over two whole periods (the latch toggles in both)
meas tran iavg avg i(Vdds) from=650p to=1900p
let power_uw = -1e6*iavg*v(vdd)[0]
print power_uw
* clock pin: charge delivered over the rising edge of cycle 1, as a capacitance at vdd
meas tran qck integ i(Vckm) from=750p to=950p
let ck_load_ff = 1e15*qck/v(vdd)[0]
print ck_load_ff
* the clock edge that the deck's inverter makes at the pin (20-80 %)
meas tran tckr20 when v(ck)=$&v20 rise=1 td=700p
meas tran tckr80 when v(ck)=$&v80 rise=1 td=700p
let ck_rise_ps = 1e12*(tckr80-tckr20)
print ck_rise_ps
* kickback: differential disturbance at the pins against the source, cycle 1 evaluation
let kb = (v(inp)-v(inn)) - (v(sp)-v(sn))
meas tran kbmax max kb from=800p to=1150p
meas tran kbmin min kb from=800p to=1150p
let kick_mv = 1e3*(abs(kbmax) gt abs(kbmin) ? abs(kbmax) : abs(kbmin))
print kick_mv

* --- the same delay from small to large input and at the common-mode ends
alterparam vid = 0.001
alterparam vpre = 0.001
reset
tran 1p 2.4n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
let resolve_1mv_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
print resolve_1mv_ps
meas tran qg max v(q) from=2050p to=2400p
let q_glitch_1mv_mv = 1e3*qg
print q_glitch_1mv_mv
set r1mv = "$&resolve_1mv_ps"

alterparam vid = 0.005
alterparam vpre = 0.005
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
let resolve_5mv_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
print resolve_5mv_ps

alterparam vid = 0.1
alterparam vpre = 0.1
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
let resolve_100mv_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
print resolve_100mv_ps
* regeneration time constant from the 1 mV and 100 mV delays
let tau_ps = ($r1mv - resolve_100mv_ps)/ln(100)
print tau_ps

* memory: 1 mV right after a 300 mV decision the other way (q must rise in cycle 1)
alterparam vid = 0.001
alterparam vpre = 0.3
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
let resolve_1mv_after_300mv_ps = 1e12*(tq1-tck1)
print resolve_1mv_after_300mv_ps
alterparam vpre = 0.02

alterparam vid = 0.02
alterparam vcm = 0.45
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
let resolve_cm450_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
print resolve_cm450_ps

alterparam vcm = 0.52
reset
tran 1p 1.9n 0 1p
let vh = v(vdd)[0]/2
meas tran tck1 when v(ck)=$&vh rise=1 td=700p
meas tran tck2 when v(ck)=$&vh rise=1 td=1325p
meas tran tq1  when v(q)=$&vh  rise=1 td=700p
meas tran tqb2 when v(qb)=$&vh rise=1 td=1325p
let resolve_cm520_ps = 1e12*((tq1-tck1) gt (tqb2-tck2) ? (tq1-tck1) : (tqb2-tck2))
print resolve_cm520_ps

* --- input capacitance of inp at 1 GHz, clock low (precharge) and clock high (decided)
alterparam vcm = 0.48
alterparam ckdc = 0
reset
op
print v(ck) v(q)
ac lin 1 1g 1g
let cin_pre_ff = 1e15*imag(-i(Vsp)/v(inp))/(2*pi*1e9)
print cin_pre_ff
alterparam ckdc = 1
reset
op
print v(ck) v(q)
ac lin 1 1g 1g
let cin_eval_ff = 1e15*imag(-i(Vsp)/v(inp))/(2*pi*1e9)
print cin_eval_ff
.endc
.end
