Lewvane frontend_ac bench: pads, CTLE and buffer into the sampler load, one code
* gains are v(bp,bn) over v(padp,padn)
.include spice/lw_ctle.sp
Vdd vdd 0 {vdd}
* separate supplies, one for each block's current
Vdc vddc 0 {vdd}
Vdb vddb 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vcm vdd 0 lw_bias
Vsp sp0 0 dc 0 ac 0.5
Vsn sn0 0 dc 0 ac 0.5 180
Rsp sp0 sp1 50
Rsn sn0 sn1 50
Ccp sp1 padp 100n
Ccn sn1 padn 100n
Xpad padp padn vcm vdd 0 lw_pad_term
Xinsh padp padn 0 vdd 0 lw_in_short
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 {vdd}
Vr0 r0 0 0
Vr1 r1 0 {vdd}
Xctle padp padn ctp ctn c0 c1 c2 r0 r1 vbn vddc 0 lw_ctle
Cwcp ctp 0 {cwire*cscale}
Cwcn ctn 0 {cwire*cscale}
Xbuf ctp ctn bp bn vbn vddb 0 lw_buf
Xtrim bp bn vbn 0 0 0 0 0 0 0 0 0 0 0 0 vddb 0 lw_offset_dac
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
* evaluating samplers start from a decision (as in the ctle bench)
.nodeset v(xs8.outn)=0 v(xs8.outp)=0.7 v(q8)=0.7 v(qb8)=0
.nodeset v(xs9.outn)=0 v(xs9.outp)=0.7 v(q9)=0.7 v(qb9)=0
.nodeset v(xs10.outn)=0 v(xs10.outp)=0.7 v(q10)=0.7 v(qb10)=0
.nodeset v(xs11.outn)=0 v(xs11.outp)=0.7 v(q11)=0.7 v(qb11)=0
.nodeset v(xs12.outp)=0 v(xs12.outn)=0.7 v(q12)=0 v(qb12)=0.7
.nodeset v(xs13.outp)=0 v(xs13.outn)=0.7 v(q13)=0 v(qb13)=0.7
.nodeset v(xs14.outp)=0 v(xs14.outn)=0.7 v(q14)=0 v(qb14)=0.7
.nodeset v(xs15.outp)=0 v(xs15.outn)=0.7 v(q15)=0 v(qb15)=0.7
.control
op
let ictle_ma = -i(Vdc)*1e3
let ibuf_ma = -i(Vdb)*1e3
let vcm_in = (v(padp)+v(padn))/2
let vcm_st1 = (v(xctle.o1p)+v(xctle.o1n))/2
let vcm_st2 = (v(xctle.o2p)+v(xctle.o2n))/2
let vcm_ctle = (v(ctp)+v(ctn))/2
let vcm_out = (v(bp)+v(bn))/2
let vsrc_st1 = v(xctle.x1.srcp)
let vsrc_st2 = v(xctle.x2.srcp)
let vsrc_st3 = v(xctle.x3.srcp)
let vsrc_buf = v(xbuf.src)
let vh = v(vdd)/2
let ndec = (v(q8) gt vh) + (v(q9) gt vh) + (v(q10) gt vh) + (v(q11) gt vh)
let ndec = ndec + (v(qb12) gt vh) + (v(qb13) gt vh) + (v(qb14) gt vh) + (v(qb15) gt vh)
echo "samplers_decided = $&ndec"
echo "ictle_ma = $&ictle_ma"
echo "ibuf_ma = $&ibuf_ma"
echo "vcm_in = $&vcm_in"
echo "vcm_st1 = $&vcm_st1"
echo "vcm_st2 = $&vcm_st2"
echo "vcm_ctle = $&vcm_ctle"
echo "vcm_out = $&vcm_out"
echo "vsrc_st1 = $&vsrc_st1"
echo "vsrc_st2 = $&vsrc_st2"
echo "vsrc_st3 = $&vsrc_st3"
echo "vsrc_buf = $&vsrc_buf"
ac dec 50 1e6 4e10
let hdb = db((v(bp)-v(bn))/(v(padp)-v(padn)))
let hctle = db((v(ctp)-v(ctn))/(v(padp)-v(padn)))
let hbuf = db((v(bp)-v(bn))/(v(ctp)-v(ctn)))
meas ac gain_dc_db find hdb at=1e7
meas ac gain_6g4_db find hdb at=6.4e9
meas ac ctle_dc_db find hctle at=1e7
meas ac ctle_6g4_db find hctle at=6.4e9
meas ac buf_dc_db find hbuf at=1e7
meas ac gain_peak_db max hdb from=1e7 to=4e10
let k = 0
let kpk = 0
let npt = length(hdb)
while k < npt
  if hdb[k] > hdb[kpk]
    let kpk = k
  end
  let k = k + 1
end
let f_peak_ghz = real(frequency[kpk])/1e9
let lvl = gain_peak_db - 3
meas ac bw_hz when hdb=lvl fall=last
let bw_ghz = bw_hz/1e9
let buf_lvl = buf_dc_db - 3
meas ac buf_bw_hz when hbuf=buf_lvl fall=1
let buf_bw_ghz = buf_bw_hz/1e9
let boost_db = ctle_6g4_db - ctle_dc_db
* differential input impedance at the pads
let zin = mag((v(padp)-v(padn))/(-i(Vsp)))
meas ac zin_dc_ohm find zin at=1e7
meas ac zin_6g4_ohm find zin at=6.4e9
echo "f_peak_ghz = $&f_peak_ghz"
echo "bw_ghz = $&bw_ghz"
echo "buf_bw_ghz = $&buf_bw_ghz"
echo "ctle_boost_db = $&boost_db"
.endc
.end
