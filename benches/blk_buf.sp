* blk_buf.sp  buf follower block testbench
* ------------------------------------------------------------
* Run in a folder that holds corner.spice (models, .temp, vdd, vm)
* and cells.spice (the leaf netlists).
* ------------------------------------------------------------
.include corner.spice
.include cells.spice
.param ibias = 10u

* ------------------------------------------------------------
* Supplies and NBF
* ------------------------------------------------------------
vdd     vdd     0     {vdd}
vdd_pd  vdd_pd  0     {vdd}
vbias   vbias   0     {vdd}
ibias   vbias   nbf   {ibias}
xdiode  nbf nbf 0 0   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Two tones at X, 4 kohm source (X at the 4 MHz setting)
* ------------------------------------------------------------
vtone1  t1  0   dc {vm} ac 1 sin({vm} 0.105 10meg)
vtone2  t2  t1  dc 0 sin(0 0.105 11meg)
rsrc    t2  in  4k

* ------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------
xdut    in out out nbf vdd 0 buf

* Two amplifier input resistors in parallel, returned to signal ground
xrload  out vml 0 sky130_fd_pr__res_high_po W=1.41 L=86 mult=1 m=1
cload   out 0   50f
vml     vml 0   {vm}

* ------------------------------------------------------------
* Power-down copy, NBF held at VSS
* ------------------------------------------------------------
xpd     vml out_pd out_pd 0 vdd_pd 0 buf
xrpd    out_pd vml 0 sky130_fd_pr__res_high_po W=1.41 L=86 mult=1 m=1

.control
set num_threads=1
foreach bias 10u 7u 13u
  alterparam ibias = $bias
  reset
  save v(in) v(out) v(t2) v(vdd) i(vdd) i(vdd_pd) v(xdut.tail)
  save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat] v(xdut.d1)
  if $bias eq 10u
    set tag = ""
  else
    set tag = "_i$bias"
  end

  * --- gain, phase and input capacitance
  ac dec 40 100k 100meg
  let gain = v(out)/v(in)
  meas ac g1 find vm(gain) at=1meg
  meas ac g11 find vm(gain) at=11meg
  meas ac g20 find vm(gain) at=20meg
  meas ac gmax max vm(gain) from=1meg to=20meg
  meas ac gmin min vm(gain) from=1meg to=20meg
  meas ac p11 find vp(gain) at=11meg
  let cin = imag((v(t2)-v(in))/4k/v(in))/(2*pi*frequency)
  meas ac c11 find cin at=11meg
  let buf_gain_1mhz{$tag} = g1
  let buf_gain_11mhz{$tag} = g11
  let buf_gain_20mhz{$tag} = g20
  let buf_flat_db{$tag} = db(gmax/gmin)
  let buf_phase_11mhz_deg{$tag} = p11*180/pi
  let buf_cin_ff{$tag} = c11*1e15
  print buf_gain_1mhz{$tag} buf_gain_11mhz{$tag} buf_gain_20mhz{$tag} buf_flat_db{$tag}
  print buf_phase_11mhz_deg{$tag} buf_cin_ff{$tag}

  * --- two-tone distortion, supply current, headroom
  tran 0.25n 3u 1u 0.25n
  linearize v(in) v(out) v(vdd) i(vdd) i(vdd_pd) v(xdut.tail) v(xdut.d1) @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let n = length(time)
  let tw = time[0,n-2]
  let vo = v(out)[0,n-2]
  let a9  = 2*sqrt(mean(vo*cos(2*pi*9e6*tw))^2  + mean(vo*sin(2*pi*9e6*tw))^2)
  let a10 = 2*sqrt(mean(vo*cos(2*pi*10e6*tw))^2 + mean(vo*sin(2*pi*10e6*tw))^2)
  let a11 = 2*sqrt(mean(vo*cos(2*pi*11e6*tw))^2 + mean(vo*sin(2*pi*11e6*tw))^2)
  let a12 = 2*sqrt(mean(vo*cos(2*pi*12e6*tw))^2 + mean(vo*sin(2*pi*12e6*tw))^2)
  let im3lo = db(a9/a10)
  let im3hi = db(a12/a11)
  let worst = im3lo
  if im3hi > im3lo
    let worst = im3hi
  end
  let buf_im3_dbc{$tag} = worst
  let buf_idd_ua{$tag} = -mean(i(vdd)[0,n-2])*1e6
  let m1 = v(xdut.d1) - v(xdut.tail) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = v(out) - v(xdut.tail) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m4 = v(vdd) - v(out) - @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let m5 = v(xdut.tail) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let buf_tail_min_v{$tag} = vecmin(v(xdut.tail))
  let worst = vecmin(m1)
  if vecmin(m2) < worst
    let worst = vecmin(m2)
  end
  if vecmin(m4) < worst
    let worst = vecmin(m4)
  end
  if vecmin(m5) < worst
    let worst = vecmin(m5)
  end
  let buf_sat_margin_v{$tag} = worst
  print buf_im3_dbc{$tag} buf_idd_ua{$tag} buf_tail_min_v{$tag} buf_sat_margin_v{$tag}
  if $bias eq 10u
    let buf_pd_na = -mean(i(vdd_pd)[0,n-2])*1e9
    print buf_pd_na
  end
end
.endc
.end
