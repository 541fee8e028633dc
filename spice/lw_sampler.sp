* lw_sampler: StrongARM sampler with NAND SR latch (Lewvane architecture, section 2).
* Ports: inp inn ck q qb vdd vss
*  inp/inn  differential data from lw_buf, common mode 0.45-0.52 V.
*  ck       rail-to-rail clock from lw_ck2cmos: evaluates while high, precharges while low.
*  q/qb     SR latch outputs: q = 1 when inp > inn; held through the precharge. q drives the
*           retimer's kit flip-flop D pin; qb drives an identical load.
* Figures (sampler deck, transistors, schematic with 0.15 fF wire loads; q and qb each loaded by
* one DFFHQNx1 D pin; inputs behind 300 ohm a leg; ck from a kit INVx2, 6-8 ps 20-80 % edges):
*                                        tt 25 C   ss 85 C   ss 0 C    ff 0 C
*  resolve, 20 mV (ck 50 % to q/qb 50 %)  19.1 ps   25.5 ps   23.7 ps   14.9 ps   (row: 80 at ss)
*  resolve, 1 / 5 / 100 mV at ss 85 C     32.1 / 28.6 / 23.6 ps; regeneration tau 1.8 ps
*  resolve, 20 mV at vcm 0.45 / 0.52 V    25.6 / 25.8 ps at ss 85 C
*  1 mV right after a 300 mV decision     32.7 ps at ss 85 C, decided right (no memory seen)
*  clock pin load (charge / vdd, rising)  0.90 fF   0.84 fF   0.82 fF   1.01 fF
*  input capacitance per leg, 1 GHz:      0.74 fF with ck low (precharge); 2.0 fF (tt), 1.8 fF
*                                         (ss), 2.4 fF (ff) with ck high after the decision
*  differential kickback at the pins      3.8 mV    3.1 mV    3.9 mV    4.3 mV   (one sampler)
*  supply power at 1.6 GHz, toggling      4.0 uW    3.5 uW    3.3 uW    4.7 uW
*  held output's glitch, 20 mV / 1 mV     7 / 39 mV at tt, 9 / 50 mV at ss 85 C
*  offset sigma, hand estimate            3.3 mV (below); the seeded mismatch bench is not run yet
* Wire-load sensitivity (ss 85 C, 20 mV): 0.30 fF a net gives 30.2 ps, 1.5 fF a net 67 ps; the
* devices carry no junction areas (the kit's cells give none either), so drain capacitance is
* overlap and fringe only.
.subckt lw_sampler inp inn ck q qb vdd vss
* ---- StrongARM ----
* Offset (Pelgrom, 10 mV for one fin over sqrt(nfin), x sqrt(2) for a pair): each device's share
* is referred to the input by its sensitivity, taken from one 10 mV threshold shift at a time at
* ss 0.665 V 85 C (dOS/dVt: input pair 1.0, NMOS latch 0.52, PMOS latch 0.09; the precharge
* devices none within the search's 0.08 mV step; the tail is common to both sides).
* Sum: sqrt(2.50^2 + 2.12^2 + 0.66^2) = 3.3 mV sigma (target 4, limit 6). The NMOS latch weighs
* half as much as the pair: it cascodes the pair while the drains discharge, and the short
* devices' low output resistance carries its threshold to the pair.
* Tail: 8 fins. A weaker tail keeps the pair at low overdrive (high gm/I), which lowers the
* latch's share of the offset (0.52 here, 0.61 with 12 fins); the speed it costs is spare.
Mt  tail ck  vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* Input pair: 32 fins each: 10/sqrt(32) x sqrt(2) = 2.50 mV, the largest share.
M1  di1  inp tail vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
M2  di2  inn tail vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
* NMOS latch: 12 fins: 4.08 mV x 0.52 = 2.12 mV at the input (6 fins gave 2.9 mV).
M3  outn outp di1 vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
M4  outp outn di2 vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
* PMOS latch: 4 fins: 7.07 mV x 0.09 = 0.66 mV at the input; it regenerates last, after the
* outputs are apart, and restores the high side to vdd.
M5  outn outp vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
M6  outp outn vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Precharge of the outputs: 2 fins bring them back to vdd inside the 312 ps low phase (a 1 mV
* decision right after a 300 mV one the other way comes out right).
M7  outn ck vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M8  outp ck vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* Precharge of the pair's drains: 1 fin, so that no charge of the last decision stays there.
M9  di1  ck vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
M10 di2  ck vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* ---- NAND SR latch: q = nand(outn, qb), qb = nand(outp, q) ----
* outn falls when inp > inn, so q rises. PMOS 2 fins drive the flip-flop's D pin; the input that
* arrives late (the latch's other output) drives the NMOS nearest the output.
M11 q    outn vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M12 q    qb   vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M13 q    qb   sn1 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M14 sn1  outn vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M15 qb   outp vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M16 qb   q    vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M17 qb   q    sn2 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M18 sn2  outp vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* ---- estimated wire load on each local net ----
Cw1 tail vss {cwire*cscale}
Cw2 di1  vss {cwire*cscale}
Cw3 di2  vss {cwire*cscale}
Cw4 outn vss {cwire*cscale}
Cw5 outp vss {cwire*cscale}
Cw6 sn1  vss {cwire*cscale}
Cw7 sn2  vss {cwire*cscale}
.ends lw_sampler
