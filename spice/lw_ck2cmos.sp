* lw_ck2cmos: ring phase to rail-to-rail sampling clock
.subckt lw_ck2cmos inp inn ck ckb vdd vss
* input inverters, 8 over 4 fins: sized for matching, as an offset here moves this phase's edge;
* the 2:1 ratio puts the switching point at the ring's crossing. At the ring's top the PMOS only
* leaks (Vsg about 0.07 V), so the stage draws no static current.
Mp1 a inp vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn1 a inp vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp2 b inn vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn2 b inn vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* keepers, 4 fins: couple a and b so each edge follows the differential crossing, not one leg
Mp3 a b vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn3 a b vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp4 b a vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn4 b a vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* ck side: taper 4 then 8 fins into the sampler clock
Mp5 c b vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn5 c b vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp6 ck c vdd vdd pmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn6 ck c vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* ckb side: mirror of the ck side from a, so a and b carry the same load
Mp7 d a vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn7 d a vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* 4 fins, not 8: at 8 fins the edge drove the kit INVx2's output 58 mV over vdd and the ff
* lane's transient collapsed. ckb clocks only the logic, so its edge sets no sampling phase.
Mp8 ckb d vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn8 ckb d vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* wire load
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 c vss {cwire*cscale}
Cw4 d vss {cwire*cscale}
Cw5 ck vss {cwire*cscale}
Cw6 ckb vss {cwire*cscale}
.ends lw_ck2cmos
