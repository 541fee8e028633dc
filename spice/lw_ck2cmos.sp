* lw_ck2cmos: ring phase to rail-to-rail sampling clock
.subckt lw_ck2cmos inp inn ck ckb vdd vss
* Input inverters: PMOS 8 fins over NMOS 4 fins, sized for matching, because a threshold offset
* here moves this phase's edge against the other fifteen; the 2:1 ratio keeps the switching point
* at the ring's crossing. At the ring's top (0.63 V) the PMOS has Vsg about 0.07 V, leakage only,
* so the input stage burns no static current.
Mp1 a inp vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn1 a inp vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp2 b inn vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn2 b inn vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Keepers, 4 fins, in the same ratio to the input inverters: couple a and b so each edge follows
* the differential crossing, not one leg.
Mp3 a b vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn3 a b vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp4 b a vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn4 b a vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* ck side: b rises at phase p, c = not b, ck = not c; taper 4 then 8 fins into the sampler clock.
Mp5 c b vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn5 c b vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp6 ck c vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn6 ck c vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* ckb side: the mirror image from a, so that a and b carry the same load, into one kit INVx2.
Mp7 d a vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn7 d a vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Output stage 4 fins (a fan-out of three into the INVx2), not the ck side's 8. At 8 fins the
* edge drove the kit cell's output 58 mV over vdd and the ff lane's transient collapsed in the
* next step. ckb clocks only the logic, so its edge sets no sampling phase.
Mp8 ckb d vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn8 ckb d vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* Wire load on every local net.
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 c vss {cwire*cscale}
Cw4 d vss {cwire*cscale}
Cw5 ck vss {cwire*cscale}
Cw6 ckb vss {cwire*cscale}
.ends lw_ck2cmos
