tdet: lw_retime + lw_tdet, every (direction, phase) transition through the retimer and detector
* Bench of the Lewvane retimer and transition detector (Lewvane design review, R1; Lewvane
* architecture, sections 1 and 2). Prints errors (wrong d, up, dn bits, plus any stimulus bit
* that did not come out as planned; 0 when right), checked (bits compared), the clock-to-output
* delay of d/up/dn after ck0 (tco_min_ps, tco_max_ps) and the power of the two blocks (power_uw).
*
* Phases: phase p fires at T0 + k*625 ps + p*39.0625 ps in word (DCO period) k. Sample s<p> is
* driven from a PWL with 10 ps edges behind 2 kohm (about the output resistance of the sampler's
* 1-fin latch; with the input's 1 fF it adds 2 ps), so it changes tsq after its phase and holds
* for a whole period: tsq = 60 ps at 0.70 V, 80 ps at 0.665 V, 40 ps at 0.735 V (the samplers'
* clock-to-q spread), plus tshift (0 here; moved only to scan the setup and hold margins).
* Clocks as in the lane: the complement ckb of phases 0, 4 and 12 (15 ps edges, as the clock
* converters give it) drives a kit INVx2, whose output rises with the phase: ck4, ck12; ck0
* passes one more stage (BUFx4, as in the lane) for its fan-out.
* Loads: each d/up/dn carries 0.5 fF, one kit flop's D pin (in the lane the logic is co-simulated
* RTL behind an A/D bridge, which loads nothing, so ck0 carries only the two blocks' pins).
*
* The walk: eight words (wbits, s0..s15 of each, in phase order). Word 0 is all zeros; words 1-7
* carry 3 to 6 transitions each, drawn once with a fixed seed so that together they hold each of
* the 32 (direction, position) pairs (rising and falling at every phase; position 0 is the
* transition between D<7> of the word before and E<0>) and every d, up and dn bit toggles. Several
* transitions a word keep the run to 7.4 ns (one transition a word took 25 ns, about 4 CPU
* minutes with 2 ps steps). Every d, up and dn bit of every word from word 1 on is compared with
* the rule (Lewvane specification, section 9), latency three words: word k is read just before
* the ck0 edge of word k+4, after the outputs have been held through ck0 low. The sixteen inputs
* are also read back at mid-period against the plan. Missing or stuck outputs give errors; a
* run that stops short of its end adds 100000 errors.

* lw_retime and lw_tdet come from the configuration's library (spice/lw_retime.sp, spice/lw_tdet.sp).

.param tshift = 0
.param tsq = {60p + (0.70 - vdd)*571p}
.param T0 = 400p

* Supplies: the two blocks on vddd (for their power), the stimulus and loads on vdd.
Vdd vdd 0 {vdd}
Vdut vddd 0 {vdd}

* The blocks under test.
Xret s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck0 ck4 ck12 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vddd 0 lw_retime
Xdet r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ck0 d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vddd 0 lw_tdet

* Clocks: ckb of phase p falls (its phase rises) at T0 + p*39.0625 ps, 50 % duty, period 625 ps.
Vckb0 ckb0 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 0p - 7.5p}
Xcki0 0 vdd ckb0 ck0a INVx2_ASAP7_75t_L
Vckb4 ckb4 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 156.25p - 7.5p}
Xcki4 0 vdd ckb4 ck4 INVx2_ASAP7_75t_L
Vckb12 ckb12 0 PWL(0 {vdd} 15p 0 312.5p 0 327.5p {vdd} 625p {vdd}) r=0 td={T0 + 468.75p - 7.5p}
Xcki12 0 vdd ckb12 ck12 INVx2_ASAP7_75t_L
Xck0b 0 vdd ck0a ck0 BUFx4_ASAP7_75t_L

