Lewvane ctle bench: CTLE boost at 6.4 GHz over DC for all 32 codes
* The three-stage lw_ctle, fed at its pads (lw_pad_term, lw_bias's vcm) from a 2 x 50 ohm source
* through the board's 100 nF AC coupling, loaded by lw_buf and the buffer's real load: a 15 fF
* route a leg (100 x cwire) and sixteen lw_sampler inputs with their clocks low (precharge).
* boost = |H(6.4 GHz)| / |H(1 MHz)| of v(ctp,ctn) over v(padp,padn), in dB; code[4:0] =
* {r1 r0 c2 c1 c0}. Prints boost_min_db, boost_max_db and each code's boost and DC gain
* (boost_db_codeNN, dcgain_db_codeNN).
.include spice/lw_ctle.sp
.param pc0=0 pc1=0 pc2=0 pr0=0 pr1=0
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vcm vdd 0 lw_bias
* Source: 2 x 50 ohm, 1 V differential AC, through 100 nF a leg
Vsp sp0 0 dc 0 ac 0.5
Vsn sn0 0 dc 0 ac 0.5 180
Rsp sp0 sp1 50
Rsn sn0 sn1 50
Ccp sp1 padp 100n
Ccn sn1 padn 100n
Xpad padp padn vcm vdd 0 lw_pad_term
* Code pins at CMOS levels
Vc0 c0 0 {pc0*vdd}
Vc1 c1 0 {pc1*vdd}
Vc2 c2 0 {pc2*vdd}
Vr0 r0 0 {pr0*vdd}
Vr1 r1 0 {pr1*vdd}
Xctle padp padn ctp ctn c0 c1 c2 r0 r1 vbn vdd 0 lw_ctle
Cwcp ctp 0 {cwire*cscale}
Cwcn ctn 0 {cwire*cscale}
Xbuf ctp ctn bp bn vbn vdd 0 lw_buf
* The buffer's load: route and sixteen samplers (clock low)
Cbp bp 0 {100*cwire*cscale}
Cbn bn 0 {100*cwire*cscale}
Vck ck 0 0
Xs0 bp bn ck q0 qb0 vdd 0 lw_sampler
Xs1 bp bn ck q1 qb1 vdd 0 lw_sampler
Xs2 bp bn ck q2 qb2 vdd 0 lw_sampler
Xs3 bp bn ck q3 qb3 vdd 0 lw_sampler
Xs4 bp bn ck q4 qb4 vdd 0 lw_sampler
Xs5 bp bn ck q5 qb5 vdd 0 lw_sampler
Xs6 bp bn ck q6 qb6 vdd 0 lw_sampler
Xs7 bp bn ck q7 qb7 vdd 0 lw_sampler
Xs8 bp bn ck q8 qb8 vdd 0 lw_sampler
Xs9 bp bn ck q9 qb9 vdd 0 lw_sampler
Xs10 bp bn ck q10 qb10 vdd 0 lw_sampler
Xs11 bp bn ck q11 qb11 vdd 0 lw_sampler
Xs12 bp bn ck q12 qb12 vdd 0 lw_sampler
Xs13 bp bn ck q13 qb13 vdd 0 lw_sampler
Xs14 bp bn ck q14 qb14 vdd 0 lw_sampler
Xs15 bp bn ck q15 qb15 vdd 0 lw_sampler
.control
let bmin = 1000
let bmax = -1000
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alterparam pc0 = $&b0
  alterparam pc1 = $&b1
  alterparam pc2 = $&b2
  alterparam pr0 = $&b3
  alterparam pr1 = $&b4
  reset
  ac lin 3 1e6 6.4e9
  let h = (v(ctp)-v(ctn))/(v(padp)-v(padn))
  let gdc = db(h[0])
  let bst = db(h[2]) - db(h[0])
  let cc = code
  if code < 10
    echo "boost_db_code0$&cc = $&bst"
    echo "dcgain_db_code0$&cc = $&gdc"
  else
    echo "boost_db_code$&cc = $&bst"
    echo "dcgain_db_code$&cc = $&gdc"
  end
  if bst < bmin
    let bmin = bst
  end
  if bst > bmax
    let bmax = bst
  end
  let code = code + 1
end
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"
.endc
.end
