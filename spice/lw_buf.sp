* lw_buf: wideband gain buffer from the CTLE to the sampler bus
.subckt lw_buf inp inn outp outn vbn vdd vss
* loads, 250 ohm x 0.75 mA: the sampler bus's common mode in 0.45-0.52 V at 0.665 V; no
* degeneration, so the gain is flat to the output pole
RLp vdd outp {250*rscale}
RLn vdd outn {250*rscale}
* pair, 192 fins a side: the common source >= 0.12 V above vss at the CTLE's lowest output
* common mode
M1 outn inp src vss nmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
M2 outp inn src vss nmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
* tail, 264 fins: 1.5 mA from lw_bias
M3 src vbn vss vss nmos_lvt L=2e-08 nfin=264 ADEJ=2.495e-13 ASEJ=2.495e-13 PDEJ=1.433e-05 PSEJ=1.433e-05
* wire load
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 src vss {cwire*cscale}
.ends lw_buf
