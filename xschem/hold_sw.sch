v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vmh}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mi1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {local inverter for HOLD_B} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mi2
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
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {L=0.35: 50 nA less leakage when HOLD is high} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Mnx
L=0.15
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vmh}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {lvt gates: 0.3 to 1.1 kohm from 0.9 to 1.45 V over the corners, which keeps X near VMH against C1 (1.6 kohm at 10 MHz)} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mpx
L=0.35
W=20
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
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vmh}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mny
L=0.15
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vmh}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same gate for Y} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=Mpy
L=0.35
W=20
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
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=vmh}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 220 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 190 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 300 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load} 240 265 0 0 0.2 0.2 {}
T {hold_sw.sch  --  X and Y to the hold replica while HOLD} -400 460 0 0 0.3 0.3 {}
