v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=tap}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vddi}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Ri[17:0]
W=1.41
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=ni[16:0],sum}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=in,ni[16:0]}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {input string, 18 units of 2.55 kohm} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rfa[8:0]
W=1.41
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=nfa[7:0],tap}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=sum,nfa[7:0]}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {feedback to tap, 9 units: both amplifiers see the same 18-unit load, so their open-loop gains match} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rfb[8:0]
W=1.41
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=nfb[7:0],out}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=tap,nfb[7:0]}
C {devices/lab_pin.sym} 580 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {tap to output, 9 units} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mn
L=1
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 0 0 1 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {weak L=1 nfet, so the switching point stays high} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mp
L=0.6
W=96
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
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 sig_type=std_logic lab=vddi}
T {strong lvt pfet, sqrt(kp/kn) near 4: VM >= 0.97 V slow and cold; L=0.6 for gain} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=Ci model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 250 0 0 {name=l19 sig_type=std_logic lab=sum}
T {60 fF across the input string: without the compensated divider the gate pole leaves 36 deg of margin} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 220 0 0 {name=Cfa model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 190 0 0 {name=l20 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 300 250 0 0 {name=l21 sig_type=std_logic lab=tap}
T {same time constant as the input string} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 220 0 0 {name=Cfb model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 0 {name=l22 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 600 250 0 0 {name=l23 sig_type=std_logic lab=out}
T {same time constant, so the tap ratio is flat} 540 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 220 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 900 190 0 0 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 250 0 0 {name=l25 sig_type=std_logic lab=vss}
T {estimated wire load} 840 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=Cw2
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l27 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l28 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 0 470 0 0 {name=l29 sig_type=std_logic lab=vss}
T {estimated wire load} -60 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 440 0 0 {name=Cw4
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 410 0 0 {name=l30 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 300 470 0 0 {name=l31 sig_type=std_logic lab=vss}
T {estimated wire load} 240 485 0 0 0.2 0.2 {}
T {inv_amp_1.sch  --  inverter amplifier, gain -1, tap at half} -400 680 0 0 0.3 0.3 {}
