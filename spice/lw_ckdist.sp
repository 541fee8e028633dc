* lw_ckdist: clock distribution after the sixteen clock converters
.subckt lw_ckdist ckb0 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10 ckb11 ckb12 ckb13 ckb14 ckb15 ck0 ck4 ck12 vdd vss
* one INVx2 a phase, thirteen of them dummies: the same load on every converter
Xi0 vss vdd ckb0 ckl0 INVx2_ASAP7_75t_L
Xi1 vss vdd ckb1 ckd1 INVx2_ASAP7_75t_L
Xi2 vss vdd ckb2 ckd2 INVx2_ASAP7_75t_L
Xi3 vss vdd ckb3 ckd3 INVx2_ASAP7_75t_L
Xi4 vss vdd ckb4 ck4 INVx2_ASAP7_75t_L
Xi5 vss vdd ckb5 ckd5 INVx2_ASAP7_75t_L
Xi6 vss vdd ckb6 ckd6 INVx2_ASAP7_75t_L
Xi7 vss vdd ckb7 ckd7 INVx2_ASAP7_75t_L
Xi8 vss vdd ckb8 ckd8 INVx2_ASAP7_75t_L
Xi9 vss vdd ckb9 ckd9 INVx2_ASAP7_75t_L
Xi10 vss vdd ckb10 ckd10 INVx2_ASAP7_75t_L
Xi11 vss vdd ckb11 ckd11 INVx2_ASAP7_75t_L
Xi12 vss vdd ckb12 ck12 INVx2_ASAP7_75t_L
Xi13 vss vdd ckb13 ckd13 INVx2_ASAP7_75t_L
Xi14 vss vdd ckb14 ckd14 INVx2_ASAP7_75t_L
Xi15 vss vdd ckb15 ckd15 INVx2_ASAP7_75t_L
* BUFx4 for ck0's fan-out: an INVx2 alone slows the edge and moves phase 0's sampling
Xb0 vss vdd ckl0 ck0 BUFx4_ASAP7_75t_L
Cw_ckl0 ckl0 vss {cwire*cscale}
Cw_ck0 ck0 vss {cwire*cscale}
Cw_ck4 ck4 vss {cwire*cscale}
Cw_ck12 ck12 vss {cwire*cscale}
Cw_ckd1 ckd1 vss {cwire*cscale}
Cw_ckd2 ckd2 vss {cwire*cscale}
Cw_ckd3 ckd3 vss {cwire*cscale}
Cw_ckd5 ckd5 vss {cwire*cscale}
Cw_ckd6 ckd6 vss {cwire*cscale}
Cw_ckd7 ckd7 vss {cwire*cscale}
Cw_ckd8 ckd8 vss {cwire*cscale}
Cw_ckd9 ckd9 vss {cwire*cscale}
Cw_ckd10 ckd10 vss {cwire*cscale}
Cw_ckd11 ckd11 vss {cwire*cscale}
Cw_ckd13 ckd13 vss {cwire*cscale}
Cw_ckd14 ckd14 vss {cwire*cscale}
Cw_ckd15 ckd15 vss {cwire*cscale}
.ends lw_ckdist
