* lw_rx: the receive lane (level)
.subckt lw_rx padp padn iref c0 c1 c2 r0 r1 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 kick
+ short tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ ck0 vdd_front vdd_clock vdd_sampler vdd_retime vss
* bias and termination, on the front end's supply as the bias feeds its tails
Xbias iref vbn vcm vdd_front vss lw_bias
Xpad padp padn vcm vdd_front vss lw_pad_term
* equaliser and gain buffer
Xctle padp padn ctp ctn c0 c1 c2 r0 r1 vbn vdd_front vss lw_ctle
Xbuf ctp ctn sp sn vbn vdd_front vss lw_buf
* offset trim: the inputs' short and the DAC on the sampler bus
Xshort padp padn short vdd_front vss lw_in_short
Xtrim sp sn vbn tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 vdd_front vss lw_offset_dac
* sampler bus route past sixteen samplers, 100 x cwire a leg
Cbusp sp vss {100*cwire*cscale}
Cbusn sn vss {100*cwire*cscale}
Cw_ct ctp vss {cwire*cscale}
Cw_cn ctn vss {cwire*cscale}
* ring DCO on the bias line vbn
Xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 kick vbn php0 php1 php2 php3 php4 php5 php6 php7
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 vdd_clock vss lw_dco
* clock converters and samplers (phase p from cell p mod 8, inverted for p >= 8)
Xck0 php0 phn0 cks0 ckb0 vdd_clock vss lw_ck2cmos
Xsa0 sp sn cks0 s0 sb0 vdd_sampler vss lw_sampler
Xck1 php1 phn1 cks1 ckb1 vdd_clock vss lw_ck2cmos
Xsa1 sp sn cks1 s1 sb1 vdd_sampler vss lw_sampler
Xck2 php2 phn2 cks2 ckb2 vdd_clock vss lw_ck2cmos
Xsa2 sp sn cks2 s2 sb2 vdd_sampler vss lw_sampler
Xck3 php3 phn3 cks3 ckb3 vdd_clock vss lw_ck2cmos
Xsa3 sp sn cks3 s3 sb3 vdd_sampler vss lw_sampler
Xck4 php4 phn4 cks4 ckb4 vdd_clock vss lw_ck2cmos
Xsa4 sp sn cks4 s4 sb4 vdd_sampler vss lw_sampler
Xck5 php5 phn5 cks5 ckb5 vdd_clock vss lw_ck2cmos
Xsa5 sp sn cks5 s5 sb5 vdd_sampler vss lw_sampler
Xck6 php6 phn6 cks6 ckb6 vdd_clock vss lw_ck2cmos
Xsa6 sp sn cks6 s6 sb6 vdd_sampler vss lw_sampler
Xck7 php7 phn7 cks7 ckb7 vdd_clock vss lw_ck2cmos
Xsa7 sp sn cks7 s7 sb7 vdd_sampler vss lw_sampler
Xck8 phn0 php0 cks8 ckb8 vdd_clock vss lw_ck2cmos
Xsa8 sp sn cks8 s8 sb8 vdd_sampler vss lw_sampler
Xck9 phn1 php1 cks9 ckb9 vdd_clock vss lw_ck2cmos
Xsa9 sp sn cks9 s9 sb9 vdd_sampler vss lw_sampler
Xck10 phn2 php2 cks10 ckb10 vdd_clock vss lw_ck2cmos
Xsa10 sp sn cks10 s10 sb10 vdd_sampler vss lw_sampler
Xck11 phn3 php3 cks11 ckb11 vdd_clock vss lw_ck2cmos
Xsa11 sp sn cks11 s11 sb11 vdd_sampler vss lw_sampler
Xck12 phn4 php4 cks12 ckb12 vdd_clock vss lw_ck2cmos
Xsa12 sp sn cks12 s12 sb12 vdd_sampler vss lw_sampler
Xck13 phn5 php5 cks13 ckb13 vdd_clock vss lw_ck2cmos
Xsa13 sp sn cks13 s13 sb13 vdd_sampler vss lw_sampler
Xck14 phn6 php6 cks14 ckb14 vdd_clock vss lw_ck2cmos
Xsa14 sp sn cks14 s14 sb14 vdd_sampler vss lw_sampler
Xck15 phn7 php7 cks15 ckb15 vdd_clock vss lw_ck2cmos
Xsa15 sp sn cks15 s15 sb15 vdd_sampler vss lw_sampler
* clock distribution
Xckd ckb0 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10 ckb11 ckb12 ckb13 ckb14 ckb15 ck0 ckl4 ckl12 vdd_clock vss lw_ckdist
* Retimer and transition detector, one word a DCO period
* the retimed word is rt0..rt15, as r0 and r1 are the CTLE's code pins
Xret s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck0 ckl4 ckl12 rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15 vdd_retime vss lw_retime
Xtdet rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15 ck0 d0 d1 d2 d3 d4 d5 d6 d7
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd_retime vss lw_tdet
* wire load between blocks
Cw_vbn vbn vss {cwire*cscale}
Cw_vcm vcm vss {cwire*cscale}
Cw_php0 php0 vss {cwire*cscale}
Cw_php1 php1 vss {cwire*cscale}
Cw_php2 php2 vss {cwire*cscale}
Cw_php3 php3 vss {cwire*cscale}
Cw_php4 php4 vss {cwire*cscale}
Cw_php5 php5 vss {cwire*cscale}
Cw_php6 php6 vss {cwire*cscale}
Cw_php7 php7 vss {cwire*cscale}
Cw_phn0 phn0 vss {cwire*cscale}
Cw_phn1 phn1 vss {cwire*cscale}
Cw_phn2 phn2 vss {cwire*cscale}
Cw_phn3 phn3 vss {cwire*cscale}
Cw_phn4 phn4 vss {cwire*cscale}
Cw_phn5 phn5 vss {cwire*cscale}
Cw_phn6 phn6 vss {cwire*cscale}
Cw_phn7 phn7 vss {cwire*cscale}
Cw_cks0 cks0 vss {cwire*cscale}
Cw_cks1 cks1 vss {cwire*cscale}
Cw_cks2 cks2 vss {cwire*cscale}
Cw_cks3 cks3 vss {cwire*cscale}
Cw_cks4 cks4 vss {cwire*cscale}
Cw_cks5 cks5 vss {cwire*cscale}
Cw_cks6 cks6 vss {cwire*cscale}
Cw_cks7 cks7 vss {cwire*cscale}
Cw_cks8 cks8 vss {cwire*cscale}
Cw_cks9 cks9 vss {cwire*cscale}
Cw_cks10 cks10 vss {cwire*cscale}
Cw_cks11 cks11 vss {cwire*cscale}
Cw_cks12 cks12 vss {cwire*cscale}
Cw_cks13 cks13 vss {cwire*cscale}
Cw_cks14 cks14 vss {cwire*cscale}
Cw_cks15 cks15 vss {cwire*cscale}
Cw_ckb0 ckb0 vss {cwire*cscale}
Cw_ckb1 ckb1 vss {cwire*cscale}
Cw_ckb2 ckb2 vss {cwire*cscale}
Cw_ckb3 ckb3 vss {cwire*cscale}
Cw_ckb4 ckb4 vss {cwire*cscale}
Cw_ckb5 ckb5 vss {cwire*cscale}
Cw_ckb6 ckb6 vss {cwire*cscale}
Cw_ckb7 ckb7 vss {cwire*cscale}
Cw_ckb8 ckb8 vss {cwire*cscale}
Cw_ckb9 ckb9 vss {cwire*cscale}
Cw_ckb10 ckb10 vss {cwire*cscale}
Cw_ckb11 ckb11 vss {cwire*cscale}
Cw_ckb12 ckb12 vss {cwire*cscale}
Cw_ckb13 ckb13 vss {cwire*cscale}
Cw_ckb14 ckb14 vss {cwire*cscale}
Cw_ckb15 ckb15 vss {cwire*cscale}
Cw_s0 s0 vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
Cw_s4 s4 vss {cwire*cscale}
Cw_s5 s5 vss {cwire*cscale}
Cw_s6 s6 vss {cwire*cscale}
Cw_s7 s7 vss {cwire*cscale}
Cw_s8 s8 vss {cwire*cscale}
Cw_s9 s9 vss {cwire*cscale}
Cw_s10 s10 vss {cwire*cscale}
Cw_s11 s11 vss {cwire*cscale}
Cw_s12 s12 vss {cwire*cscale}
Cw_s13 s13 vss {cwire*cscale}
Cw_s14 s14 vss {cwire*cscale}
Cw_s15 s15 vss {cwire*cscale}
Cw_sb0 sb0 vss {cwire*cscale}
Cw_sb1 sb1 vss {cwire*cscale}
Cw_sb2 sb2 vss {cwire*cscale}
Cw_sb3 sb3 vss {cwire*cscale}
Cw_sb4 sb4 vss {cwire*cscale}
Cw_sb5 sb5 vss {cwire*cscale}
Cw_sb6 sb6 vss {cwire*cscale}
Cw_sb7 sb7 vss {cwire*cscale}
Cw_sb8 sb8 vss {cwire*cscale}
Cw_sb9 sb9 vss {cwire*cscale}
Cw_sb10 sb10 vss {cwire*cscale}
Cw_sb11 sb11 vss {cwire*cscale}
Cw_sb12 sb12 vss {cwire*cscale}
Cw_sb13 sb13 vss {cwire*cscale}
Cw_sb14 sb14 vss {cwire*cscale}
Cw_sb15 sb15 vss {cwire*cscale}
Cw_rt0 rt0 vss {cwire*cscale}
Cw_rt1 rt1 vss {cwire*cscale}
Cw_rt2 rt2 vss {cwire*cscale}
Cw_rt3 rt3 vss {cwire*cscale}
Cw_rt4 rt4 vss {cwire*cscale}
Cw_rt5 rt5 vss {cwire*cscale}
Cw_rt6 rt6 vss {cwire*cscale}
Cw_rt7 rt7 vss {cwire*cscale}
Cw_rt8 rt8 vss {cwire*cscale}
Cw_rt9 rt9 vss {cwire*cscale}
Cw_rt10 rt10 vss {cwire*cscale}
Cw_rt11 rt11 vss {cwire*cscale}
Cw_rt12 rt12 vss {cwire*cscale}
Cw_rt13 rt13 vss {cwire*cscale}
Cw_rt14 rt14 vss {cwire*cscale}
Cw_rt15 rt15 vss {cwire*cscale}
.ends lw_rx
