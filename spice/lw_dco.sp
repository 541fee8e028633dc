* lw_dco: the lane's clock ring (level; Lewvane architecture, sections 2 and 3).
* Ports: b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 iref php0 .. php7 phn0 .. phn7 vdd vss
*  Eight non-inverting lw_dco_cell stages in a ring; the link from cell 7 back to cell 0 is crossed
*  (php7 -> inn, phn7 -> inp), the ring's one inversion, so a period is 16 cell delays and cell k's
*  outputs give phase k (php<k> against phn<k>) and phase k + 8 (phn<k> against php<k>).
*  Every cell sees the same load: the next cell, two lw_ck2cmos inputs (in lw_rx) and its own band
*  caps; the crossed link is a pair of wires, so phase spacing is set by symmetry.
*  lw_fine_dac drives vtune, the gate line of the cells' fine headers; iref is the lane's vbn line.
*  b0..b4 (band, b0 LSB) and f0..f7 (fine, f0 LSB) are CMOS levels.
.subckt lw_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 iref
+ php0 php1 php2 php3 php4 php5 php6 php7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 vdd vss
Xc0 phn7 php7 php0 phn0 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc1 php0 phn0 php1 phn1 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc2 php1 phn1 php2 phn2 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc3 php2 phn2 php3 phn3 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc4 php3 phn3 php4 phn4 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc5 php4 phn4 php5 phn5 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc6 php5 phn5 php6 phn6 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xc7 php6 phn6 php7 phn7 vtune b0 b1 b2 b3 b4 vdd vss lw_dco_cell
Xdac f0 f1 f2 f3 f4 f5 f6 f7 iref vtune vdd vss lw_fine_dac
Cw1 vtune vss {cwire*cscale}
.ends lw_dco
