* dco_freq: lw_dco free-running frequency at one band and fine code (short; for sweeps)
.include spice/lw_dco.sp
* KLU: the default solver failed the ring's operating point
.options klu
.param band=13 fine=256
Vdd vdd 0 {vdd}
Vdco vddo 0 {vdd}
Vck vddc 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vcm vdd 0 lw_bias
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
Cck0 ck0 0 {0.9f*cscale}
Civ0 ckb0 0 {0.6f*cscale}
Xck1 php1 phn1 ck1 ckb1 vddc 0 lw_ck2cmos
Cck1 ck1 0 {0.9f*cscale}
Civ1 ckb1 0 {0.6f*cscale}
Xck2 php2 phn2 ck2 ckb2 vddc 0 lw_ck2cmos
Cck2 ck2 0 {0.9f*cscale}
Civ2 ckb2 0 {0.6f*cscale}
Xck3 php3 phn3 ck3 ckb3 vddc 0 lw_ck2cmos
Cck3 ck3 0 {0.9f*cscale}
Civ3 ckb3 0 {0.6f*cscale}
Xck4 php4 phn4 ck4 ckb4 vddc 0 lw_ck2cmos
Cck4 ck4 0 {0.9f*cscale}
Civ4 ckb4 0 {0.6f*cscale}
Xck5 php5 phn5 ck5 ckb5 vddc 0 lw_ck2cmos
Cck5 ck5 0 {0.9f*cscale}
Civ5 ckb5 0 {0.6f*cscale}
Xck6 php6 phn6 ck6 ckb6 vddc 0 lw_ck2cmos
Cck6 ck6 0 {0.9f*cscale}
Civ6 ckb6 0 {0.6f*cscale}
Xck7 php7 phn7 ck7 ckb7 vddc 0 lw_ck2cmos
Cck7 ck7 0 {0.9f*cscale}
Civ7 ckb7 0 {0.6f*cscale}
Xck8 phn0 php0 ck8 ckb8 vddc 0 lw_ck2cmos
Cck8 ck8 0 {0.9f*cscale}
Civ8 ckb8 0 {0.6f*cscale}
Xck9 phn1 php1 ck9 ckb9 vddc 0 lw_ck2cmos
Cck9 ck9 0 {0.9f*cscale}
Civ9 ckb9 0 {0.6f*cscale}
Xck10 phn2 php2 ck10 ckb10 vddc 0 lw_ck2cmos
Cck10 ck10 0 {0.9f*cscale}
Civ10 ckb10 0 {0.6f*cscale}
Xck11 phn3 php3 ck11 ckb11 vddc 0 lw_ck2cmos
Cck11 ck11 0 {0.9f*cscale}
Civ11 ckb11 0 {0.6f*cscale}
Xck12 phn4 php4 ck12 ckb12 vddc 0 lw_ck2cmos
Cck12 ck12 0 {0.9f*cscale}
Civ12 ckb12 0 {0.6f*cscale}
Xck13 phn5 php5 ck13 ckb13 vddc 0 lw_ck2cmos
Cck13 ck13 0 {0.9f*cscale}
Civ13 ckb13 0 {0.6f*cscale}
Xck14 phn6 php6 ck14 ckb14 vddc 0 lw_ck2cmos
Cck14 ck14 0 {0.9f*cscale}
Civ14 ckb14 0 {0.6f*cscale}
Xck15 phn7 php7 ck15 ckb15 vddc 0 lw_ck2cmos
Cck15 ck15 0 {0.9f*cscale}
Civ15 ckb15 0 {0.6f*cscale}
.control
tran 2p 4n
let vd = v(php0) - v(phn0)
let tend = time[length(time) - 1]
print tend
meas tran t0 when vd=0 rise=1
print t0
meas tran ta when vd=0 rise=1 td=1.5n
meas tran tb when vd=0 rise=2 td=1.5n
let freq_mhz = 1/(tb-ta)/1e6
print freq_mhz
meas tran vdd_v find v(vdd) at=10p
meas tran vtune_v find v(xdco.vtune) at=1.5n
meas tran vr_avg avg v(xdco.xc0.vr) from=ta to=tb
meas tran idco avg i(Vdco) from=ta to=tb
meas tran ick avg i(Vck) from=ta to=tb
let p_dco_uw = -idco*vdd_v*1e6
let p_ck2cmos_uw = -ick*vdd_v*1e6
print p_dco_uw p_ck2cmos_uw
meas tran sw_hi max v(php0) from=ta to=tb
meas tran sw_lo min v(php0) from=ta to=tb
print sw_hi sw_lo
.endc
.end
