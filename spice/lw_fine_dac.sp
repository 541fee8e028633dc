* lw_fine_dac: the clock ring's 8-bit fine current DAC (Lewvane architecture, section 2).
* Ports: f0 f1 f2 f3 f4 f5 f6 f7 iref vtune vdd vss
*  iref is the bias line vbn of lw_bias (tied there in lw_rx): the gate of every unit cell.
*  A PMOS diode at vtune carries (112 + code) unit currents; each ring cell's fine header (4 fins)
*  mirrors 1/4 of it: 256 codes move f by 10.7 % at tt (1484 -> 1654 MHz at band 16 before the
*  band caps were re-centred), rising at the five codes run (0, 64, 128, 192, 255; single codes and
*  the 127->128 carry not run); the LSB falls from 0.85 MHz (codes 0-64) to 0.50 MHz
*  (192-255) as the ring's supply node vr rises and its fixed header gives back current.
*  The unit is a stack of 16 one-fin NMOS at vbn (a fraction of a one-fin cell's 4.8 uA): the fine
*  step asks for less than a fin. Bit k is the same stack, 16 high, with 2^k fins a device, so the
*  weights are exact ratios of one geometry; its switch (gate f<k>, CMOS) sits at the top with
*  2^k fins, so the stack's inner nodes stay near their level while f<k> toggles at 800 MHz.
.subckt lw_fine_dac f0 f1 f2 f3 f4 f5 f6 f7 iref vtune vdd vss
* Diode: 16 fins; the 4-fin fine headers of the eight ring cells copy 1/4 each. Many fins keep the
* overdrive low, so the headers (V_DS about 0.15 V) stay near saturation up to code 255.
Mdio vtune vtune vdd vdd pmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
* Hold capacitor on vtune: filters the code steps' kicks, seen by all eight headers alike.
Cvt vtune vss {20f*cscale}
* Pedestal: 112 units always on, so vtune stays defined at code 0 and the 255 codes span about
* 10 % of f around the same mid-code current as before (32 units gave 16 %, unevenly).
Mp0 vtune iref p0 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp1 p0 iref p1 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp2 p1 iref p2 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp3 p2 iref p3 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp4 p3 iref p4 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp5 p4 iref p5 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp6 p5 iref p6 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp7 p6 iref p7 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp8 p7 iref p8 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp9 p8 iref p9 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp10 p9 iref p10 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp11 p10 iref p11 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp12 p11 iref p12 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp13 p12 iref p13 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp14 p13 iref p14 vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
Mp15 p14 iref vss vss nmos_lvt L=2e-08 nfin=112 ADEJ=1.058e-13 ASEJ=1.058e-13 PDEJ=6.118e-06 PSEJ=6.118e-06
* Bit 0: 1 unit(s); switch and stack with 1 fin(s) a device.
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
* Bit 1: 2 unit(s); switch and stack with 2 fin(s) a device.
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
* Bit 2: 4 unit(s); switch and stack with 4 fin(s) a device.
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
* Bit 3: 8 unit(s); switch and stack with 8 fin(s) a device.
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
* Bit 4: 16 unit(s); switch and stack with 16 fin(s) a device.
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
* Bit 5: 32 unit(s); switch and stack with 32 fin(s) a device.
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
* Bit 6: 64 unit(s); switch and stack with 64 fin(s) a device.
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
* Bit 7: 128 unit(s); switch and stack with 128 fin(s) a device.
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
* Wire load on every local net.
Cw0 vtune vss {cwire*cscale}
Cw1 p0 vss {cwire*cscale}
Cw2 p1 vss {cwire*cscale}
Cw3 p2 vss {cwire*cscale}
Cw4 p3 vss {cwire*cscale}
Cw5 p4 vss {cwire*cscale}
Cw6 p5 vss {cwire*cscale}
Cw7 p6 vss {cwire*cscale}
Cw8 p7 vss {cwire*cscale}
Cw9 p8 vss {cwire*cscale}
Cw10 p9 vss {cwire*cscale}
Cw11 p10 vss {cwire*cscale}
Cw12 p11 vss {cwire*cscale}
Cw13 p12 vss {cwire*cscale}
Cw14 p13 vss {cwire*cscale}
Cw15 p14 vss {cwire*cscale}
Cw16 b0_s vss {cwire*cscale}
Cw17 b0_0 vss {cwire*cscale}
Cw18 b0_1 vss {cwire*cscale}
Cw19 b0_2 vss {cwire*cscale}
Cw20 b0_3 vss {cwire*cscale}
Cw21 b0_4 vss {cwire*cscale}
Cw22 b0_5 vss {cwire*cscale}
Cw23 b0_6 vss {cwire*cscale}
Cw24 b0_7 vss {cwire*cscale}
Cw25 b0_8 vss {cwire*cscale}
Cw26 b0_9 vss {cwire*cscale}
Cw27 b0_10 vss {cwire*cscale}
Cw28 b0_11 vss {cwire*cscale}
Cw29 b0_12 vss {cwire*cscale}
Cw30 b0_13 vss {cwire*cscale}
Cw31 b0_14 vss {cwire*cscale}
Cw32 b1_s vss {cwire*cscale}
Cw33 b1_0 vss {cwire*cscale}
Cw34 b1_1 vss {cwire*cscale}
Cw35 b1_2 vss {cwire*cscale}
Cw36 b1_3 vss {cwire*cscale}
Cw37 b1_4 vss {cwire*cscale}
Cw38 b1_5 vss {cwire*cscale}
Cw39 b1_6 vss {cwire*cscale}
Cw40 b1_7 vss {cwire*cscale}
Cw41 b1_8 vss {cwire*cscale}
Cw42 b1_9 vss {cwire*cscale}
Cw43 b1_10 vss {cwire*cscale}
Cw44 b1_11 vss {cwire*cscale}
Cw45 b1_12 vss {cwire*cscale}
Cw46 b1_13 vss {cwire*cscale}
Cw47 b1_14 vss {cwire*cscale}
Cw48 b2_s vss {cwire*cscale}
Cw49 b2_0 vss {cwire*cscale}
Cw50 b2_1 vss {cwire*cscale}
Cw51 b2_2 vss {cwire*cscale}
Cw52 b2_3 vss {cwire*cscale}
Cw53 b2_4 vss {cwire*cscale}
Cw54 b2_5 vss {cwire*cscale}
Cw55 b2_6 vss {cwire*cscale}
Cw56 b2_7 vss {cwire*cscale}
Cw57 b2_8 vss {cwire*cscale}
Cw58 b2_9 vss {cwire*cscale}
Cw59 b2_10 vss {cwire*cscale}
Cw60 b2_11 vss {cwire*cscale}
Cw61 b2_12 vss {cwire*cscale}
Cw62 b2_13 vss {cwire*cscale}
Cw63 b2_14 vss {cwire*cscale}
Cw64 b3_s vss {cwire*cscale}
Cw65 b3_0 vss {cwire*cscale}
Cw66 b3_1 vss {cwire*cscale}
Cw67 b3_2 vss {cwire*cscale}
Cw68 b3_3 vss {cwire*cscale}
Cw69 b3_4 vss {cwire*cscale}
Cw70 b3_5 vss {cwire*cscale}
Cw71 b3_6 vss {cwire*cscale}
Cw72 b3_7 vss {cwire*cscale}
Cw73 b3_8 vss {cwire*cscale}
Cw74 b3_9 vss {cwire*cscale}
Cw75 b3_10 vss {cwire*cscale}
Cw76 b3_11 vss {cwire*cscale}
Cw77 b3_12 vss {cwire*cscale}
Cw78 b3_13 vss {cwire*cscale}
Cw79 b3_14 vss {cwire*cscale}
Cw80 b4_s vss {cwire*cscale}
Cw81 b4_0 vss {cwire*cscale}
Cw82 b4_1 vss {cwire*cscale}
Cw83 b4_2 vss {cwire*cscale}
Cw84 b4_3 vss {cwire*cscale}
Cw85 b4_4 vss {cwire*cscale}
Cw86 b4_5 vss {cwire*cscale}
Cw87 b4_6 vss {cwire*cscale}
Cw88 b4_7 vss {cwire*cscale}
Cw89 b4_8 vss {cwire*cscale}
Cw90 b4_9 vss {cwire*cscale}
Cw91 b4_10 vss {cwire*cscale}
Cw92 b4_11 vss {cwire*cscale}
Cw93 b4_12 vss {cwire*cscale}
Cw94 b4_13 vss {cwire*cscale}
Cw95 b4_14 vss {cwire*cscale}
Cw96 b5_s vss {cwire*cscale}
Cw97 b5_0 vss {cwire*cscale}
Cw98 b5_1 vss {cwire*cscale}
Cw99 b5_2 vss {cwire*cscale}
Cw100 b5_3 vss {cwire*cscale}
Cw101 b5_4 vss {cwire*cscale}
Cw102 b5_5 vss {cwire*cscale}
Cw103 b5_6 vss {cwire*cscale}
Cw104 b5_7 vss {cwire*cscale}
Cw105 b5_8 vss {cwire*cscale}
Cw106 b5_9 vss {cwire*cscale}
Cw107 b5_10 vss {cwire*cscale}
Cw108 b5_11 vss {cwire*cscale}
Cw109 b5_12 vss {cwire*cscale}
Cw110 b5_13 vss {cwire*cscale}
Cw111 b5_14 vss {cwire*cscale}
Cw112 b6_s vss {cwire*cscale}
Cw113 b6_0 vss {cwire*cscale}
Cw114 b6_1 vss {cwire*cscale}
Cw115 b6_2 vss {cwire*cscale}
Cw116 b6_3 vss {cwire*cscale}
Cw117 b6_4 vss {cwire*cscale}
Cw118 b6_5 vss {cwire*cscale}
Cw119 b6_6 vss {cwire*cscale}
Cw120 b6_7 vss {cwire*cscale}
Cw121 b6_8 vss {cwire*cscale}
Cw122 b6_9 vss {cwire*cscale}
Cw123 b6_10 vss {cwire*cscale}
Cw124 b6_11 vss {cwire*cscale}
Cw125 b6_12 vss {cwire*cscale}
Cw126 b6_13 vss {cwire*cscale}
Cw127 b6_14 vss {cwire*cscale}
Cw128 b7_s vss {cwire*cscale}
Cw129 b7_0 vss {cwire*cscale}
Cw130 b7_1 vss {cwire*cscale}
Cw131 b7_2 vss {cwire*cscale}
Cw132 b7_3 vss {cwire*cscale}
Cw133 b7_4 vss {cwire*cscale}
Cw134 b7_5 vss {cwire*cscale}
Cw135 b7_6 vss {cwire*cscale}
Cw136 b7_7 vss {cwire*cscale}
Cw137 b7_8 vss {cwire*cscale}
Cw138 b7_9 vss {cwire*cscale}
Cw139 b7_10 vss {cwire*cscale}
Cw140 b7_11 vss {cwire*cscale}
Cw141 b7_12 vss {cwire*cscale}
Cw142 b7_13 vss {cwire*cscale}
Cw143 b7_14 vss {cwire*cscale}
.ends lw_fine_dac
