* lw_dco: the lane's clock ring (level)
.subckt lw_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 kick iref
+ php0 php1 php2 php3 php4 php5 php6 php7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 vdd vss
* eight cells; the link from cell 7 back to cell 0 is crossed, the ring's one inversion
Xc0 phn7 php7 php0 phn0 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc1 php0 phn0 php1 phn1 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc2 php1 phn1 php2 phn2 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc3 php2 phn2 php3 phn3 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc4 php3 phn3 php4 phn4 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc5 php4 phn4 php5 phn5 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc6 php5 phn5 php6 phn6 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc7 php6 phn6 php7 phn7 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
* fine DAC: iref is the lane's vbn line; vtune feeds every cell's header
Xdac f0 f1 f2 f3 f4 f5 f6 f7 f8 iref vtune vdd vss lw_fine_dac
Cw1 vtune vss {cwire*cscale}
.ends lw_dco
