* lw_dco_cell: one differential delay cell of the clock ring (Lewvane architecture, section 2).
* Ports: inp inn outp outn vtune b0 b1 b2 b3 b4 vdd vss
*  Non-inverting differential stage of two CMOS inverters (outp from inn, outn from inp) with a
*  cross-coupled keeper pair that holds outp and outn complementary; eight of them with one crossed
*  link make the 16-phase ring, 39.06 ps a stage at 1.6 GHz.
*  The cell runs from its own supply node vr, fed by two PMOS headers: one gate at vss (the fixed
*  share of the current) and one gate at vtune (the fine DAC's mirror). vr sits at 0.54-0.57 V
*  (fine 0..255, tt) and the outputs swing from 0 to about 0.62-0.65 V (dco_freq bench, tt);
*  lw_ck2cmos restores rail-to-rail levels.
*  b0..b4 (CMOS, b0 the LSB) switch binary-weighted capacitors onto both outputs: equal C steps,
*  frequency going as 1/C, so the relative step is largest at code 0 (designed <= 4.5 %).
*  Start-up: the operating point is the ring's symmetric point; the transient leaves it by itself
*  within the first 0.4 ns in every run so far (no .ic, no kick source).
.subckt lw_dco_cell inp inn outp outn vtune b0 b1 b2 b3 b4 vdd vss
* Headers. Fixed share: gate at vss, 2 fins: with the fine share puts vr near 0.55 V at tt (dco_freq).
Mhf vr vss vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* Fine share: 4 fins mirror the DAC diode (16 fins) at 1/4 a cell: codes 0..255 move f by about
* 10 % (3 fins on an 8-fin diode moved it 16 %, unevenly: 1.24 MHz/LSB low, 0.7 high).
Mht vr vtune vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Local decoupling of vr, 40 fF: with 10 fF vr rode to vdd between edges and the fine range fell to 5 %.
Cvr vr vss {40f*cscale}
* Main inverters: 16 fins each, to drive about 20 fF a node at band 16 in 39 ps from vr.
Mpa outp inn vr vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mna outp inn vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mpb outn inp vr vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mnb outn inp vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
* Keepers: 4 fins each, a quarter of the main drive, hold the pair complementary (no common-mode latch).
Mpc outp outn vr vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mnc outp outn vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mpd outn outp vr vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mnd outn outp vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Band capacitors, binary in effect: bit k adds 2^k x 0.48 fF when on. Off, each cap still leaves
* its series share with the x node's 0.15 fF wire load at the output, a share that does not scale
* with the bit: C = (D + sqrt(D^2 + 4 x 0.15f x D))/2 for D = 2^k x 0.48 fF restores the binary
* steps (hand estimate: plain 0.46 x 2^k fF gives the LSB 0.35 fF but the 7->8 carry 0.70 fF,
* about 5 % of f; measured, band 0->1 moved only 2.9 % against 3.6 % a band over 0..8). Each switch scales
* with its cap (same RC a bit, 1 fin per 0.5 fF).
Cb0p outp x0p {0.60f*cscale}
Mb0p x0p b0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Cb0n outn x0n {0.60f*cscale}
Mb0n x0n b0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Cb1p outp x1p {1.09f*cscale}
Mb1p x1p b1 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cb1n outn x1n {1.09f*cscale}
Mb1n x1n b1 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cb2p outp x2p {2.06f*cscale}
Mb2p x2p b2 vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Cb2n outn x2n {2.06f*cscale}
Mb2n x2n b2 vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Cb3p outp x3p {3.99f*cscale}
Mb3p x3p b3 vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Cb3n outn x3n {3.99f*cscale}
Mb3n x3n b3 vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Cb4p outp x4p {7.83f*cscale}
Mb4p x4p b4 vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Cb4n outn x4n {7.83f*cscale}
Mb4n x4n b4 vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
* Fixed load: sets the span and the centre. The ring moves 2.29:1 from ss (0.665 V, 85 C, C +15 %)
* to ff (0.735 V, 0 C, C -15 %) at a fixed band (1036 / 2374 MHz at band 16, fine 128, with the
* earlier 9.3 fF), so the
* 32 bands must span more than that: 10.2 fF puts 1.6 GHz inside band 0..31 at ss and ff with
* about 4 % to spare each side, and 1.6 GHz at tt near band 12 (binary caps give equal C steps,
* the bands are denser in ratio at the top, so the centre in ratio lies below band 16).
Cfp outp vss {10.2f*cscale}
Cfn outn vss {10.2f*cscale}
* Wire load on every local net.
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 vr vss {cwire*cscale}
Cw4 x0p vss {cwire*cscale}
Cw5 x0n vss {cwire*cscale}
Cw6 x1p vss {cwire*cscale}
Cw7 x1n vss {cwire*cscale}
Cw8 x2p vss {cwire*cscale}
Cw9 x2n vss {cwire*cscale}
Cw10 x3p vss {cwire*cscale}
Cw11 x3n vss {cwire*cscale}
Cw12 x4p vss {cwire*cscale}
Cw13 x4n vss {cwire*cscale}
.ends lw_dco_cell
