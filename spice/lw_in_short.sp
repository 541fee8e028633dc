* lw_in_short: the switch that shorts the CTLE's inputs while the offset is trimmed
.subckt lw_in_short inp inn short vdd vss
* 32 fins a side
Mn inp short inn vss nmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
Mp inp shortb inn vdd pmos_lvt L=2e-08 nfin=32 ADEJ=3.024e-14 ASEJ=3.024e-14 PDEJ=1.798e-06 PSEJ=1.798e-06
* gate driver
Mia shortb short vdd vdd pmos_lvt L=2e-08 nfin=4 ADEJ=3.78e-15 ASEJ=3.78e-15 PDEJ=2.86e-07 PSEJ=2.86e-07
Mib shortb short vss vss nmos_lvt L=2e-08 nfin=2 ADEJ=1.89e-15 ASEJ=1.89e-15 PDEJ=1.78e-07 PSEJ=1.78e-07
Cw1 shortb vss {cwire*cscale}
.ends lw_in_short
