v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=fb}
C {opin.sym} -600 -240 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=nbf}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vss}
T {buf: unity-gain follower, 5T OTA} -600 -400 0 0 0.3 0.3 {}
T {fb is tied to out one level up (loop-break port)} -600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M3
L=1.5
W=64
nf=8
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
C {lab_pin.sym} -180 -170 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} -220 -200 0 0 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} -180 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {mirror diode: lvt and wide for 0.3 V under VDD at X + 0.21 V (VDSAT 0.2 V at ff 85 C), L = 1.5 halves power-down leakage} -80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M4
L=1.5
W=64
nf=8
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
C {lab_pin.sym} 420 -170 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -200 0 0 {name=l12 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {mirror output: matches M3, its gds and the 20 k load set the gain error} 520 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M1
L=0.4
W=24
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
C {lab_pin.sym} -180 70 0 1 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} -220 100 0 0 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 100 0 1 {name=l18 sig_type=std_logic lab=tail}
T {pair, in side: 40 uA at gm/Id 20, W = 24 holds the unbootstrapped input C near 10 fF, body on tail (isolated p-well)} -80 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2
L=0.4
W=24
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
C {lab_pin.sym} 420 70 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l20 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 130 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 100 0 1 {name=l22 sig_type=std_logic lab=tail}
T {pair, fb side: matches M1, L = 0.4 has lower VGS than 0.25 (reverse short channel)} 520 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=M5
L=1
W=16
nf=8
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
C {lab_pin.sym} 120 320 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 350 0 0 {name=l24 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 120 380 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 350 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tail: 8 fingers of the NBF diode (2 / 1 um), 80 uA, stays 0.15 V above VSS at slow_cold and X - 0.21 V} 220 310 0 0 0.2 0.2 {}
C {capa.sym} 900 -200 0 0 {name=C1
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 -230 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 -170 0 1 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 940 -210 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=C2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 -30 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 30 0 1 {name=l30 sig_type=std_logic lab=vss}
T {estimated wire load} 940 -10 0 0 0.2 0.2 {}
C {capa.sym} 900 200 0 0 {name=C3
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 170 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {estimated p-well to deep n-well junction of M1 and M2} 940 190 0 0 0.2 0.2 {}
