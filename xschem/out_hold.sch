v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=sfin}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vm}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Msn
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=sfin}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series gate, open in HOLD: W = 4 keeps its resistance small against the 4.4 kohm input lag of out_sf, so the lag pole moves little over the corners} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Msp
L=0.35
W=12
nf=2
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
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=sfin}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {the pfet carries above about 1.1 V, where the nfet is off at 1.62 V; 12 um for the same reason as the nfet} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mhn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=sfin}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vmf}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {shunt gate, closed in HOLD, carries no signal} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=Mhp
L=0.35
W=6
nf=2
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
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=sfin}
C {devices/lab_pin.sym} -20 220 0 1 {name=l22 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=vmf}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {W = 6: with a weaker shunt the held input was left nearly floating at slow_cold and OUT oscillated near 4 MHz; nf = 2 halves the drain on sfin} -60 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 220 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 190 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 300 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load} 240 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 220 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 600 190 0 0 {name=l27 sig_type=std_logic lab=sfin}
C {devices/lab_pin.sym} 600 250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=Rf[7:0]
W=0.69
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 250 0 0 {name=l33 sig_type=std_logic lab=nrf[6:0],vmf}
C {devices/lab_pin.sym} 900 190 0 0 {name=l34 sig_type=std_logic lab=vm,nrf[6:0]}
C {devices/lab_pin.sym} 880 220 0 1 {name=l35 sig_type=std_logic lab=vss}
T {about 100 kohm as eight drawn units of 25 um with their heads: VM carries the VDDI ripple that C1 drives through VMH in HOLD, so the hold level is taken through a 0.9 MHz low-pass} 840 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 220 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l36 sig_type=std_logic lab=vmf}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {1.8 pF, 0.9 MHz with Rf} 1140 265 0 0 0.2 0.2 {}
T {out_hold.sch  --  out_sf input to VM while HOLD} -400 460 0 0 0.3 0.3 {}
