* cosim_loop: the CDR loop's logic (lw_cosim) in ngspice's d_cosim, fed by bench words
* one d_cosim instance a run: the vlnggen shim keeps its state in statics

.options klu method=gear

* supply
Vdd vdd 0 {vdd}

* stimulus, 20 ps edges behind 50 ohm
Vck ckg 0 pulse(0 {vdd} 100p 20p 20p 292.5p 625p)
Rck ckg ck0l {50*rscale}
* reset: released at 5, 25 and 383 ns
Vrst rstg 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 22n 0 22.02n {vdd} 25n {vdd} 25.02n 0 380n 0 380.02n {vdd} 383n {vdd} 383.02n 0)
Rrst rstg rstv {50*rscale}
* detector words: E until 22 ns, U until 380 ns, D after
Vgu0 gu0 0 pwl(0 {vdd})
Vgu13 gu13 0 pwl(0 {vdd} 380n {vdd} 380.02n 0)
Vgu47 gu47 0 pwl(0 0 22n 0 22.02n {vdd} 380n {vdd} 380.02n 0)
Vgd0 gd0 0 pwl(0 0 22n 0 22.02n {vdd})
Vgd13 gd13 0 pwl(0 0 380n 0 380.02n {vdd})
Vgd47 gd47 0 pwl(0 {vdd} 22n {vdd} 22.02n 0 380n 0 380.02n {vdd})
* d toggles (read by nothing in this logic)
Vdt dtg 0 pulse(0 {vdd} 400p 20p 20p 605p 1250p)
Vdtb dtgb 0 pulse({vdd} 0 400p 20p 20p 605p 1250p)
Ru0 gu0 up0 {50*rscale}
Ru1 gu13 up1 {50*rscale}
Ru2 gu13 up2 {50*rscale}
Ru3 gu13 up3 {50*rscale}
Ru4 gu47 up4 {50*rscale}
Ru5 gu47 up5 {50*rscale}
Ru6 gu47 up6 {50*rscale}
Ru7 gu47 up7 {50*rscale}
Rn0 gd0 dn0 {50*rscale}
Rn1 gd13 dn1 {50*rscale}
Rn2 gd13 dn2 {50*rscale}
Rn3 gd13 dn3 {50*rscale}
Rn4 gd47 dn4 {50*rscale}
Rn5 gd47 dn5 {50*rscale}
Rn6 gd47 dn6 {50*rscale}
Rn7 gd47 dn7 {50*rscale}
Rd0 dtg d0 {50*rscale}
Rd1 dtgb d1 {50*rscale}
Rd2 dtg d2 {50*rscale}
Rd3 dtgb d3 {50*rscale}
Rd4 dtg d4 {50*rscale}
Rd5 dtgb d5 {50*rscale}
Rd6 dtg d6 {50*rscale}
Rd7 dtgb d7 {50*rscale}

* bridges into and out of lw_cosim
.model lw_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model lw_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10e-12 t_fall=10e-12)
.model lw_loop d_cosim(simulation="$ROOT/build/cosim/lw_cosim_bench.so" delay=10e-12)
Ack   [ck0l rstv] [ckd rstd] lw_adc
Ad    [d7 d6 d5 d4 d3 d2 d1 d0] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] lw_adc
Aup   [up7 up6 up5 up4 up3 up2 up1 up0] [du7 du6 du5 du4 du3 du2 du1 du0] lw_adc
Adn   [dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] [dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d] lw_adc
Aloop [ckd rstd dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 du7 du6 du5 du4 du3 du2 du1 du0
+      dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d]
+     [fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] lw_loop
Afine [fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd]
+     [fo8 fo7 fo6 fo5 fo4 fo3 fo2 fo1 fo0 vote_up vote_dn upd] lw_dac
* fine: bridge drive, kit buffer, the fine DAC's switch gate (about 0.3 fF)
Rf0 fo0 fb0 {200*rscale}
Xbf0 0 vdd fb0 f0 BUFx2_ASAP7_75t_L
Cf0 f0 0 {0.3f*cscale}
Rf1 fo1 fb1 {200*rscale}
Xbf1 0 vdd fb1 f1 BUFx2_ASAP7_75t_L
Cf1 f1 0 {0.3f*cscale}
Rf2 fo2 fb2 {200*rscale}
Xbf2 0 vdd fb2 f2 BUFx2_ASAP7_75t_L
Cf2 f2 0 {0.3f*cscale}
Rf3 fo3 fb3 {200*rscale}
Xbf3 0 vdd fb3 f3 BUFx2_ASAP7_75t_L
Cf3 f3 0 {0.3f*cscale}
Rf4 fo4 fb4 {200*rscale}
Xbf4 0 vdd fb4 f4 BUFx2_ASAP7_75t_L
Cf4 f4 0 {0.3f*cscale}
Rf5 fo5 fb5 {200*rscale}
Xbf5 0 vdd fb5 f5 BUFx2_ASAP7_75t_L
Cf5 f5 0 {0.3f*cscale}
Rf6 fo6 fb6 {200*rscale}
Xbf6 0 vdd fb6 f6 BUFx2_ASAP7_75t_L
Cf6 f6 0 {0.3f*cscale}
Rf7 fo7 fb7 {200*rscale}
Xbf7 0 vdd fb7 f7 BUFx2_ASAP7_75t_L
Cf7 f7 0 {0.3f*cscale}
Rf8 fo8 fb8 {200*rscale}
Xbf8 0 vdd fb8 f8 BUFx2_ASAP7_75t_L
Cf8 f8 0 {0.3f*cscale}
* vote and update toggle: levels for the bench to read
Cvu vote_up 0 {0.3f*cscale}
Cvd vote_dn 0 {0.3f*cscale}
Cup upd 0 {0.3f*cscale}

