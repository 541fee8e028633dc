Lewvane ctle bench: CTLE boost at 6.4 GHz over DC for all 32 codes
* boost = |H(6.4 GHz)| / |H(1 MHz)| of v(ctp,ctn) over v(padp,padn), code[4:0] = {r1 r0 c2 c1 c0}
.include spice/lw_ctle.sp
.param pc0=0 pc1=0 pc2=0 pr0=0 pr1=0
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vcm vdd 0 lw_bias

* source: 2 x 50 ohm, 1 V differential AC, through 100 nF a leg
Vsp sp0 0 dc 0 ac 0.5
Vsn sn0 0 dc 0 ac 0.5 180
Rsp sp0 sp1 50
Rsn sn0 sn1 50
Ccp sp1 padp 100n
Ccn sn1 padn 100n
Xpad padp padn vcm vdd 0 lw_pad_term
Xinsh padp padn 0 vdd 0 lw_in_short

* code pins at CMOS levels
Vc0 c0 0 {pc0*vdd}
Vc1 c1 0 {pc1*vdd}
Vc2 c2 0 {pc2*vdd}
Vr0 r0 0 {pr0*vdd}
Vr1 r1 0 {pr1*vdd}

Xctle padp padn ctp ctn c0 c1 c2 r0 r1 vbn vdd 0 lw_ctle
Cwcp ctp 0 {cwire*cscale}
Cwcn ctn 0 {cwire*cscale}
Xbuf ctp ctn bp bn vbn vdd 0 lw_buf
Xtrim bp bn vbn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lw_offset_dac

* buffer load: route and sixteen samplers, eight precharging and eight evaluating
Cbp bp 0 {100*cwire*cscale}
Cbn bn 0 {100*cwire*cscale}
Xs0 bp bn 0 q0 qb0 vdd 0 lw_sampler
Xs1 bp bn 0 q1 qb1 vdd 0 lw_sampler
Xs2 bp bn 0 q2 qb2 vdd 0 lw_sampler
Xs3 bp bn 0 q3 qb3 vdd 0 lw_sampler
Xs4 bp bn 0 q4 qb4 vdd 0 lw_sampler
Xs5 bp bn 0 q5 qb5 vdd 0 lw_sampler
Xs6 bp bn 0 q6 qb6 vdd 0 lw_sampler
Xs7 bp bn 0 q7 qb7 vdd 0 lw_sampler
Xs8 bp bn vdd q8 qb8 vdd 0 lw_sampler
Xs9 bp bn vdd q9 qb9 vdd 0 lw_sampler
Xs10 bp bn vdd q10 qb10 vdd 0 lw_sampler
Xs11 bp bn vdd q11 qb11 vdd 0 lw_sampler
Xs12 bp bn vdd q12 qb12 vdd 0 lw_sampler
Xs13 bp bn vdd q13 qb13 vdd 0 lw_sampler
Xs14 bp bn vdd q14 qb14 vdd 0 lw_sampler
Xs15 bp bn vdd q15 qb15 vdd 0 lw_sampler
* At 0 V differential the StrongARM's balanced point is also a solution, so the evaluating
* samplers start from a decision; samplers_decided counts the ones that kept it.
.nodeset v(xs8.outn)=0 v(xs8.outp)=0.7 v(q8)=0.7 v(qb8)=0
.nodeset v(xs9.outn)=0 v(xs9.outp)=0.7 v(q9)=0.7 v(qb9)=0
.nodeset v(xs10.outn)=0 v(xs10.outp)=0.7 v(q10)=0.7 v(qb10)=0
.nodeset v(xs11.outn)=0 v(xs11.outp)=0.7 v(q11)=0.7 v(qb11)=0
.nodeset v(xs12.outp)=0 v(xs12.outn)=0.7 v(q12)=0 v(qb12)=0.7
.nodeset v(xs13.outp)=0 v(xs13.outn)=0.7 v(q13)=0 v(qb13)=0.7
.nodeset v(xs14.outp)=0 v(xs14.outn)=0.7 v(q14)=0 v(qb14)=0.7
.nodeset v(xs15.outp)=0 v(xs15.outn)=0.7 v(q15)=0 v(qb15)=0.7

* every operating point here ends in gmin stepping, so the direct Newton attempt is skipped
.options noopiter
.control
let bmin = 1000
let bmax = -1000
let ndec_min = 8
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
  if (code eq 0) or (code eq 31)
    op
    let vh = v(vdd)/2
    let ndec = (v(q8) gt vh) + (v(q9) gt vh) + (v(q10) gt vh) + (v(q11) gt vh)
    let ndec = ndec + (v(qb12) gt vh) + (v(qb13) gt vh) + (v(qb14) gt vh) + (v(qb15) gt vh)
    if ndec < ndec_min
      let ndec_min = ndec
    end
  end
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
* a sampler that lost its decision voids the load: both rows then fail
if ndec_min < 8
  echo "ctle: an evaluating sampler lost its decision at the operating point"
  let bmin = 1000
  let bmax = -1000
end
echo "samplers_decided = $&ndec_min"
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"
.endc
.end
