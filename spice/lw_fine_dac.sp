* lw_fine_dac: the clock ring's 9-bit fine current DAC
.subckt lw_fine_dac f0 f1 f2 f3 f4 f5 f6 f7 f8 iref vtune vdd vss
* diode, four high like the cells' headers (each a 1/13 copy): 1248 fins for 0.5 uA a fin
Mdio0 d0 vtune vdd vdd pmos_lvt L=2e-08 nfin=1248 ADEJ=1.179e-12 ASEJ=1.179e-12 PDEJ=6.746e-05 PSEJ=6.746e-05
Mdio1 d1 vtune d0 vdd pmos_lvt L=2e-08 nfin=1248 ADEJ=1.179e-12 ASEJ=1.179e-12 PDEJ=6.746e-05 PSEJ=6.746e-05
Mdio2 d2 vtune d1 vdd pmos_lvt L=2e-08 nfin=1248 ADEJ=1.179e-12 ASEJ=1.179e-12 PDEJ=6.746e-05 PSEJ=6.746e-05
Mdio3 vtune vtune d2 vdd pmos_lvt L=2e-08 nfin=1248 ADEJ=1.179e-12 ASEJ=1.179e-12 PDEJ=6.746e-05 PSEJ=6.746e-05
* hold capacitor against the code steps' kicks
Cvt vtune vss {20f*cscale}
* dump diode, 192 fins four high: takes the off bits' current, so every bit's stack stays near
* vtune whichever way it is steered
Mdd0 e0 vdump vdd vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mdd1 e1 vdump e0 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mdd2 e2 vdump e1 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Mdd3 vdump vdump e2 vdd pmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
Cvd vdump vss {20f*cscale}
* pedestal, 369 fins four high: about 554 uA always on, so mid fine sits near 1.6 GHz and the
* 511 codes (187 uA) span about 24 % of f, enough for the band step and 0..85 C of drift
Mp0 vtune iref p0 vss nmos_lvt L=2e-08 nfin=369 ADEJ=3.487e-13 ASEJ=3.487e-13 PDEJ=2e-05 PSEJ=2e-05
Mp1 p0 iref p1 vss nmos_lvt L=2e-08 nfin=369 ADEJ=3.487e-13 ASEJ=3.487e-13 PDEJ=2e-05 PSEJ=2e-05
Mp2 p1 iref p2 vss nmos_lvt L=2e-08 nfin=369 ADEJ=3.487e-13 ASEJ=3.487e-13 PDEJ=2e-05 PSEJ=2e-05
Mp3 p2 iref vss vss nmos_lvt L=2e-08 nfin=369 ADEJ=3.487e-13 ASEJ=3.487e-13 PDEJ=2e-05 PSEJ=2e-05
* bits: bit k is sixteen high at 2^k fins, so the weights are exact ratios of one geometry; its
* switch on top has the same fins, so the inner nodes hold their level while f<k> toggles
Mb0_w vtune f0 b0_s vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_0 b0_s iref b0_0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_1 b0_0 iref b0_1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_2 b0_1 iref b0_2 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_3 b0_2 iref b0_3 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_4 b0_3 iref b0_4 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_5 b0_4 iref b0_5 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_6 b0_5 iref b0_6 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_7 b0_6 iref b0_7 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_8 b0_7 iref b0_8 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_9 b0_8 iref b0_9 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_10 b0_9 iref b0_10 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_11 b0_10 iref b0_11 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_12 b0_11 iref b0_12 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_13 b0_12 iref b0_13 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_14 b0_13 iref b0_14 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0_15 b0_14 iref vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1_w vtune f1 b1_s vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_0 b1_s iref b1_0 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_1 b1_0 iref b1_1 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_2 b1_1 iref b1_2 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_3 b1_2 iref b1_3 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_4 b1_3 iref b1_4 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_5 b1_4 iref b1_5 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_6 b1_5 iref b1_6 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_7 b1_6 iref b1_7 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_8 b1_7 iref b1_8 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_9 b1_8 iref b1_9 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_10 b1_9 iref b1_10 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_11 b1_10 iref b1_11 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_12 b1_11 iref b1_12 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_13 b1_12 iref b1_13 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_14 b1_13 iref b1_14 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb1_15 b1_14 iref vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb2_w vtune f2 b2_s vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_0 b2_s iref b2_0 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_1 b2_0 iref b2_1 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_2 b2_1 iref b2_2 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_3 b2_2 iref b2_3 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_4 b2_3 iref b2_4 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_5 b2_4 iref b2_5 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_6 b2_5 iref b2_6 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_7 b2_6 iref b2_7 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_8 b2_7 iref b2_8 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_9 b2_8 iref b2_9 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_10 b2_9 iref b2_10 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_11 b2_10 iref b2_11 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_12 b2_11 iref b2_12 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_13 b2_12 iref b2_13 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_14 b2_13 iref b2_14 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb2_15 b2_14 iref vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb3_w vtune f3 b3_s vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_0 b3_s iref b3_0 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_1 b3_0 iref b3_1 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_2 b3_1 iref b3_2 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_3 b3_2 iref b3_3 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_4 b3_3 iref b3_4 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_5 b3_4 iref b3_5 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_6 b3_5 iref b3_6 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_7 b3_6 iref b3_7 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_8 b3_7 iref b3_8 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_9 b3_8 iref b3_9 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_10 b3_9 iref b3_10 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_11 b3_10 iref b3_11 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_12 b3_11 iref b3_12 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_13 b3_12 iref b3_13 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_14 b3_13 iref b3_14 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb3_15 b3_14 iref vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb4_w vtune f4 b4_s vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_0 b4_s iref b4_0 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_1 b4_0 iref b4_1 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_2 b4_1 iref b4_2 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_3 b4_2 iref b4_3 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_4 b4_3 iref b4_4 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_5 b4_4 iref b4_5 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_6 b4_5 iref b4_6 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_7 b4_6 iref b4_7 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_8 b4_7 iref b4_8 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_9 b4_8 iref b4_9 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_10 b4_9 iref b4_10 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_11 b4_10 iref b4_11 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_12 b4_11 iref b4_12 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_13 b4_12 iref b4_13 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_14 b4_13 iref b4_14 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb4_15 b4_14 iref vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mb5_w vtune f5 b5_s vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_0 b5_s iref b5_0 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_1 b5_0 iref b5_1 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_2 b5_1 iref b5_2 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_3 b5_2 iref b5_3 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_4 b5_3 iref b5_4 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_5 b5_4 iref b5_5 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_6 b5_5 iref b5_6 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_7 b5_6 iref b5_7 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_8 b5_7 iref b5_8 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_9 b5_8 iref b5_9 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_10 b5_9 iref b5_10 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_11 b5_10 iref b5_11 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_12 b5_11 iref b5_12 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_13 b5_12 iref b5_13 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_14 b5_13 iref b5_14 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb5_15 b5_14 iref vss vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mb6_w vtune f6 b6_s vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_0 b6_s iref b6_0 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_1 b6_0 iref b6_1 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_2 b6_1 iref b6_2 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_3 b6_2 iref b6_3 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_4 b6_3 iref b6_4 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_5 b6_4 iref b6_5 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_6 b6_5 iref b6_6 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_7 b6_6 iref b6_7 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_8 b6_7 iref b6_8 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_9 b6_8 iref b6_9 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_10 b6_9 iref b6_10 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_11 b6_10 iref b6_11 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_12 b6_11 iref b6_12 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_13 b6_12 iref b6_13 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_14 b6_13 iref b6_14 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb6_15 b6_14 iref vss vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mb7_w vtune f7 b7_s vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_0 b7_s iref b7_0 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_1 b7_0 iref b7_1 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_2 b7_1 iref b7_2 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_3 b7_2 iref b7_3 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_4 b7_3 iref b7_4 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_5 b7_4 iref b7_5 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_6 b7_5 iref b7_6 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_7 b7_6 iref b7_7 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_8 b7_7 iref b7_8 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_9 b7_8 iref b7_9 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_10 b7_9 iref b7_10 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_11 b7_10 iref b7_11 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_12 b7_11 iref b7_12 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_13 b7_12 iref b7_13 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_14 b7_13 iref b7_14 vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb7_15 b7_14 iref vss vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mb8_w vtune f8 b8_s vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_0 b8_s iref b8_0 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_1 b8_0 iref b8_1 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_2 b8_1 iref b8_2 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_3 b8_2 iref b8_3 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_4 b8_3 iref b8_4 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_5 b8_4 iref b8_5 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_6 b8_5 iref b8_6 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_7 b8_6 iref b8_7 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_8 b8_7 iref b8_8 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_9 b8_8 iref b8_9 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_10 b8_9 iref b8_10 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_11 b8_10 iref b8_11 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_12 b8_11 iref b8_12 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_13 b8_12 iref b8_13 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_14 b8_13 iref b8_14 vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mb8_15 b8_14 iref vss vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
* steering: an off bit's current goes to vdump. Without it an off stack fell to ground and,
* switched on, took its charge from vtune, so every code step kicked the ring about 10 ps fast.
Mb0_d vdump fb0 b0_s vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi0_p fb0 f0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi0_n fb0 f0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1_d vdump fb1 b1_s vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mi1_p fb1 f1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi1_n fb1 f1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2_d vdump fb2 b2_s vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mi2_p fb2 f2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi2_n fb2 f2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3_d vdump fb3 b3_s vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mi3_p fb3 f3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi3_n fb3 f3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4_d vdump fb4 b4_s vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mi4_p fb4 f4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi4_n fb4 f4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5_d vdump fb5 b5_s vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mi5_p fb5 f5 vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mi5_n fb5 f5 vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mb6_d vdump fb6 b6_s vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mi6_p fb6 f6 vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mi6_n fb6 f6 vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mb7_d vdump fb7 b7_s vss nmos_lvt L=2e-08 nfin=128 ADEJ=1.21e-13 ASEJ=1.21e-13 PDEJ=6.982e-06 PSEJ=6.982e-06
Mi7_p fb7 f7 vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mi7_n fb7 f7 vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mb8_d vdump fb8 b8_s vss nmos_lvt L=2e-08 nfin=256 ADEJ=2.419e-13 ASEJ=2.419e-13 PDEJ=1.389e-05 PSEJ=1.389e-05
Mi8_p fb8 f8 vdd vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mi8_n fb8 f8 vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
* wire load
Cw0 vtune vss {cwire*cscale}
Cw1 d0 vss {cwire*cscale}
Cwd1 d1 vss {cwire*cscale}
Cwd2 d2 vss {cwire*cscale}
Cw2 p0 vss {cwire*cscale}
Cw3 p1 vss {cwire*cscale}
Cw4 p2 vss {cwire*cscale}
Cw5 b0_s vss {cwire*cscale}
Cw6 b0_0 vss {cwire*cscale}
Cw7 b0_1 vss {cwire*cscale}
Cw8 b0_2 vss {cwire*cscale}
Cw9 b0_3 vss {cwire*cscale}
Cw10 b0_4 vss {cwire*cscale}
Cw11 b0_5 vss {cwire*cscale}
Cw12 b0_6 vss {cwire*cscale}
Cw13 b0_7 vss {cwire*cscale}
Cw14 b0_8 vss {cwire*cscale}
Cw15 b0_9 vss {cwire*cscale}
Cw16 b0_10 vss {cwire*cscale}
Cw17 b0_11 vss {cwire*cscale}
Cw18 b0_12 vss {cwire*cscale}
Cw19 b0_13 vss {cwire*cscale}
Cw20 b0_14 vss {cwire*cscale}
Cw21 b1_s vss {cwire*cscale}
Cw22 b1_0 vss {cwire*cscale}
Cw23 b1_1 vss {cwire*cscale}
Cw24 b1_2 vss {cwire*cscale}
Cw25 b1_3 vss {cwire*cscale}
Cw26 b1_4 vss {cwire*cscale}
Cw27 b1_5 vss {cwire*cscale}
Cw28 b1_6 vss {cwire*cscale}
Cw29 b1_7 vss {cwire*cscale}
Cw30 b1_8 vss {cwire*cscale}
Cw31 b1_9 vss {cwire*cscale}
Cw32 b1_10 vss {cwire*cscale}
Cw33 b1_11 vss {cwire*cscale}
Cw34 b1_12 vss {cwire*cscale}
Cw35 b1_13 vss {cwire*cscale}
Cw36 b1_14 vss {cwire*cscale}
Cw37 b2_s vss {cwire*cscale}
Cw38 b2_0 vss {cwire*cscale}
Cw39 b2_1 vss {cwire*cscale}
Cw40 b2_2 vss {cwire*cscale}
Cw41 b2_3 vss {cwire*cscale}
Cw42 b2_4 vss {cwire*cscale}
Cw43 b2_5 vss {cwire*cscale}
Cw44 b2_6 vss {cwire*cscale}
Cw45 b2_7 vss {cwire*cscale}
Cw46 b2_8 vss {cwire*cscale}
Cw47 b2_9 vss {cwire*cscale}
Cw48 b2_10 vss {cwire*cscale}
Cw49 b2_11 vss {cwire*cscale}
Cw50 b2_12 vss {cwire*cscale}
Cw51 b2_13 vss {cwire*cscale}
Cw52 b2_14 vss {cwire*cscale}
Cw53 b3_s vss {cwire*cscale}
Cw54 b3_0 vss {cwire*cscale}
Cw55 b3_1 vss {cwire*cscale}
Cw56 b3_2 vss {cwire*cscale}
Cw57 b3_3 vss {cwire*cscale}
Cw58 b3_4 vss {cwire*cscale}
Cw59 b3_5 vss {cwire*cscale}
Cw60 b3_6 vss {cwire*cscale}
Cw61 b3_7 vss {cwire*cscale}
Cw62 b3_8 vss {cwire*cscale}
Cw63 b3_9 vss {cwire*cscale}
Cw64 b3_10 vss {cwire*cscale}
Cw65 b3_11 vss {cwire*cscale}
Cw66 b3_12 vss {cwire*cscale}
Cw67 b3_13 vss {cwire*cscale}
Cw68 b3_14 vss {cwire*cscale}
Cw69 b4_s vss {cwire*cscale}
Cw70 b4_0 vss {cwire*cscale}
Cw71 b4_1 vss {cwire*cscale}
Cw72 b4_2 vss {cwire*cscale}
Cw73 b4_3 vss {cwire*cscale}
Cw74 b4_4 vss {cwire*cscale}
Cw75 b4_5 vss {cwire*cscale}
Cw76 b4_6 vss {cwire*cscale}
Cw77 b4_7 vss {cwire*cscale}
Cw78 b4_8 vss {cwire*cscale}
Cw79 b4_9 vss {cwire*cscale}
Cw80 b4_10 vss {cwire*cscale}
Cw81 b4_11 vss {cwire*cscale}
Cw82 b4_12 vss {cwire*cscale}
Cw83 b4_13 vss {cwire*cscale}
Cw84 b4_14 vss {cwire*cscale}
Cw85 b5_s vss {cwire*cscale}
Cw86 b5_0 vss {cwire*cscale}
Cw87 b5_1 vss {cwire*cscale}
Cw88 b5_2 vss {cwire*cscale}
Cw89 b5_3 vss {cwire*cscale}
Cw90 b5_4 vss {cwire*cscale}
Cw91 b5_5 vss {cwire*cscale}
Cw92 b5_6 vss {cwire*cscale}
Cw93 b5_7 vss {cwire*cscale}
Cw94 b5_8 vss {cwire*cscale}
Cw95 b5_9 vss {cwire*cscale}
Cw96 b5_10 vss {cwire*cscale}
Cw97 b5_11 vss {cwire*cscale}
Cw98 b5_12 vss {cwire*cscale}
Cw99 b5_13 vss {cwire*cscale}
Cw100 b5_14 vss {cwire*cscale}
Cw101 b6_s vss {cwire*cscale}
Cw102 b6_0 vss {cwire*cscale}
Cw103 b6_1 vss {cwire*cscale}
Cw104 b6_2 vss {cwire*cscale}
Cw105 b6_3 vss {cwire*cscale}
Cw106 b6_4 vss {cwire*cscale}
Cw107 b6_5 vss {cwire*cscale}
Cw108 b6_6 vss {cwire*cscale}
Cw109 b6_7 vss {cwire*cscale}
Cw110 b6_8 vss {cwire*cscale}
Cw111 b6_9 vss {cwire*cscale}
Cw112 b6_10 vss {cwire*cscale}
Cw113 b6_11 vss {cwire*cscale}
Cw114 b6_12 vss {cwire*cscale}
Cw115 b6_13 vss {cwire*cscale}
Cw116 b6_14 vss {cwire*cscale}
Cw117 b7_s vss {cwire*cscale}
Cw118 b7_0 vss {cwire*cscale}
Cw119 b7_1 vss {cwire*cscale}
Cw120 b7_2 vss {cwire*cscale}
Cw121 b7_3 vss {cwire*cscale}
Cw122 b7_4 vss {cwire*cscale}
Cw123 b7_5 vss {cwire*cscale}
Cw124 b7_6 vss {cwire*cscale}
Cw125 b7_7 vss {cwire*cscale}
Cw126 b7_8 vss {cwire*cscale}
Cw127 b7_9 vss {cwire*cscale}
Cw128 b7_10 vss {cwire*cscale}
Cw129 b7_11 vss {cwire*cscale}
Cw130 b7_12 vss {cwire*cscale}
Cw131 b7_13 vss {cwire*cscale}
Cw132 b7_14 vss {cwire*cscale}
Cw133 e0 vss {cwire*cscale}
Cwe1 e1 vss {cwire*cscale}
Cwe2 e2 vss {cwire*cscale}
Cw134 vdump vss {cwire*cscale}
Cw135 fb0 vss {cwire*cscale}
Cw136 fb1 vss {cwire*cscale}
Cw137 fb2 vss {cwire*cscale}
Cw138 fb3 vss {cwire*cscale}
Cw139 fb4 vss {cwire*cscale}
Cw140 fb5 vss {cwire*cscale}
Cw141 fb6 vss {cwire*cscale}
Cw142 fb7 vss {cwire*cscale}
Cw143 b8_s vss {cwire*cscale}
Cw144 b8_0 vss {cwire*cscale}
Cw145 b8_1 vss {cwire*cscale}
Cw146 b8_2 vss {cwire*cscale}
Cw147 b8_3 vss {cwire*cscale}
Cw148 b8_4 vss {cwire*cscale}
Cw149 b8_5 vss {cwire*cscale}
Cw150 b8_6 vss {cwire*cscale}
Cw151 b8_7 vss {cwire*cscale}
Cw152 b8_8 vss {cwire*cscale}
Cw153 b8_9 vss {cwire*cscale}
Cw154 b8_10 vss {cwire*cscale}
Cw155 b8_11 vss {cwire*cscale}
Cw156 b8_12 vss {cwire*cscale}
Cw157 b8_13 vss {cwire*cscale}
Cw158 b8_14 vss {cwire*cscale}
Cw159 fb8 vss {cwire*cscale}
.ends lw_fine_dac
