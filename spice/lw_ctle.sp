* lw_ctle: the Lewvane CTLE, three lw_ctle_stage in series sharing one code (level; Lewvane
* architecture, sections 2 and 3). Decks .include this file; lw_ctle_stage is the leaf cell.
* Ports: inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
*   code[4:0] = {r1 r0 c2 c1 c0}: code 0 (r=00 switches on, c=000) least boost, code 31 most.
* Each stage's output common mode is the next stage's input common mode.
*
* Datasheet (schematic, transistors, with wire loads; fed at its pads through lw_pad_term from a
* 2 x 50 ohm source, loaded by lw_buf, a 15 fF route a leg and 16 lw_sampler inputs, clocks low).
* Boost = |H(6.4 GHz)| / |H(1 MHz)| of v(outp,outn) over v(inp,inn). Runs: signoff sim of the
* ctle deck, tt 0.70 V 25 C (--at temp=25) and ss 0.665 V 85 C, rscale = cscale = 1.15.
*   code  r  c    boost tt  DC gain tt   boost ss85  DC gain ss85   (dB)
*    0   00 000    -0.8       10.1         -0.9         9.9
*    1   00 001     0.9       10.1          1.4         9.9
*    2   00 010     3.1       10.1          3.9         9.9
*    3   00 011     5.4       10.1          6.3         9.9
*    4   00 100     7.5       10.1          8.2         9.9
*    5   00 101     9.4       10.1          9.8         9.9
*    6   00 110    11.0       10.1         11.1         9.9
*    7   00 111    12.2       10.1         12.1         9.9
*    8   01 000    -0.7        6.5         -0.8         6.8
*    9   01 001     1.7        6.5          2.3         6.8
*   10   01 010     4.8        6.5          5.7         6.8
*   11   01 011     7.8        6.5          8.6         6.8
*   12   01 100    10.5        6.5         10.9         6.8
*   13   01 101    12.7        6.5         12.7         6.8
*   14   01 110    14.5        6.5         14.1         6.8
*   15   01 111    15.9        6.5         15.2         6.8
*   16   10 000    -0.7        1.2         -0.7         2.4
*   17   10 001     3.2        1.2          3.9         2.4
*   18   10 010     7.8        1.2          8.6         2.4
*   19   10 011    11.9        1.2         12.3         2.4
*   20   10 100    15.2        1.2         15.0         2.4
*   21   10 101    17.8        1.2         17.0         2.4
*   22   10 110    19.7        1.2         18.5         2.4
*   23   10 111    21.3        1.2         19.6         2.4
*   24   11 000    -0.6       -7.2         -0.6        -4.2
*   25   11 001     6.5       -7.2          7.1        -4.2
*   26   11 010    13.8       -7.2         13.7        -4.2
*   27   11 011    19.3       -7.2         18.2        -4.2
*   28   11 100    23.3       -7.2         21.4        -4.2
*   29   11 101    26.2       -7.2         23.6        -4.2
*   30   11 110    28.3       -7.2         25.2        -4.2
*   31   11 111    30.0       -7.2         26.4        -4.2
* Boost range over the 32 codes: tt 25 C -0.8 to 30.0 dB; ss 85 C -0.9 to 26.4 dB; ss 0 C -1.0 to
* 27.8 dB; ff 0 C -0.7 to 28.8 dB; ff 85 C -0.6 to 27.2 dB (rows: <= 6 and >= 16 dB at ss).
* Supply current 3.09 mA at tt (2.16 mW), 2.88 mA at ss 85 C, 3.22 mA at ff 0 C (frontend_ac).
* Output common mode 0.510 V tt, 0.461 V ss 85 C, 0.567 V ff 0 C (frontend_ac).
.subckt lw_ctle inp inn outp outn c0 c1 c2 r0 r1 vbn vdd vss
X1 inp inn o1p o1n c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
X2 o1p o1n o2p o2n c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
X3 o2p o2n outp outn c0 c1 c2 r0 r1 vbn vdd vss lw_ctle_stage
* Estimated wire load on the inter-stage nets
Cw1 o1p vss {cwire*cscale}
Cw2 o1n vss {cwire*cscale}
Cw3 o2p vss {cwire*cscale}
Cw4 o2n vss {cwire*cscale}
.ends lw_ctle