* Samples: PWL times are k*625 ps + p*39.0625 ps (edge centre), delayed by T0 + tsq + tshift - 12 ps.
Vs0 sp0 0 PWL(0 0 620p 0 630p {vdd} 1245p {vdd} 1255p 0) td={T0 + tsq + tshift}
Rs0 sp0 s0 {2k*rscale}
Vs1 sp1 0 PWL(0 0 1909.06p 0 1919.06p {vdd} 2534.06p {vdd} 2544.06p 0) td={T0 + tsq + tshift}
Rs1 sp1 s1 {2k*rscale}
Vs2 sp2 0 PWL(0 0 2573.12p 0 2583.12p {vdd} 3198.12p {vdd} 3208.12p 0 3823.12p 0 3833.12p {vdd} 4448.12p {vdd} 4458.12p 0) td={T0 + tsq + tshift}
Rs2 sp2 s2 {2k*rscale}
Vs3 sp3 0 PWL(0 0 1362.19p 0 1372.19p {vdd} 1987.19p {vdd} 1997.19p 0 3862.19p 0 3872.19p {vdd} 4487.19p {vdd} 4497.19p 0) td={T0 + tsq + tshift}
Rs3 sp3 s3 {2k*rscale}
Vs4 sp4 0 PWL(0 0 2651.25p 0 2661.25p {vdd} 4526.25p {vdd} 4536.25p 0) td={T0 + tsq + tshift}
Rs4 sp4 s4 {2k*rscale}
Vs5 sp5 0 PWL(0 0 2065.31p 0 2075.31p {vdd} 3315.31p {vdd} 3325.31p 0 3940.31p 0 3950.31p {vdd} 4565.31p {vdd} 4575.31p 0) td={T0 + tsq + tshift}
Rs5 sp5 s5 {2k*rscale}
Vs6 sp6 0 PWL(0 0 2104.38p 0 2114.38p {vdd} 3979.38p {vdd} 3989.38p 0) td={T0 + tsq + tshift}
Rs6 sp6 s6 {2k*rscale}
Vs7 sp7 0 PWL(0 0 893.438p 0 903.438p {vdd} 1518.44p {vdd} 1528.44p 0 2768.44p 0 2778.44p {vdd} 4018.44p {vdd} 4028.44p 0 4643.44p 0 4653.44p {vdd}) td={T0 + tsq + tshift}
Rs7 sp7 s7 {2k*rscale}
Vs8 sp8 0 PWL(0 0 1557.5p 0 1567.5p {vdd} 2182.5p {vdd} 2192.5p 0 2807.5p 0 2817.5p {vdd} 4057.5p {vdd} 4067.5p 0) td={T0 + tsq + tshift}
Rs8 sp8 s8 {2k*rscale}
Vs9 sp9 0 PWL(0 0 971.562p 0 981.562p {vdd} 1596.56p {vdd} 1606.56p 0 2846.56p 0 2856.56p {vdd} 4096.56p {vdd} 4106.56p 0) td={T0 + tsq + tshift}
Rs9 sp9 s9 {2k*rscale}
Vs10 sp10 0 PWL(0 0 1010.62p 0 1020.62p {vdd} 1635.62p {vdd} 1645.62p 0 2260.62p 0 2270.62p {vdd} 2885.62p {vdd} 2895.62p 0 3510.62p 0 3520.62p {vdd} 4135.62p {vdd} 4145.62p 0) td={T0 + tsq + tshift}
Rs10 sp10 s10 {2k*rscale}
Vs11 sp11 0 PWL(0 0 1674.69p 0 1684.69p {vdd} 2924.69p {vdd} 2934.69p 0) td={T0 + tsq + tshift}
Rs11 sp11 s11 {2k*rscale}
Vs12 sp12 0 PWL(0 0 1713.75p 0 1723.75p {vdd} 2338.75p {vdd} 2348.75p 0 3588.75p 0 3598.75p {vdd} 4838.75p {vdd} 4848.75p 0) td={T0 + tsq + tshift}
Rs12 sp12 s12 {2k*rscale}
Vs13 sp13 0 PWL(0 0 1752.81p 0 1762.81p {vdd} 2377.81p {vdd} 2387.81p 0 4252.81p 0 4262.81p {vdd}) td={T0 + tsq + tshift}
Rs13 sp13 s13 {2k*rscale}
Vs14 sp14 0 PWL(0 0 3041.88p 0 3051.88p {vdd} 3666.88p {vdd} 3676.88p 0) td={T0 + tsq + tshift}
Rs14 sp14 s14 {2k*rscale}
Vs15 sp15 0 PWL(0 0 4330.94p 0 4340.94p {vdd}) td={T0 + tsq + tshift}
Rs15 sp15 s15 {2k*rscale}

* The next stage: a D-pin load on each output.
Cld0 d0 0 {0.5f*cscale}
Cld1 d1 0 {0.5f*cscale}
Cld2 d2 0 {0.5f*cscale}
Cld3 d3 0 {0.5f*cscale}
Cld4 d4 0 {0.5f*cscale}
Cld5 d5 0 {0.5f*cscale}
Cld6 d6 0 {0.5f*cscale}
Cld7 d7 0 {0.5f*cscale}
Clup0 up0 0 {0.5f*cscale}
Clup1 up1 0 {0.5f*cscale}
Clup2 up2 0 {0.5f*cscale}
Clup3 up3 0 {0.5f*cscale}
Clup4 up4 0 {0.5f*cscale}
Clup5 up5 0 {0.5f*cscale}
Clup6 up6 0 {0.5f*cscale}
Clup7 up7 0 {0.5f*cscale}
Cldn0 dn0 0 {0.5f*cscale}
Cldn1 dn1 0 {0.5f*cscale}
Cldn2 dn2 0 {0.5f*cscale}
Cldn3 dn3 0 {0.5f*cscale}
Cldn4 dn4 0 {0.5f*cscale}
Cldn5 dn5 0 {0.5f*cscale}
Cldn6 dn6 0 {0.5f*cscale}
Cldn7 dn7 0 {0.5f*cscale}

