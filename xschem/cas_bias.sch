v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ncas}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vm}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=nb}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn1
L=1
W=10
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {quarter-tail copy of IREF} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mp1
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror for the ncas current} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mp2
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {wide and short: ncas is only 0.1 V under VDD at the fast corners} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mcr
L=0.5
W=5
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {regular VT at W=5: ncas sits 0.24 to 0.3 V above VM, which splits the room under X between pair and cascode} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mf
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {follower on VM: ncas = VM - VGS(Mf) + VGS(Mcr), VM not loaded} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Ms
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {follower sink from NB} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 220 0 0 {name=Mpb
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 220 0 1 {name=l26 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {a fifth of M3 at the same current, so M3 and M4 keep about 1.5 VDSAT} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=Mpbn
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l29 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 580 220 0 1 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half-tail copy, the current of one mirror side} 540 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 220 0 0 {name=Cw1
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 900 190 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 250 0 0 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 840 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=Cw2
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l35 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l37 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 0 470 0 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} -60 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 440 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 410 0 0 {name=l39 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 300 470 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 240 485 0 0 0.2 0.2 {}
T {cas_bias.sch  --  cascode gate biases tracking VM and the tail} -400 680 0 0 0.3 0.3 {}
