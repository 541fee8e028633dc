tdet: lw_retime + lw_tdet, one data transition walked through all sixteen phases
* Bench of the Lewvane retimer and transition detector (Lewvane design review, R1; Lewvane
* architecture, sections 1 and 2). Prints errors (wrong d, up, dn bits, plus any stimulus bit
* that did not come out as planned; 0 when right), checked (bits compared), the clock-to-output
* delay of d/up/dn after ck0 (tco_min_ps, tco_max_ps) and the power of the two blocks (power_uw).
*
* Phases: phase p fires at T0 + k*625 ps + p*39.0625 ps in word (DCO period) k. Sample s<p> is
* driven by a kit BUFx2 (the sampler's latch output stand-in) from a PWL with 10 ps edges, so it
* changes tsq after its phase and holds for a whole period: tsq = 60 ps at 0.70 V, 80 ps at
* 0.665 V, 40 ps at 0.735 V (the samplers' clock-to-q spread), plus tshift (0 here; moved only
* to scan the setup and hold margins). The buffer's own delay (about 12 ps) is taken out of the
* PWL times.
* Clocks as in the lane: the complement ckb of phases 0, 4 and 12 (15 ps edges, as the clock
* converters give it) drives a kit INVx2, whose output rises with the phase: ck4, ck12; ck0
* passes one more stage (BUFx4, as in the lane) for its fan-out.
* Loads: each d/up/dn drives a kit INVx1, standing in for the D pin of the logic's first flop (in
* the lane the logic is co-simulated RTL, so ck0 carries only the retimer's and detector's pins).
*
* The walk: word k has at most one transition, at position tp(k) (16 = none): samples before it
* read the old level, those at or after it the new. Pass 1 takes rising transitions at the even
* positions and falling ones at the odd (R0 F1 R2 ... F15), pass 2 the others (R1 F0 R3 F2 ...
* R15 F14), so each of the 32 (direction, position) pairs occurs; positions 0 put the transition
* between D<7> of the word before and E<0> (R0 is a word of ones, F0 one of zeros). Constant
* words of zeros lead and trail. Every d, up and dn bit of every word from word 1 on is compared with the
* rule (Lewvane specification, section 9), latency three words: word k is read just before the
* ck0 edge of word k+4. The sixteen inputs are also read back at mid-period against the plan.
* Missing or stuck outputs give errors (each output bit toggles during the walk); a run that stops
* short of its end adds 100000 errors.

* lw_retime and lw_tdet come from the configuration's library (spice/lw_retime.sp, spice/lw_tdet.sp).

.param tshift = 0
.param tsq = {60p + (0.70 - vdd)*571p}
.param T0 = 400p

* Supplies: the two blocks on vddd (for their power), the stimulus and loads on vdd.
Vdd vdd 0 {vdd}
Vdut vddd 0 {vdd}

* The blocks under test.
Xret s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck0 ck4 ck12 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vddd 0 lw_retime
Xdet r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ck0 d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vddd 0 lw_tdet

* Clocks: ckb of phase p falls (its phase rises) at T0 + p*39.0625 ps, 50 % duty, period 625 ps.
Vckb0 ckb0 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 0p - 7.5p}
Xcki0 0 vdd ckb0 ck0a INVx2_ASAP7_75t_L
Vckb4 ckb4 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 156.25p - 7.5p}
Xcki4 0 vdd ckb4 ck4 INVx2_ASAP7_75t_L
Vckb12 ckb12 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 468.75p - 7.5p}
Xcki12 0 vdd ckb12 ck12 INVx2_ASAP7_75t_L
Xck0b 0 vdd ck0a ck0 BUFx4_ASAP7_75t_L