* Solver: KLU; gear; rshunt gives the OSDI devices' internal thermal nodes, and the flops' dynamic
* nodes, a DC path (1 Gohm: 0.7 nA at most, far below the nodes' leakage) so the operating point converges.
.options klu method=gear rshunt=1e9

.control
save v(vdd) v(ck0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) i(vdut)
* 2 ps steps at most (larger steps collapsed the time step at the first input edge with kit
* flops); the levels are read at mid-window, the edges are found by interpolation
tran 2p 7375p
linearize
* (linearize makes a new current plot: every vector below lives in it)
let tend = 7375e-12
let errors = 0
let checked = 0
* A run that did not reach its end counts as failed.
if time[length(time)-1] lt tend - 20e-12
  let errors = errors + 100000
end
let dt = time[1] - time[0]
let vh = v(vdd)[0]
let t0 = 400e-12
let tw = 625e-12
let tph = 39.0625e-12
* Transition position of each word (16: none); the walk described at the top.
compose wbits values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 1 0 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1 1 1 0 0 0 1 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0 0 1 0 1 1 1 1 1 1 0 0 0 0 1 0 0 0 0 0 1 0 1 1 1 1 1 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 1 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 1
let nw = length(wbits)/16
let prev15 = 0
let exprev = vector(24)*0
let excur = vector(24)*0
let tco_max = 0
let tco_min = 1
let ntco = 0
let k = 0
while k lt nw
  * the sixteen samples of word k
  let wb = wbits[16*k,16*k+15]
  * read the inputs back at mid-period
  let p = 0
  foreach nm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
    let ix = floor((t0 + k*tw + p*tph + 330e-12)/dt + 0.5)
    let xv = v($nm)[ix]
    if xv gt 0.3*vh and xv lt 0.7*vh
      let errors = errors + 1
    else
      if (xv gt 0.5*vh) ne wb[p]
        let errors = errors + 1
      end
    end
    let p = p + 1
  end
  * the rule: d<i> = D<i>, up<i> = D<i-1> xor E<i>, dn<i> = E<i> xor D<i>; D<-1> = prev15
  let j = 0
  foreach nm d0 d1 d2 d3 d4 d5 d6 d7 up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
    if j lt 8
      let xe = wb[2*j+1]
    else
      if j lt 16
        let ii = j - 8
        if ii eq 0
          let xa = prev15
        else
          let xa = wb[2*ii-1]
        end
        let xb = wb[2*ii]
      else
        let ii = j - 16
        let xa = wb[2*ii]
        let xb = wb[2*ii+1]
      end
      let xe = xa + xb - 2*xa*xb
    end
    let excur[j] = xe
    if k ge 1
      * word k sits on the outputs from the ck0 edge of word k+3 to that of word k+4
      let ix = floor((t0 + (k+4)*tw - 20e-12)/dt + 0.5)
      let xv = v($nm)[ix]
      let checked = checked + 1
      if xv gt 0.3*vh and xv lt 0.7*vh
        let errors = errors + 1
      else
        if (xv gt 0.5*vh) ne xe
          let errors = errors + 1
        end
      end
    end
    * clock-to-output where the bit changes: 50 % of ck0 to 50 % of the output, same edge
    if k ge 2 and xe ne exprev[j]
      let i0 = floor((t0 + (k+3)*tw - 60e-12)/dt + 0.5)
      let i1 = i0 + floor(300e-12/dt)
      let yc = v(ck0)[i0,i1] gt 0.5*vh
      let yo = v($nm)[i0,i1] gt 0.5*vh
      if xe eq 0
        let yo = 1 - yo
      end
      * first grid point past 50 %, then linear interpolation to the crossing
      let ic = i0 + floor(length(yc)*(1 - mean(yc)) + 0.5)
      let tc = ic - (v(ck0)[ic] - 0.5*vh)/(v(ck0)[ic] - v(ck0)[ic-1] + 1e-9)
      let io = i0 + floor(length(yo)*(1 - mean(yo)) + 0.5)
      let tq = io - (v($nm)[io] - 0.5*vh)/(v($nm)[io] - v($nm)[io-1] + 1e-9)
      let tco = (tq - tc)*dt
      if tco gt tco_max
        let tco_max = tco
      end
      if tco lt tco_min
        let tco_min = tco
      end
      let ntco = ntco + 1
    end
    let j = j + 1
  end
  let exprev = excur
  let prev15 = wb[15]
  let k = k + 1
end
* no clock-to-output seen is a failure too
if ntco lt 24
  let errors = errors + 100000
end
* power of the two blocks over the compared words
let ia = floor((t0 + 4*tw)/dt + 0.5)
let ib = length(time) - 1
let iq = i(vdut)[ia,ib]
let power_uw = -mean(iq)*vh*1e6
let tco_min_ps = tco_min*1e12
let tco_max_ps = tco_max*1e12
echo "errors = $&errors"
echo "checked = $&checked"
echo "tco_min_ps = $&tco_min_ps"
echo "tco_max_ps = $&tco_max_ps"
echo "power_uw = $&power_uw"
.endc
.end
