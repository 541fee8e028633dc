* lw_offset_dac: the front end's offset trim, a current DAC on the sampler bus
.subckt lw_offset_dac outp outn vbn tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 vdd vss
* bit k: a 2^k-fin source on vbn (about 6 uA a fin, 1.5 mV on the 250 ohm loads), steered
* by tp<k> to outn (raising outp - outn) or by tn<k> to outp; with both off it draws nothing
* switches twice the source's fins: at 0.665 V their gates see only 0.2 V over the bus's
* common mode, and the source must keep 0.1 V of V_DS
* bit 0
Mi0 x0 vbn vss vss nmos_lvt L=2e-08 nfin=1 ADEJ=9.45e-16 ASEJ=9.45e-16 PDEJ=1.24e-07 PSEJ=1.24e-07
Mp0 outn tp0 x0 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mn0 outp tn0 x0 vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cw0 x0 vss {cwire*cscale}
* bit 1
Mi1 x1 vbn vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Mp1 outn tp1 x1 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mn1 outp tn1 x1 vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Cw1 x1 vss {cwire*cscale}
* bit 2
Mi2 x2 vbn vss vss nmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mp2 outn tp2 x2 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mn2 outp tn2 x2 vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Cw2 x2 vss {cwire*cscale}
* bit 3
Mi3 x3 vbn vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Mp3 outn tp3 x3 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mn3 outp tn3 x3 vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Cw3 x3 vss {cwire*cscale}
* bit 4
Mi4 x4 vbn vss vss nmos_lvt L=2e-08 nfin=16 ADEJ=1.512e-14 ASEJ=1.512e-14 PDEJ=9.34e-07 PSEJ=9.34e-07
Mp4 outn tp4 x4 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mn4 outp tn4 x4 vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Cw4 x4 vss {cwire*cscale}
* bit 5
Mi5 x5 vbn vss vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mp5 outn tp5 x5 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Mn5 outp tn5 x5 vss nmos_lvt L=2e-08 nfin=64 ADEJ=6.048e-14 ASEJ=6.048e-14 PDEJ=3.526e-06 PSEJ=3.526e-06
Cw5 x5 vss {cwire*cscale}
.ends lw_offset_dac
