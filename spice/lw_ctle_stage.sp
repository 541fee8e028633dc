* lw_ctle_stage: one stage of the Lewvane CTLE (Lewvane architecture, sections 2 and 3).
* Ports: inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
*   inp/inn    differential input; common mode 0.40-0.45 V (stage 1, from vcm) or the previous
*              stage's output common mode (stages 2 and 3)
*   outp/outn  differential output (outp rises with inp), resistor loads to vdd
*   c2..c0     capacitor bank, CMOS levels: a 1 switches its Cs in (c=111 all Cs, most boost)
*   r1..r0     degeneration, CMOS levels: a 0 turns its switch ON (Rs smaller, less boost);
*              r=11 leaves both switches OFF, the largest Rs (most boost). Code = {r1 r0 c2 c1 c0}.
*   vbn        tail gate line from lw_bias
* Topology: NMOS pair with one tail per side (about 0.5 mA each, 1.0 mA a stage); the
* degeneration Rs and the capacitor bank sit between the two sources, so the DC gain is
* gm*RL/(1 + gm*Rs/2), and above the zero 1/(2*pi*Rs*Cs) the gain rises toward gm*RL until the
* pole (1 + gm*Rs/2) times higher and the output pole RL*C_out.
*
* Datasheet (schematic, transistors, with wire loads). Runs: signoff sim of the frontend_ac deck
* (code 20) and the ctle deck (all 32 codes), three stages in series loaded by lw_buf, its
* 15 fF route and 16 lw_sampler inputs; tt 0.70 V 25 C unless said.
*   supply current   1.03 mA a stage (3.09 mA for three; ss 85 C 2.88, ff 0 C 3.22)
*   boost/stage      a third of the three stages' boost at 6.4 GHz over DC:
*                    code 0 -0.27 dB (limit <= 1.3), code 31 +10.0 dB (target >= 6);
*                    at ss 85 C code 0 -0.30 dB, code 31 +8.8 dB
*   DC gain/stage    r=00 +3.4 dB, r=01 +2.2 dB, r=10 +0.4 dB, r=11 -2.4 dB (a third of three)
*   output CM        stage 1 0.527 V, stage 2 0.508 V, stage 3 0.510 V
*                    (ss 85 C: 0.483, 0.454, 0.461 V; ff 0 C: 0.580, 0.566, 0.567 V)
*   tail V_DS        stage 1 0.136 V (ss 85 C 0.117 V, ss 0 C 0.096 V), stages 2-3 >= 0.14 V
.subckt lw_ctle_stage inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
* Loads: 360 ohm x 0.5 mA = 0.18 V drop: output common mode 0.45-0.46 V at ss (0.665 V,
* rscale 1.15), the headroom end of the 0.45-0.52 V window; at ff it sits near 0.57 V.
RLp vdd outp {360*rscale}
RLn vdd outn {360*rscale}
* Input pair: 240 fins a side keep V_GS near 0.29-0.30 V at 0.5 mA (weak to moderate inversion,
* about 2 uA a fin), so the first stage's sources stay about 0.1 V above vss with its 0.40 V
* input common mode at ss (tail V_DS); 160 fins left 0.085 V at ss 0 C. gm is about
* 11-13 mS a side (from the DC gains per code), gm*RL about 4.
M1 outn inp srcp vss nmos_lvt L=2e-08 nfin=240 ADEJ=2.268e-13 ASEJ=2.268e-13 PDEJ=1.303e-05 PSEJ=1.303e-05
M2 outp inn srcn vss nmos_lvt L=2e-08 nfin=240 ADEJ=2.268e-13 ASEJ=2.268e-13 PDEJ=1.303e-05 PSEJ=1.303e-05
* Tails at vbn: 90 fins a side (about 4.8 uA a fin at V_DS = 0.1 V, more at the later stages'
* larger V_DS): 1.03 mA a stage on average at tt, by simulation; 108 fins drew 1.17 mA.
M3 srcp vbn vss vss nmos_lvt L=2e-08 nfin=90 ADEJ=8.505e-14 ASEJ=8.505e-14 PDEJ=4.93e-06 PSEJ=4.93e-06
M4 srcn vbn vss vss nmos_lvt L=2e-08 nfin=90 ADEJ=8.505e-14 ASEJ=8.505e-14 PDEJ=4.93e-06 PSEJ=4.93e-06
* Degeneration between the sources: fixed R0 plus two switched branches.
* Conductances step evenly (G0, G0+GA, G0+2*GA, G0+3*GA), so the DC gain steps evenly:
*   r=11: R0 = 900 ohm               (gm*Rs/2 about 5: DC gain near -2.4 dB a stage, about
*                                     the architecture's -10 dB for three at high-boost codes)
*   r=10: R0 || RA = 540 ohm
*   r=01: R0 || RB = 386 ohm
*   r=00: R0 || RA || RB = 300 ohm   (least boost)
* Branch resistances include the switch's on-resistance (about 6.5 kohm a fin at V_GS 0.55 V).
Rs0 srcp srcn {900*rscale}
* Branch A, 1350 ohm: 2 x 573 ohm + 32-fin switch (about 200 ohm), on when r0 = 0.
RA1 srcp sa1 {573*rscale}
RA2 sa2 srcn {573*rscale}
M5 sa1 r0b sa2 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
* Branch B, 675 ohm: 2 x 297 ohm + 80-fin switch (about 80 ohm), on when r1 = 0.
RB1 srcp sb1 {297*rscale}
RB2 sb2 srcn {297*rscale}
M6 sb1 r1b sb2 vss nmos_lvt L=2e-08 nfin=80 ADEJ=7.56e-14 ASEJ=7.56e-14 PDEJ=4.39e-06 PSEJ=4.39e-06
* Inverters for r0 and r1 (a switch is ON when its bit is 0); static, so minimum size.
M7 r0b r0 vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M8 r0b r0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M9 r1b r1 vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M10 r1b r1 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* Capacitor bank: a differential Cs between the sources is 2*Cs from each source to vss; each
* leg's capacitor goes to vss through an NMOS switch (gate at c_k, V_GS = vdd when on).
* Cu = 24 fF differential (48 fF a leg): 7*Cu = 168 fF puts the zero near 1.05 GHz with R0.
* Switch sizes keep Ron*C_leg near 6 ps (a pole near 25 GHz): 40, 80, 160 fins (about
* 130, 66, 33 ohm at V_GS 0.7 V).
CAp0 srcp ca0p {48f*cscale}
CAn0 srcn ca0n {48f*cscale}
M11 ca0p c0 vss vss nmos_lvt L=2e-08 nfin=40 ADEJ=3.78e-14 ASEJ=3.78e-14 PDEJ=2.23e-06 PSEJ=2.23e-06
M12 ca0n c0 vss vss nmos_lvt L=2e-08 nfin=40 ADEJ=3.78e-14 ASEJ=3.78e-14 PDEJ=2.23e-06 PSEJ=2.23e-06
CAp1 srcp ca1p {96f*cscale}
CAn1 srcn ca1n {96f*cscale}
M13 ca1p c1 vss vss nmos_lvt L=2e-08 nfin=80 ADEJ=7.56e-14 ASEJ=7.56e-14 PDEJ=4.39e-06 PSEJ=4.39e-06
M14 ca1n c1 vss vss nmos_lvt L=2e-08 nfin=80 ADEJ=7.56e-14 ASEJ=7.56e-14 PDEJ=4.39e-06 PSEJ=4.39e-06
CAp2 srcp ca2p {192f*cscale}
CAn2 srcn ca2n {192f*cscale}
M15 ca2p c2 vss vss nmos_lvt L=2e-08 nfin=160 ADEJ=1.512e-13 ASEJ=1.512e-13 PDEJ=8.71e-06 PSEJ=8.71e-06
M16 ca2n c2 vss vss nmos_lvt L=2e-08 nfin=160 ADEJ=1.512e-13 ASEJ=1.512e-13 PDEJ=8.71e-06 PSEJ=8.71e-06
* Estimated wire load on every local net
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 srcp vss {cwire*cscale}
Cw4 srcn vss {cwire*cscale}
Cw5 sa1 vss {cwire*cscale}
Cw6 sa2 vss {cwire*cscale}
Cw7 sb1 vss {cwire*cscale}
Cw8 sb2 vss {cwire*cscale}
Cw9 r0b vss {cwire*cscale}
Cw10 r1b vss {cwire*cscale}
Cw11 ca0p vss {cwire*cscale}
Cw12 ca0n vss {cwire*cscale}
Cw13 ca1p vss {cwire*cscale}
Cw14 ca1n vss {cwire*cscale}
Cw15 ca2p vss {cwire*cscale}
Cw16 ca2n vss {cwire*cscale}
.ends lw_ctle_stage
