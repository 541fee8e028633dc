Supply pushing of the clock ring: attempts
=========================================

Row of the project's own: ``dco_pushing``, the ``dco`` bench's ``pushing_pct_per_mv``
(the frequency at the 1.6 GHz code with vdd 10 mV below and above the corner's, in % of
1.6 GHz per mV), at most 0.05 at every corner (design review L1). The first ring followed its
supply at 3.6 MHz/mV (0.22 %/mV) at tt because its fixed header's gate sat at vss.

In every attempt the eight cells' headers take their whole current from the fine DAC: each
header is a PMOS copy of the DAC's diode, so the ring's current is set by IREF and the code. What
is left is the header's output conductance: the header's V_DS moves one for one with vdd while
the diode's does not, and the ring's frequency rises with its current (0.8 % of f for 1 % of
current, from the fine range).

1. One-high header, 16 fins a cell, over a one-high 150-fin diode; main inverters 20 fins
   (lw_dco with the lane's training loads, blocks.dco_deck at 2 ps Gear steps, tt, band 16 of the
   flipped band code, fine 128, vdd 0.69 and 0.71 V, schematic): 1636 and 1665 MHz,
   0.088 %/mV. The cell supply vr sat at 0.50 V, 0.20 V under vdd.
2. Two-high header (32 fins a device) over a two-high 300-fin diode, same ring: 1695 and
   1719 MHz, 0.070 %/mV. Moving only lw_dco's supply (the converters and bias at 0.70 V) gave the
   same two frequencies, so the pushing is the ring's and the DAC's own. An operating-point run
   of the header alone with vr held at 0.507 V put its current's pushing at 0.075 %/mV; at ss
   (vr 0.48 to 0.52 V, 0.145 to 0.185 V across the header) one- to four-high stacks gave 0.07 to
   0.21 %/mV, and self-cascoded headers (a narrow device at vdd over a four to sixteen times
   wider one) gave 0.11 to 0.74 %/mV, because the narrow device needs the headroom.
3. Main inverters of 32 fins, so that the same current runs the ring at a lower cell supply
   (vr 0.45 to 0.49 V) and the header keeps 0.18 to 0.25 V, at about 1 uA a fin (two-high,
   48 fins a cell over a 624-fin diode): the figures of the ``dco`` bench at each corner are
   in the failures list (Clock path).

A cascode above the header does not fit: at ss the ring's supply must stay within 0.1 V of
vdd's 0.665 V at the top code (design review A1), and a cascoded PMOS needs about twice that.

Met afterwards by the clock path of the second phase-spacing attempt ("Phase spacing of the
sampling clocks: attempts"): four-high 96-fin headers over a four-high diode raise the headers'
output resistance. The ``dco`` bench in the clean-clone CI run of 2026-12-21 on commit cce04dc
read 0.0143 %/mV at tt, 0.0453 at ss and 0.0103 at ff, within the 0.05 at every corner. At the
crossed corners (Crossed corners) the ring was run only on the earlier clock path.
