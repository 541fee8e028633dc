* lw_ctle_stage: one source-degenerated CTLE stage, code {r1 r0 c2 c1 c0}
.subckt lw_ctle_stage inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
* loads, 350 ohm x 0.5 mA: output common mode in 0.45-0.52 V at every corner, rscale 1.15
* included
RLp vdd outp {350*rscale}
RLn vdd outn {350*rscale}
* input pair, 320 fins a side: weak inversion (about 1.6 uA a fin) keeps the first tail's
* V_DS >= 0.10 V from a 0.40 V input common mode at ss 0 C
M1 outn inp srcp vss nmos_lvt L=2e-08 nfin=320 ADEJ=3.024e-13 ASEJ=3.024e-13 PDEJ=1.735e-05 PSEJ=1.735e-05
M2 outp inn srcn vss nmos_lvt L=2e-08 nfin=320 ADEJ=3.024e-13 ASEJ=3.024e-13 PDEJ=1.735e-05 PSEJ=1.735e-05
* tails, 90 fins a side: about 1.0 mA a stage from lw_bias
M3 srcp vbn vss vss nmos_lvt L=2e-08 nfin=90 ADEJ=8.505e-14 ASEJ=8.505e-14 PDEJ=4.93e-06 PSEJ=4.93e-06
M4 srcn vbn vss vss nmos_lvt L=2e-08 nfin=90 ADEJ=8.505e-14 ASEJ=8.505e-14 PDEJ=4.93e-06 PSEJ=4.93e-06
* degeneration: R0 and two switched branches with even conductance steps, so the DC gain steps
* evenly (r = 11 900 ohm, 10 540, 01 386, 00 300 ohm); R0 puts gm*Rs/2 near 5
Rs0 srcp srcn {900*rscale}
* branch A, 1350 ohm: 2 x 573 ohm and a 32-fin switch (about 200 ohm), on when r0 = 0
RA1 srcp sa1 {573*rscale}
RA2 sa2 srcn {573*rscale}
M5 sa1 r0b sa2 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
* branch B, 675 ohm: 2 x 297 ohm and an 80-fin switch (about 80 ohm), on when r1 = 0
RB1 srcp sb1 {297*rscale}
RB2 sb2 srcn {297*rscale}
M6 sb1 r1b sb2 vss nmos_lvt L=2e-08 nfin=80 ADEJ=7.56e-14 ASEJ=7.56e-14 PDEJ=4.39e-06 PSEJ=4.39e-06
* r0 and r1 inverters
M7 r0b r0 vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M8 r0b r0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M9 r1b r1 vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M10 r1b r1 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* capacitor bank, unit 24 fF differential: all seven units put the zero near 1.05 GHz with R0;
* switches of 40, 80 and 160 fins keep Ron x C near 6 ps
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
* wire load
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