* Samples: PWL times are k*625 ps + p*39.0625 ps (edge centre), delayed by T0 + tsq + tshift - 12 ps.
Vs0 sp0 0 PWL(0 0 1870p 0 1880p {vdd} 3120p {vdd} 3130p 0 3745p 0 3755p {vdd} 4370p {vdd} 4380p 0 4995p 0 5005p {vdd} 5620p {vdd} 5630p 0 6245p 0 6255p {vdd} 6870p {vdd} 6880p 0 7495p 0 7505p {vdd} 8120p {vdd} 8130p 0 8745p 0 8755p {vdd} 9370p {vdd} 9380p 0 9995p 0 10005p {vdd} 10620p {vdd} 10630p 0 11245p 0 11255p {vdd} 11870p {vdd} 11880p 0 13745p 0 13755p {vdd} 14370p {vdd} 14380p 0 14995p 0 15005p {vdd} 15620p {vdd} 15630p 0 16245p 0 16255p {vdd} 16870p {vdd} 16880p 0 17495p 0 17505p {vdd} 18120p {vdd} 18130p 0 18745p 0 18755p {vdd} 19370p {vdd} 19380p 0 19995p 0 20005p {vdd} 20620p {vdd} 20630p 0 21245p 0 21255p {vdd} 21870p {vdd} 21880p 0) td={T0 + tsq + tshift - 12p}
Xsb0 0 vdd sp0 s0 BUFx2_ASAP7_75t_L
Vs1 sp1 0 PWL(0 0 1909.06p 0 1919.06p {vdd} 2534.06p {vdd} 2544.06p 0 3784.06p 0 3794.06p {vdd} 4409.06p {vdd} 4419.06p 0 5034.06p 0 5044.06p {vdd} 5659.06p {vdd} 5669.06p 0 6284.06p 0 6294.06p {vdd} 6909.06p {vdd} 6919.06p 0 7534.06p 0 7544.06p {vdd} 8159.06p {vdd} 8169.06p 0 8784.06p 0 8794.06p {vdd} 9409.06p {vdd} 9419.06p 0 10034.1p 0 10044.1p {vdd} 10659.1p {vdd} 10669.1p 0 11284.1p 0 11294.1p {vdd} 12534.1p {vdd} 12544.1p 0 13784.1p 0 13794.1p {vdd} 14409.1p {vdd} 14419.1p 0 15034.1p 0 15044.1p {vdd} 15659.1p {vdd} 15669.1p 0 16284.1p 0 16294.1p {vdd} 16909.1p {vdd} 16919.1p 0 17534.1p 0 17544.1p {vdd} 18159.1p {vdd} 18169.1p 0 18784.1p 0 18794.1p {vdd} 19409.1p {vdd} 19419.1p 0 20034.1p 0 20044.1p {vdd} 20659.1p {vdd} 20669.1p 0 21284.1p 0 21294.1p {vdd} 21909.1p {vdd} 21919.1p 0) td={T0 + tsq + tshift - 12p}
Xsb1 0 vdd sp1 s1 BUFx2_ASAP7_75t_L
Vs2 sp2 0 PWL(0 0 1948.12p 0 1958.12p {vdd} 2573.12p {vdd} 2583.12p 0 3198.12p 0 3208.12p {vdd} 4448.12p {vdd} 4458.12p 0 5073.12p 0 5083.12p {vdd} 5698.12p {vdd} 5708.12p 0 6323.12p 0 6333.12p {vdd} 6948.12p {vdd} 6958.12p 0 7573.12p 0 7583.12p {vdd} 8198.12p {vdd} 8208.12p 0 8823.12p 0 8833.12p {vdd} 9448.12p {vdd} 9458.12p 0 10073.1p 0 10083.1p {vdd} 10698.1p {vdd} 10708.1p 0 11323.1p 0 11333.1p {vdd} 12573.1p {vdd} 12583.1p 0 15073.1p 0 15083.1p {vdd} 15698.1p {vdd} 15708.1p 0 16323.1p 0 16333.1p {vdd} 16948.1p {vdd} 16958.1p 0 17573.1p 0 17583.1p {vdd} 18198.1p {vdd} 18208.1p 0 18823.1p 0 18833.1p {vdd} 19448.1p {vdd} 19458.1p 0 20073.1p 0 20083.1p {vdd} 20698.1p {vdd} 20708.1p 0 21323.1p 0 21333.1p {vdd} 21948.1p {vdd} 21958.1p 0) td={T0 + tsq + tshift - 12p}
Xsb2 0 vdd sp2 s2 BUFx2_ASAP7_75t_L
Vs3 sp3 0 PWL(0 0 1987.19p 0 1997.19p {vdd} 2612.19p {vdd} 2622.19p 0 3237.19p 0 3247.19p {vdd} 3862.19p {vdd} 3872.19p 0 5112.19p 0 5122.19p {vdd} 5737.19p {vdd} 5747.19p 0 6362.19p 0 6372.19p {vdd} 6987.19p {vdd} 6997.19p 0 7612.19p 0 7622.19p {vdd} 8237.19p {vdd} 8247.19p 0 8862.19p 0 8872.19p {vdd} 9487.19p {vdd} 9497.19p 0 10112.2p 0 10122.2p {vdd} 10737.2p {vdd} 10747.2p 0 11362.2p 0 11372.2p {vdd} 12612.2p {vdd} 12622.2p 0 13237.2p 0 13247.2p {vdd} 13862.2p {vdd} 13872.2p 0 15112.2p 0 15122.2p {vdd} 15737.2p {vdd} 15747.2p 0 16362.2p 0 16372.2p {vdd} 16987.2p {vdd} 16997.2p 0 17612.2p 0 17622.2p {vdd} 18237.2p {vdd} 18247.2p 0 18862.2p 0 18872.2p {vdd} 19487.2p {vdd} 19497.2p 0 20112.2p 0 20122.2p {vdd} 20737.2p {vdd} 20747.2p 0 21362.2p 0 21372.2p {vdd} 21987.2p {vdd} 21997.2p 0) td={T0 + tsq + tshift - 12p}
Xsb3 0 vdd sp3 s3 BUFx2_ASAP7_75t_L
Vs4 sp4 0 PWL(0 0 2026.25p 0 2036.25p {vdd} 2651.25p {vdd} 2661.25p 0 3276.25p 0 3286.25p {vdd} 3901.25p {vdd} 3911.25p 0 4526.25p 0 4536.25p {vdd} 5776.25p {vdd} 5786.25p 0 6401.25p 0 6411.25p {vdd} 7026.25p {vdd} 7036.25p 0 7651.25p 0 7661.25p {vdd} 8276.25p {vdd} 8286.25p 0 8901.25p 0 8911.25p {vdd} 9526.25p {vdd} 9536.25p 0 10151.2p 0 10161.2p {vdd} 10776.2p {vdd} 10786.2p 0 11401.2p 0 11411.2p {vdd} 12651.2p {vdd} 12661.2p 0 13276.2p 0 13286.2p {vdd} 13901.2p {vdd} 13911.2p 0 16401.2p 0 16411.2p {vdd} 17026.2p {vdd} 17036.2p 0 17651.2p 0 17661.2p {vdd} 18276.2p {vdd} 18286.2p 0 18901.2p 0 18911.2p {vdd} 19526.2p {vdd} 19536.2p 0 20151.2p 0 20161.2p {vdd} 20776.2p {vdd} 20786.2p 0 21401.2p 0 21411.2p {vdd} 22026.2p {vdd} 22036.2p 0) td={T0 + tsq + tshift - 12p}
Xsb4 0 vdd sp4 s4 BUFx2_ASAP7_75t_L
Vs5 sp5 0 PWL(0 0 2065.31p 0 2075.31p {vdd} 2690.31p {vdd} 2700.31p 0 3315.31p 0 3325.31p {vdd} 3940.31p {vdd} 3950.31p 0 4565.31p 0 4575.31p {vdd} 5190.31p {vdd} 5200.31p 0 6440.31p 0 6450.31p {vdd} 7065.31p {vdd} 7075.31p 0 7690.31p 0 7700.31p {vdd} 8315.31p {vdd} 8325.31p 0 8940.31p 0 8950.31p {vdd} 9565.31p {vdd} 9575.31p 0 10190.3p 0 10200.3p {vdd} 10815.3p {vdd} 10825.3p 0 11440.3p 0 11450.3p {vdd} 12690.3p {vdd} 12700.3p 0 13315.3p 0 13325.3p {vdd} 13940.3p {vdd} 13950.3p 0 14565.3p 0 14575.3p {vdd} 15190.3p {vdd} 15200.3p 0 16440.3p 0 16450.3p {vdd} 17065.3p {vdd} 17075.3p 0 17690.3p 0 17700.3p {vdd} 18315.3p {vdd} 18325.3p 0 18940.3p 0 18950.3p {vdd} 19565.3p {vdd} 19575.3p 0 20190.3p 0 20200.3p {vdd} 20815.3p {vdd} 20825.3p 0 21440.3p 0 21450.3p {vdd} 22065.3p {vdd} 22075.3p 0) td={T0 + tsq + tshift - 12p}
Xsb5 0 vdd sp5 s5 BUFx2_ASAP7_75t_L
Vs6 sp6 0 PWL(0 0 2104.38p 0 2114.38p {vdd} 2729.38p {vdd} 2739.38p 0 3354.38p 0 3364.38p {vdd} 3979.38p {vdd} 3989.38p 0 4604.38p 0 4614.38p {vdd} 5229.38p {vdd} 5239.38p 0 5854.38p 0 5864.38p {vdd} 7104.38p {vdd} 7114.38p 0 7729.38p 0 7739.38p {vdd} 8354.38p {vdd} 8364.38p 0 8979.38p 0 8989.38p {vdd} 9604.38p {vdd} 9614.38p 0 10229.4p 0 10239.4p {vdd} 10854.4p {vdd} 10864.4p 0 11479.4p 0 11489.4p {vdd} 12729.4p {vdd} 12739.4p 0 13354.4p 0 13364.4p {vdd} 13979.4p {vdd} 13989.4p 0 14604.4p 0 14614.4p {vdd} 15229.4p {vdd} 15239.4p 0 17729.4p 0 17739.4p {vdd} 18354.4p {vdd} 18364.4p 0 18979.4p 0 18989.4p {vdd} 19604.4p {vdd} 19614.4p 0 20229.4p 0 20239.4p {vdd} 20854.4p {vdd} 20864.4p 0 21479.4p 0 21489.4p {vdd} 22104.4p {vdd} 22114.4p 0) td={T0 + tsq + tshift - 12p}
Xsb6 0 vdd sp6 s6 BUFx2_ASAP7_75t_L
Vs7 sp7 0 PWL(0 0 2143.44p 0 2153.44p {vdd} 2768.44p {vdd} 2778.44p 0 3393.44p 0 3403.44p {vdd} 4018.44p {vdd} 4028.44p 0 4643.44p 0 4653.44p {vdd} 5268.44p {vdd} 5278.44p 0 5893.44p 0 5903.44p {vdd} 6518.44p {vdd} 6528.44p 0 7768.44p 0 7778.44p {vdd} 8393.44p {vdd} 8403.44p 0 9018.44p 0 9028.44p {vdd} 9643.44p {vdd} 9653.44p 0 10268.4p 0 10278.4p {vdd} 10893.4p {vdd} 10903.4p 0 11518.4p 0 11528.4p {vdd} 12768.4p {vdd} 12778.4p 0 13393.4p 0 13403.4p {vdd} 14018.4p {vdd} 14028.4p 0 14643.4p 0 14653.4p {vdd} 15268.4p {vdd} 15278.4p 0 15893.4p 0 15903.4p {vdd} 16518.4p {vdd} 16528.4p 0 17768.4p 0 17778.4p {vdd} 18393.4p {vdd} 18403.4p 0 19018.4p 0 19028.4p {vdd} 19643.4p {vdd} 19653.4p 0 20268.4p 0 20278.4p {vdd} 20893.4p {vdd} 20903.4p 0 21518.4p 0 21528.4p {vdd} 22143.4p {vdd} 22153.4p 0) td={T0 + tsq + tshift - 12p}
Xsb7 0 vdd sp7 s7 BUFx2_ASAP7_75t_L
Vs8 sp8 0 PWL(0 0 2182.5p 0 2192.5p {vdd} 2807.5p {vdd} 2817.5p 0 3432.5p 0 3442.5p {vdd} 4057.5p {vdd} 4067.5p 0 4682.5p 0 4692.5p {vdd} 5307.5p {vdd} 5317.5p 0 5932.5p 0 5942.5p {vdd} 6557.5p {vdd} 6567.5p 0 7182.5p 0 7192.5p {vdd} 8432.5p {vdd} 8442.5p 0 9057.5p 0 9067.5p {vdd} 9682.5p {vdd} 9692.5p 0 10307.5p 0 10317.5p {vdd} 10932.5p {vdd} 10942.5p 0 11557.5p 0 11567.5p {vdd} 12807.5p {vdd} 12817.5p 0 13432.5p 0 13442.5p {vdd} 14057.5p {vdd} 14067.5p 0 14682.5p 0 14692.5p {vdd} 15307.5p {vdd} 15317.5p 0 15932.5p 0 15942.5p {vdd} 16557.5p {vdd} 16567.5p 0 19057.5p 0 19067.5p {vdd} 19682.5p {vdd} 19692.5p 0 20307.5p 0 20317.5p {vdd} 20932.5p {vdd} 20942.5p 0 21557.5p 0 21567.5p {vdd} 22182.5p {vdd} 22192.5p 0) td={T0 + tsq + tshift - 12p}
Xsb8 0 vdd sp8 s8 BUFx2_ASAP7_75t_L
Vs9 sp9 0 PWL(0 0 2221.56p 0 2231.56p {vdd} 2846.56p {vdd} 2856.56p 0 3471.56p 0 3481.56p {vdd} 4096.56p {vdd} 4106.56p 0 4721.56p 0 4731.56p {vdd} 5346.56p {vdd} 5356.56p 0 5971.56p 0 5981.56p {vdd} 6596.56p {vdd} 6606.56p 0 7221.56p 0 7231.56p {vdd} 7846.56p {vdd} 7856.56p 0 9096.56p 0 9106.56p {vdd} 9721.56p {vdd} 9731.56p 0 10346.6p 0 10356.6p {vdd} 10971.6p {vdd} 10981.6p 0 11596.6p 0 11606.6p {vdd} 12846.6p {vdd} 12856.6p 0 13471.6p 0 13481.6p {vdd} 14096.6p {vdd} 14106.6p 0 14721.6p 0 14731.6p {vdd} 15346.6p {vdd} 15356.6p 0 15971.6p 0 15981.6p {vdd} 16596.6p {vdd} 16606.6p 0 17221.6p 0 17231.6p {vdd} 17846.6p {vdd} 17856.6p 0 19096.6p 0 19106.6p {vdd} 19721.6p {vdd} 19731.6p 0 20346.6p 0 20356.6p {vdd} 20971.6p {vdd} 20981.6p 0 21596.6p 0 21606.6p {vdd} 22221.6p {vdd} 22231.6p 0) td={T0 + tsq + tshift - 12p}
Xsb9 0 vdd sp9 s9 BUFx2_ASAP7_75t_L
Vs10 sp10 0 PWL(0 0 2260.62p 0 2270.62p {vdd} 2885.62p {vdd} 2895.62p 0 3510.62p 0 3520.62p {vdd} 4135.62p {vdd} 4145.62p 0 4760.62p 0 4770.62p {vdd} 5385.62p {vdd} 5395.62p 0 6010.62p 0 6020.62p {vdd} 6635.62p {vdd} 6645.62p 0 7260.62p 0 7270.62p {vdd} 7885.62p {vdd} 7895.62p 0 8510.62p 0 8520.62p {vdd} 9760.62p {vdd} 9770.62p 0 10385.6p 0 10395.6p {vdd} 11010.6p {vdd} 11020.6p 0 11635.6p 0 11645.6p {vdd} 12885.6p {vdd} 12895.6p 0 13510.6p 0 13520.6p {vdd} 14135.6p {vdd} 14145.6p 0 14760.6p 0 14770.6p {vdd} 15385.6p {vdd} 15395.6p 0 16010.6p 0 16020.6p {vdd} 16635.6p {vdd} 16645.6p 0 17260.6p 0 17270.6p {vdd} 17885.6p {vdd} 17895.6p 0 20385.6p 0 20395.6p {vdd} 21010.6p {vdd} 21020.6p 0 21635.6p 0 21645.6p {vdd} 22260.6p {vdd} 22270.6p 0) td={T0 + tsq + tshift - 12p}
Xsb10 0 vdd sp10 s10 BUFx2_ASAP7_75t_L
Vs11 sp11 0 PWL(0 0 2299.69p 0 2309.69p {vdd} 2924.69p {vdd} 2934.69p 0 3549.69p 0 3559.69p {vdd} 4174.69p {vdd} 4184.69p 0 4799.69p 0 4809.69p {vdd} 5424.69p {vdd} 5434.69p 0 6049.69p 0 6059.69p {vdd} 6674.69p {vdd} 6684.69p 0 7299.69p 0 7309.69p {vdd} 7924.69p {vdd} 7934.69p 0 8549.69p 0 8559.69p {vdd} 9174.69p {vdd} 9184.69p 0 10424.7p 0 10434.7p {vdd} 11049.7p {vdd} 11059.7p 0 11674.7p 0 11684.7p {vdd} 12924.7p {vdd} 12934.7p 0 13549.7p 0 13559.7p {vdd} 14174.7p {vdd} 14184.7p 0 14799.7p 0 14809.7p {vdd} 15424.7p {vdd} 15434.7p 0 16049.7p 0 16059.7p {vdd} 16674.7p {vdd} 16684.7p 0 17299.7p 0 17309.7p {vdd} 17924.7p {vdd} 17934.7p 0 18549.7p 0 18559.7p {vdd} 19174.7p {vdd} 19184.7p 0 20424.7p 0 20434.7p {vdd} 21049.7p {vdd} 21059.7p 0 21674.7p 0 21684.7p {vdd} 22299.7p {vdd} 22309.7p 0) td={T0 + tsq + tshift - 12p}
Xsb11 0 vdd sp11 s11 BUFx2_ASAP7_75t_L
Vs12 sp12 0 PWL(0 0 2338.75p 0 2348.75p {vdd} 2963.75p {vdd} 2973.75p 0 3588.75p 0 3598.75p {vdd} 4213.75p {vdd} 4223.75p 0 4838.75p 0 4848.75p {vdd} 5463.75p {vdd} 5473.75p 0 6088.75p 0 6098.75p {vdd} 6713.75p {vdd} 6723.75p 0 7338.75p 0 7348.75p {vdd} 7963.75p {vdd} 7973.75p 0 8588.75p 0 8598.75p {vdd} 9213.75p {vdd} 9223.75p 0 9838.75p 0 9848.75p {vdd} 11088.8p {vdd} 11098.8p 0 11713.8p 0 11723.8p {vdd} 12963.8p {vdd} 12973.8p 0 13588.8p 0 13598.8p {vdd} 14213.8p {vdd} 14223.8p 0 14838.8p 0 14848.8p {vdd} 15463.8p {vdd} 15473.8p 0 16088.8p 0 16098.8p {vdd} 16713.8p {vdd} 16723.8p 0 17338.8p 0 17348.8p {vdd} 17963.8p {vdd} 17973.8p 0 18588.8p 0 18598.8p {vdd} 19213.8p {vdd} 19223.8p 0 21713.8p 0 21723.8p {vdd} 22338.8p {vdd} 22348.8p 0) td={T0 + tsq + tshift - 12p}
Xsb12 0 vdd sp12 s12 BUFx2_ASAP7_75t_L
Vs13 sp13 0 PWL(0 0 2377.81p 0 2387.81p {vdd} 3002.81p {vdd} 3012.81p 0 3627.81p 0 3637.81p {vdd} 4252.81p {vdd} 4262.81p 0 4877.81p 0 4887.81p {vdd} 5502.81p {vdd} 5512.81p 0 6127.81p 0 6137.81p {vdd} 6752.81p {vdd} 6762.81p 0 7377.81p 0 7387.81p {vdd} 8002.81p {vdd} 8012.81p 0 8627.81p 0 8637.81p {vdd} 9252.81p {vdd} 9262.81p 0 9877.81p 0 9887.81p {vdd} 10502.8p {vdd} 10512.8p 0 11752.8p 0 11762.8p {vdd} 13002.8p {vdd} 13012.8p 0 13627.8p 0 13637.8p {vdd} 14252.8p {vdd} 14262.8p 0 14877.8p 0 14887.8p {vdd} 15502.8p {vdd} 15512.8p 0 16127.8p 0 16137.8p {vdd} 16752.8p {vdd} 16762.8p 0 17377.8p 0 17387.8p {vdd} 18002.8p {vdd} 18012.8p 0 18627.8p 0 18637.8p {vdd} 19252.8p {vdd} 19262.8p 0 19877.8p 0 19887.8p {vdd} 20502.8p {vdd} 20512.8p 0 21752.8p 0 21762.8p {vdd} 22377.8p {vdd} 22387.8p 0) td={T0 + tsq + tshift - 12p}
Xsb13 0 vdd sp13 s13 BUFx2_ASAP7_75t_L
Vs14 sp14 0 PWL(0 0 2416.88p 0 2426.88p {vdd} 3041.88p {vdd} 3051.88p 0 3666.88p 0 3676.88p {vdd} 4291.88p {vdd} 4301.88p 0 4916.88p 0 4926.88p {vdd} 5541.88p {vdd} 5551.88p 0 6166.88p 0 6176.88p {vdd} 6791.88p {vdd} 6801.88p 0 7416.88p 0 7426.88p {vdd} 8041.88p {vdd} 8051.88p 0 8666.88p 0 8676.88p {vdd} 9291.88p {vdd} 9301.88p 0 9916.88p 0 9926.88p {vdd} 10541.9p {vdd} 10551.9p 0 11166.9p 0 11176.9p {vdd} 13041.9p {vdd} 13051.9p 0 13666.9p 0 13676.9p {vdd} 14291.9p {vdd} 14301.9p 0 14916.9p 0 14926.9p {vdd} 15541.9p {vdd} 15551.9p 0 16166.9p 0 16176.9p {vdd} 16791.9p {vdd} 16801.9p 0 17416.9p 0 17426.9p {vdd} 18041.9p {vdd} 18051.9p 0 18666.9p 0 18676.9p {vdd} 19291.9p {vdd} 19301.9p 0 19916.9p 0 19926.9p {vdd} 20541.9p {vdd} 20551.9p 0) td={T0 + tsq + tshift - 12p}
Xsb14 0 vdd sp14 s14 BUFx2_ASAP7_75t_L
Vs15 sp15 0 PWL(0 0 2455.94p 0 2465.94p {vdd} 3080.94p {vdd} 3090.94p 0 3705.94p 0 3715.94p {vdd} 4330.94p {vdd} 4340.94p 0 4955.94p 0 4965.94p {vdd} 5580.94p {vdd} 5590.94p 0 6205.94p 0 6215.94p {vdd} 6830.94p {vdd} 6840.94p 0 7455.94p 0 7465.94p {vdd} 8080.94p {vdd} 8090.94p 0 8705.94p 0 8715.94p {vdd} 9330.94p {vdd} 9340.94p 0 9955.94p 0 9965.94p {vdd} 10580.9p {vdd} 10590.9p 0 11205.9p 0 11215.9p {vdd} 11830.9p {vdd} 11840.9p 0 12455.9p 0 12465.9p {vdd} 13080.9p {vdd} 13090.9p 0 13705.9p 0 13715.9p {vdd} 14330.9p {vdd} 14340.9p 0 14955.9p 0 14965.9p {vdd} 15580.9p {vdd} 15590.9p 0 16205.9p 0 16215.9p {vdd} 16830.9p {vdd} 16840.9p 0 17455.9p 0 17465.9p {vdd} 18080.9p {vdd} 18090.9p 0 18705.9p 0 18715.9p {vdd} 19330.9p {vdd} 19340.9p 0 19955.9p 0 19965.9p {vdd} 20580.9p {vdd} 20590.9p 0 21205.9p 0 21215.9p {vdd} 21830.9p {vdd} 21840.9p 0) td={T0 + tsq + tshift - 12p}
Xsb15 0 vdd sp15 s15 BUFx2_ASAP7_75t_L

