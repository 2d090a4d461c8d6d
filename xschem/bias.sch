v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=nb}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=nbf}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mi1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {local inverter for PD_B} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mi2
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {L=0.35: 50 nA less leakage in power-down} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Msw
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series switch, opens IREF in power-down; lvt and W=40 because its source sits at VGS(Md) and a regular one starved slow and cold} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Md
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {diode, 1:1 with each tail} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mpdn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {NB to VSS in power-down} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mpf
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=nbft}
C {devices/lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {opens Rf in power-down; L=0.35 for leakage} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 220 0 0 {name=Rf[12:0]
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 250 0 0 {name=l25 sig_type=std_logic lab=nrf[11:0],nbf}
C {devices/lab_pin.sym} 300 190 0 0 {name=l26 sig_type=std_logic lab=nbft,nrf[11:0]}
C {devices/lab_pin.sym} 280 220 0 1 {name=l27 sig_type=std_logic lab=vss}
T {111 kohm from VDD: 8.9 uA into Mf at tt. 13 straight units of 17 um as drawn, each with its own heads, 6 % over the single bar of 221 um that was first sized} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=Mf
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 0 {name=l28 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 580 220 0 1 {name=l29 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 620 250 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NBF unit diode, 10 uA} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Mpdf
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 0 {name=l32 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 880 220 0 1 {name=l33 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 250 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l35 sig_type=std_logic lab=vss}
T {NBF to VSS in power-down} 840 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l36 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 470 0 0 {name=l39 sig_type=std_logic lab=vss}
T {estimated wire load} -60 485 0 0 0.2 0.2 {}
T {bias.sch  --  tail mirror, buffer bias, power-down gating} -400 680 0 0 0.3 0.3 {}
