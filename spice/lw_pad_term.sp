* lw_pad_term: the lane's input pads and termination (Lewvane architecture, section 2).
* Ports: padp padn vcm vdd vss
*   padp/padn  input pads (after the board's AC coupling); also the first CTLE stage's inputs
*   vcm        termination common mode from lw_bias (0.6 x vdd)
* Termination: 2 x 50 ohm to vcm, 100 ohm differential (+-15 % with the kit's passive spread,
* the whole of the match budget); the centre tap is decoupled locally so that vcm is an AC
* ground for common-mode energy and lw_bias's 2.4 kohm divider does not set the CM impedance.
*
* Datasheet (schematic; run: signoff sim of the frontend_ac deck, with lw_ctle and lw_buf behind):
*   differential input impedance at 10 MHz: 100 ohm tt, 115 ohm ss (rscale 1.15), 85 ohm ff
*   (0.85): the +-15 % match budget is the passives' whole spread. |Z| at 6.4 GHz: 95.5 ohm tt
*   (pad capacitance 150 fF a leg plus the CTLE's input pair).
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
