* dco: lw_dco phase spacing at the sixteen sampler clock pins, frequency and power, one band and fine code
.include spice/lw_dco.sp
* KLU: the default solver failed the ring's operating point
.options klu
.param band=13 fine=278
Vdd vdd 0 {vdd}
Vdco vddo 0 {vdd}
Vck vddc 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vcm vdd 0 lw_bias
Vdp dp_s 0 0.50
Rdp dp_s dp 300
Vdn dn_s 0 0.48
Rdn dn_s dn 300
Vb0 b0_s 0 {vdd*(floor(band/1)-2*floor(band/2))}
Rb0 b0_s b0 1k
Vb1 b1_s 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rb1 b1_s b1 1k
Vb2 b2_s 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rb2 b2_s b2 1k
Vb3 b3_s 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rb3 b3_s b3 1k
Vb4 b4_s 0 {vdd*(floor(band/16)-2*floor(band/32))}
Rb4 b4_s b4 1k
Vf0 f0_s 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
Rf0 f0_s f0 1k
Vf1 f1_s 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Rf1 f1_s f1 1k
Vf2 f2_s 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Rf2 f2_s f2 1k
Vf3 f3_s 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Rf3 f3_s f3 1k
Vf4 f4_s 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Rf4 f4_s f4 1k
Vf5 f5_s 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Rf5 f5_s f5 1k
Vf6 f6_s 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Rf6 f6_s f6 1k
Vf7 f7_s 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
Rf7 f7_s f7 1k
Vf8 f8_s 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
Rf8 f8_s f8 1k
Vkick kick 0 0
Xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 kick vbn
+ php0 php1 php2 php3 php4 php5 php6 php7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 vddo 0 lw_dco
Xck0 php0 phn0 ck0 ckb0 vddc 0 lw_ck2cmos
Xs0 dp dn ck0 q0 qb0 vdd 0 lw_sampler
Cq0 q0 0 {0.5f*cscale}
Cqb0 qb0 0 {0.5f*cscale}
Xck1 php1 phn1 ck1 ckb1 vddc 0 lw_ck2cmos
Xs1 dp dn ck1 q1 qb1 vdd 0 lw_sampler
Cq1 q1 0 {0.5f*cscale}
Cqb1 qb1 0 {0.5f*cscale}
Xck2 php2 phn2 ck2 ckb2 vddc 0 lw_ck2cmos
Xs2 dp dn ck2 q2 qb2 vdd 0 lw_sampler
Cq2 q2 0 {0.5f*cscale}
Cqb2 qb2 0 {0.5f*cscale}
Xck3 php3 phn3 ck3 ckb3 vddc 0 lw_ck2cmos
Xs3 dp dn ck3 q3 qb3 vdd 0 lw_sampler
Cq3 q3 0 {0.5f*cscale}
Cqb3 qb3 0 {0.5f*cscale}
Xck4 php4 phn4 ck4 ckb4 vddc 0 lw_ck2cmos
Xs4 dp dn ck4 q4 qb4 vdd 0 lw_sampler
Cq4 q4 0 {0.5f*cscale}
Cqb4 qb4 0 {0.5f*cscale}
Xck5 php5 phn5 ck5 ckb5 vddc 0 lw_ck2cmos
Xs5 dp dn ck5 q5 qb5 vdd 0 lw_sampler
Cq5 q5 0 {0.5f*cscale}
Cqb5 qb5 0 {0.5f*cscale}
Xck6 php6 phn6 ck6 ckb6 vddc 0 lw_ck2cmos
Xs6 dp dn ck6 q6 qb6 vdd 0 lw_sampler
Cq6 q6 0 {0.5f*cscale}
Cqb6 qb6 0 {0.5f*cscale}
Xck7 php7 phn7 ck7 ckb7 vddc 0 lw_ck2cmos
Xs7 dp dn ck7 q7 qb7 vdd 0 lw_sampler
Cq7 q7 0 {0.5f*cscale}
Cqb7 qb7 0 {0.5f*cscale}
Xck8 phn0 php0 ck8 ckb8 vddc 0 lw_ck2cmos
Xs8 dp dn ck8 q8 qb8 vdd 0 lw_sampler
Cq8 q8 0 {0.5f*cscale}
Cqb8 qb8 0 {0.5f*cscale}
Xck9 phn1 php1 ck9 ckb9 vddc 0 lw_ck2cmos
Xs9 dp dn ck9 q9 qb9 vdd 0 lw_sampler
Cq9 q9 0 {0.5f*cscale}
Cqb9 qb9 0 {0.5f*cscale}
Xck10 phn2 php2 ck10 ckb10 vddc 0 lw_ck2cmos
Xs10 dp dn ck10 q10 qb10 vdd 0 lw_sampler
Cq10 q10 0 {0.5f*cscale}
Cqb10 qb10 0 {0.5f*cscale}
Xck11 phn3 php3 ck11 ckb11 vddc 0 lw_ck2cmos
Xs11 dp dn ck11 q11 qb11 vdd 0 lw_sampler
Cq11 q11 0 {0.5f*cscale}
Cqb11 qb11 0 {0.5f*cscale}
Xck12 phn4 php4 ck12 ckb12 vddc 0 lw_ck2cmos
Xs12 dp dn ck12 q12 qb12 vdd 0 lw_sampler
Cq12 q12 0 {0.5f*cscale}
Cqb12 qb12 0 {0.5f*cscale}
Xck13 phn5 php5 ck13 ckb13 vddc 0 lw_ck2cmos
Xs13 dp dn ck13 q13 qb13 vdd 0 lw_sampler
Cq13 q13 0 {0.5f*cscale}
Cqb13 qb13 0 {0.5f*cscale}
Xck14 phn6 php6 ck14 ckb14 vddc 0 lw_ck2cmos
Xs14 dp dn ck14 q14 qb14 vdd 0 lw_sampler
Cq14 q14 0 {0.5f*cscale}
Cqb14 qb14 0 {0.5f*cscale}
Xck15 phn7 php7 ck15 ckb15 vddc 0 lw_ck2cmos
Xs15 dp dn ck15 q15 qb15 vdd 0 lw_sampler
Cq15 q15 0 {0.5f*cscale}
Cqb15 qb15 0 {0.5f*cscale}
Xckd ckb0 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10 ckb11 ckb12 ckb13 ckb14 ckb15 ckr0 ckr4 ckr12 vdd 0 lw_ckdist
Cr0 ckr0 0 {25f*cscale}
Cr4 ckr4 0 {4f*cscale}
Cr12 ckr12 0 {8f*cscale}
.control
tran 2p 3.5n
let tend = time[length(time) - 1]
print tend
meas tran vdd_v find v(vdd) at=10p
let vth = vdd_v/2
meas tran t_0 when v(ck0)=$&vth rise=1 td=2n
meas tran t_16 when v(ck0)=$&vth rise=2 td=2n
let period = t_16 - t_0
let freq_mhz = 1/period/1e6
print freq_mhz
meas tran t_1 when v(ck1)=$&vth rise=1 td=$&t_0
meas tran t_2 when v(ck2)=$&vth rise=1 td=$&t_0
meas tran t_3 when v(ck3)=$&vth rise=1 td=$&t_0
meas tran t_4 when v(ck4)=$&vth rise=1 td=$&t_0
meas tran t_5 when v(ck5)=$&vth rise=1 td=$&t_0
meas tran t_6 when v(ck6)=$&vth rise=1 td=$&t_0
meas tran t_7 when v(ck7)=$&vth rise=1 td=$&t_0
meas tran t_8 when v(ck8)=$&vth rise=1 td=$&t_0
meas tran t_9 when v(ck9)=$&vth rise=1 td=$&t_0
meas tran t_10 when v(ck10)=$&vth rise=1 td=$&t_0
meas tran t_11 when v(ck11)=$&vth rise=1 td=$&t_0
meas tran t_12 when v(ck12)=$&vth rise=1 td=$&t_0
meas tran t_13 when v(ck13)=$&vth rise=1 td=$&t_0
meas tran t_14 when v(ck14)=$&vth rise=1 td=$&t_0
meas tran t_15 when v(ck15)=$&vth rise=1 td=$&t_0
let worst = 0
let spacing_err_0_ps = (t_1 - t_0 - period/16)*1e12
print spacing_err_0_ps
let worst = max(worst, abs(spacing_err_0_ps))
let spacing_err_1_ps = (t_2 - t_1 - period/16)*1e12
print spacing_err_1_ps
let worst = max(worst, abs(spacing_err_1_ps))
let spacing_err_2_ps = (t_3 - t_2 - period/16)*1e12
print spacing_err_2_ps
let worst = max(worst, abs(spacing_err_2_ps))
let spacing_err_3_ps = (t_4 - t_3 - period/16)*1e12
print spacing_err_3_ps
let worst = max(worst, abs(spacing_err_3_ps))
let spacing_err_4_ps = (t_5 - t_4 - period/16)*1e12
print spacing_err_4_ps
let worst = max(worst, abs(spacing_err_4_ps))
let spacing_err_5_ps = (t_6 - t_5 - period/16)*1e12
print spacing_err_5_ps
let worst = max(worst, abs(spacing_err_5_ps))
let spacing_err_6_ps = (t_7 - t_6 - period/16)*1e12
print spacing_err_6_ps
let worst = max(worst, abs(spacing_err_6_ps))
let spacing_err_7_ps = (t_8 - t_7 - period/16)*1e12
print spacing_err_7_ps
let worst = max(worst, abs(spacing_err_7_ps))
let spacing_err_8_ps = (t_9 - t_8 - period/16)*1e12
print spacing_err_8_ps
let worst = max(worst, abs(spacing_err_8_ps))
let spacing_err_9_ps = (t_10 - t_9 - period/16)*1e12
print spacing_err_9_ps
let worst = max(worst, abs(spacing_err_9_ps))
let spacing_err_10_ps = (t_11 - t_10 - period/16)*1e12
print spacing_err_10_ps
let worst = max(worst, abs(spacing_err_10_ps))
let spacing_err_11_ps = (t_12 - t_11 - period/16)*1e12
print spacing_err_11_ps
let worst = max(worst, abs(spacing_err_11_ps))
let spacing_err_12_ps = (t_13 - t_12 - period/16)*1e12
print spacing_err_12_ps
let worst = max(worst, abs(spacing_err_12_ps))
let spacing_err_13_ps = (t_14 - t_13 - period/16)*1e12
print spacing_err_13_ps
let worst = max(worst, abs(spacing_err_13_ps))
let spacing_err_14_ps = (t_15 - t_14 - period/16)*1e12
print spacing_err_14_ps
let worst = max(worst, abs(spacing_err_14_ps))
let spacing_err_15_ps = (t_16 - t_15 - period/16)*1e12
print spacing_err_15_ps
let worst = max(worst, abs(spacing_err_15_ps))
let phase_error_ps = worst
print phase_error_ps
meas tran idco avg i(Vdco) from=$&t_0 to=$&t_16
meas tran ick avg i(Vck) from=$&t_0 to=$&t_16
let p_dco_uw = -idco*vdd_v*1e6
let p_ck2cmos_uw = -ick*vdd_v*1e6
print p_dco_uw p_ck2cmos_uw
meas tran ph_hi max v(php0) from=$&t_0 to=$&t_16
meas tran ph_lo min v(php0) from=$&t_0 to=$&t_16
let ring_swing_mv = (ph_hi - ph_lo)*1e3
print ring_swing_mv
.endc
.end
