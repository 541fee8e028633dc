* lw_buf: the lane's wideband gain buffer, CTLE output to the sampler bus (Lewvane architecture,
* sections 2 and 3).
* Ports: inp inn outp outn vbn vdd vss
*   inp/inn    from lw_ctle (input common mode = the CTLE's output common mode, 0.46-0.57 V)
*   outp/outn  the sampler bus: 16 lw_sampler inputs and a 15 fF route a leg (outp rises with inp)
*   vbn        tail gate line from lw_bias
* Topology: NMOS pair, one shared tail, resistor loads; no degeneration (the gain is flat to the
* output pole RL*C_load; full-scale output 2 x 1.5 mA x 250 ohm = 0.75 Vppd, where it limits).
*
* Datasheet (schematic, transistors, with wire loads). Run: signoff sim of the frontend_ac deck,
* driven by lw_ctle at code 20, loaded by a 15 fF route a leg and 16 lw_sampler inputs (clocks
* low). Gain and -3 dB bandwidth of v(outp,outn) over v(inp,inn).
*   corner               current   DC gain   bandwidth   output CM
*   tt 0.70 V 25 C       1.51 mA   9.0 dB    23.3 GHz    0.511 V
*   ss 0.665 V 85 C      1.37 mA   8.0 dB    19.4 GHz    0.468 V
*   ss 0.665 V 0 C       1.36 mA   9.3 dB    19.3 GHz    0.470 V
*   ff 0.735 V 0 C       1.59 mA   9.1 dB    28.7 GHz    0.566 V
*   budget: 1.5 mA, >= 6 dB, >= 10 GHz into its load.
.subckt lw_buf inp inn outp outn vbn vdd vss
* Loads: 250 ohm x 0.75 mA = 0.19 V drop: output common mode 0.47 V at ss (0.665 V, rscale
* 1.15), 0.51 V at tt; with the sixteen samplers' inputs, the route and its own drains the
* output pole is near 23 GHz at tt.
RLp vdd outp {250*rscale}
RLn vdd outn {250*rscale}
* Pair: 192 fins a side, V_GS about 0.33 V at 0.75 mA, so the common source stays >= 0.12 V
* above vss at the CTLE's lowest output common mode (0.46 V, ss); 128 fins left 0.095 V at
* ss 0 C and 6.0 dB of gain at ss 85 C. gm*RL about 2.8.
M1 outn inp src vss nmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
M2 outp inn src vss nmos_lvt L=2e-08 nfin=192 ADEJ=1.814e-13 ASEJ=1.814e-13 PDEJ=1.044e-05 PSEJ=1.044e-05
* Tail at vbn: 264 fins (about 4.8 uA a fin at V_DS = 0.1 V, more at its 0.19 V): 1.51 mA at
* tt by simulation; 280 fins drew 1.59 mA.
M3 src vbn vss vss nmos_lvt L=2e-08 nfin=264 ADEJ=2.495e-13 ASEJ=2.495e-13 PDEJ=1.433e-05 PSEJ=1.433e-05
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 src vss {cwire*cscale}
.ends lw_buf