* The next stage: a D-pin load on each output.
Xld0 0 vdd d0 ld0 INVx1_ASAP7_75t_L
Xld1 0 vdd d1 ld1 INVx1_ASAP7_75t_L
Xld2 0 vdd d2 ld2 INVx1_ASAP7_75t_L
Xld3 0 vdd d3 ld3 INVx1_ASAP7_75t_L
Xld4 0 vdd d4 ld4 INVx1_ASAP7_75t_L
Xld5 0 vdd d5 ld5 INVx1_ASAP7_75t_L
Xld6 0 vdd d6 ld6 INVx1_ASAP7_75t_L
Xld7 0 vdd d7 ld7 INVx1_ASAP7_75t_L
Xlup0 0 vdd up0 lup0 INVx1_ASAP7_75t_L
Xlup1 0 vdd up1 lup1 INVx1_ASAP7_75t_L
Xlup2 0 vdd up2 lup2 INVx1_ASAP7_75t_L
Xlup3 0 vdd up3 lup3 INVx1_ASAP7_75t_L
Xlup4 0 vdd up4 lup4 INVx1_ASAP7_75t_L
Xlup5 0 vdd up5 lup5 INVx1_ASAP7_75t_L
Xlup6 0 vdd up6 lup6 INVx1_ASAP7_75t_L
Xlup7 0 vdd up7 lup7 INVx1_ASAP7_75t_L
Xldn0 0 vdd dn0 ldn0 INVx1_ASAP7_75t_L
Xldn1 0 vdd dn1 ldn1 INVx1_ASAP7_75t_L
Xldn2 0 vdd dn2 ldn2 INVx1_ASAP7_75t_L
Xldn3 0 vdd dn3 ldn3 INVx1_ASAP7_75t_L
Xldn4 0 vdd dn4 ldn4 INVx1_ASAP7_75t_L
Xldn5 0 vdd dn5 ldn5 INVx1_ASAP7_75t_L
Xldn6 0 vdd dn6 ldn6 INVx1_ASAP7_75t_L
Xldn7 0 vdd dn7 ldn7 INVx1_ASAP7_75t_L