.control
tran 10p 740n
let tend = time[length(time)-1]
if tend lt 739.9e-9
  echo "cosim_loop: transient stopped at $&tend s"
  quit 1
end
let vh = v(vdd)[0]/2
let fa = (v(f0) gt vh) + 2*(v(f1) gt vh) + 4*(v(f2) gt vh) + 8*(v(f3) gt vh) + 16*(v(f4) gt vh) + 32*(v(f5) gt vh) + 64*(v(f6) gt vh) + 128*(v(f7) gt vh) + 256*(v(f8) gt vh)
let vu = v(vote_up) gt vh
let vd = v(vote_dn) gt vh
* run E: 12 updates
meas tran te0 when v(upd)=vh td=5n cross=1
let hmin = 511
let hmax = 0
let n = 0
repeat 12
  let t = te0 + n*1.25e-9 + 0.6e-9
  meas tran x find fa at=$&t
  if x lt hmin
    let hmin = x
  end
  if x gt hmax
    let hmax = x
  end
  let n = n + 1
end
* run U: 280 updates
meas tran tu0 when v(upd)=vh td=25n cross=1
let umax = 0
let uclamp = 511
let gu = -1
let prev = -1
let nvu = 0
let n = 0
repeat 280
  let t = tu0 + n*1.25e-9 + 0.6e-9
  meas tran x find fa at=$&t
  meas tran y find vu at=$&t
  let nvu = nvu + y
  if n eq 0
    let ufirst = x
  end
  if n eq 16
    let ugear = x
  end
  if gu lt 0
    if n gt 0
      if x lt prev
        let gu = n
      end
    end
  end
  if x gt umax
    let umax = x
  end
  if n ge 254
    if x lt uclamp
      let uclamp = x
    end
  end
  let prev = x
  let n = n + 1
end
* run D: 280 updates
meas tran td0 when v(upd)=vh td=383n cross=1
let dmin = 511
let dclamp = 0
let gd = -1
let prev = -1
let nvd = 0
let n = 0
repeat 280
  let t = td0 + n*1.25e-9 + 0.6e-9
  meas tran x find fa at=$&t
  meas tran y find vd at=$&t
  let nvd = nvd + y
  if n eq 0
    let dfirst = x
  end
  if n eq 16
    let dgear = x
  end
  if gd lt 0
    if n gt 0
      if x gt prev
        let gd = n
      end
    end
  end
  if x lt dmin
    let dmin = x
  end
  if n ge 254
    if x gt dclamp
      let dclamp = x
    end
  end
  let prev = x
  let n = n + 1
end
echo "fine_hold_min = $&hmin"
echo "fine_hold_max = $&hmax"
echo "fine_up_first = $&ufirst"
echo "gear_update = $&gu"
echo "fine_up_gear = $&ugear"
echo "fine_up_clamp = $&uclamp"
echo "fine_up_max = $&umax"
echo "votes_up = $&nvu"
echo "fine_dn_first = $&dfirst"
echo "gear_update_dn = $&gd"
echo "fine_dn_gear = $&dgear"
echo "fine_dn_clamp = $&dclamp"
echo "fine_dn_min = $&dmin"
echo "votes_dn = $&nvd"
.endc
.end
