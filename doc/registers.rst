Logic registers
===============

``lw_regs`` holds sixteen 16-bit registers on refclk (100 MHz), the register clock of
``lw_digital``. A write takes effect on the refclk edge where ``reg_we`` is high; a read is
combinational from ``reg_addr``. Every register takes its reset value while the reset is
asserted and on the second refclk edge after its release.

Register map
------------

======= ============ ====== ================================================== ===========
Address Name         Access Fields                                             Reset
======= ============ ====== ================================================== ===========
0       CTRL         W/R    0 fcal start (pulse), 1 loop run, 2 CTLE search     0x0000
                            start (pulse), 3 PRBS window start (pulse); only
                            bit 1 reads back
1       GAIN_P       R/W    [7:0] Kp, [15:8] Kp in acquisition, fine LSB a vote 0x0802
2       GAIN_I       R/W    [7:0] Ki, [15:8] Ki in acquisition, 1/256 LSB a     0x8010
                            vote
3       GEAR         R/W    [7:0] updates in acquisition after release          0x0010
4       CODES        R/W    [4:0] CTLE code {res[1:0], cap[2:0]}, [12:8] band;  0x1010
                            loaded by fcal and by the CTLE search
5       FINE_START   R/W    [7:0] fine code the loop's integrator starts from;  0x0080
                            loaded by fcal
6       FCAL_WINDOW  R/W    [7:0] band count window, [15:8] fine count window,  0xA020
                            refclk cycles
7       FCAL_TIMEOUT R/W    fcal time-out, units of 16 refclk cycles            0x0100
8       RELOCK       R/W    wait after each CTLE code change, refclk cycles     0x0064
9       STATUS       R      see below                                           0x0000
10      FINE_READ    R      [7:0] fine code at the DCO                          0x0080
11      INTEG_READ   R      the loop's integrator, 8.8 fixed point              0x0000
12      ERRORS       R      PRBS7 errors of the last window (saturates)         0x0000
13      CTLE_PASS    R      [7:0] capacitor codes with no error, [11:8]         0x0000
                            resistor codes with no error
14      FCAL_COUNT   R      ck0 cycles of fcal's last count window              0x0000
15      ID           R      0x4C57                                              0x4C57
======= ============ ====== ================================================== ===========

The loop reads GAIN_P, GAIN_I, GEAR and FINE_START on ck0 without a synchroniser, so they are
written only while CTRL bit 1 is low and the loop is held in reset. fcal loads FINE_START while
the loop is held, for the same reason.

FINE_READ and INTEG_READ are copies of the loop's registers on ck0, refreshed every few refclk
cycles through a toggle handshake; FINE_READ reads 0x0080 a few cycles after reset.

STATUS
------

===== ===================================================================
Bit   Meaning
===== ===================================================================
0     fcal busy
1     fcal done
2     fcal error (no band reaches 1.6 GHz, or the time-out ran out)
3     fcal time-out
4     CTLE search busy
5     CTLE search done
6     CTLE search error (no capacitor code free of errors)
7     loop run (CTRL bit 1)
8     PRBS window busy
9     PRBS window done
11:10 re-bandings of the last fcal run
12    the loop is in its acquisition gear
===== ===================================================================

Training sequence
-----------------

Training is sequenced through the registers:

1. Write CTRL bit 0 and wait for STATUS bit 1. fcal sets the band and fine code for 1.6 GHz
   against refclk and loads them into CODES and FINE_START; with STATUS bit 2 set the codes
   are left as they were.
2. Write CTRL bit 1. The loop starts from FINE_START with the acquisition gains for GEAR
   updates, then tracks.
3. Write CTRL bits 1 and 2 and wait for STATUS bit 5. The CTLE search tries capacitor codes 0
   to 7 at resistor code 2, then resistor codes 0 to 3 at the best capacitor code, each over
   one window of 8192 bits after RELOCK refclk cycles, and loads the centre of the widest run
   of error-free codes into CODES.

The count windows set fcal's resolution: a window of N refclk cycles counts 16 N ck0 cycles at
1.6 GHz, so the band window of 32 cycles resolves 0.2 % and the fine window of 160 cycles
0.04 % (about one fine LSB).
