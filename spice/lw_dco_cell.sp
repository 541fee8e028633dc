* lw_dco_cell: one differential delay cell of the clock ring
.subckt lw_dco_cell inp inn outp outn vtune b0 b1 b2 b3 b4 vdd vss
* header, four high and 192 fins: a 2/13 copy of the fine DAC's diode, so the current follows the
* code and not vdd; sized for matching in weak inversion, 0.5 uA a fin for a low saturation voltage
Mh0 h0 vtune vdd vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mh1 h1 vtune h0 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mh2 h2 vtune h1 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mh3 vr vtune h2 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
* 80 fF holds the cell supply through a cycle
Cvr vr vss {80f*cscale}
* main inverters, 64 fins: the current at a cell supply near 0.47 V (0.56 V at most, ss). The
* cell is built at twice the fins, capacitance and current that the frequency needs, because a
* threshold offset's share of a cell's delay falls as one over the root of the fins.
Mpa outp inn vr vdd pmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mna outp inn vss vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mpb outn inp vr vdd pmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mnb outn inp vss vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
* keepers, 16 fins, a quarter of the main drive: hold outp and outn complementary. The ring also
* has a common-mode latch (alternate cells with both outputs low) that it does not leave; keepers
* at half the main drive removed it but slowed the ring by 40 %.
Mpc outp outn vr vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mnc outp outn vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mpd outn outp vr vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mnd outn outp vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
* band bit inverters: a set bit takes its capacitor out, so a higher band is faster
Mpi0 bn0 b0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mni0 bn0 b0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mpi1 bn1 b1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mni1 bn1 b1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mpi2 bn2 b2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mni2 bn2 b2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mpi3 bn3 b3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mni3 bn3 b3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mpi4 bn4 b4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mni4 bn4 b4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* band capacitors: D = 2^k x 0.76 fF a side, C = (D + sqrt(D^2 + 4 x 0.15f x D)) / 2 with the
* 0.15 fF wire load on the switch node, so the steps stay binary; switch fins scale with C
Cb0p outp x0p {0.888f*cscale}
Mb0p x0p bn0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cb0n outn x0n {0.888f*cscale}
Mb0n x0n bn0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cb1p outp x1p {1.66f*cscale}
Mb1p x1p bn1 vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Cb1n outn x1n {1.66f*cscale}
Mb1n x1n bn1 vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Cb2p outp x2p {3.18f*cscale}
Mb2p x2p bn2 vss vss nmos_lvt L=2e-08 nfin=6 ADEJ=5.67e-15 ASEJ=5.67e-15 PDEJ=3.94e-07 PSEJ=3.94e-07
Cb2n outn x2n {3.18f*cscale}
Mb2n x2n bn2 vss vss nmos_lvt L=2e-08 nfin=6 ADEJ=5.67e-15 ASEJ=5.67e-15 PDEJ=3.94e-07 PSEJ=3.94e-07
Cb3p outp x3p {6.23f*cscale}
Mb3p x3p bn3 vss vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
Cb3n outn x3n {6.23f*cscale}
Mb3n x3n bn3 vss vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
Cb4p outp x4p {12.31f*cscale}
Mb4p x4p bn4 vss vss nmos_lvt L=2e-08 nfin=24 ADEJ=2.268e-14 ASEJ=2.268e-14 PDEJ=1.366e-06 PSEJ=1.366e-06
Cb4n outn x4n {12.31f*cscale}
Mb4n x4n bn4 vss vss nmos_lvt L=2e-08 nfin=24 ADEJ=2.268e-14 ASEJ=2.268e-14 PDEJ=1.366e-06 PSEJ=1.366e-06
* fixed load: the ring's centre and, with the band capacitors, a span of about 2:1 (the
* converters' input gates are part of it)
Cfp outp vss {20f*cscale}
Cfn outn vss {20f*cscale}
* wire load
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 vr vss {cwire*cscale}
Cw4 h0 vss {cwire*cscale}
Cwh1 h1 vss {cwire*cscale}
Cwh2 h2 vss {cwire*cscale}
Cw5 bn0 vss {cwire*cscale}
Cw6 bn1 vss {cwire*cscale}
Cw7 bn2 vss {cwire*cscale}
Cw8 bn3 vss {cwire*cscale}
Cw9 bn4 vss {cwire*cscale}
Cw10 x0p vss {cwire*cscale}
Cw11 x0n vss {cwire*cscale}
Cw12 x1p vss {cwire*cscale}
Cw13 x1n vss {cwire*cscale}
Cw14 x2p vss {cwire*cscale}
Cw15 x2n vss {cwire*cscale}
Cw16 x3p vss {cwire*cscale}
Cw17 x3n vss {cwire*cscale}
Cw18 x4p vss {cwire*cscale}
Cw19 x4n vss {cwire*cscale}
.ends lw_dco_cell
