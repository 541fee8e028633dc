* lw_bias: the lane's one bias block (Lewvane architecture, section 2).
* Ports: iref vbn vcm vdd vss
*  iref  50 uA from the bench's reference, flowing into this pin (the IP's one outside reference).
*  vbn   gate line of every NMOS tail and DAC unit cell in the lane: the diode below carries IREF,
*        so a 1-fin nmos_lvt at vbn with V_DS = V_GS sinks 6.25 uA; at tt a 1-fin device at vbn
*        (0.353 V) sinks 4.8 uA at V_DS = 0.1 V and 5.2 uA at 0.12 V (ngspice .op, tt, 25 C), and
*        each block sizes its tail fins by simulation against this line.
*  vcm   input common mode for the pad termination: 0.6 x vdd (0.42 V at tt, 0.40 V at ss), which
*        sits in the 0.40-0.45 V window of the first CTLE stage (architecture, section 3, headroom).
* Power at tt: 50 uA x 0.7 V (IREF) + 70 uA x 0.7 V (divider) = 84 uW, under the 0.1 mW budget.
.subckt lw_bias iref vbn vcm vdd vss
* Reference diode: 8 fins put V_GS at 0.35 V for 50 uA, low enough that a tail is near saturation
* at V_DS = 0.1 V (the headroom budget); 4 fins gave 0.42 V, where a 1-fin tail at 0.1 V carried
* only 65 % of its current at V_DS = V_GS.
Mdio iref iref vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* vbn is the diode's gate node; a series R and a cap keep supply and clock kick-back off the line.
Rvbn iref vbn {2k*rscale}
Cvbn vbn vss {2p*cscale}
* VCM divider: 10 kohm total keeps it at 49 uW; the pad termination decouples it locally.
Rtop vdd vcm {4k*rscale}
Rbot vcm vss {6k*rscale}
Cvcm vcm vss {1p*cscale}
Cw1 iref vss {cwire*cscale}
Cw2 vbn vss {cwire*cscale}
Cw3 vcm vss {cwire*cscale}
.ends lw_bias
