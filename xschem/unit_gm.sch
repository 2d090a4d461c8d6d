v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=ncas}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=pcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=20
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt pair at moderate inversion, VGS 0.61 to 0.70 V over the range} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=0.5
W=20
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1; body at VSS lowers cs and leaves room for the cascodes} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1c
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input-side cascode: both pair drains sit at one VDS, so the unit has no built-in offset} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2c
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {output cascode, matched to M1c} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail, 1:1 with the bias diode} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M3
L=1
W=160
nf=16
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=m3d}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {wide mirror: about 0.1 V VDSAT at 90 uA, so the cascoded mirror fits over X at 1.62 V} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 220 0 0 {name=M4
L=1
W=160
nf=16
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
C {devices/lab_pin.sym} 280 220 0 1 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=m4d}
C {devices/lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matched to M3} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 220 0 0 {name=M3c
L=0.5
W=160
nf=16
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l29 sig_type=std_logic lab=m3d}
C {devices/lab_pin.sym} 580 220 0 1 {name=l30 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror cascodes keep M3 and M4 at one VDS and cut the output conductance about 20 times} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=M4c
L=0.5
W=160
nf=16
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l33 sig_type=std_logic lab=m4d}
C {devices/lab_pin.sym} 880 220 0 1 {name=l34 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 250 0 0 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matched to M3c} 840 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=Cw1
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l37 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=Cw2
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l39 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 0 470 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} -60 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 440 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 410 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 470 0 0 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} 240 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 440 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 600 410 0 0 {name=l43 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 600 470 0 0 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load} 540 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 440 0 0 {name=Cw5
m=1
value=1f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 900 410 0 0 {name=l45 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 840 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 440 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l47 sig_type=std_logic lab=m3d}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 630 0 0 {name=l49 sig_type=std_logic lab=m4d}
C {devices/lab_pin.sym} 0 690 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} -60 705 0 0 0.2 0.2 {}
T {unit_gm.sch  --  unit transconductor, cascoded both sides} -400 900 0 0 0.3 0.3 {}
