* blk_out_sf.sp  out_sf output buffer block testbench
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
vdd4    vdd4    0     {vdd}
vdd1    vdd1    0     {vdd}
vdd_pd  vdd_pd  0     {vdd}
vbias   vbias   0     {vdd}
ibias   vbias   nbf   {ibias}
xdiode  nbf nbf 0 0   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Two tones at X, 4 kohm source (X at the 4 MHz setting)
* ------------------------------------------------------------
vtone1  t1  0   dc {vm} ac 1 sin({vm} 0.105 10meg)
vtone2  t2  t1  dc 0 sin(0 0.105 11meg)
rsrc4   t2  in4 4k
rsrc1   t2  in1 4k

* ------------------------------------------------------------
* Devices under test, loop closed at sense-gate
* ------------------------------------------------------------
xdut4   in4 out4 nbf vdd4 0 sense4 sense4 out_sf
xdut1   in1 out1 nbf vdd1 0 sense1 sense1 out_sf

* Next section at the 4 MHz setting: MIM, damping gm and gyrator, X parasitic
xcn4    out4 x4 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rn4     x4  vml 4k
ln4     x4  vml 175u
cx4     x4  0   0.13p

* Next section at the 1 MHz setting
xcn1    out1 x1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rn1     x1  vml 16k
ln1     x1  vml 2.8m
cx1     x1  0   0.13p
vml     vml 0   {vm}

* ------------------------------------------------------------
* Power-down copy, NBF held at VSS
* ------------------------------------------------------------
xpd     vml out_pd 0 vdd_pd 0 sense_pd sense_pd out_sf
xcnpd   out_pd xpd_n sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rnpd    xpd_n vml 4k

.control
set num_threads=1
foreach bias 10u 7u 13u
  alterparam ibias = $bias
  reset
  save v(in4) v(out4) v(in1) v(out1) v(t2) v(vdd4) i(vdd4) i(vdd_pd)
  save v(xdut4.n1) v(sense4) v(xdut4.pb)
  save @m.xdut4.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut4.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xdut4.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut4.xm4.msky130_fd_pr__pfet_01v8[vdsat]
  if $bias eq 10u
    set tag = ""
  else
    set tag = "_i$bias"
  end

  * --- gain into both loads, flatness and input capacitance
  ac dec 40 100k 100meg
  let gain4 = v(out4)/v(in4)
  let gain1 = v(out1)/v(in1)
  meas ac g4_10 find vm(gain4) at=10meg
  meas ac g4_1p4 find vm(gain4) at=1.4meg
  meas ac g1_1p4 find vm(gain1) at=1.4meg
  meas ac g1_10 find vm(gain1) at=10meg
  meas ac g4max max vm(gain4) from=1meg to=20meg
  meas ac g4min min vm(gain4) from=1meg to=20meg
  meas ac g1max max vm(gain1) from=1meg to=20meg
  meas ac g1min min vm(gain1) from=1meg to=20meg
  let cin = imag((v(t2)-v(in4))/4k/v(in4))/(2*pi*frequency)
  meas ac c11 find cin at=11meg
  let sf_gain_10mhz{$tag} = g4_10
  let sf_gain_1p4mhz{$tag} = g1_1p4
  let sf_gain_1p4mhz_4mhz_load{$tag} = g4_1p4
  let sf_gain_10mhz_1mhz_load{$tag} = g1_10
  let worst = db(g4max/g4min)
  if db(g1max/g1min) > worst
    let worst = db(g1max/g1min)
  end
  let sf_flat_db{$tag} = worst
  let sf_cin_ff{$tag} = c11*1e15
  print sf_gain_10mhz{$tag} sf_gain_1p4mhz{$tag} sf_gain_1p4mhz_4mhz_load{$tag} sf_gain_10mhz_1mhz_load{$tag}
  print sf_flat_db{$tag} sf_cin_ff{$tag}

  * --- two-tone distortion into the 4 MHz load, supply current, headroom
  tran 0.25n 3u 1u 0.25n
  linearize v(out4) v(vdd4) i(vdd4) i(vdd_pd) v(xdut4.n1) v(sense4) @m.xdut4.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut4.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut4.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut4.xm4.msky130_fd_pr__pfet_01v8[vdsat]
  let n = length(time)
  let tw = time[0,n-2]
  let vo = v(out4)[0,n-2]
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
  let sf_im3_dbc{$tag} = worst
  let sf_idd_ua{$tag} = -mean(i(vdd4)[0,n-2])*1e6
  let m1 = v(xdut4.n1) - v(out4) - @m.xdut4.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = v(out4) - @m.xdut4.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m3 = v(xdut4.n1) - v(sense4) - @m.xdut4.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let m4 = v(vdd4) - v(xdut4.n1) - @m.xdut4.xm4.msky130_fd_pr__pfet_01v8[vdsat]
  let sf_out_min_v{$tag} = vecmin(v(out4))
  let worst = vecmin(m1)
  if vecmin(m2) < worst
    let worst = vecmin(m2)
  end
  if vecmin(m3) < worst
    let worst = vecmin(m3)
  end
  if vecmin(m4) < worst
    let worst = vecmin(m4)
  end
  let sf_sat_margin_v{$tag} = worst
  print sf_im3_dbc{$tag} sf_idd_ua{$tag} sf_out_min_v{$tag} sf_sat_margin_v{$tag}
  if $bias eq 10u
    let sf_pd_na = -mean(i(vdd_pd)[0,n-2])*1e9
    print sf_pd_na
  end
end
.endc
.end
