* lw_sampler: StrongARM sampler with NAND SR latch
* evaluates while ck is high; q = 1 when inp > inn, held through the precharge
.subckt lw_sampler inp inn ck q qb vdd vss
* StrongARM
* the offset comes from the input pair and the NMOS latch, which weighs about half the pair
* tail, 8 fins: low overdrive on the pair (high gm/I) lowers the latch's share
Mt  tail ck  vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* input pair, 32 fins: the largest share of the offset
M1  di1  inp tail vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
M2  di2  inn tail vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
* NMOS latch, 12 fins: its share below the pair's
M3  outn outp di1 vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
M4  outp outn di2 vss nmos_lvt L=2e-08 nfin=12 ADEJ=1.134e-14 ASEJ=1.134e-14 PDEJ=7.18e-07 PSEJ=7.18e-07
* PMOS latch, 4 fins: it regenerates last, so its share is small
M5  outn outp vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
M6  outp outn vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
* output precharge, 2 fins: vdd restored inside the 312 ps low phase
M7  outn ck vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M8  outp ck vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* drain precharge, 1 fin: no charge of the last decision stays
M9  di1  ck vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
M10 di2  ck vdd vdd pmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
* NAND SR latch: q = nand(outn, qb), qb = nand(outp, q)
* the late input (the latch's other output) drives the NMOS nearest the output
M11 q    outn vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M12 q    qb   vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M13 q    qb   sn1 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M14 sn1  outn vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M15 qb   outp vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M16 qb   q    vdd vdd pmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M17 qb   q    sn2 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
M18 sn2  outp vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
* wire load
Cw1 tail vss {cwire*cscale}
Cw2 di1  vss {cwire*cscale}
Cw3 di2  vss {cwire*cscale}
Cw4 outn vss {cwire*cscale}
Cw5 outp vss {cwire*cscale}
Cw6 sn1  vss {cwire*cscale}
Cw7 sn2  vss {cwire*cscale}
.ends lw_sampler
