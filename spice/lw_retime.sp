* lw_retime: retimes the sixteen sampler outputs into one word a DCO period, on kit cells.
* Ports (Lewvane architecture, section 2): s0..s15 ck0 ck4 ck12 r0..r15 vdd vss
*
* Word order (Lewvane design review, R1): one word holds the sixteen samples of ONE DCO period,
* in phase order. r<p> is the sample taken on phase p (p even: edge sampler E<p/2>, p odd: data
* sampler D<(p-1)/2>), all sixteen from the same period k, true polarity (r<p> = s<p>).
*  - s0..s7 (phases 0-7, valid from 60-80 ps after their phase until the next period) are first
*    caught on ck12 of period k (phase 12, 469 ps): 469 - (273 + 80) = 116 ps of window for s7
*    at the slow corner, and s0 holds until 625 + 60 ps. A first flop on ck4 would be too late
*    (s0 of period k+1 lands at 685 ps) and ck0 too early for s7.
*  - they move on ck4 of period k+1 (781 ps), together with s8..s15, which ck4 catches directly:
*    781 - (586 + 80) = 115 ps for s15 at the slow corner; s8 holds until 937 + 60 ps.
*  - all sixteen reach r on ck0 of period k+2 (1250 ps), one edge for the whole word, so the
*    transition detector and the logic see sixteen samples of one period, with D<7> last.
* Latency: sample -> r is two ck0 edges after the period ends (r valid from 1250 ps + tcq).
* Without the ck12 stage the ck0 word would hold phases 8-15 of period k and 0-7 of period k+1,
* the fault that the design review (R1) found.
*
* Cells: DFFHQNx1 (positive edge, inverted output QN). Phases 0-7 pass three flops (QN, QN, QN:
* inverted), so an INVx1 restores true polarity; phases 8-15 pass two flops (QN, QN: true).
* x1 flops: the loads are one flop D pin or a few gate inputs, and each clock pin adds about
* 0.5 fF: ck12 carries 8 clock pins, ck4 16, ck0 16 (plus the detector's 25 and the logic).
* No clock buffer inside: ck0, ck4 and ck12 come from the lane's kit clock buffers, so that all
* of the lane's ck0 loads share one edge.
.subckt lw_retime s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck0 ck4 ck12 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd vss
* Phases 0-7: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> INVx1.
Xa0 vss vdd ck12 s0 a0n DFFHQNx1_ASAP7_75t_L
Xb0 vss vdd ck4 a0n b0 DFFHQNx1_ASAP7_75t_L
Xc0 vss vdd ck0 b0 c0n DFFHQNx1_ASAP7_75t_L
Xi0 vss vdd c0n r0 INVx1_ASAP7_75t_L
Xa1 vss vdd ck12 s1 a1n DFFHQNx1_ASAP7_75t_L
Xb1 vss vdd ck4 a1n b1 DFFHQNx1_ASAP7_75t_L
Xc1 vss vdd ck0 b1 c1n DFFHQNx1_ASAP7_75t_L
Xi1 vss vdd c1n r1 INVx1_ASAP7_75t_L
Xa2 vss vdd ck12 s2 a2n DFFHQNx1_ASAP7_75t_L
Xb2 vss vdd ck4 a2n b2 DFFHQNx1_ASAP7_75t_L
Xc2 vss vdd ck0 b2 c2n DFFHQNx1_ASAP7_75t_L
Xi2 vss vdd c2n r2 INVx1_ASAP7_75t_L
Xa3 vss vdd ck12 s3 a3n DFFHQNx1_ASAP7_75t_L
Xb3 vss vdd ck4 a3n b3 DFFHQNx1_ASAP7_75t_L
Xc3 vss vdd ck0 b3 c3n DFFHQNx1_ASAP7_75t_L
Xi3 vss vdd c3n r3 INVx1_ASAP7_75t_L
Xa4 vss vdd ck12 s4 a4n DFFHQNx1_ASAP7_75t_L
Xb4 vss vdd ck4 a4n b4 DFFHQNx1_ASAP7_75t_L
Xc4 vss vdd ck0 b4 c4n DFFHQNx1_ASAP7_75t_L
Xi4 vss vdd c4n r4 INVx1_ASAP7_75t_L
Xa5 vss vdd ck12 s5 a5n DFFHQNx1_ASAP7_75t_L
Xb5 vss vdd ck4 a5n b5 DFFHQNx1_ASAP7_75t_L
Xc5 vss vdd ck0 b5 c5n DFFHQNx1_ASAP7_75t_L
Xi5 vss vdd c5n r5 INVx1_ASAP7_75t_L
Xa6 vss vdd ck12 s6 a6n DFFHQNx1_ASAP7_75t_L
Xb6 vss vdd ck4 a6n b6 DFFHQNx1_ASAP7_75t_L
Xc6 vss vdd ck0 b6 c6n DFFHQNx1_ASAP7_75t_L
Xi6 vss vdd c6n r6 INVx1_ASAP7_75t_L
Xa7 vss vdd ck12 s7 a7n DFFHQNx1_ASAP7_75t_L
Xb7 vss vdd ck4 a7n b7 DFFHQNx1_ASAP7_75t_L
Xc7 vss vdd ck0 b7 c7n DFFHQNx1_ASAP7_75t_L
Xi7 vss vdd c7n r7 INVx1_ASAP7_75t_L
* Phases 8-15: ck4 (period k+1) -> ck0 (period k+2).
Xb8 vss vdd ck4 s8 b8n DFFHQNx1_ASAP7_75t_L
Xc8 vss vdd ck0 b8n r8 DFFHQNx1_ASAP7_75t_L
Xb9 vss vdd ck4 s9 b9n DFFHQNx1_ASAP7_75t_L
Xc9 vss vdd ck0 b9n r9 DFFHQNx1_ASAP7_75t_L
Xb10 vss vdd ck4 s10 b10n DFFHQNx1_ASAP7_75t_L
Xc10 vss vdd ck0 b10n r10 DFFHQNx1_ASAP7_75t_L
Xb11 vss vdd ck4 s11 b11n DFFHQNx1_ASAP7_75t_L
Xc11 vss vdd ck0 b11n r11 DFFHQNx1_ASAP7_75t_L
Xb12 vss vdd ck4 s12 b12n DFFHQNx1_ASAP7_75t_L
Xc12 vss vdd ck0 b12n r12 DFFHQNx1_ASAP7_75t_L
Xb13 vss vdd ck4 s13 b13n DFFHQNx1_ASAP7_75t_L
Xc13 vss vdd ck0 b13n r13 DFFHQNx1_ASAP7_75t_L
Xb14 vss vdd ck4 s14 b14n DFFHQNx1_ASAP7_75t_L
Xc14 vss vdd ck0 b14n r14 DFFHQNx1_ASAP7_75t_L
Xb15 vss vdd ck4 s15 b15n DFFHQNx1_ASAP7_75t_L
Xc15 vss vdd ck0 b15n r15 DFFHQNx1_ASAP7_75t_L
* Estimated wire load on every net of the block but the supplies.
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
Cw_ck0 ck0 vss {cwire*cscale}
Cw_ck4 ck4 vss {cwire*cscale}
Cw_ck12 ck12 vss {cwire*cscale}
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
Cw_a0n a0n vss {cwire*cscale}
Cw_a1n a1n vss {cwire*cscale}
Cw_a2n a2n vss {cwire*cscale}
Cw_a3n a3n vss {cwire*cscale}
Cw_a4n a4n vss {cwire*cscale}
Cw_a5n a5n vss {cwire*cscale}
Cw_a6n a6n vss {cwire*cscale}
Cw_a7n a7n vss {cwire*cscale}
Cw_b0 b0 vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b3 b3 vss {cwire*cscale}
Cw_b4 b4 vss {cwire*cscale}
Cw_b5 b5 vss {cwire*cscale}
Cw_b6 b6 vss {cwire*cscale}
Cw_b7 b7 vss {cwire*cscale}
Cw_c0n c0n vss {cwire*cscale}
Cw_c1n c1n vss {cwire*cscale}
Cw_c2n c2n vss {cwire*cscale}
Cw_c3n c3n vss {cwire*cscale}
Cw_c4n c4n vss {cwire*cscale}
Cw_c5n c5n vss {cwire*cscale}
Cw_c6n c6n vss {cwire*cscale}
Cw_c7n c7n vss {cwire*cscale}
Cw_b8n b8n vss {cwire*cscale}
Cw_b9n b9n vss {cwire*cscale}
Cw_b10n b10n vss {cwire*cscale}
Cw_b11n b11n vss {cwire*cscale}
Cw_b12n b12n vss {cwire*cscale}
Cw_b13n b13n vss {cwire*cscale}
Cw_b14n b14n vss {cwire*cscale}
Cw_b15n b15n vss {cwire*cscale}
.ends lw_retime
