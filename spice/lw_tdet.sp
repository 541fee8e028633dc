* lw_tdet: transition detector of the bang-bang phase detector
.subckt lw_tdet r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ck0 d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss
* complements of the inputs, and of d7 (D<7> of the previous word)
* 1 fin each: drives two pass gates' gates and sources, and one flop (odd p)
Mi0p rb0 r0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi0n rb0 r0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi1p rb1 r1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi1n rb1 r1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi2p rb2 r2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi2n rb2 r2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi3p rb3 r3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi3n rb3 r3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi4p rb4 r4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi4n rb4 r4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi5p rb5 r5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi5n rb5 r5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi6p rb6 r6 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi6n rb6 r6 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7p rb7 r7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7n rb7 r7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi8p rb8 r8 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi8n rb8 r8 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi9p rb9 r9 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi9n rb9 r9 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi10p rb10 r10 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi10n rb10 r10 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi11p rb11 r11 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi11n rb11 r11 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi12p rb12 r12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi12n rb12 r12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi13p rb13 r13 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi13n rb13 r13 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi14p rb14 r14 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi14n rb14 r14 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi15p rb15 r15 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi15n rb15 r15 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7dp d7b d7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7dn d7b d7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo0 = XOR(d7, r0), xn0 its complement, for up0
* transmission gates, 1 fin each: the load is one inverter and wire
Mxo0a xo0 r0 d7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo0b xo0 rb0 d7b vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo0c xo0 rb0 d7 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo0d xo0 r0 d7 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* the inverter delays the next word on its way to the flop by one stage, as rb does for d (hold)
Mxi0p xn0 xo0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi0n xn0 xo0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo1 = XOR(r0, r1), xn1 its complement, for dn0
Mxo1a xo1 r1 rb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo1b xo1 rb1 rb0 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo1c xo1 rb1 r0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo1d xo1 r1 r0 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi1p xn1 xo1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi1n xn1 xo1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo2 = XOR(r1, r2), xn2 its complement, for up1
Mxo2a xo2 r2 rb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo2b xo2 rb2 rb1 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo2c xo2 rb2 r1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo2d xo2 r2 r1 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi2p xn2 xo2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi2n xn2 xo2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo3 = XOR(r2, r3), xn3 its complement, for dn1
Mxo3a xo3 r3 rb2 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo3b xo3 rb3 rb2 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo3c xo3 rb3 r2 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo3d xo3 r3 r2 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi3p xn3 xo3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi3n xn3 xo3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo4 = XOR(r3, r4), xn4 its complement, for up2
Mxo4a xo4 r4 rb3 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo4b xo4 rb4 rb3 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo4c xo4 rb4 r3 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo4d xo4 r4 r3 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi4p xn4 xo4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi4n xn4 xo4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo5 = XOR(r4, r5), xn5 its complement, for dn2
Mxo5a xo5 r5 rb4 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo5b xo5 rb5 rb4 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo5c xo5 rb5 r4 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo5d xo5 r5 r4 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi5p xn5 xo5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi5n xn5 xo5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo6 = XOR(r5, r6), xn6 its complement, for up3
Mxo6a xo6 r6 rb5 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo6b xo6 rb6 rb5 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo6c xo6 rb6 r5 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo6d xo6 r6 r5 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi6p xn6 xo6 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi6n xn6 xo6 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo7 = XOR(r6, r7), xn7 its complement, for dn3
Mxo7a xo7 r7 rb6 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo7b xo7 rb7 rb6 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo7c xo7 rb7 r6 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo7d xo7 r7 r6 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi7p xn7 xo7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi7n xn7 xo7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo8 = XOR(r7, r8), xn8 its complement, for up4
Mxo8a xo8 r8 rb7 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo8b xo8 rb8 rb7 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo8c xo8 rb8 r7 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo8d xo8 r8 r7 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi8p xn8 xo8 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi8n xn8 xo8 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo9 = XOR(r8, r9), xn9 its complement, for dn4
Mxo9a xo9 r9 rb8 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo9b xo9 rb9 rb8 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo9c xo9 rb9 r8 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo9d xo9 r9 r8 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi9p xn9 xo9 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi9n xn9 xo9 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo10 = XOR(r9, r10), xn10 its complement, for up5
Mxo10a xo10 r10 rb9 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo10b xo10 rb10 rb9 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo10c xo10 rb10 r9 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo10d xo10 r10 r9 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi10p xn10 xo10 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi10n xn10 xo10 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo11 = XOR(r10, r11), xn11 its complement, for dn5
Mxo11a xo11 r11 rb10 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo11b xo11 rb11 rb10 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo11c xo11 rb11 r10 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo11d xo11 r11 r10 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi11p xn11 xo11 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi11n xn11 xo11 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo12 = XOR(r11, r12), xn12 its complement, for up6
Mxo12a xo12 r12 rb11 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo12b xo12 rb12 rb11 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo12c xo12 rb12 r11 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo12d xo12 r12 r11 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi12p xn12 xo12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi12n xn12 xo12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo13 = XOR(r12, r13), xn13 its complement, for dn6
Mxo13a xo13 r13 rb12 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo13b xo13 rb13 rb12 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo13c xo13 rb13 r12 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo13d xo13 r13 r12 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi13p xn13 xo13 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi13n xn13 xo13 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo14 = XOR(r13, r14), xn14 its complement, for up7
Mxo14a xo14 r14 rb13 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo14b xo14 rb14 rb13 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo14c xo14 rb14 r13 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo14d xo14 r14 r13 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi14p xn14 xo14 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi14n xn14 xo14 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* xo15 = XOR(r14, r15), xn15 its complement, for dn7
Mxo15a xo15 r15 rb14 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo15b xo15 rb15 rb14 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo15c xo15 rb15 r14 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxo15d xo15 r15 r14 vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi15p xn15 xo15 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mxi15n xn15 xo15 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 0: d0 = D<0> = r1; up0 = xor of xn0; dn0 = xor of xn1
* stage 1, p-latch open while ck low: x = not d
Mfd0p1 fd0a rb1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* clock pmos next to x, so ck high isolates x
Mfd0p2 fd0x ck0 fd0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd0n1 fd0x rb1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* stage 2 precharges y while ck low, evaluates y = not x at ck rise
Mfd0p3 fd0y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd0n2 fd0y fd0x fd0f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* own foot, 2 fins: y must fall before the next word reaches x (hold)
Mfd0n5 fd0f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* stage 3, n-latch open while ck high: q = not y, held on its node while ck low
Mfd0p4 d0 fd0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* clock device next to q: while ck is low it keeps q off the stack's inner node
Mfd0n3 d0 ck0 fd0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd0n4 fd0b fd0y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0p1 fu0a xn0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0p2 fu0x ck0 fu0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0n1 fu0x xn0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0p3 fu0y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0n2 fu0y fu0x fu0f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0n5 fu0f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu0p4 up0 fu0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0n3 up0 ck0 fu0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu0n4 fu0b fu0y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0p1 fn0a xn1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0p2 fn0x ck0 fn0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0n1 fn0x xn1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0p3 fn0y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0n2 fn0y fn0x fn0f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0n5 fn0f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn0p4 dn0 fn0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0n3 dn0 ck0 fn0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn0n4 fn0b fn0y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 1: d1 = D<1> = r3; up1 = xor of xn2; dn1 = xor of xn3
Mfd1p1 fd1a rb3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1p2 fd1x ck0 fd1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1n1 fd1x rb3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1p3 fd1y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1n2 fd1y fd1x fd1f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1n5 fd1f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd1p4 d1 fd1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1n3 d1 ck0 fd1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd1n4 fd1b fd1y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1p1 fu1a xn2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1p2 fu1x ck0 fu1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1n1 fu1x xn2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1p3 fu1y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1n2 fu1y fu1x fu1f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1n5 fu1f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu1p4 up1 fu1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1n3 up1 ck0 fu1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu1n4 fu1b fu1y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1p1 fn1a xn3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1p2 fn1x ck0 fn1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1n1 fn1x xn3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1p3 fn1y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1n2 fn1y fn1x fn1f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1n5 fn1f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn1p4 dn1 fn1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1n3 dn1 ck0 fn1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn1n4 fn1b fn1y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 2: d2 = D<2> = r5; up2 = xor of xn4; dn2 = xor of xn5
Mfd2p1 fd2a rb5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2p2 fd2x ck0 fd2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2n1 fd2x rb5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2p3 fd2y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2n2 fd2y fd2x fd2f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2n5 fd2f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd2p4 d2 fd2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2n3 d2 ck0 fd2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd2n4 fd2b fd2y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2p1 fu2a xn4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2p2 fu2x ck0 fu2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2n1 fu2x xn4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2p3 fu2y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2n2 fu2y fu2x fu2f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2n5 fu2f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu2p4 up2 fu2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2n3 up2 ck0 fu2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu2n4 fu2b fu2y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2p1 fn2a xn5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2p2 fn2x ck0 fn2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2n1 fn2x xn5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2p3 fn2y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2n2 fn2y fn2x fn2f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2n5 fn2f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn2p4 dn2 fn2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2n3 dn2 ck0 fn2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn2n4 fn2b fn2y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 3: d3 = D<3> = r7; up3 = xor of xn6; dn3 = xor of xn7
Mfd3p1 fd3a rb7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3p2 fd3x ck0 fd3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3n1 fd3x rb7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3p3 fd3y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3n2 fd3y fd3x fd3f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3n5 fd3f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd3p4 d3 fd3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3n3 d3 ck0 fd3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd3n4 fd3b fd3y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3p1 fu3a xn6 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3p2 fu3x ck0 fu3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3n1 fu3x xn6 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3p3 fu3y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3n2 fu3y fu3x fu3f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3n5 fu3f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu3p4 up3 fu3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3n3 up3 ck0 fu3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu3n4 fu3b fu3y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3p1 fn3a xn7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3p2 fn3x ck0 fn3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3n1 fn3x xn7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3p3 fn3y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3n2 fn3y fn3x fn3f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3n5 fn3f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn3p4 dn3 fn3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3n3 dn3 ck0 fn3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn3n4 fn3b fn3y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 4: d4 = D<4> = r9; up4 = xor of xn8; dn4 = xor of xn9
Mfd4p1 fd4a rb9 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4p2 fd4x ck0 fd4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4n1 fd4x rb9 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4p3 fd4y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4n2 fd4y fd4x fd4f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4n5 fd4f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd4p4 d4 fd4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4n3 d4 ck0 fd4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd4n4 fd4b fd4y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4p1 fu4a xn8 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4p2 fu4x ck0 fu4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4n1 fu4x xn8 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4p3 fu4y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4n2 fu4y fu4x fu4f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4n5 fu4f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu4p4 up4 fu4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4n3 up4 ck0 fu4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu4n4 fu4b fu4y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4p1 fn4a xn9 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4p2 fn4x ck0 fn4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4n1 fn4x xn9 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4p3 fn4y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4n2 fn4y fn4x fn4f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4n5 fn4f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn4p4 dn4 fn4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4n3 dn4 ck0 fn4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn4n4 fn4b fn4y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 5: d5 = D<5> = r11; up5 = xor of xn10; dn5 = xor of xn11
Mfd5p1 fd5a rb11 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5p2 fd5x ck0 fd5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5n1 fd5x rb11 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5p3 fd5y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5n2 fd5y fd5x fd5f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5n5 fd5f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd5p4 d5 fd5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5n3 d5 ck0 fd5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd5n4 fd5b fd5y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5p1 fu5a xn10 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5p2 fu5x ck0 fu5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5n1 fu5x xn10 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5p3 fu5y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5n2 fu5y fu5x fu5f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5n5 fu5f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu5p4 up5 fu5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5n3 up5 ck0 fu5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu5n4 fu5b fu5y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5p1 fn5a xn11 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5p2 fn5x ck0 fn5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5n1 fn5x xn11 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5p3 fn5y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5n2 fn5y fn5x fn5f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5n5 fn5f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn5p4 dn5 fn5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5n3 dn5 ck0 fn5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn5n4 fn5b fn5y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 6: d6 = D<6> = r13; up6 = xor of xn12; dn6 = xor of xn13
Mfd6p1 fd6a rb13 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6p2 fd6x ck0 fd6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6n1 fd6x rb13 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6p3 fd6y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6n2 fd6y fd6x fd6f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6n5 fd6f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd6p4 d6 fd6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6n3 d6 ck0 fd6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd6n4 fd6b fd6y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6p1 fu6a xn12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6p2 fu6x ck0 fu6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6n1 fu6x xn12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6p3 fu6y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6n2 fu6y fu6x fu6f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6n5 fu6f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu6p4 up6 fu6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6n3 up6 ck0 fu6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu6n4 fu6b fu6y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6p1 fn6a xn13 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6p2 fn6x ck0 fn6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6n1 fn6x xn13 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6p3 fn6y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6n2 fn6y fn6x fn6f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6n5 fn6f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn6p4 dn6 fn6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6n3 dn6 ck0 fn6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn6n4 fn6b fn6y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* i = 7: d7 = D<7> = r15; up7 = xor of xn14; dn7 = xor of xn15
Mfd7p1 fd7a rb15 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7p2 fd7x ck0 fd7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7n1 fd7x rb15 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7p3 fd7y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7n2 fd7y fd7x fd7f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7n5 fd7f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfd7p4 d7 fd7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7n3 d7 ck0 fd7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfd7n4 fd7b fd7y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7p1 fu7a xn14 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7p2 fu7x ck0 fu7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7n1 fu7x xn14 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7p3 fu7y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7n2 fu7y fu7x fu7f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7n5 fu7f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfu7p4 up7 fu7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7n3 up7 ck0 fu7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfu7n4 fu7b fu7y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7p1 fn7a xn15 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7p2 fn7x ck0 fn7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7n1 fn7x xn15 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7p3 fn7y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7n2 fn7y fn7x fn7f vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7n5 fn7f ck0 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mfn7p4 dn7 fn7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7n3 dn7 ck0 fn7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mfn7n4 fn7b fn7y vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* estimated wire load
Cw_r0 r0 vss {cwire*cscale}
Cw_r1 r1 vss {cwire*cscale}
Cw_r2 r2 vss {cwire*cscale}
Cw_r3 r3 vss {cwire*cscale}
Cw_r4 r4 vss {cwire*cscale}
Cw_r5 r5 vss {cwire*cscale}
Cw_r6 r6 vss {cwire*cscale}
Cw_r7 r7 vss {cwire*cscale}
Cw_r8 r8 vss {cwire*cscale}
Cw_r9 r9 vss {cwire*cscale}
Cw_r10 r10 vss {cwire*cscale}
Cw_r11 r11 vss {cwire*cscale}
Cw_r12 r12 vss {cwire*cscale}
Cw_r13 r13 vss {cwire*cscale}
Cw_r14 r14 vss {cwire*cscale}
Cw_r15 r15 vss {cwire*cscale}
Cw_ck0 ck0 vss {cwire*cscale}
Cw_d0 d0 vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_d2 d2 vss {cwire*cscale}
Cw_d3 d3 vss {cwire*cscale}
Cw_d4 d4 vss {cwire*cscale}
Cw_d5 d5 vss {cwire*cscale}
Cw_d6 d6 vss {cwire*cscale}
Cw_d7 d7 vss {cwire*cscale}
Cw_up0 up0 vss {cwire*cscale}
Cw_up1 up1 vss {cwire*cscale}
Cw_up2 up2 vss {cwire*cscale}
Cw_up3 up3 vss {cwire*cscale}
Cw_up4 up4 vss {cwire*cscale}
Cw_up5 up5 vss {cwire*cscale}
Cw_up6 up6 vss {cwire*cscale}
Cw_up7 up7 vss {cwire*cscale}
Cw_dn0 dn0 vss {cwire*cscale}
Cw_dn1 dn1 vss {cwire*cscale}
Cw_dn2 dn2 vss {cwire*cscale}
Cw_dn3 dn3 vss {cwire*cscale}
Cw_dn4 dn4 vss {cwire*cscale}
Cw_dn5 dn5 vss {cwire*cscale}
Cw_dn6 dn6 vss {cwire*cscale}
Cw_dn7 dn7 vss {cwire*cscale}
Cw_rb0 rb0 vss {cwire*cscale}
Cw_rb1 rb1 vss {cwire*cscale}
Cw_rb2 rb2 vss {cwire*cscale}
Cw_rb3 rb3 vss {cwire*cscale}
Cw_rb4 rb4 vss {cwire*cscale}
Cw_rb5 rb5 vss {cwire*cscale}
Cw_rb6 rb6 vss {cwire*cscale}
Cw_rb7 rb7 vss {cwire*cscale}
Cw_rb8 rb8 vss {cwire*cscale}
Cw_rb9 rb9 vss {cwire*cscale}
Cw_rb10 rb10 vss {cwire*cscale}
Cw_rb11 rb11 vss {cwire*cscale}
Cw_rb12 rb12 vss {cwire*cscale}
Cw_rb13 rb13 vss {cwire*cscale}
Cw_rb14 rb14 vss {cwire*cscale}
Cw_rb15 rb15 vss {cwire*cscale}
Cw_d7b d7b vss {cwire*cscale}
Cw_xo0 xo0 vss {cwire*cscale}
Cw_xn0 xn0 vss {cwire*cscale}
Cw_xo1 xo1 vss {cwire*cscale}
Cw_xn1 xn1 vss {cwire*cscale}
Cw_xo2 xo2 vss {cwire*cscale}
Cw_xn2 xn2 vss {cwire*cscale}
Cw_xo3 xo3 vss {cwire*cscale}
Cw_xn3 xn3 vss {cwire*cscale}
Cw_xo4 xo4 vss {cwire*cscale}
Cw_xn4 xn4 vss {cwire*cscale}
Cw_xo5 xo5 vss {cwire*cscale}
Cw_xn5 xn5 vss {cwire*cscale}
Cw_xo6 xo6 vss {cwire*cscale}
Cw_xn6 xn6 vss {cwire*cscale}
Cw_xo7 xo7 vss {cwire*cscale}
Cw_xn7 xn7 vss {cwire*cscale}
Cw_xo8 xo8 vss {cwire*cscale}
Cw_xn8 xn8 vss {cwire*cscale}
Cw_xo9 xo9 vss {cwire*cscale}
Cw_xn9 xn9 vss {cwire*cscale}
Cw_xo10 xo10 vss {cwire*cscale}
Cw_xn10 xn10 vss {cwire*cscale}
Cw_xo11 xo11 vss {cwire*cscale}
Cw_xn11 xn11 vss {cwire*cscale}
Cw_xo12 xo12 vss {cwire*cscale}
Cw_xn12 xn12 vss {cwire*cscale}
Cw_xo13 xo13 vss {cwire*cscale}
Cw_xn13 xn13 vss {cwire*cscale}
Cw_xo14 xo14 vss {cwire*cscale}
Cw_xn14 xn14 vss {cwire*cscale}
Cw_xo15 xo15 vss {cwire*cscale}
Cw_xn15 xn15 vss {cwire*cscale}
Cw_fd0a fd0a vss {cwire*cscale}
Cw_fd0x fd0x vss {cwire*cscale}
Cw_fd0y fd0y vss {cwire*cscale}
Cw_fd0f fd0f vss {cwire*cscale}
Cw_fd0b fd0b vss {cwire*cscale}
Cw_fu0a fu0a vss {cwire*cscale}
Cw_fu0x fu0x vss {cwire*cscale}
Cw_fu0y fu0y vss {cwire*cscale}
Cw_fu0f fu0f vss {cwire*cscale}
Cw_fu0b fu0b vss {cwire*cscale}
Cw_fn0a fn0a vss {cwire*cscale}
Cw_fn0x fn0x vss {cwire*cscale}
Cw_fn0y fn0y vss {cwire*cscale}
Cw_fn0f fn0f vss {cwire*cscale}
Cw_fn0b fn0b vss {cwire*cscale}
Cw_fd1a fd1a vss {cwire*cscale}
Cw_fd1x fd1x vss {cwire*cscale}
Cw_fd1y fd1y vss {cwire*cscale}
Cw_fd1f fd1f vss {cwire*cscale}
Cw_fd1b fd1b vss {cwire*cscale}
Cw_fu1a fu1a vss {cwire*cscale}
Cw_fu1x fu1x vss {cwire*cscale}
Cw_fu1y fu1y vss {cwire*cscale}
Cw_fu1f fu1f vss {cwire*cscale}
Cw_fu1b fu1b vss {cwire*cscale}
Cw_fn1a fn1a vss {cwire*cscale}
Cw_fn1x fn1x vss {cwire*cscale}
Cw_fn1y fn1y vss {cwire*cscale}
Cw_fn1f fn1f vss {cwire*cscale}
Cw_fn1b fn1b vss {cwire*cscale}
Cw_fd2a fd2a vss {cwire*cscale}
Cw_fd2x fd2x vss {cwire*cscale}
Cw_fd2y fd2y vss {cwire*cscale}
Cw_fd2f fd2f vss {cwire*cscale}
Cw_fd2b fd2b vss {cwire*cscale}
Cw_fu2a fu2a vss {cwire*cscale}
Cw_fu2x fu2x vss {cwire*cscale}
Cw_fu2y fu2y vss {cwire*cscale}
Cw_fu2f fu2f vss {cwire*cscale}
Cw_fu2b fu2b vss {cwire*cscale}
Cw_fn2a fn2a vss {cwire*cscale}
Cw_fn2x fn2x vss {cwire*cscale}
Cw_fn2y fn2y vss {cwire*cscale}
Cw_fn2f fn2f vss {cwire*cscale}
Cw_fn2b fn2b vss {cwire*cscale}
Cw_fd3a fd3a vss {cwire*cscale}
Cw_fd3x fd3x vss {cwire*cscale}
Cw_fd3y fd3y vss {cwire*cscale}
Cw_fd3f fd3f vss {cwire*cscale}
Cw_fd3b fd3b vss {cwire*cscale}
Cw_fu3a fu3a vss {cwire*cscale}
Cw_fu3x fu3x vss {cwire*cscale}
Cw_fu3y fu3y vss {cwire*cscale}
Cw_fu3f fu3f vss {cwire*cscale}
Cw_fu3b fu3b vss {cwire*cscale}
Cw_fn3a fn3a vss {cwire*cscale}
Cw_fn3x fn3x vss {cwire*cscale}
Cw_fn3y fn3y vss {cwire*cscale}
Cw_fn3f fn3f vss {cwire*cscale}
Cw_fn3b fn3b vss {cwire*cscale}
Cw_fd4a fd4a vss {cwire*cscale}
Cw_fd4x fd4x vss {cwire*cscale}
Cw_fd4y fd4y vss {cwire*cscale}
Cw_fd4f fd4f vss {cwire*cscale}
Cw_fd4b fd4b vss {cwire*cscale}
Cw_fu4a fu4a vss {cwire*cscale}
Cw_fu4x fu4x vss {cwire*cscale}
Cw_fu4y fu4y vss {cwire*cscale}
Cw_fu4f fu4f vss {cwire*cscale}
Cw_fu4b fu4b vss {cwire*cscale}
Cw_fn4a fn4a vss {cwire*cscale}
Cw_fn4x fn4x vss {cwire*cscale}
Cw_fn4y fn4y vss {cwire*cscale}
Cw_fn4f fn4f vss {cwire*cscale}
Cw_fn4b fn4b vss {cwire*cscale}
Cw_fd5a fd5a vss {cwire*cscale}
Cw_fd5x fd5x vss {cwire*cscale}
Cw_fd5y fd5y vss {cwire*cscale}
Cw_fd5f fd5f vss {cwire*cscale}
Cw_fd5b fd5b vss {cwire*cscale}
Cw_fu5a fu5a vss {cwire*cscale}
Cw_fu5x fu5x vss {cwire*cscale}
Cw_fu5y fu5y vss {cwire*cscale}
Cw_fu5f fu5f vss {cwire*cscale}
Cw_fu5b fu5b vss {cwire*cscale}
Cw_fn5a fn5a vss {cwire*cscale}
Cw_fn5x fn5x vss {cwire*cscale}
Cw_fn5y fn5y vss {cwire*cscale}
Cw_fn5f fn5f vss {cwire*cscale}
Cw_fn5b fn5b vss {cwire*cscale}
Cw_fd6a fd6a vss {cwire*cscale}
Cw_fd6x fd6x vss {cwire*cscale}
Cw_fd6y fd6y vss {cwire*cscale}
Cw_fd6f fd6f vss {cwire*cscale}
Cw_fd6b fd6b vss {cwire*cscale}
Cw_fu6a fu6a vss {cwire*cscale}
Cw_fu6x fu6x vss {cwire*cscale}
Cw_fu6y fu6y vss {cwire*cscale}
Cw_fu6f fu6f vss {cwire*cscale}
Cw_fu6b fu6b vss {cwire*cscale}
Cw_fn6a fn6a vss {cwire*cscale}
Cw_fn6x fn6x vss {cwire*cscale}
Cw_fn6y fn6y vss {cwire*cscale}
Cw_fn6f fn6f vss {cwire*cscale}
Cw_fn6b fn6b vss {cwire*cscale}
Cw_fd7a fd7a vss {cwire*cscale}
Cw_fd7x fd7x vss {cwire*cscale}
Cw_fd7y fd7y vss {cwire*cscale}
Cw_fd7f fd7f vss {cwire*cscale}
Cw_fd7b fd7b vss {cwire*cscale}
Cw_fu7a fu7a vss {cwire*cscale}
Cw_fu7x fu7x vss {cwire*cscale}
Cw_fu7y fu7y vss {cwire*cscale}
Cw_fu7f fu7f vss {cwire*cscale}
Cw_fu7b fu7b vss {cwire*cscale}
Cw_fn7a fn7a vss {cwire*cscale}
Cw_fn7x fn7x vss {cwire*cscale}
Cw_fn7y fn7y vss {cwire*cscale}
Cw_fn7f fn7f vss {cwire*cscale}
Cw_fn7b fn7b vss {cwire*cscale}
.ends lw_tdet