.control
save v(vdd) v(ck0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) i(vdut)
* 10 ps steps at most: the levels are read at mid-window, the edges are found by interpolation
tran 10p 24875p
linearize
* (linearize makes a new current plot: every vector below lives in it)
let tend = 24875e-12
let errors = 0
let checked = 0
* A run that did not reach its end counts as failed.
if time[length(time)-1] lt tend - 20e-12
  let errors = errors + 100000
end
let dt = time[1] - time[0]
let vh = v(vdd)[0]
let t0 = 400e-12
let tw = 625e-12
let tph = 39.0625e-12
* Transition position of each word (16: none); the walk described at the top.
compose tp values 16 16 16 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 1 0 3 2 5 4 7 6 9 8 11 10 13 12 15 14 16
let nw = length(tp)
let lvl = 0
let prev15 = 0
let exprev = vector(24)*0
let excur = vector(24)*0
let tco_max = 0
let tco_min = 1
let ntco = 0
let k = 0
while k lt nw
  * the sixteen samples of word k
  let wb = vector(16) ge tp[k]
  let wb = wb + lvl - 2*wb*lvl
  * read the inputs back at mid-period
  let p = 0
  foreach nm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
    let ix = floor((t0 + k*tw + p*tph + 330e-12)/dt + 0.5)
    let xv = v($nm)[ix]
    if xv gt 0.3*vh and xv lt 0.7*vh
      let errors = errors + 1
    else
      if (xv gt 0.5*vh) ne wb[p]
        let errors = errors + 1
      end
    end
    let p = p + 1
  end
  * the rule: d<i> = D<i>, up<i> = D<i-1> xor E<i>, dn<i> = E<i> xor D<i>; D<-1> = prev15
  let j = 0
  foreach nm d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
    if j lt 8
      let xe = wb[2*j+1]
    else
      if j lt 16
        let ii = j - 8
        if ii eq 0
          let xa = prev15
        else
          let xa = wb[2*ii-1]
        end
        let xb = wb[2*ii]
      else
        let ii = j - 16
        let xa = wb[2*ii]
        let xb = wb[2*ii+1]
      end
      let xe = xa + xb - 2*xa*xb
    end
    let excur[j] = xe
    if k ge 1
      * word k sits on the outputs from the ck0 edge of word k+3 to that of word k+4
      let ix = floor((t0 + (k+4)*tw - 20e-12)/dt + 0.5)
      let xv = v($nm)[ix]
      let checked = checked + 1
      if xv gt 0.3*vh and xv lt 0.7*vh
        let errors = errors + 1
      else
        if (xv gt 0.5*vh) ne xe
          let errors = errors + 1
        end
      end
    end
    * clock-to-output where the bit changes: 50 % of ck0 to 50 % of the output, same edge
    if k ge 2 and xe ne exprev[j]
      let i0 = floor((t0 + (k+3)*tw - 60e-12)/dt + 0.5)
      let i1 = i0 + floor(300e-12/dt)
      let yc = v(ck0)[i0,i1] gt 0.5*vh
      let yo = v($nm)[i0,i1] gt 0.5*vh
      if xe eq 0
        let yo = 1 - yo
      end
      * first grid point past 50 %, then linear interpolation to the crossing
      let ic = i0 + floor(length(yc)*(1 - mean(yc)) + 0.5)
      let tc = ic - (v(ck0)[ic] - 0.5*vh)/(v(ck0)[ic] - v(ck0)[ic-1] + 1e-9)
      let io = i0 + floor(length(yo)*(1 - mean(yo)) + 0.5)
      let tq = io - (v($nm)[io] - 0.5*vh)/(v($nm)[io] - v($nm)[io-1] + 1e-9)
      let tco = (tq - tc)*dt
      if tco gt tco_max
        let tco_max = tco
      end
      if tco lt tco_min
        let tco_min = tco
      end
      let ntco = ntco + 1
    end
    let j = j + 1
  end
  let exprev = excur
  let prev15 = wb[15]
  if tp[k] lt 16
    let lvl = 1 - lvl
  end
  let k = k + 1
end
* no clock-to-output seen is a failure too
if ntco lt 24
  let errors = errors + 100000
end
* power of the two blocks over the compared words
let ia = floor((t0 + 4*tw)/dt + 0.5)
let ib = length(time) - 1
let iq = i(vdut)[ia,ib]
let power_uw = -mean(iq)*vh*1e6
let tco_min_ps = tco_min*1e12
let tco_max_ps = tco_max*1e12
echo "errors = $&errors"
echo "checked = $&checked"
echo "tco_min_ps = $&tco_min_ps"
echo "tco_max_ps = $&tco_max_ps"
echo "power_uw = $&power_uw"
.endc
.end
