* lw_pad_term: input pads and termination
.subckt lw_pad_term padp padn vcm vdd vss
* Pad plus ESD: 150 fF a leg (Lewvane specification, section 3).
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
* Decoupling: 2 pF puts the CM termination pole (2 pF with 25 ohm) near 3 GHz and shunts the
* divider's 2.4 kohm to a corner of 33 MHz, far below the data's band.
Cdec vcm vss {2p*cscale}
Cw1 padp vss {cwire*cscale}
Cw2 padn vss {cwire*cscale}
Cw3 vcm vss {cwire*cscale}
.ends lw_pad_term
