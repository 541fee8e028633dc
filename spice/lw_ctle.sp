* lw_ctle: three lw_ctle_stage in series on one code {r1 r0 c2 c1 c0}
* each stage's output common mode is the next stage's input common mode
.subckt lw_ctle inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
X1 inp inn o1p o1n c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
X2 o1p o1n o2p o2n c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
X3 o2p o2n outp outn c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
* wire load on the inter-stage nets
Cw1 o1p vss {cwire*cscale}
Cw2 o1n vss {cwire*cscale}
Cw3 o2p vss {cwire*cscale}
Cw4 o2n vss {cwire*cscale}
.ends lw_ctle
