* lw_dco: the lane's clock ring (level)
.subckt lw_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 kick iref
+ php0 php1 php2 php3 php4 php5 php6 php7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 vdd vss
* eight cells, crossed from cell 7 back to cell 0
Xc0 phn7 php7 php0 phn0 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc1 php0 phn0 php1 phn1 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc2 php1 phn1 php2 phn2 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc3 php2 phn2 php3 phn3 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc4 php3 phn3 php4 phn4 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc5 php4 phn4 php5 phn5 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc6 php5 phn5 php6 phn6 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc7 php6 phn6 php7 phn7 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
* fine DAC, vtune to every cell's header
Xdac f0 f1 f2 f3 f4 f5 f6 f7 f8 iref vtune vdd vss lw_fine_dac
Cw1 vtune vss {cwire*cscale}
* kick: pulling php7 and phn0 low stops the ring with its cells apart, and it starts from cell 0
* when kick falls. Pull-downs only, because a pull-up on php0 would have to beat a 64-fin
* pull-down. The N prefix is needed because M lines do not reach the kit's OSDI FinFETs.
* 8 fins: php7 below 0.1 V against cell 7's header current at every corner; at half the fins
* the training decks' operating point failed at fine 0 (tt)
NMk7 php7 kick vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMk0 phn0 kick vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
* dummies, gates off: one 8-fin drain on every phase
NMkdp0 php0 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp1 php1 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn1 phn1 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp2 php2 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn2 phn2 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp3 php3 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn3 phn3 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp4 php4 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn4 phn4 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp5 php5 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn5 phn5 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdp6 php6 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn6 phn6 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
NMkdn7 phn7 vss vss vss nmos_lvt L=2e-08 nfin=8 ADEJ=7.56e-15 ASEJ=7.56e-15 PDEJ=5.02e-07 PSEJ=5.02e-07
Cw2 kick vss {cwire*cscale}
.ends lw_dco
