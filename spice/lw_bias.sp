* lw_bias: the lane's one bias block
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
