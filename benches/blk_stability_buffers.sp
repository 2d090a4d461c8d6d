* blk_stability_buffers.sp  buf and out_sf loop gain (Tian)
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
vbias   vbias   0     {vdd}
ibias   vbias   nbf   {ibias}
xdiode  nbf nbf 0 0   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml     vml     0     {vm}

* ------------------------------------------------------------
* buf, loop broken between out and fb
* ------------------------------------------------------------
xbuf    vml fb_b out_b nbf vdd 0 buf
vprb_b  fb_b out_b dc 0 ac 0
iinj_b  0 fb_b dc 0 ac 0
xrl_b   out_b vml 0 sky130_fd_pr__res_high_po W=1.41 L=86 mult=1 m=1
cl_b    out_b 0 50f

* ------------------------------------------------------------
* out_sf, loop broken between sense and gate, 4 MHz setting load
* ------------------------------------------------------------
xsf4    vml out_4 nbf vdd 0 sense_4 gate_4 out_sf
vprb_4  gate_4 sense_4 dc 0 ac 0
iinj_4  0 gate_4 dc 0 ac 0
xcn_4   out_4 x_4 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rn_4    x_4 vml 4k
ln_4    x_4 vml 175u
cx_4    x_4 0   0.13p

* ------------------------------------------------------------
* out_sf, 1 MHz setting load
* ------------------------------------------------------------
xsf1    vml out_1 nbf vdd 0 sense_1 gate_1 out_sf
vprb_1  gate_1 sense_1 dc 0 ac 0
iinj_1  0 gate_1 dc 0 ac 0
xcn_1   out_1 x_1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rn_1    x_1 vml 16k
ln_1    x_1 vml 2.8m
cx_1    x_1 0   0.13p

.control
set num_threads=1
foreach bias 10u 7u 13u
  alterparam ibias = $bias
  reset
  if $bias eq 10u
    set tag = ""
  else
    set tag = "_i$bias"
  end

  * --- voltage injection, then current injection
  alter vprb_b acmag = 1
  alter vprb_4 acmag = 1
  alter vprb_1 acmag = 1
  alter iinj_b acmag = 0
  alter iinj_4 acmag = 0
  alter iinj_1 acmag = 0
  ac dec 40 100k 10g
  set vplot = $curplot
  alter vprb_b acmag = 0
  alter vprb_4 acmag = 0
  alter vprb_1 acmag = 0
  alter iinj_b acmag = 1
  alter iinj_4 acmag = 1
  alter iinj_1 acmag = 1
  ac dec 40 100k 10g

  * --- Tian's loop gain, one block for each probe
  let tb = -1/(1-1/(2*({$vplot}.vprb_b#branch*fb_b-{$vplot}.fb_b*vprb_b#branch)+{$vplot}.fb_b+vprb_b#branch))
  let t4 = -1/(1-1/(2*({$vplot}.vprb_4#branch*gate_4-{$vplot}.gate_4*vprb_4#branch)+{$vplot}.gate_4+vprb_4#branch))
  let t1 = -1/(1-1/(2*({$vplot}.vprb_1#branch*gate_1-{$vplot}.gate_1*vprb_1#branch)+{$vplot}.gate_1+vprb_1#branch))
  let tb_db = db(tb)
  let t4_db = db(t4)
  let t1_db = db(t1)
  let tb_ph = 180/pi*cph(tb)
  let t4_ph = 180/pi*cph(t4)
  let t1_ph = 180/pi*cph(t1)
  meas ac fub when tb_db=0 fall=1
  meas ac phb find tb_ph when tb_db=0 fall=1
  meas ac fu4 when t4_db=0 fall=1
  meas ac ph4 find t4_ph when t4_db=0 fall=1
  meas ac fu1 when t1_db=0 fall=1
  meas ac ph1 find t1_ph when t1_db=0 fall=1
  meas ac g4180 find t4_db when t4_ph=-180
  meas ac g1180 find t1_db when t1_ph=-180
  let pm_buf_deg{$tag} = 180 + phb
  let ugf_buf_mhz{$tag} = fub/1e6
  let pm_out_sf_deg{$tag} = 180 + ph4
  let ugf_out_sf_mhz{$tag} = fu4/1e6
  let pm_out_sf_1mhz_load_deg{$tag} = 180 + ph1
  let gm_out_sf_db{$tag} = -g4180
  let gm_out_sf_1mhz_load_db{$tag} = -g1180
  print pm_buf_deg{$tag} ugf_buf_mhz{$tag}
  print pm_out_sf_deg{$tag} gm_out_sf_db{$tag} ugf_out_sf_mhz{$tag}
  print pm_out_sf_1mhz_load_deg{$tag} gm_out_sf_1mhz_load_db{$tag}
end
.endc
.end
