* lw_retime: retimes the sixteen sampler outputs into one word a DCO period, hand-written TSPC flops.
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
* Circuit: true-single-phase-clock (TSPC) positive-edge flops, 9 transistors each (Yuan and
* Svensson's flop: p-latch, precharged n-stage, n-latch), hand-written so that the lane's long
* transient carries 8 devices a flop and no extracted network instead of the kit flop's 24 and its
* parasitics. Each flop gives qn = not d, held on a dynamic node: x while ck is high, qn while ck
* is low (312 ps, half the 625 ps period; the flops run continuously, no clock gating).
* The stage-2 foot (the n-stage's clock nmos) is shared by the flops of one clock column: while ck
* is low all y are precharged, so the shared node only charges through them; at ck rise it
* discharges whichever y have x high. One 3-fin foot for 8 flops (each y is about 0.5 fF).
* Stage 3 cannot share its clock nmos (all y are high while ck is low: the outputs would short).
* Polarity: phases 0-7 pass three flops (inverted), so an inverter restores r0..r7 (and makes them
* static); phases 8-15 pass two flops (true), so r8..r15 are the last flops' qn, dynamic while
* ck0 is low.
* Devices: 1 fin each (the loads are one flop's d, or the detector's few gates and 0.15 fF of
* wire; 1-fin stages switch in 10-20 ps here, against 115 ps of setup window and a 625 ps cycle).
* Count: 40 flops x 8 + 5 shared feet + 8 inverters x 2 = 341 transistors.
* No clock buffer inside: ck0, ck4 and ck12 come from the lane's kit clock buffers, so that all
* of the lane's ck0 loads share one edge.

.subckt lw_retime s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck0 ck4 ck12 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd vss
* Shared stage-2 feet: ck12 column (a0..a7), ck4 columns (b0..b7, b8..b15), ck0 columns (c0..c7, c8..c15).
* 3 fins each: one foot sinks up to 8 y nodes at once at its clock edge
Mfa fta ck12 vss vss nmos_lvt L=2e-08 nfin=3 ADEJ=2.835e-15 ASEJ=2.835e-15 PDEJ=2.32e-07 PSEJ=2.32e-07
Mfb0 ftb0 ck4 vss vss nmos_lvt L=2e-08 nfin=3 ADEJ=2.835e-15 ASEJ=2.835e-15 PDEJ=2.32e-07 PSEJ=2.32e-07
Mfb1 ftb1 ck4 vss vss nmos_lvt L=2e-08 nfin=3 ADEJ=2.835e-15 ASEJ=2.835e-15 PDEJ=2.32e-07 PSEJ=2.32e-07
Mfc0 ftc0 ck0 vss vss nmos_lvt L=2e-08 nfin=3 ADEJ=2.835e-15 ASEJ=2.835e-15 PDEJ=2.32e-07 PSEJ=2.32e-07
Mfc1 ftc1 ck0 vss vss nmos_lvt L=2e-08 nfin=3 ADEJ=2.835e-15 ASEJ=2.835e-15 PDEJ=2.32e-07 PSEJ=2.32e-07
* Phase 0: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
* stage 1, p-latch open while ck low: x = not d
Ma0p1 a0a s0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* clock pmos next to x, so ck high isolates x
Ma0p2 a0x ck12 a0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* 1 fin: x drives two gates
Ma0n1 a0x s0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* stage 2 precharges y while ck low
Ma0p3 a0y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* evaluates y = not x at ck rise, through the shared foot
Ma0n2 a0y a0x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* stage 3, n-latch open while ck high: qn = not y
Ma0p4 a0n a0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* 1 fin: a weak pull-down keeps qn's dip at ck rise short
Ma0n3 a0n a0y a0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* clock nmos at the rail; qn floats while ck low
Ma0n4 a0b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0p1 b0a a0n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0p2 b0x ck4 b0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0n1 b0x a0n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0p3 b0y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0n2 b0y b0x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0p4 b0 b0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0n3 b0 b0y b0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb0n4 b0b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0p1 c0a b0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0p2 c0x ck0 c0a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0n1 c0x b0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0p3 c0y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0n2 c0y c0x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0p4 c0n c0y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0n3 c0n c0y c0b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc0n4 c0b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* 1 fin each: r drives the detector's inverter and two pass gates
Mi0p r0 c0n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi0n r0 c0n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 1: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma1p1 a1a s1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1p2 a1x ck12 a1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1n1 a1x s1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1p3 a1y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1n2 a1y a1x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1p4 a1n a1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1n3 a1n a1y a1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma1n4 a1b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1p1 b1a a1n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1p2 b1x ck4 b1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1n1 b1x a1n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1p3 b1y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1n2 b1y b1x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1p4 b1 b1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1n3 b1 b1y b1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb1n4 b1b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1p1 c1a b1 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1p2 c1x ck0 c1a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1n1 c1x b1 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1p3 c1y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1n2 c1y c1x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1p4 c1n c1y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1n3 c1n c1y c1b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc1n4 c1b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi1p r1 c1n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi1n r1 c1n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 2: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma2p1 a2a s2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2p2 a2x ck12 a2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2n1 a2x s2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2p3 a2y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2n2 a2y a2x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2p4 a2n a2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2n3 a2n a2y a2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma2n4 a2b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2p1 b2a a2n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2p2 b2x ck4 b2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2n1 b2x a2n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2p3 b2y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2n2 b2y b2x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2p4 b2 b2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2n3 b2 b2y b2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb2n4 b2b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2p1 c2a b2 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2p2 c2x ck0 c2a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2n1 c2x b2 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2p3 c2y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2n2 c2y c2x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2p4 c2n c2y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2n3 c2n c2y c2b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc2n4 c2b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi2p r2 c2n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi2n r2 c2n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 3: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma3p1 a3a s3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3p2 a3x ck12 a3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3n1 a3x s3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3p3 a3y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3n2 a3y a3x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3p4 a3n a3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3n3 a3n a3y a3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma3n4 a3b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3p1 b3a a3n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3p2 b3x ck4 b3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3n1 b3x a3n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3p3 b3y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3n2 b3y b3x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3p4 b3 b3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3n3 b3 b3y b3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb3n4 b3b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3p1 c3a b3 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3p2 c3x ck0 c3a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3n1 c3x b3 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3p3 c3y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3n2 c3y c3x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3p4 c3n c3y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3n3 c3n c3y c3b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc3n4 c3b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi3p r3 c3n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi3n r3 c3n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 4: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma4p1 a4a s4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4p2 a4x ck12 a4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4n1 a4x s4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4p3 a4y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4n2 a4y a4x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4p4 a4n a4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4n3 a4n a4y a4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma4n4 a4b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4p1 b4a a4n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4p2 b4x ck4 b4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4n1 b4x a4n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4p3 b4y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4n2 b4y b4x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4p4 b4 b4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4n3 b4 b4y b4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb4n4 b4b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4p1 c4a b4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4p2 c4x ck0 c4a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4n1 c4x b4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4p3 c4y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4n2 c4y c4x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4p4 c4n c4y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4n3 c4n c4y c4b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc4n4 c4b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi4p r4 c4n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi4n r4 c4n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 5: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma5p1 a5a s5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5p2 a5x ck12 a5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5n1 a5x s5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5p3 a5y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5n2 a5y a5x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5p4 a5n a5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5n3 a5n a5y a5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma5n4 a5b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5p1 b5a a5n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5p2 b5x ck4 b5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5n1 b5x a5n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5p3 b5y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5n2 b5y b5x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5p4 b5 b5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5n3 b5 b5y b5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb5n4 b5b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5p1 c5a b5 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5p2 c5x ck0 c5a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5n1 c5x b5 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5p3 c5y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5n2 c5y c5x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5p4 c5n c5y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5n3 c5n c5y c5b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc5n4 c5b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi5p r5 c5n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi5n r5 c5n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 6: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma6p1 a6a s6 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6p2 a6x ck12 a6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6n1 a6x s6 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6p3 a6y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6n2 a6y a6x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6p4 a6n a6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6n3 a6n a6y a6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma6n4 a6b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6p1 b6a a6n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6p2 b6x ck4 b6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6n1 b6x a6n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6p3 b6y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6n2 b6y b6x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6p4 b6 b6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6n3 b6 b6y b6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb6n4 b6b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6p1 c6a b6 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6p2 c6x ck0 c6a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6n1 c6x b6 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6p3 c6y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6n2 c6y c6x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6p4 c6n c6y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6n3 c6n c6y c6b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc6n4 c6b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi6p r6 c6n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi6n r6 c6n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 7: ck12 (period k) -> ck4 (period k+1) -> ck0 (period k+2) -> inverter.
Ma7p1 a7a s7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7p2 a7x ck12 a7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7n1 a7x s7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7p3 a7y ck12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7n2 a7y a7x fta vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7p4 a7n a7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7n3 a7n a7y a7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Ma7n4 a7b ck12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7p1 b7a a7n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7p2 b7x ck4 b7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7n1 b7x a7n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7p3 b7y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7n2 b7y b7x ftb0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7p4 b7 b7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7n3 b7 b7y b7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb7n4 b7b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7p1 c7a b7 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7p2 c7x ck0 c7a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7n1 c7x b7 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7p3 c7y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7n2 c7y c7x ftc0 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7p4 c7n c7y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7n3 c7n c7y c7b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc7n4 c7b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7p r7 c7n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mi7n r7 c7n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 8: ck4 (period k+1) -> ck0 (period k+2).
Mb8p1 b8a s8 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8p2 b8x ck4 b8a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8n1 b8x s8 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8p3 b8y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8n2 b8y b8x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8p4 b8n b8y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8n3 b8n b8y b8b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb8n4 b8b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8p1 c8a b8n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8p2 c8x ck0 c8a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8n1 c8x b8n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8p3 c8y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8n2 c8y c8x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8p4 r8 c8y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8n3 r8 c8y c8b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc8n4 c8b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 9: ck4 (period k+1) -> ck0 (period k+2).
Mb9p1 b9a s9 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9p2 b9x ck4 b9a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9n1 b9x s9 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9p3 b9y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9n2 b9y b9x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9p4 b9n b9y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9n3 b9n b9y b9b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb9n4 b9b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9p1 c9a b9n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9p2 c9x ck0 c9a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9n1 c9x b9n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9p3 c9y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9n2 c9y c9x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9p4 r9 c9y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9n3 r9 c9y c9b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc9n4 c9b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 10: ck4 (period k+1) -> ck0 (period k+2).
Mb10p1 b10a s10 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10p2 b10x ck4 b10a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10n1 b10x s10 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10p3 b10y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10n2 b10y b10x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10p4 b10n b10y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10n3 b10n b10y b10b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb10n4 b10b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10p1 c10a b10n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10p2 c10x ck0 c10a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10n1 c10x b10n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10p3 c10y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10n2 c10y c10x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10p4 r10 c10y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10n3 r10 c10y c10b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc10n4 c10b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 11: ck4 (period k+1) -> ck0 (period k+2).
Mb11p1 b11a s11 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11p2 b11x ck4 b11a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11n1 b11x s11 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11p3 b11y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11n2 b11y b11x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11p4 b11n b11y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11n3 b11n b11y b11b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb11n4 b11b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11p1 c11a b11n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11p2 c11x ck0 c11a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11n1 c11x b11n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11p3 c11y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11n2 c11y c11x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11p4 r11 c11y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11n3 r11 c11y c11b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc11n4 c11b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 12: ck4 (period k+1) -> ck0 (period k+2).
Mb12p1 b12a s12 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12p2 b12x ck4 b12a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12n1 b12x s12 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12p3 b12y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12n2 b12y b12x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12p4 b12n b12y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12n3 b12n b12y b12b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb12n4 b12b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12p1 c12a b12n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12p2 c12x ck0 c12a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12n1 c12x b12n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12p3 c12y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12n2 c12y c12x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12p4 r12 c12y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12n3 r12 c12y c12b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc12n4 c12b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 13: ck4 (period k+1) -> ck0 (period k+2).
Mb13p1 b13a s13 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13p2 b13x ck4 b13a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13n1 b13x s13 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13p3 b13y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13n2 b13y b13x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13p4 b13n b13y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13n3 b13n b13y b13b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb13n4 b13b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13p1 c13a b13n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13p2 c13x ck0 c13a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13n1 c13x b13n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13p3 c13y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13n2 c13y c13x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13p4 r13 c13y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13n3 r13 c13y c13b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc13n4 c13b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 14: ck4 (period k+1) -> ck0 (period k+2).
Mb14p1 b14a s14 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14p2 b14x ck4 b14a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14n1 b14x s14 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14p3 b14y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14n2 b14y b14x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14p4 b14n b14y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14n3 b14n b14y b14b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb14n4 b14b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14p1 c14a b14n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14p2 c14x ck0 c14a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14n1 c14x b14n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14p3 c14y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14n2 c14y c14x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14p4 r14 c14y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14n3 r14 c14y c14b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc14n4 c14b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* Phase 15: ck4 (period k+1) -> ck0 (period k+2).
Mb15p1 b15a s15 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15p2 b15x ck4 b15a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15n1 b15x s15 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15p3 b15y ck4 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15n2 b15y b15x ftb1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15p4 b15n b15y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15n3 b15n b15y b15b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mb15n4 b15b ck4 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15p1 c15a b15n vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15p2 c15x ck0 c15a vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15n1 c15x b15n vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15p3 c15y ck0 vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15n2 c15y c15x ftc1 vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15p4 r15 c15y vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15n3 r15 c15y c15b vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mc15n4 c15b ck0 vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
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
Cw_fta fta vss {cwire*cscale}
Cw_ftb0 ftb0 vss {cwire*cscale}
Cw_ftb1 ftb1 vss {cwire*cscale}
Cw_ftc0 ftc0 vss {cwire*cscale}
Cw_ftc1 ftc1 vss {cwire*cscale}
Cw_a0a a0a vss {cwire*cscale}
Cw_a0x a0x vss {cwire*cscale}
Cw_a0y a0y vss {cwire*cscale}
Cw_a0b a0b vss {cwire*cscale}
Cw_a0n a0n vss {cwire*cscale}
Cw_b0a b0a vss {cwire*cscale}
Cw_b0x b0x vss {cwire*cscale}
Cw_b0y b0y vss {cwire*cscale}
Cw_b0b b0b vss {cwire*cscale}
Cw_b0 b0 vss {cwire*cscale}
Cw_c0a c0a vss {cwire*cscale}
Cw_c0x c0x vss {cwire*cscale}
Cw_c0y c0y vss {cwire*cscale}
Cw_c0b c0b vss {cwire*cscale}
Cw_c0n c0n vss {cwire*cscale}
Cw_a1a a1a vss {cwire*cscale}
Cw_a1x a1x vss {cwire*cscale}
Cw_a1y a1y vss {cwire*cscale}
Cw_a1b a1b vss {cwire*cscale}
Cw_a1n a1n vss {cwire*cscale}
Cw_b1a b1a vss {cwire*cscale}
Cw_b1x b1x vss {cwire*cscale}
Cw_b1y b1y vss {cwire*cscale}
Cw_b1b b1b vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_c1a c1a vss {cwire*cscale}
Cw_c1x c1x vss {cwire*cscale}
Cw_c1y c1y vss {cwire*cscale}
Cw_c1b c1b vss {cwire*cscale}
Cw_c1n c1n vss {cwire*cscale}
Cw_a2a a2a vss {cwire*cscale}
Cw_a2x a2x vss {cwire*cscale}
Cw_a2y a2y vss {cwire*cscale}
Cw_a2b a2b vss {cwire*cscale}
Cw_a2n a2n vss {cwire*cscale}
Cw_b2a b2a vss {cwire*cscale}
Cw_b2x b2x vss {cwire*cscale}
Cw_b2y b2y vss {cwire*cscale}
Cw_b2b b2b vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_c2a c2a vss {cwire*cscale}
Cw_c2x c2x vss {cwire*cscale}
Cw_c2y c2y vss {cwire*cscale}
Cw_c2b c2b vss {cwire*cscale}
Cw_c2n c2n vss {cwire*cscale}
Cw_a3a a3a vss {cwire*cscale}
Cw_a3x a3x vss {cwire*cscale}
Cw_a3y a3y vss {cwire*cscale}
Cw_a3b a3b vss {cwire*cscale}
Cw_a3n a3n vss {cwire*cscale}
Cw_b3a b3a vss {cwire*cscale}
Cw_b3x b3x vss {cwire*cscale}
Cw_b3y b3y vss {cwire*cscale}
Cw_b3b b3b vss {cwire*cscale}
Cw_b3 b3 vss {cwire*cscale}
Cw_c3a c3a vss {cwire*cscale}
Cw_c3x c3x vss {cwire*cscale}
Cw_c3y c3y vss {cwire*cscale}
Cw_c3b c3b vss {cwire*cscale}
Cw_c3n c3n vss {cwire*cscale}
Cw_a4a a4a vss {cwire*cscale}
Cw_a4x a4x vss {cwire*cscale}
Cw_a4y a4y vss {cwire*cscale}
Cw_a4b a4b vss {cwire*cscale}
Cw_a4n a4n vss {cwire*cscale}
Cw_b4a b4a vss {cwire*cscale}
Cw_b4x b4x vss {cwire*cscale}
Cw_b4y b4y vss {cwire*cscale}
Cw_b4b b4b vss {cwire*cscale}
Cw_b4 b4 vss {cwire*cscale}
Cw_c4a c4a vss {cwire*cscale}
Cw_c4x c4x vss {cwire*cscale}
Cw_c4y c4y vss {cwire*cscale}
Cw_c4b c4b vss {cwire*cscale}
Cw_c4n c4n vss {cwire*cscale}
Cw_a5a a5a vss {cwire*cscale}
Cw_a5x a5x vss {cwire*cscale}
Cw_a5y a5y vss {cwire*cscale}
Cw_a5b a5b vss {cwire*cscale}
Cw_a5n a5n vss {cwire*cscale}
Cw_b5a b5a vss {cwire*cscale}
Cw_b5x b5x vss {cwire*cscale}
Cw_b5y b5y vss {cwire*cscale}
Cw_b5b b5b vss {cwire*cscale}
Cw_b5 b5 vss {cwire*cscale}
Cw_c5a c5a vss {cwire*cscale}
Cw_c5x c5x vss {cwire*cscale}
Cw_c5y c5y vss {cwire*cscale}
Cw_c5b c5b vss {cwire*cscale}
Cw_c5n c5n vss {cwire*cscale}
Cw_a6a a6a vss {cwire*cscale}
Cw_a6x a6x vss {cwire*cscale}
Cw_a6y a6y vss {cwire*cscale}
Cw_a6b a6b vss {cwire*cscale}
Cw_a6n a6n vss {cwire*cscale}
Cw_b6a b6a vss {cwire*cscale}
Cw_b6x b6x vss {cwire*cscale}
Cw_b6y b6y vss {cwire*cscale}
Cw_b6b b6b vss {cwire*cscale}
Cw_b6 b6 vss {cwire*cscale}
Cw_c6a c6a vss {cwire*cscale}
Cw_c6x c6x vss {cwire*cscale}
Cw_c6y c6y vss {cwire*cscale}
Cw_c6b c6b vss {cwire*cscale}
Cw_c6n c6n vss {cwire*cscale}
Cw_a7a a7a vss {cwire*cscale}
Cw_a7x a7x vss {cwire*cscale}
Cw_a7y a7y vss {cwire*cscale}
Cw_a7b a7b vss {cwire*cscale}
Cw_a7n a7n vss {cwire*cscale}
Cw_b7a b7a vss {cwire*cscale}
Cw_b7x b7x vss {cwire*cscale}
Cw_b7y b7y vss {cwire*cscale}
Cw_b7b b7b vss {cwire*cscale}
Cw_b7 b7 vss {cwire*cscale}
Cw_c7a c7a vss {cwire*cscale}
Cw_c7x c7x vss {cwire*cscale}
Cw_c7y c7y vss {cwire*cscale}
Cw_c7b c7b vss {cwire*cscale}
Cw_c7n c7n vss {cwire*cscale}
Cw_b8a b8a vss {cwire*cscale}
Cw_b8x b8x vss {cwire*cscale}
Cw_b8y b8y vss {cwire*cscale}
Cw_b8b b8b vss {cwire*cscale}
Cw_b8n b8n vss {cwire*cscale}
Cw_c8a c8a vss {cwire*cscale}
Cw_c8x c8x vss {cwire*cscale}
Cw_c8y c8y vss {cwire*cscale}
Cw_c8b c8b vss {cwire*cscale}
Cw_b9a b9a vss {cwire*cscale}
Cw_b9x b9x vss {cwire*cscale}
Cw_b9y b9y vss {cwire*cscale}
Cw_b9b b9b vss {cwire*cscale}
Cw_b9n b9n vss {cwire*cscale}
Cw_c9a c9a vss {cwire*cscale}
Cw_c9x c9x vss {cwire*cscale}
Cw_c9y c9y vss {cwire*cscale}
Cw_c9b c9b vss {cwire*cscale}
Cw_b10a b10a vss {cwire*cscale}
Cw_b10x b10x vss {cwire*cscale}
Cw_b10y b10y vss {cwire*cscale}
Cw_b10b b10b vss {cwire*cscale}
Cw_b10n b10n vss {cwire*cscale}
Cw_c10a c10a vss {cwire*cscale}
Cw_c10x c10x vss {cwire*cscale}
Cw_c10y c10y vss {cwire*cscale}
Cw_c10b c10b vss {cwire*cscale}
Cw_b11a b11a vss {cwire*cscale}
Cw_b11x b11x vss {cwire*cscale}
Cw_b11y b11y vss {cwire*cscale}
Cw_b11b b11b vss {cwire*cscale}
Cw_b11n b11n vss {cwire*cscale}
Cw_c11a c11a vss {cwire*cscale}
Cw_c11x c11x vss {cwire*cscale}
Cw_c11y c11y vss {cwire*cscale}
Cw_c11b c11b vss {cwire*cscale}
Cw_b12a b12a vss {cwire*cscale}
Cw_b12x b12x vss {cwire*cscale}
Cw_b12y b12y vss {cwire*cscale}
Cw_b12b b12b vss {cwire*cscale}
Cw_b12n b12n vss {cwire*cscale}
Cw_c12a c12a vss {cwire*cscale}
Cw_c12x c12x vss {cwire*cscale}
Cw_c12y c12y vss {cwire*cscale}
Cw_c12b c12b vss {cwire*cscale}
Cw_b13a b13a vss {cwire*cscale}
Cw_b13x b13x vss {cwire*cscale}
Cw_b13y b13y vss {cwire*cscale}
Cw_b13b b13b vss {cwire*cscale}
Cw_b13n b13n vss {cwire*cscale}
Cw_c13a c13a vss {cwire*cscale}
Cw_c13x c13x vss {cwire*cscale}
Cw_c13y c13y vss {cwire*cscale}
Cw_c13b c13b vss {cwire*cscale}
Cw_b14a b14a vss {cwire*cscale}
Cw_b14x b14x vss {cwire*cscale}
Cw_b14y b14y vss {cwire*cscale}
Cw_b14b b14b vss {cwire*cscale}
Cw_b14n b14n vss {cwire*cscale}
Cw_c14a c14a vss {cwire*cscale}
Cw_c14x c14x vss {cwire*cscale}
Cw_c14y c14y vss {cwire*cscale}
Cw_c14b c14b vss {cwire*cscale}
Cw_b15a b15a vss {cwire*cscale}
Cw_b15x b15x vss {cwire*cscale}
Cw_b15y b15y vss {cwire*cscale}
Cw_b15b b15b vss {cwire*cscale}
Cw_b15n b15n vss {cwire*cscale}
Cw_c15a c15a vss {cwire*cscale}
Cw_c15x c15x vss {cwire*cscale}
Cw_c15y c15y vss {cwire*cscale}
Cw_c15b c15b vss {cwire*cscale}
.ends lw_retime
