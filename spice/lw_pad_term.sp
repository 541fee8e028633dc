* lw_pad_term: input pads and termination
.subckt lw_pad_term padp padn vcm vdd vss
* pad and ESD, 150 fF a leg
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
* decoupling, 2 pF: the common-mode pole near 3 GHz and the divider's corner at 33 MHz
Cdec vcm vss {2p*cscale}
Cw1 padp vss {cwire*cscale}
Cw2 padn vss {cwire*cscale}
Cw3 vcm vss {cwire*cscale}
.ends lw_pad_term
