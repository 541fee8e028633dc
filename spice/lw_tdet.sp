* lw_tdet: transition detector of the eighth-rate bang-bang phase detector, on kit cells.
* Ports (Lewvane architecture, section 2): r0..r15 ck0 d0..d7 up0..up7 dn0..dn7 vdd vss
*
* Input: one retimed word r0..r15 (lw_retime), the sixteen samples of one DCO period in phase
* order, true polarity, changing just after ck0. E<i> = r<2i> (edge), D<i> = r<2i+1> (data).
* Rule (Lewvane specification, section 9), with D<-1> = D<7> of the previous word:
*   d<i>  = D<i>
*   up<i> = D<i-1> xor E<i>    the edge sample already has the new bit: clock late
*   dn<i> = E<i> xor D<i>      the edge sample still has the old bit: clock early
* All 24 outputs are registered on the same ck0 edge (one word later than r), so the logic sees
* d, up and dn of one period change together, tcq after ck0.
*
* Polarity: every flop is DFFHQNx1, whose QN is the inverse of what it caught. So each flop
* is fed the complement of its output: d<i> through an INVx1, up/dn through an XNOR2
* (xnor = not xor, and its QN gives the xor back). D<7> of the previous word is held by one more
* flop as h7n = not D<7>; up<0> takes XOR2(h7n, E<0>) = not (D<7> xor E<0>), whose QN is the
* xor again. The xp5 gates and x1 flops are the smallest kit cells: each r net drives two or
* three gate inputs and the whole path has a 625 ps cycle (r settles about 40 ps after ck0).
.subckt lw_tdet r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ck0 d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss
* D<7> of the previous word (inverted), for up<0>.
Xh7 vss vdd ck0 r15 h7n DFFHQNx1_ASAP7_75t_L
* i = 0: E<0> = r0, D<0> = r1, D<-1> = not h7n
Xid0 vss vdd r1 dx0 INVx1_ASAP7_75t_L
Xfd0 vss vdd ck0 dx0 d0 DFFHQNx1_ASAP7_75t_L
Xgu0 vss vdd h7n r0 ux0 XOR2xp5_ASAP7_75t_L
Xfu0 vss vdd ck0 ux0 up0 DFFHQNx1_ASAP7_75t_L
Xgn0 vss vdd r0 r1 nx0 XNOR2xp5_ASAP7_75t_L
Xfn0 vss vdd ck0 nx0 dn0 DFFHQNx1_ASAP7_75t_L
* i = 1: E<1> = r2, D<1> = r3, D<0> = r1
Xid1 vss vdd r3 dx1 INVx1_ASAP7_75t_L
Xfd1 vss vdd ck0 dx1 d1 DFFHQNx1_ASAP7_75t_L
Xgu1 vss vdd r1 r2 ux1 XNOR2xp5_ASAP7_75t_L
Xfu1 vss vdd ck0 ux1 up1 DFFHQNx1_ASAP7_75t_L
Xgn1 vss vdd r2 r3 nx1 XNOR2xp5_ASAP7_75t_L
Xfn1 vss vdd ck0 nx1 dn1 DFFHQNx1_ASAP7_75t_L
* i = 2: E<2> = r4, D<2> = r5, D<1> = r3
Xid2 vss vdd r5 dx2 INVx1_ASAP7_75t_L
Xfd2 vss vdd ck0 dx2 d2 DFFHQNx1_ASAP7_75t_L
Xgu2 vss vdd r3 r4 ux2 XNOR2xp5_ASAP7_75t_L
Xfu2 vss vdd ck0 ux2 up2 DFFHQNx1_ASAP7_75t_L
Xgn2 vss vdd r4 r5 nx2 XNOR2xp5_ASAP7_75t_L
Xfn2 vss vdd ck0 nx2 dn2 DFFHQNx1_ASAP7_75t_L
* i = 3: E<3> = r6, D<3> = r7, D<2> = r5
Xid3 vss vdd r7 dx3 INVx1_ASAP7_75t_L
Xfd3 vss vdd ck0 dx3 d3 DFFHQNx1_ASAP7_75t_L
Xgu3 vss vdd r5 r6 ux3 XNOR2xp5_ASAP7_75t_L
Xfu3 vss vdd ck0 ux3 up3 DFFHQNx1_ASAP7_75t_L
Xgn3 vss vdd r6 r7 nx3 XNOR2xp5_ASAP7_75t_L
Xfn3 vss vdd ck0 nx3 dn3 DFFHQNx1_ASAP7_75t_L
* i = 4: E<4> = r8, D<4> = r9, D<3> = r7
Xid4 vss vdd r9 dx4 INVx1_ASAP7_75t_L
Xfd4 vss vdd ck0 dx4 d4 DFFHQNx1_ASAP7_75t_L
Xgu4 vss vdd r7 r8 ux4 XNOR2xp5_ASAP7_75t_L
Xfu4 vss vdd ck0 ux4 up4 DFFHQNx1_ASAP7_75t_L
Xgn4 vss vdd r8 r9 nx4 XNOR2xp5_ASAP7_75t_L
Xfn4 vss vdd ck0 nx4 dn4 DFFHQNx1_ASAP7_75t_L
* i = 5: E<5> = r10, D<5> = r11, D<4> = r9
Xid5 vss vdd r11 dx5 INVx1_ASAP7_75t_L
Xfd5 vss vdd ck0 dx5 d5 DFFHQNx1_ASAP7_75t_L
Xgu5 vss vdd r9 r10 ux5 XNOR2xp5_ASAP7_75t_L
Xfu5 vss vdd ck0 ux5 up5 DFFHQNx1_ASAP7_75t_L
Xgn5 vss vdd r10 r11 nx5 XNOR2xp5_ASAP7_75t_L
Xfn5 vss vdd ck0 nx5 dn5 DFFHQNx1_ASAP7_75t_L
* i = 6: E<6> = r12, D<6> = r13, D<5> = r11
Xid6 vss vdd r13 dx6 INVx1_ASAP7_75t_L
Xfd6 vss vdd ck0 dx6 d6 DFFHQNx1_ASAP7_75t_L
Xgu6 vss vdd r11 r12 ux6 XNOR2xp5_ASAP7_75t_L
Xfu6 vss vdd ck0 ux6 up6 DFFHQNx1_ASAP7_75t_L
Xgn6 vss vdd r12 r13 nx6 XNOR2xp5_ASAP7_75t_L
Xfn6 vss vdd ck0 nx6 dn6 DFFHQNx1_ASAP7_75t_L
* i = 7: E<7> = r14, D<7> = r15, D<6> = r13
Xid7 vss vdd r15 dx7 INVx1_ASAP7_75t_L
Xfd7 vss vdd ck0 dx7 d7 DFFHQNx1_ASAP7_75t_L
Xgu7 vss vdd r13 r14 ux7 XNOR2xp5_ASAP7_75t_L
Xfu7 vss vdd ck0 ux7 up7 DFFHQNx1_ASAP7_75t_L
Xgn7 vss vdd r14 r15 nx7 XNOR2xp5_ASAP7_75t_L
Xfn7 vss vdd ck0 nx7 dn7 DFFHQNx1_ASAP7_75t_L
* Estimated wire load on every net of the block but the supplies.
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
Cw_h7n h7n vss {cwire*cscale}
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
Cw_dx0 dx0 vss {cwire*cscale}
Cw_dx1 dx1 vss {cwire*cscale}
Cw_dx2 dx2 vss {cwire*cscale}
Cw_dx3 dx3 vss {cwire*cscale}
Cw_dx4 dx4 vss {cwire*cscale}
Cw_dx5 dx5 vss {cwire*cscale}
Cw_dx6 dx6 vss {cwire*cscale}
Cw_dx7 dx7 vss {cwire*cscale}
Cw_ux0 ux0 vss {cwire*cscale}
Cw_ux1 ux1 vss {cwire*cscale}
Cw_ux2 ux2 vss {cwire*cscale}
Cw_ux3 ux3 vss {cwire*cscale}
Cw_ux4 ux4 vss {cwire*cscale}
Cw_ux5 ux5 vss {cwire*cscale}
Cw_ux6 ux6 vss {cwire*cscale}
Cw_ux7 ux7 vss {cwire*cscale}
Cw_nx0 nx0 vss {cwire*cscale}
Cw_nx1 nx1 vss {cwire*cscale}
Cw_nx2 nx2 vss {cwire*cscale}
Cw_nx3 nx3 vss {cwire*cscale}
Cw_nx4 nx4 vss {cwire*cscale}
Cw_nx5 nx5 vss {cwire*cscale}
Cw_nx6 nx6 vss {cwire*cscale}
Cw_nx7 nx7 vss {cwire*cscale}
.ends lw_tdet
