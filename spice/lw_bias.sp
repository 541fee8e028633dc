* lw_bias: the lane's one bias block
.subckt lw_bias iref vbn vcm vdd vss
* reference diode, 8 fins: V_GS 0.35 V at 50 uA, so a tail stays near saturation at V_DS 0.1 V
Mdio iref iref vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* series R and cap keep supply and clock kick-back off vbn
Rvbn iref vbn {2k*rscale}
Cvbn vbn vss {2p*cscale}
* vcm divider, 10 kohm total: 49 uW, decoupled at the pad termination
Rtop vdd vcm {4k*rscale}
Rbot vcm vss {6k*rscale}
Cvcm vcm vss {1p*cscale}
Cw1 iref vss {cwire*cscale}
Cw2 vbn vss {cwire*cscale}
Cw3 vcm vss {cwire*cscale}
.ends lw_bias
