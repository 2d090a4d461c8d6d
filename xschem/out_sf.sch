v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=in}
C {opin.sym} -700 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -700 -240 0 0 {name=p3 lab=nbf}
C {iopin.sym} -700 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -180 0 0 {name=p5 lab=vss}
C {opin.sym} -700 -150 0 0 {name=p6 lab=sense}
C {ipin.sym} -700 -120 0 0 {name=p7 lab=gate}
T {out_sf: flipped follower with bootstrapped drain} -700 -420 0 0 0.3 0.3 {}
T {sense and gate are the loop-break pair, tied one level up} -700 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M5
L=0.5
W=8
nf=2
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
C {lab_pin.sym} -280 -220 0 1 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} -320 -250 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -280 -280 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {source reference: regular PMOS, because an lvt source of this width leaks 170 nA in power-down at fast_hot} -180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M4
L=0.5
W=216
nf=54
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
C {lab_pin.sym} 320 -220 0 1 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 -250 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -280 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {drain source: 27 x M5, 270 uA at 10 uA NBF, 210 uA of it through M1, sized for the IM3 at 7 uA NBF; its gate is held by C7} 420 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M6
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
C {lab_pin.sym} -280 -30 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} -320 0 0 0 {name=l17 sig_type=std_logic lab=nbf}
C {lab_pin.sym} -280 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {reference sink: one NBF unit, 10 uA} -180 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3
L=0.5
W=16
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
C {lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 -30 0 1 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {level device: holds n1 one VSG above out, so M1 works at constant VDS, body on VDD adds margin at ff 85 C} 420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M1
L=0.2
W=36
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
C {lab_pin.sym} 320 220 0 1 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 250 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 280 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 250 0 1 {name=l27 sig_type=std_logic lab=out}
T {follower: 225 uA at bootstrapped VDS, so its gds costs no gain; 36/0.2 keeps the gate area small, because behind the out_hold gate a larger one makes the loop ring and its gate current distorts; out stays 0.1 V above VSS at slow_cold} 420 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M2
L=0.5
W=80
nf=16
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
C {lab_pin.sym} 920 220 0 1 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 250 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 280 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l31 sig_type=std_logic lab=vss}
T {shunt: 215 uA (150 uA at 7 uA NBF) against the 59 uA peak load current, because the sense swing that M2 needs leaks to OUT through the loop; lvt keeps sense low for M3 headroom} 1020 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M7
L=1
W=12
nf=6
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
C {lab_pin.sym} 320 470 0 1 {name=l32 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 500 0 0 {name=l33 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 320 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l35 sig_type=std_logic lab=vss}
T {sense sink: 6 NBF units, 60 uA through M3, so gm3 over the M4 drain puts the n1 pole near 650 MHz, well above the crossover} 420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M8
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
C {lab_pin.sym} 920 470 0 1 {name=l36 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 500 0 0 {name=l37 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 920 530 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l39 sig_type=std_logic lab=vss}
T {keep-alive sink: 10 uA pulls out down, so the state with M1 and M2 off cannot hold} 1020 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -250 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 1 {name=l40 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 -220 0 1 {name=l41 sig_type=std_logic lab=nc}
T {compensation: 1.7 pF, dominant pole at sense; 1.47 pF left 53 deg at ff_lv_hot behind the lag} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -50 0 0 {name=R1
W=5.73
L=2.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -80 0 1 {name=l42 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1500 -20 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
T {zero resistor: 200 ohm, zero near 470 MHz, adds phase at crossover} 1560 -60 0 0 0.2 0.2 {}
C {capa.sym} 1500 150 0 0 {name=C2
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 120 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1500 180 0 1 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 140 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=C3
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 270 0 1 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1500 330 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 1500 450 0 0 {name=C4
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 420 0 1 {name=l49 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 480 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 440 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=C5
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 570 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 630 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimated p-well to deep n-well junction of M1} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -250 0 0 {name=R2[1:0]
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -280 0 1 {name=l53 sig_type=std_logic lab=in,nr2}
C {lab_pin.sym} 2100 -220 0 1 {name=l54 sig_type=std_logic lab=nr2,g}
C {lab_pin.sym} 2080 -250 0 0 {name=l55 sig_type=std_logic lab=vss}
T {input lag: 4.7 kohm as two drawn units of 9 um with their heads, with C6 and the out_hold gate a pole near 200 MHz that cancels the rise of OUT/X into the next section} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -50 0 0 {name=C6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 1 {name=l56 sig_type=std_logic lab=g}
C {lab_pin.sym} 2100 -20 0 1 {name=l57 sig_type=std_logic lab=vss}
T {lag capacitor: 150 fF keeps OUT/X within 0.2 dB above its 10 MHz value to 100 MHz at ff_lv_hot, and more droops slow_cold, where the gate resistance is highest} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 150 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 120 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 180 0 1 {name=l59 sig_type=std_logic lab=pb}
T {gate decoupling: 2.1 pF, so n1 cannot lift pb through the gate-drain capacitance of M4 above 40 MHz, which raised OUT/X by 0.15 dB} 2160 140 0 0 0.2 0.2 {}
C {capa.sym} 2100 300 0 0 {name=C8
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 2100 270 0 1 {name=l60 sig_type=std_logic lab=g}
C {lab_pin.sym} 2100 330 0 1 {name=l61 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 290 0 0 0.2 0.2 {}
