v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vm}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vddi}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn
L=1
W=4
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {four amplifier nfets in parallel, 1 um fingers as in the amplifier} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mp
L=0.6
W=384
nf=32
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vddi}
T {four amplifier pfets: VM holds 0.3 mV of each 100 mV tone at 10 MHz} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {1.8 pF decoupling: 27 pair gates hang here} 540 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {estimated wire load} 840 45 0 0 0.2 0.2 {}
T {vm_replica.sch  --  signal ground from a shorted inverter} -400 240 0 0 0.3 0.3 {}
